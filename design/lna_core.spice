* ferro-tune core: the leaf cells and their nets

* Estimated wire loads until the core is drawn. Each RF net is taken as
* 100 to 200 um of Metal3 to Metal5 at about 0.1 fF/um over substrate, so
* 15 fF on a driver base, 10 fF on an emitter, 25 fF on a tank node (it also
* runs to the bank) and 15 fF on an output. They go when the layout key lands.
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
cwire_out_p out_p vss 15f
cwire_out_n out_n vss 15f
.ends lna_core
