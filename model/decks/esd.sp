* ferro-tune model: ESD cell at the RF pads

* The pads sit at the source's 0 V and vss_rf on ground.
vsupply vcc 0 {vdd}
xesd pad_p pad_n vcc 0 0 lna_esd
vpad_p pad_p 0 dc 0 ac 1
vpad_n pad_n 0 dc 0 ac 1 180

.control
set wr_singlescale
set wr_vecnames
foreach pass 0 1
  .include passes.ctl
  alter @vsupply[dc] = $&pass_supply
  ac lin 31 4.5g 6g
  let v_pad = v(pad_p)
  let i_pad = -i(vpad_p)
  wrdata esd_{$condition}.txt v_pad i_pad
  echo "model blocks: ESD at $condition"
end
.endc
