ferro-tune lna_tank bank capacitance against code at 5.2 GHz

.param tc2=0 tc1=0 tc0=0

xtank tank_p tank_n tc2 tc1 tc0 vcc 0 lna_tank

* supply for the loads
vsupply vcc 0 {vdd}

* code pins through 1 kohm
vtc2 tc2_drive 0 {vlogic*tc2}
vtc1 tc1_drive 0 {vlogic*tc1}
vtc0 tc0_drive 0 {vlogic*tc0}
rtc2 tc2_drive tc2 1k
rtc1 tc1_drive tc1 1k
rtc0 tc0_drive tc0 1k

* differential drive through 1 ohm per side, tank nodes at vcc as through the coils
vdrive_p drive_p 0 dc {vdd} ac 0.5
vdrive_n drive_n 0 dc {vdd} ac 0.5 180
rdrive_p drive_p tank_p 1
rdrive_n drive_n tank_n 1

.control
* differential capacitance of every code, from the admittance between the tank nodes
foreach code 0 1 2 3 4 5 6 7
  let bank_bit2 = floor($code / 4)
  let bank_bit1 = floor($code / 2) - 2 * bank_bit2
  let bank_bit0 = $code - 2 * floor($code / 2)
  alterparam tc2 = $&bank_bit2
  alterparam tc1 = $&bank_bit1
  alterparam tc0 = $&bank_bit0
  reset
  ac lin 1 5.2g 5.2g
  let bank_admittance = -i(vdrive_p) / (v(tank_p) - v(tank_n))
  let bank_cap = imag(bank_admittance) / (2 * pi * 5.2e9) * 1e15
  set cap$code = "$&bank_cap"
  echo "tank_bank: code $code differential capacitance $&bank_cap fF"
end

* steps between adjacent codes
let caps = vector(8)
let caps[0] = $cap0
let caps[1] = $cap1
let caps[2] = $cap2
let caps[3] = $cap3
let caps[4] = $cap4
let caps[5] = $cap5
let caps[6] = $cap6
let caps[7] = $cap7
let steps = caps[1,7] - caps[0,6]
let bank_step_min_ff = vecmin(steps)
let bank_step_max_ff = vecmax(steps)
let bank_cap_ff = caps[4]
let bank_monotonic = bank_step_min_ff gt 0
echo "bank_step_min_ff = $&bank_step_min_ff"
echo "bank_step_max_ff = $&bank_step_max_ff"
echo "bank_cap_ff = $&bank_cap_ff"
echo "bank_monotonic = $&bank_monotonic"
.endc
.end
