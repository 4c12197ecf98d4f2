* ferro-tune bench solver

* Solve with KLU. With ngspice's own sparse solver the operating point after
* the trim failed at ss_hot on the drawn cells in some runs, with every
* stepping method stalled. The noise bench keeps the sparse solver, because
* KLU breaks .noise.
.option klu
