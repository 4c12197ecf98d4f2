* ferro-tune model: bias cell with the cells that it feeds

* The cascode and buffer cells load the bias cell's outputs, and the
* package's bond wires, the coils' series resistance and the ESD cell's
* path between the grounds set the DC levels as in the amplifier. The wrapper
* deck gives the resistances as bond_r, emitter_r and tank_r.
* Only the ESD cell's ground pair carries current here, so its vcc sits on
* the core's ground and its pads at the source's 0 V. On vcc its clamp
* stopped the operating point at ss_hot, for a leakage of about 1 nA.
vsupply supply 0 {vdd}
rbond_vcc supply vcc {bond_r}
rbond_gnd chip_gnd 0 {bond_r}
rbond_rf rf_gnd 0 {bond_r}
iiref 0 iref 100u
xbias iref bc2 bc1 bc0 vbias vcasc vsink vcc chip_gnd lna_bias
xcascode bin_p bin_n e_p e_n tank_p tank_n vbias vcasc chip_gnd lna_cascode
xbuffer tank_p tank_n out_p out_n vsink vcc chip_gnd lna_buffer
xesd 0 0 chip_gnd chip_gnd rf_gnd lna_esd
rbin_p bin_p 0 1meg
rbin_n bin_n 0 1meg

* meters in the tank and emitter feeds
vmeter_tank_p vcc tank_feed_p 0
vmeter_tank_n vcc tank_feed_n 0
rtank_p tank_feed_p tank_p {tank_r}
rtank_n tank_feed_n tank_n {tank_r}
vmeter_e_p e_p e_feed_p 0
vmeter_e_n e_n e_feed_n 0
re_p e_feed_p rf_gnd {emitter_r}
re_n e_feed_n rf_gnd {emitter_r}

* bias code pins through 1 kohm
vbc2 bc2_drive 0 {vlogic}
vbc1 bc1_drive 0 0
vbc0 bc0_drive 0 0
rbc2 bc2_drive bc2 1k
rbc1 bc1_drive bc1 1k
rbc0 bc0_drive bc0 1k

.control
set wr_singlescale
set wr_vecnames
foreach pass 0 1
  .include passes.ctl
  alter @vsupply[dc] = $&pass_supply

  * Levels go to the cascode deck against the emitter and to the buffer
  * deck against the core's ground, as each of those decks holds them.
  set code_pins = bc
  foreach code 0 1 2 3 4 5 6 7
    .include codes.ctl
    op
    let vbias_v = v(vbias) - v(e_p)
    let vcasc_v = v(vcasc) - v(e_p)
    let vtank_v = v(tank_p) - v(e_p)
    let vbe_v = v(xcascode.base_p) - v(e_p)
    let vsink_v = v(vsink) - v(chip_gnd)
    let vbuffer_v = v(tank_p) - v(chip_gnd)
    let vcc_v = v(vcc) - v(chip_gnd)
    let emitter_a = i(vmeter_e_p)
    let supply_a = -i(vsupply)
    wrdata bias_{$condition}_{$code}.txt vbias_v vcasc_v vtank_v vbe_v vsink_v vbuffer_v vcc_v emitter_a supply_a
    echo "model blocks: bias at $condition, code $code, driver emitter $&emitter_a A"
  end
end
.endc
