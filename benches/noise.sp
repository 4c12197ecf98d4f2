ferro-tune noise bench: noise figure at 5.2 GHz after trim
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* Source resistors are noiseless here: their share is added below at 290 K,
* whatever the corner's temperature. The mixer load's 2 kohm stays noisy,
* so the total output noise also counts the mixer's input resistance.
.param vin_cm=0
vsrc_p src_p 0 dc {vin_cm} ac 0.5
vsrc_n src_n 0 dc {vin_cm} ac 0.5 180
rsrc_p src_p rfin_p 50 noisy=0
rsrc_n src_n rfin_n 50 noisy=0


* Gear with a tighter reltol, as in the ac bench, because the operating
* point at ss_hot fails without it on the present drawings.
.option method=gear reltol=1e-4
.control
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/conditions.ctl

* transfer from each source resistor to the differential output
alter @vsrc_n[acmag] = 0
ac lin 1 5.2e9 5.2e9
let transfer_p = mag(v(out_p) - v(out_n)) / 0.5
set transfer_p = "$&transfer_p"
alter @vsrc_n[acmag] = 0.5
alter @vsrc_p[acmag] = 0
ac lin 1 5.2e9 5.2e9
let transfer_n = mag(v(out_p) - v(out_n)) / 0.5
set transfer_n = "$&transfer_n"
alter @vsrc_p[acmag] = 0.5

* amplifier noise over the source's share at 290 K
noise v(out_p, out_n) vsrc_p lin 1 5.2e9 5.2e9
let source_share = 4 * 1.380649e-23 * 290 * 50 * ($transfer_p^2 + $transfer_n^2)
let nf_db = 10 * log10(1 + onoise_spectrum^2 / source_share)
print nf_db
.endc
.end
