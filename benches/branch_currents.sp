ferro-tune branch currents: DC current of every drawn branch at bias code 111
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* supply
vsupply supply 0 {supply_v}

* inputs at their DC level, 50 ohm per side
rsrc_p rfin_p 0 50
rsrc_n rfin_n 0 50

* Run this deck with --schematic, because its probes name the schematic's
* instances. The extraction holds capacitance only, so the drawn cells carry
* the schematic's DC currents.
.control
* force bias code 111
* The driver current rises at every code step, so no code that the trim can
* keep draws more.
echo "branches: operating point at bias code 111"
alterparam bc2 = 1
alterparam bc1 = 1
alterparam bc0 = 1
reset
op
let supply_ma = -i(vsupply) * 1e3
let bias_code = 4 * (v(bc2) gt 0.5) + 2 * (v(bc1) gt 0.5) + (v(bc0) gt 0.5)
let vcc_v = v(vcc) - v(chip_gnd)
print supply_ma bias_code vcc_v

* sum the buffer's branches, each half
echo "branches: lna_buffer"
foreach side p n
  let follower_c = @q.xlna.xcore.xbuffer.xqfollow_{$side}.qnpn13g2[ic]
  let follower_e = -@q.xlna.xcore.xbuffer.xqfollow_{$side}.qnpn13g2[ie]
  let sink1 = @q.xlna.xcore.xbuffer.xqsink_{$side}1.qnpn13g2[ic]
  let sink2 = @q.xlna.xcore.xbuffer.xqsink_{$side}2.qnpn13g2[ic]
  let sink_bases = @q.xlna.xcore.xbuffer.xqsink_{$side}1.qnpn13g2[ib] + @q.xlna.xcore.xbuffer.xqsink_{$side}2.qnpn13g2[ib]
  let buffer_follower_c_{$side}_ma = follower_c * 1e3
  let buffer_follower_e_{$side}_ma = follower_e * 1e3
  let buffer_sink1_c_{$side}_ma = sink1 * 1e3
  let buffer_sink2_c_{$side}_ma = sink2 * 1e3
  let buffer_sink_b_{$side}_ua = sink_bases * 1e6
  print buffer_follower_c_{$side}_ma buffer_follower_e_{$side}_ma buffer_sink1_c_{$side}_ma buffer_sink2_c_{$side}_ma buffer_sink_b_{$side}_ua
end

* sum the cascode's branches, each half
echo "branches: lna_cascode"
foreach side p n
  let cascode_c = 0
  let cascode_b = 0
  let cascode_c_max = 0
  foreach unit 0 1 2 3
    let unit_c = @q.xlna.xcore.xcascode.xqcascode_{$side}{$unit}.qnpn13g2[ic]
    let cascode_c = cascode_c + unit_c
    let cascode_c_max = max(cascode_c_max, unit_c)
    let cascode_b = cascode_b + @q.xlna.xcore.xcascode.xqcascode_{$side}{$unit}.qnpn13g2[ib]
  end
  let driver_c = 0
  let driver_e = 0
  let driver_b = 0
  let driver_e_max = 0
  foreach unit 0 1 2 3 4 5 6 7
    let unit_e = -@q.xlna.xcore.xcascode.xqdrive_{$side}{$unit}.qnpn13g2[ie]
    let driver_c = driver_c + @q.xlna.xcore.xcascode.xqdrive_{$side}{$unit}.qnpn13g2[ic]
    let driver_e = driver_e + unit_e
    let driver_e_max = max(driver_e_max, unit_e)
    let driver_b = driver_b + @q.xlna.xcore.xcascode.xqdrive_{$side}{$unit}.qnpn13g2[ib]
  end
  let clamp = abs(@q.xlna.xcore.xcascode.xqclamp_{$side}.qnpn13g2[ie])
  let cascode_tank_{$side}_ma = cascode_c * 1e3
  let cascode_unit_c_{$side}_ma = cascode_c_max * 1e3
  let cascode_mid_{$side}_ma = driver_c * 1e3
  let cascode_emitter_{$side}_ma = driver_e * 1e3
  let cascode_driver_e_{$side}_ma = driver_e_max * 1e3
  let cascode_base_{$side}_ua = driver_b * 1e6
  let cascode_vcasc_{$side}_ua = cascode_b * 1e6
  let cascode_clamp_{$side}_ua = clamp * 1e6
  print cascode_tank_{$side}_ma cascode_unit_c_{$side}_ma cascode_mid_{$side}_ma cascode_emitter_{$side}_ma cascode_driver_e_{$side}_ma cascode_base_{$side}_ua cascode_vcasc_{$side}_ua cascode_clamp_{$side}_ua
end

* sum the mirror array by leg
echo "branches: lna_bias"
let ref_c = 0
let ref_b = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let ref_c = ref_c + @q.xlna.xcore.xbias.xqref{$unit}.qnpn13g2[ic]
  let ref_b = ref_b + @q.xlna.xcore.xbias.xqref{$unit}.qnpn13g2[ib]
end
let sink_c = 0
foreach unit 0 1 2 3 4 5 6 7
  let sink_c = sink_c + @q.xlna.xcore.xbias.xqsink{$unit}.qnpn13g2[ic]
end
let fixed_c = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let fixed_c = fixed_c + @q.xlna.xcore.xbias.xqfixed{$unit}.qnpn13g2[ic]
end
let bias_qref_ma = ref_c * 1e3
let bias_qref_unit_ua = ref_c / 20 * 1e6
let bias_qsink_ma = sink_c * 1e3
let bias_qsink_unit_ua = sink_c / 8 * 1e6
let bias_qfixed_ma = fixed_c * 1e3
let bias_qfixed_unit_ua = fixed_c / 31 * 1e6
print bias_qref_ma bias_qref_unit_ua bias_qsink_ma bias_qsink_unit_ua bias_qfixed_ma bias_qfixed_unit_ua

* read the trim bits through their switches
let bias_bit0_ma = @n.xlna.xcore.xbias.xmbit0.nsg13_lv_nmos[ids] * 1e3
let bias_bit1_ma = @n.xlna.xcore.xbias.xmbit1.nsg13_lv_nmos[ids] * 1e3
let bias_bit2_ma = @n.xlna.xcore.xbias.xmbit2.nsg13_lv_nmos[ids] * 1e3
let bias_bit_unit_ua = bias_bit2_ma / 48 * 1e3
print bias_bit0_ma bias_bit1_ma bias_bit2_ma bias_bit_unit_ua

* read the PMOS mirrors, diodes and cascode divider
let bias_mtrim_ma = abs(@n.xlna.xcore.xbias.xmtrim.nsg13_hv_pmos[ids]) * 1e3
let bias_mbias_ma = abs(@n.xlna.xcore.xbias.xmbias.nsg13_hv_pmos[ids]) * 1e3
let bias_msink_ma = abs(@n.xlna.xcore.xbias.xmsink.nsg13_hv_pmos[ids]) * 1e3
let bias_mvsink_ma = abs(@n.xlna.xcore.xbias.xmvsink.nsg13_hv_pmos[ids]) * 1e3
let qb_c = 0
let qb_e = 0
foreach unit 0 1 2 3
  let qb_c = qb_c + @q.xlna.xcore.xbias.xqb{$unit}.qnpn13g2[ic]
  let qb_e = qb_e - @q.xlna.xcore.xbias.xqb{$unit}.qnpn13g2[ie]
end
let qv_c = @q.xlna.xcore.xbias.xqv0.qnpn13g2[ic] + @q.xlna.xcore.xbias.xqv1.qnpn13g2[ic]
let qv_e = -@q.xlna.xcore.xbias.xqv0.qnpn13g2[ie] - @q.xlna.xcore.xbias.xqv1.qnpn13g2[ie]
let bias_qb_c_ma = qb_c * 1e3
let bias_qb_e_ma = qb_e * 1e3
let bias_qv_c_ma = qv_c * 1e3
let bias_qv_e_ma = qv_e * 1e3
let bias_rb_ua = abs(v("n.xlna.xcore.xbias.xrb.nr1#flow(b_re1)")) * 1e6
let bias_rv_ua = abs(v("n.xlna.xcore.xbias.xrv.nr1#flow(b_re1)")) * 1e6
let bias_rtop_ma = abs(v("n.xlna.xcore.xbias.xrtop.nr1#flow(b_re1)")) * 1e3
let bias_rbottom_ma = abs(v("n.xlna.xcore.xbias.xrbottom.nr1#flow(b_re1)")) * 1e3
let bias_vcc_ma = bias_mtrim_ma + bias_mbias_ma + bias_msink_ma + bias_mvsink_ma + bias_rtop_ma
print bias_mtrim_ma bias_mbias_ma bias_msink_ma bias_mvsink_ma bias_vcc_ma
print bias_qb_c_ma bias_qb_e_ma bias_qv_c_ma bias_qv_e_ma bias_rb_ua bias_rv_ua bias_rtop_ma bias_rbottom_ma

* read the tank's load and hold resistors and bank switches
echo "branches: lna_tank"
foreach side p n
  let tank_load_{$side}_ua = abs(v("n.xlna.xcore.xtank.xrload_{$side}.nr1#flow(b_re1)")) * 1e6
  let hold = 0
  foreach bit 0 1 2
    let hold = max(hold, abs(v("n.xlna.xcore.xtank.xrhold{$bit}_{$side}.nr1#flow(b_re1)")))
  end
  let tank_hold_{$side}_ua = hold * 1e6
  print tank_load_{$side}_ua tank_hold_{$side}_ua
end
let tank_switch_ua = 1e6 * max(abs(@n.xlna.xcore.xtank.xmbank0.nsg13_lv_nmos[ids]), max(abs(@n.xlna.xcore.xtank.xmbank1.nsg13_lv_nmos[ids]), abs(@n.xlna.xcore.xtank.xmbank2.nsg13_lv_nmos[ids])))
print tank_switch_ua
.endc
.end
