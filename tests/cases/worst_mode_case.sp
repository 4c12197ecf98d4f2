worst mode case: the worse of two modes, in either order
v1 1 0 1
r1 1 0 1

.control
op
set k_mode1 = K1
set k_mode2 = K2
set delta_mode1 = D1
set delta_mode2 = D2
.include WORST_MODE_CTL
print k_min delta_max
.endc
.end
