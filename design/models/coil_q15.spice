* Lumped coil with a Q of 15 at 5.2 GHz
* The series resistance is fixed at omega L / Q for 5.2 GHz, so the Q holds
* at the carrier and rises below it, as a spiral's does.
.subckt coil_q15 a b l=1n
.param rs = {2*3.14159265*5.2e9*l/15}
L1 a mid {l}
R1 mid b {rs}
.ends coil_q15
