ferro-tune HBM bench: zaps into the unpowered amplifier
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice

.option method=gear reltol=1e-4

* HBM network: 100 pF, 1.5 kohm, and 1.5 uH for a 2 ns rise
.param vzap=2000
chbm hbm_store 0 100p ic={vzap}
rhbm hbm_store hbm_series 1.5k
lhbm hbm_series hbm_out 1.5u

* Route the pulse to the zapped pin and tie the reference pin to ground.
* The control section sets each path to 1 mohm or leaves it open at 1 Tohm.
.param hit_rfin_p=1e12 hit_rfin_n=1e12 hit_vss_rf=1e12
.param tie_vss=1e12 tie_vcc=1e12 tie_vss_rf=1e12
rhit_rfin_p hbm_out rfin_p {hit_rfin_p}
rhit_rfin_n hbm_out rfin_n {hit_rfin_n}
rhit_vss_rf hbm_out pin_vss_rf {hit_vss_rf}
rtie_vss pin_vss 0 {tie_vss}
rtie_vcc pin_vcc 0 {tie_vcc}
rtie_vss_rf pin_vss_rf 0 {tie_vss_rf}

* Bond wires of the supply and ground pins, as in the other benches. The RF
* pins are driven at the pad.
rbond_vcc pin_vcc bond_vcc 0.5
lbond_vcc bond_vcc vcc 1n
rbond_vss pin_vss bond_vss 0.5
lbond_vss bond_vss chip_vss 1n
rbond_rf pin_vss_rf bond_rf 0.5
lbond_rf bond_rf vss_rf 1n

* Give every pin 1 Gohm to ground, so that a pin left floating keeps a DC
* path. The trim pins reach only MOS gates and would have none. At 2 kV the
* resistor takes 2 uA.
ropen_rfin_p rfin_p 0 1g
ropen_rfin_n rfin_n 0 1g
ropen_vcc pin_vcc 0 1g
ropen_vss pin_vss 0 1g
ropen_vss_rf pin_vss_rf 0 1g
ropen_out_p out_p 0 1g
ropen_out_n out_n 0 1g
ropen_iref iref 0 1g
ropen_tc2 tc2 0 1g
ropen_tc1 tc1 0 1g
ropen_tc0 tc0 0 1g
ropen_bc2 bc2 0 1g
ropen_bc1 bc1 0 1g
ropen_bc0 bc0 0 1g

* unpowered amplifier
xlna rfin_p rfin_n out_p out_n vcc chip_vss vss_rf iref tc2 tc1 tc0 bc2 bc1 bc0 lna

.control
* name the zaps
set zap_pins = ( rfin_p rfin_p rfin_p rfin_p rfin_p rfin_p rfin_n rfin_n rfin_n rfin_n rfin_n rfin_n vss_rf vss_rf )
set zap_refs = ( vss vss vcc vcc vss_rf vss_rf vss vss vcc vcc vss_rf vss_rf vss vss )
set zap_volts = ( 2000 -2000 2000 -2000 2000 -2000 2000 -2000 2000 -2000 2000 -2000 2000 -2000 )

* start the worst cases
setplot const
let driver_reverse_vbe_v = -100
let hbt_reverse_vbe_v = -100
let hbt_vce_v = -100
let hbt_vcb_v = -100
let vcc_peak_v = -100
let pad_p_diode_peak_a = 0
let pad_n_diode_peak_a = 0
let ground_pair_peak_a = 0
let pad_diode_reverse_v = -100
let ground_reverse_vbe_v = -100
let driver_reverse_vbe_zap = 0
let hbt_reverse_vbe_zap = 0
let hbt_vce_zap = 0
let hbt_vcb_zap = 0
let vcc_peak_zap = 0
let pad_p_diode_zap = 0
let pad_n_diode_zap = 0
let ground_pair_zap = 0
let pad_diode_reverse_zap = 0
let ground_reverse_vbe_zap = 0

foreach zap 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set pin = $zap_pins[$zap]
  set ref = $zap_refs[$zap]
  set volts = $zap_volts[$zap]

  * connect the HBM network and the reference pin
  alterparam hit_rfin_p = 1e12
  alterparam hit_rfin_n = 1e12
  alterparam hit_vss_rf = 1e12
  alterparam tie_vss = 1e12
  alterparam tie_vcc = 1e12
  alterparam tie_vss_rf = 1e12
  alterparam hit_$pin = 1m
  alterparam tie_$ref = 1m
  alterparam vzap = $volts
  reset

  * Save after every reset. A device current saved before it keeps only
  * its last value.
  save v(rfin_p) v(rfin_n) v(vcc) v(chip_vss) v(vss_rf) v(out_p) v(out_n)
  save v(xlna.e_p) v(xlna.e_n) v(xlna.tank_p) v(xlna.tank_n)
  save v(xlna.xcore.xcascode.base_p) v(xlna.xcore.xcascode.base_n)
  save v(xlna.xcore.xcascode.mid_p) v(xlna.xcore.xcascode.mid_n)
  save v(xlna.xcore.vcasc) v(xlna.xcore.vsink)
  save @d.xlna.xcore.xesd.xd1.diodevdd_2kv[id] @d.xlna.xcore.xesd.xd2.diodevss_2kv[id]
  save @d.xlna.xcore.xesd.xd3.diodevdd_2kv[id] @d.xlna.xcore.xesd.xd4.diodevss_2kv[id]
  save i(lbond_rf) i(l.xlna.xle_p.l1) i(l.xlna.xle_n.l1)

  * Run four time constants of the HBM network with the step limited to 2 ns.
  * The edge sets its own steps, and a 5 ns limit gave the same peaks on zap 4,
  * whose driver Vce peaks latest.
  tran 0.1n 600n 0 2n uic

  * name the HBT terminals: drivers, cascodes, followers, buffer sinks
  let driver_b_p = v(xlna.xcore.xcascode.base_p)
  let driver_b_n = v(xlna.xcore.xcascode.base_n)
  let driver_c_p = v(xlna.xcore.xcascode.mid_p)
  let driver_c_n = v(xlna.xcore.xcascode.mid_n)
  let driver_e_p = v(xlna.e_p)
  let driver_e_n = v(xlna.e_n)
  let cascode_b = v(xlna.xcore.vcasc)
  let tank_p = v(xlna.tank_p)
  let tank_n = v(xlna.tank_n)
  let sink_b = v(xlna.xcore.vsink)

  * reduce this zap to its peaks
  let reverse_vbe = max(vecmax(driver_e_p - driver_b_p), vecmax(driver_e_n - driver_b_n))
  let other_vbe = max(vecmax(driver_c_p - cascode_b), vecmax(driver_c_n - cascode_b))
  let other_vbe = max(other_vbe, max(vecmax(v(out_p) - tank_p), vecmax(v(out_n) - tank_n)))
  let other_vbe = max(other_vbe, vecmax(v(chip_vss) - sink_b))
  * The base-emitter clamps sit in reverse across the drivers, so their own
  * reverse Vbe is the drivers' forward Vbe and their Vce the drivers' reverse.
  let other_vbe = max(other_vbe, max(vecmax(driver_b_p - driver_e_p), vecmax(driver_b_n - driver_e_n)))
  let vce = max(vecmax(driver_c_p - driver_e_p), vecmax(driver_c_n - driver_e_n))
  let vce = max(vce, max(vecmax(tank_p - driver_c_p), vecmax(tank_n - driver_c_n)))
  let vce = max(vce, max(vecmax(v(vcc) - v(out_p)), vecmax(v(vcc) - v(out_n))))
  let vce = max(vce, max(vecmax(v(out_p) - v(chip_vss)), vecmax(v(out_n) - v(chip_vss))))
  let vce = max(vce, max(vecmax(driver_e_p - driver_b_p), vecmax(driver_e_n - driver_b_n)))
  let vcb = max(vecmax(driver_c_p - driver_b_p), vecmax(driver_c_n - driver_b_n))
  let vcb = max(vcb, max(vecmax(tank_p - cascode_b), vecmax(tank_n - cascode_b)))
  let vcb = max(vcb, max(vecmax(v(vcc) - tank_p), vecmax(v(vcc) - tank_n)))
  let vcb = max(vcb, max(vecmax(v(out_p) - sink_b), vecmax(v(out_n) - sink_b)))
  let supply = vecmax(v(vcc) - v(chip_vss))

  * Take the pad diodes D1 to D4 by name. Take the ground pair as the
  * current that enters vss_rf through its bond wire and does not leave
  * through the emitter coils, which holds however the pair is built.
  let id1 = @d.xlna.xcore.xesd.xd1.diodevdd_2kv[id]
  let id2 = @d.xlna.xcore.xesd.xd2.diodevss_2kv[id]
  let id3 = @d.xlna.xcore.xesd.xd3.diodevdd_2kv[id]
  let id4 = @d.xlna.xcore.xesd.xd4.diodevss_2kv[id]
  let ground_pair = i(lbond_rf) - i(l.xlna.xle_p.l1) - i(l.xlna.xle_n.l1)
  let pad_p = max(vecmax(abs(id1)), vecmax(abs(id2)))
  let pad_n = max(vecmax(abs(id3)), vecmax(abs(id4)))
  let ground = vecmax(abs(ground_pair))
  let pad_reverse = max(vecmax(v(vcc) - v(rfin_p)), vecmax(v(rfin_p) - v(chip_vss)))
  let pad_reverse = max(pad_reverse, max(vecmax(v(vcc) - v(rfin_n)), vecmax(v(rfin_n) - v(chip_vss))))
  echo "zap $zap, $volts V into $pin against $ref: driver reverse Vbe $&reverse_vbe V, other reverse Vbe $&other_vbe V, Vce $&vce V, Vcb $&vcb V, vcc $&supply V, pad diodes $&pad_p A and $&pad_n A, ground pair $&ground A, pad diode reverse $&pad_reverse V"

  * keep the worst over the zaps
  if reverse_vbe > const.driver_reverse_vbe_v
    let const.driver_reverse_vbe_v = reverse_vbe
    let const.driver_reverse_vbe_zap = $zap
  end
  if other_vbe > const.hbt_reverse_vbe_v
    let const.hbt_reverse_vbe_v = other_vbe
    let const.hbt_reverse_vbe_zap = $zap
  end
  if vce > const.hbt_vce_v
    let const.hbt_vce_v = vce
    let const.hbt_vce_zap = $zap
  end
  if vcb > const.hbt_vcb_v
    let const.hbt_vcb_v = vcb
    let const.hbt_vcb_zap = $zap
  end
  if supply > const.vcc_peak_v
    let const.vcc_peak_v = supply
    let const.vcc_peak_zap = $zap
  end
  if pad_p > const.pad_p_diode_peak_a
    let const.pad_p_diode_peak_a = pad_p
    let const.pad_p_diode_zap = $zap
  end
  if pad_n > const.pad_n_diode_peak_a
    let const.pad_n_diode_peak_a = pad_n
    let const.pad_n_diode_zap = $zap
  end
  if ground > const.ground_pair_peak_a
    let const.ground_pair_peak_a = ground
    let const.ground_pair_zap = $zap
  end
  if pad_reverse > const.pad_diode_reverse_v
    let const.pad_diode_reverse_v = pad_reverse
    let const.pad_diode_reverse_zap = $zap
  end

  * keep the ground zaps apart as well
  if $zap > 12
    if reverse_vbe > const.ground_reverse_vbe_v
      let const.ground_reverse_vbe_v = reverse_vbe
      let const.ground_reverse_vbe_zap = $zap
    end
  end
  destroy all
end

* print the worst of the 14 zaps and the zap that gave it
setplot const
print driver_reverse_vbe_v driver_reverse_vbe_zap hbt_reverse_vbe_v hbt_reverse_vbe_zap
print hbt_vce_v hbt_vce_zap hbt_vcb_v hbt_vcb_zap vcc_peak_v vcc_peak_zap
print pad_p_diode_peak_a pad_p_diode_zap pad_n_diode_peak_a pad_n_diode_zap
print ground_pair_peak_a ground_pair_zap pad_diode_reverse_v pad_diode_reverse_zap
print ground_reverse_vbe_v ground_reverse_vbe_zap
.endc
.end
