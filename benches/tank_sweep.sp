ferro-tune tank code sweep: every code's peak at the reset bias code
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* differential source, 50 ohm per side
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50


* The operating point after the trim failed at ss_hot on some drawings, with
* ngspice's source stepping stalled in the HBTs' self-heating. Gear with a
* tighter reltol converges there.
.option method=gear reltol=1e-4
.control
* curves for the datasheet go to the run folder
set wr_singlescale
set wr_vecnames

.include $ROOT/benches/conditions.ctl

* DC level of the bank's switch nodes, held at vss by their resistors
let bank_node_max_v = max(abs(v(xlna.xcore.xtank.sw0_p)), abs(v(xlna.xcore.xtank.sw0_n)))
let bank_node_max_v = max(bank_node_max_v, max(abs(v(xlna.xcore.xtank.sw1_p)), abs(v(xlna.xcore.xtank.sw1_n))))
let bank_node_max_v = max(bank_node_max_v, max(abs(v(xlna.xcore.xtank.sw2_p)), abs(v(xlna.xcore.xtank.sw2_n))))
print bank_node_max_v

* peak of every tank code, 2.5 MHz steps
foreach code 0 1 2 3 4 5 6 7
  let sweep_bit2 = floor($code / 4)
  let sweep_bit1 = floor($code / 2) - 2 * sweep_bit2
  let sweep_bit0 = $code - 2 * floor($code / 2)
  alterparam tc2 = $&sweep_bit2
  alterparam tc1 = $&sweep_bit1
  alterparam tc0 = $&sweep_bit0
  reset
  ac lin 601 4.5g 6g
  let sweep_gain = mag(v(out_p) - v(out_n))
  let sweep_gain_db = db(sweep_gain / 0.5)
  wrdata tank_sweep_code{$code}.txt sweep_gain_db
  let sweep_mask = sweep_gain ge vecmax(sweep_gain)
  let sweep_peak = vecmax(real(frequency) * sweep_mask) / 1e6
  set peak$code = "$&sweep_peak"
end
echo "tank_peak0_mhz = $peak0"
echo "tank_peak1_mhz = $peak1"
echo "tank_peak2_mhz = $peak2"
echo "tank_peak3_mhz = $peak3"
echo "tank_peak4_mhz = $peak4"
echo "tank_peak5_mhz = $peak5"
echo "tank_peak6_mhz = $peak6"
echo "tank_peak7_mhz = $peak7"

* steps between adjacent codes, reach of the bank from the reset code
let peaks = vector(8)
let peaks[0] = $peak0
let peaks[1] = $peak1
let peaks[2] = $peak2
let peaks[3] = $peak3
let peaks[4] = $peak4
let peaks[5] = $peak5
let peaks[6] = $peak6
let peaks[7] = $peak7
let steps = peaks[0,6] - peaks[1,7]
let tank_step_min_mhz = vecmin(steps)
let tank_step_max_mhz = vecmax(steps)
let tank_untrimmed_mhz = peaks[4] - 5200
let tank_reach_up_mhz = peaks[0] - peaks[4]
let tank_reach_down_mhz = peaks[4] - peaks[7]
let tank_margin_mhz = min(peaks[0] - 5200, 5200 - peaks[7])
print tank_step_min_mhz tank_step_max_mhz tank_untrimmed_mhz tank_reach_up_mhz tank_reach_down_mhz tank_margin_mhz
.endc
.end
