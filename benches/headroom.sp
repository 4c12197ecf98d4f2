ferro-tune headroom bench: transistor Vce with the -24 dBm tone after trim
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* -24 dBm tone, 50 ohm per side
vsrc_p src_p 0 dc 0 ac 0.5 sin(0 28.21m 5.2g)
vsrc_n src_n 0 dc 0 ac 0.5 180 sin(0 -28.21m 5.2g)
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50

.option method=gear reltol=1e-4
.control
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/conditions.ctl

* Vce over the settled periods, both halves
tran 2p 6n 3n 2p
let driver_p = v(xlna.xcore.xcascode.mid_p) - v(xlna.e_p)
let driver_n = v(xlna.xcore.xcascode.mid_n) - v(xlna.e_n)
let cascode_p = v(xlna.tank_p) - v(xlna.xcore.xcascode.mid_p)
let cascode_n = v(xlna.tank_n) - v(xlna.xcore.xcascode.mid_n)
let sink_p = v(out_p) - v(chip_gnd)
let sink_n = v(out_n) - v(chip_gnd)
let follower_p = v(vcc) - v(out_p)
let follower_n = v(vcc) - v(out_n)
let driver_vce_min_v = min(vecmin(driver_p), vecmin(driver_n))
let cascode_vce_max_v = max(vecmax(cascode_p), vecmax(cascode_n))
let sink_vce_min_v = min(vecmin(sink_p), vecmin(sink_n))
let follower_vce_max_v = max(vecmax(follower_p), vecmax(follower_n))
print driver_vce_min_v cascode_vce_max_v sink_vce_min_v follower_vce_max_v
.endc
.end
