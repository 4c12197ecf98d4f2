ferro-tune tran bench: tone gain and compression after trim
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* Tone source, 50 ohm per side. tone is the peak source voltage per side:
* -40 dBm available into 100 ohm is 4.472 mV, -24 dBm is 28.21 mV.
.param vin_cm=0 tone=4.472m
vsrc_p src_p 0 dc {vin_cm} ac 0.5 sin({vin_cm} {tone} 5.2g)
vsrc_n src_n 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {-tone} 5.2g)
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50

.option method=gear reltol=1e-4
.control
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/conditions.ctl

* small-signal gain
ac lin 1 5.2e9 5.2e9
let small_signal_db = db(mag(v(out_p) - v(out_n)) / 0.5)
set small_signal_db = "$&small_signal_db"

* -40 dBm tone: 3 ns to settle, then 26 whole periods (5 ns)
tran 2p 8n 3n 2p
linearize
let tone_out = v(out_p) - v(out_n)
set tone_source = 4.472e-3
.include $ROOT/benches/tone.ctl
let gain_db = tone_gain_db
print gain_db

* -24 dBm tone, same codes
alterparam tone = 28.21m
reset
tran 2p 8n 3n 2p
linearize
let tone_out = v(out_p) - v(out_n)
set tone_source = 28.21e-3
.include $ROOT/benches/tone.ctl
.include $ROOT/benches/compression.ctl
print compression_db
.endc
.end
