rollett case: scattering parameters with a known K and delta
v1 1 0 ac 1
r1 1 0 1

.control
ac lin 3 1g 3g
let s11 = 0 * frequency + S11_VALUES
let s22 = 0 * frequency + S22_VALUES
let s21 = 0 * frequency + S21_VALUES
let s12 = 0 * frequency + S12_VALUES
.include ROLLETT_CTL
print k_mode delta_mode
.endc
.end
