* RF bond pad with a Q of 15 at 5.2 GHz
* 60 fF is an 80 um square pad on TopMetal2 over substrate, about 0.01 fF per
* square micrometre. The series resistance sets the Q at 5.2 GHz.
.subckt rf_pad pad sub c=60f
.param rs = {1/(2*3.14159265*5.2e9*c*15)}
C1 pad mid {c}
R1 mid sub {rs}
.ends rf_pad
