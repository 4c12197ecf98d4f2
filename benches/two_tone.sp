ferro-tune two-tone bench: third-order intercept on transistors after trim
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* Two tones, 50 ohm per side. tone is the peak source voltage of each tone
* on each side: -30 dBm a tone is 14.14 mV, -36 dBm is 7.089 mV.
.param tone=14.14m
.csparam two_tone_source={tone}
vsrc_p src_p 0 dc 0 ac 0.5 sin(0 {tone} 5.195g)
vsrc_n src_n 0 dc 0 ac 0.5 180 sin(0 {-tone} 5.195g)
vtone_p rfin_drive_p src_p sin(0 {tone} 5.205g)
vtone_n rfin_drive_n src_n sin(0 {-tone} 5.205g)
rsrc_p rfin_drive_p rfin_p 50
rsrc_n rfin_drive_n rfin_n 50

* Hold the step near 2 ps. With normal step control the integration error
* lands on the product frequencies and reads as third-order products that
* do not scale 3:1 with the tones.
.option method=gear reltol=1e-4 trtol=1000
.control
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/conditions.ctl

* 40 ns for the bias nodes, then the tones' common period of 200 ns
tran 2p 240n 40n 2p
linearize
let two_tone_out = v(out_p) - v(out_n)
.include $ROOT/benches/two_tone.ctl
print two_tone_tone_dbm im3_low_dbc im3_high_dbc iip3_low_dbm iip3_high_dbm iip3_two_tone_dbm
.endc
.end
