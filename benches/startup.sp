ferro-tune startup bench: supply ramp at the reset codes
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply ramps from 0 to vdd in 10 us
vsupply supply 0 dc 0 pwl(0 0 10u {supply_v})

* quiet source, 50 ohm per side
vsrc_p src_p 0 0
vsrc_n src_n 0 0
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50

.option method=gear reltol=1e-4
.control
* reset codes from the fixture, no search
tran 5n 30u 0 20n
let supply_current = -i(vsupply)
let vdd_v = v(supply)[length(v(supply)) - 1]
let temp_c = 27 + (v(thermometer)[length(v(thermometer)) - 1] - 1) / 0.01
set ramp_end = 10e-6
.include $ROOT/benches/settle.ctl
let tank_code = 4 * (v(tc2)[length(v(tc2)) - 1] gt 0.5) + 2 * (v(tc1)[length(v(tc1)) - 1] gt 0.5) + (v(tc0)[length(v(tc0)) - 1] gt 0.5)
let bias_code = 4 * (v(bc2)[length(v(bc2)) - 1] gt 0.5) + 2 * (v(bc1)[length(v(bc1)) - 1] gt 0.5) + (v(bc0)[length(v(bc0)) - 1] gt 0.5)
print tank_code bias_code vdd_v temp_c supply_ma settle_us
.endc
.end
