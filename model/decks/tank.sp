* ferro-tune model: tank cell at every tank code

vsupply vcc 0 {vdd}
xtank tank_p tank_n tc2 tc1 tc0 vcc 0 lna_tank
vtank_p tank_p 0 dc {vdd} ac 1
vtank_n tank_n 0 dc {vdd} ac 1 180

* tank code pins through 1 kohm
vtc2 tc2_drive 0 {vlogic}
vtc1 tc1_drive 0 0
vtc0 tc0_drive 0 0
rtc2 tc2_drive tc2 1k
rtc1 tc1_drive tc1 1k
rtc0 tc0_drive tc0 1k

.control
set wr_singlescale
set wr_vecnames
foreach pass 0 1
  .include passes.ctl
  alter @vsupply[dc] = $&pass_supply
  alter @vtank_p[dc] = $&pass_supply
  alter @vtank_n[dc] = $&pass_supply
  set code_pins = tc
  foreach code 0 1 2 3 4 5 6 7
    .include codes.ctl
    ac lin 31 4.5g 6g
    let v_tank = v(tank_p)
    let i_tank = -i(vtank_p)
    wrdata tank_{$condition}_{$code}.txt v_tank i_tank
  end
  echo "model blocks: tank at $condition"
end
.endc
