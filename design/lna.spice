* ferro-tune: pads, coils and the core

* The base and emitter coils were first sized by make sizing, then set by a
* sweep of the whole amplifier with the drawn cascode cell, whose extracted
* input capacitance lowered Re(Zin). The design note "Match after layout"
* keeps the sweep.
* Each tank and emitter coil reaches the core through about 50 um of wiring,
* taken as 30 pH and 0.1 ohm in series. The emitter coil was sized with it.
.subckt lna rfin_p rfin_n out_p out_n vcc vss vss_rf iref tc2 tc1 tc0 bc2 bc1 bc0
+ lb=2.1n le=150p lt=236p

* RF pads
xpad_p rfin_p vss rf_pad c=60f
xpad_n rfin_n vss rf_pad c=60f

* base coils
xlb_p rfin_p bin_p coil_q15 l={lb}
xlb_n rfin_n bin_n coil_q15 l={lb}

* Emitter coils with their wiring. They return to a ground pad of their own,
* vss_rf. On the core's vss, whose bond wire the supply decoupling shares,
* the common mode saw a capacitive emitter return and went unstable near
* 1 to 2 GHz.
xle_p vss_rf le_p coil_q15 l={le}
xle_n vss_rf le_n coil_q15 l={le}
lwire_e_p le_p we_p 30p
rwire_e_p we_p be_p 0.1
lwire_e_n le_n we_n 30p
rwire_e_n we_n be_n 0.1

* Drawn emitter bus of the cascode cell, fed at its centre, from a flat-bar
* estimate of its outline. The extraction holds capacitance only.
lbus_e_p be_p bus_e_p 1.2p
rbus_e_p bus_e_p e_p 0.067
lbus_e_n be_n bus_e_n 1.2p
rbus_e_n bus_e_n e_n 0.067

* tank coils with their wiring
xlt_p vcc lt_p coil_q15 l={lt}
xlt_n vcc lt_n coil_q15 l={lt}
lwire_t_p lt_p wt_p 30p
rwire_t_p wt_p ct_p 0.1
lwire_t_n lt_n wt_n 30p
rwire_t_n wt_n ct_n 0.1

* Drawn tank loop of each side, from the coil's landing along the strap to
* the capacitors and back through the return planes: 7.5 pH and 0.03 ohm,
* from the flat-conductor formula and the kit's sheet resistances. The
* extraction holds capacitance only.
lloop_t_p ct_p loop_p 7.5p
rloop_t_p loop_p tank_p 0.03
lloop_t_n ct_n loop_n 7.5p
rloop_t_n loop_n tank_n 0.03

xcore rfin_p rfin_n bin_p bin_n e_p e_n tank_p tank_n out_p out_n vcc vss iref
+ tc2 tc1 tc0 bc2 bc1 bc0 vss_rf lna_core
.ends lna
