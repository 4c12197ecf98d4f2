ferro-tune stability bench: Rollett K and delta after trim, both modes
.include $ROOT/design/models/coil_q15.spice
.include $ROOT/design/models/rf_pad.spice
.include $ROOT/design/lna_core.spice
.include $ROOT/design/lna.spice
.include $ROOT/benches/fixture.spice

* Shunt every node to ground by 1 Gohm, at most 1.6 nA a node. With the
* fixture's 1 Tohm the operating point after the trim failed at ss_hot on
* the drawn cells (design note "Operating point on the drawn cells").
.option rshunt=1e9

* supply
vsupply supply 0 {supply_v}

* Port 1 at the RF pins, 50 ohm per side. in_p and in_n set the ac drive of
* each side, so the same sources give differential and common mode.
.param vin_cm=0 in_p=0.5 in_n=-0.5 out_p=0 out_n=0 port_r=1e12
vsrc_p src_p 0 dc {vin_cm} ac {in_p}
vsrc_n src_n 0 dc {vin_cm} ac {in_n}
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50

* Port 2 at the outputs, 50 ohm per side through 1 nF, beside the mixer
* load and on the chip's ground as the mixer is. port_r keeps it open during
* the trim search.
vport_p port_p chip_gnd dc 0 ac {out_p}
vport_n port_n chip_gnd dc 0 ac {out_n}
rport_p port_p term_p {port_r}
rport_n port_n term_n {port_r}
cport_p term_p out_p 1n
cport_n term_n out_n 1n

.control
* curves for the datasheet go to the run folder
set wr_singlescale
set wr_vecnames

.include $ROOT/benches/trim.ctl

.include $ROOT/benches/conditions.ctl

* Mode 1 is differential: ports of 100 ohm, a source of 1 V across each.
* Mode 2 is common: ports of 25 ohm, 1 V on both sides. S from the port voltages.
alterparam port_r = 50
foreach mode 1 2
  if $mode = 1
    alterparam in_p = 0.5
    alterparam in_n = -0.5
  else
    alterparam in_p = 1
    alterparam in_n = 1
  end
  alterparam out_p = 0
  alterparam out_n = 0
  reset
  ac dec 40 100meg 10g
  if $mode = 1
    let s11 = 2 * (v(rfin_p) - v(rfin_n)) - 1
    let s21 = 2 * (v(term_p) - v(term_n))
  else
    let s11 = v(rfin_p) + v(rfin_n) - 1
    let s21 = v(term_p) + v(term_n)
  end
  set forward = $curplot
  alterparam in_p = 0
  alterparam in_n = 0
  if $mode = 1
    alterparam out_p = 0.5
    alterparam out_n = -0.5
  else
    alterparam out_p = 1
    alterparam out_n = 1
  end
  reset
  ac dec 40 100meg 10g
  if $mode = 1
    let s22 = 2 * (v(term_p) - v(term_n)) - 1
    let s12 = 2 * (v(rfin_p) - v(rfin_n))
  else
    let s22 = v(term_p) + v(term_n) - 1
    let s12 = v(rfin_p) + v(rfin_n)
  end
  let s11 = {$forward}.s11
  let s21 = {$forward}.s21
.include $ROOT/benches/rollett.ctl
  let delta_magnitude = mag(delta)
  wrdata stability_mode{$mode}.txt rollett delta_magnitude
  echo "stability: mode $mode (1 differential, 2 common), least K $&k_mode, greatest delta $&delta_mode"
  set k_mode$mode = "$&k_mode"
  set delta_mode$mode = "$&delta_mode"
end

.include $ROOT/benches/worst_mode.ctl
let k_common = $k_mode2
let delta_common = $delta_mode2
print k_min delta_max k_common delta_common
.endc
.end
