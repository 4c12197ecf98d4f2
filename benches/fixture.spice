* ferro-tune bench fixture: package, pins, reference and mixer load

.param tc2=1 tc1=0 tc0=0 bc2=1 bc1=0 bc0=0
.param supply_v={vdd}
.param iref_current=100u

* Add 1 Tohm from every node to ground. Without it the operating point of
* one trim step failed at ss_passives_fast, with ngspice's stepping stalled.
.option rshunt=1e12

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

* static trim pins through 1 kohm
vtc2 tc2_drive 0 {vlogic*tc2}
vtc1 tc1_drive 0 {vlogic*tc1}
vtc0 tc0_drive 0 {vlogic*tc0}
vbc2 bc2_drive 0 {vlogic*bc2}
vbc1 bc1_drive 0 {vlogic*bc1}
vbc0 bc0_drive 0 {vlogic*bc0}
rtc2 tc2_drive tc2 1k
rtc1 tc1_drive tc1 1k
rtc0 tc0_drive tc0 1k
rbc2 bc2_drive bc2 1k
rbc1 bc1_drive bc1 1k
rbc0 bc0_drive bc0 1k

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
