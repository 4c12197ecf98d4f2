* ferro-tune core: the leaf cells and their nets

* Estimated wire loads of the nets between cells, which no drawing holds
* yet. Each is taken at about 0.1 fF/um of Metal3 to Metal5 over substrate.
* A drawn cell's own wiring comes from its extracted netlist, so its share
* of these loads is gone.
* - driver base, pad to cascode cell, about 150 um: 15 fF
* - emitter, cascode cell to the emitter coil's landing, about 100 um: 10 fF
* - tank node, cascode cell to tank and buffer, about 250 um: 25 fF
* - output, buffer cell to the macro's pin, about 50 um: 5 fF
.subckt lna_core pad_p pad_n bin_p bin_n e_p e_n tank_p tank_n out_p out_n vcc vss iref
+ tc2 tc1 tc0 bc2 bc1 bc0 vss_rf
xesd pad_p pad_n vcc vss vss_rf lna_esd
xcascode bin_p bin_n e_p e_n tank_p tank_n vbias vcasc vss lna_cascode
xtank tank_p tank_n tc2 tc1 tc0 vcc vss lna_tank
xdecap vcc vss lna_decap
xbuffer tank_p tank_n out_p out_n vsink vcc vss lna_buffer
xbias iref bc2 bc1 bc0 vbias vcasc vsink vcc vss lna_bias

* wire loads
cwire_bin_p bin_p vss 15f
cwire_bin_n bin_n vss 15f
cwire_e_p e_p vss 10f
cwire_e_n e_n vss 10f
cwire_tank_p tank_p vss 25f
cwire_tank_n tank_n vss 25f
cwire_out_p out_p vss 5f
cwire_out_n out_n vss 5f
.ends lna_core
