* ferro-tune bench fixture: package, pins, reference and mixer load

.param tc2=1 tc1=0 tc0=0 bc2=1 bc1=0 bc0=0
.param supply_v={vdd}
.param iref_current=100u

* Add 1 Tohm from every node to ground. Without it the operating point of
* one trim step failed at ss_passives_fast, with ngspice's stepping stalled.
.option rshunt=1e12

* Give the operating point 300 iterations, and each gmin step as many. With
* the trim pins on the kit's logic cells, single mismatch samples at ss_hot
* failed with the default 100, while the converged points are unchanged.
.option itl1=300 itl2=300

* Bond wires from the board to the chip. ngspice turns every node named gnd
* into node 0, in subcircuits too, so the chip's ground is vss inside the
* amplifier and chip_gnd here.
rbond_vcc supply bond_vcc 0.5
lbond_vcc bond_vcc vcc 1n
rbond_gnd 0 bond_gnd 0.5
lbond_gnd bond_gnd chip_gnd 1n
rbond_rf 0 bond_rf 0.5
lbond_rf bond_rf rf_gnd 1n

* amplifier
xlna rfin_p rfin_n out_p out_n vcc chip_gnd rf_gnd iref tc2 tc1 tc0 bc2 bc1 bc0 lna

* chip reference current into its pin
iiref 0 iref {iref_current}

* Trim pins from the chip's 1.2 V logic: a kit buffer on each pin, on a
* vlogic rail referenced to the macro's vss. The pins have no pads, so no
* path may reach the board's ground but through the chip's own grounds.
* logic_pad=1 gives the logic a ground pad of its own, 1 nH and 0.5 ohm to
* the board, in place of the macro's vss.
.param logic_pad=0
* Keep these two resistors moderate. With 1 mohm and 1 Tohm the trim's
* operating point failed at ff, 1.425 V, 85 C, and with 10 mohm one
* mismatch sample's failed at ss_hot.
rlogic_join chip_gnd logic_gnd {1 + logic_pad*1e9}
rbond_logic 0 bond_logic {0.5 + (1 - logic_pad)*1e9}
lbond_logic bond_logic logic_gnd 1n
vlogic_rail logic_vdd logic_gnd {vlogic}
vtc2 tc2_in logic_gnd {vlogic*tc2}
vtc1 tc1_in logic_gnd {vlogic*tc1}
vtc0 tc0_in logic_gnd {vlogic*tc0}
vbc2 bc2_in logic_gnd {vlogic*bc2}
vbc1 bc1_in logic_gnd {vlogic*bc1}
vbc0 bc0_in logic_gnd {vlogic*bc0}
xdrive_tc2 tc2 tc2_in logic_vdd logic_gnd sg13g2_buf_1
xdrive_tc1 tc1 tc1_in logic_vdd logic_gnd sg13g2_buf_1
xdrive_tc0 tc0 tc0_in logic_vdd logic_gnd sg13g2_buf_1
xdrive_bc2 bc2 bc2_in logic_vdd logic_gnd sg13g2_buf_1
xdrive_bc1 bc1 bc1_in logic_vdd logic_gnd sg13g2_buf_1
xdrive_bc0 bc0 bc0_in logic_vdd logic_gnd sg13g2_buf_1

* mixer input, per side
cmixer_p out_p chip_gnd 300f
ccouple_p out_p mixer_p 20p
rmixer_p mixer_p chip_gnd 2k
cmixer_n out_n chip_gnd 300f
ccouple_n out_n mixer_n 20p
rmixer_n mixer_n chip_gnd 2k

* Thermometer: 1 mA into a bench resistor with a 1 %/K coefficient about the
* 27 C nominal, so v(thermometer) reads the analysis temperature.
ithermometer 0 thermometer 1m
rthermometer thermometer 0 1k tc1=0.01 noisy=0
