ferro-tune ac bench: gain, peak, S11 and imbalance after trim
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* differential source, 50 ohm per side
.param vin_cm=0
vsrc_p src_p 0 dc {vin_cm} ac 0.5
vsrc_n src_n 0 dc {vin_cm} ac 0.5 180
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50


* The operating point after the trim failed at ss_hot on some drawings, with
* ngspice's source stepping stalled in the HBTs' self-heating. Gear with a
* tighter reltol converges there.
.option method=gear reltol=1e-4
.control
* peak at the reset codes, at the corner's supply and temperature
ac lin 201 4.7g 5.7g
let untrimmed_gain = mag(v(out_p) - v(out_n))
let untrimmed_mask = untrimmed_gain ge vecmax(untrimmed_gain)
let peak_error_untrimmed_mhz = abs(vecmax(real(frequency) * untrimmed_mask) - 5.2e9) / 1e6
set untrimmed = "$&peak_error_untrimmed_mhz"

.include $ROOT/benches/trim.ctl

.include $ROOT/benches/conditions.ctl

* supply current with the kept codes, from the operating point above
let supply_trimmed_ma = -i(vsupply) * 1e3
print supply_trimmed_ma

* tester's sweep, 5 MHz steps, 5.2 GHz at index 100
ac lin 201 4.7g 5.7g
let gain = mag(v(out_p) - v(out_n)) / 0.5
let gain_db = db(gain[100])
let peak_mask = gain ge vecmax(gain)
let peak_error_mhz = abs(vecmax(real(frequency) * peak_mask) - 5.2e9) / 1e6
let peak_error_untrimmed_mhz = $untrimmed

* differential reflection, 100 ohm, 5.15 to 5.35 GHz
let gamma = 2 * (v(rfin_p) - v(rfin_n)) - 1
let gamma_db = db(gamma)
let s11_db = vecmax(gamma_db[90,130])

* single-ended gains of the halves
let half_p = db(mag(v(out_p)) / 0.5)
let half_n = db(mag(v(out_n)) / 0.5)
let imbalance_db = abs(half_p[100] - half_n[100])
print gain_db peak_error_mhz peak_error_untrimmed_mhz s11_db imbalance_db
.endc
.end
