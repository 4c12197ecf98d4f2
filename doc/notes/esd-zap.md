# HBM zaps on the whole amplifier

The ESD testbench of lna_esd zaps the cell alone. The drivers of lna_cascode sit behind it: each base is joined to its RF pad through the base coil and a DC block of about 2 pF (cap_cmim, 36 um by 36 um), and each emitter returns through the emitter coil to `vss_rf`, which reaches `vss` only through the ground pair of lna_esd. What the drivers and the other HBTs see during a zap therefore depends on the whole amplifier, and the testbench `benches/esd_rf.sp` zaps the whole unpowered `lna`: extracted lna_cascode, lna_bias, lna_tank and lna_buffer, schematic lna_esd and lna_decap, and the pad and coil models.

## Testbench

The HBM network is the one of the ESD testbench: 100 pF charged to 2 kV (through `ic` on the capacitor and `tran ... uic`), 1.5 kohm, and 1.5 uH for a current rise of about 2 ns. The RF pins are driven at the pad. vcc, vss and vss_rf come through the bench's usual bond wires of 1 nH and 0.5 ohm. The pin that is zapped is joined to the network by 1 mohm, the pin zapped against is tied to ground by 1 mohm, and every other path is 1 Tohm. Every pin also has 1 Gohm to ground, because the trim pins reach only MOS gates and ngspice needs a DC path there. A floating pin therefore sees at most 2 uA of the pulse through that resistor. The out, iref and trim pins are never zapped and stay floating.

One copy of the amplifier is zapped 14 times. Before each zap the control section sets the paths with `alterparam` and `reset`, saves the nets it needs, and runs 600 ns (four time constants of the network) with the step limited to 2 ns. A limit of 5 ns gave the same peaks on the zap whose peak comes latest.

| Zap | Into | Against | Zap | Into | Against |
|---|---|---|---|---|---|
| 1, 2 | rfin_p, +2 kV and -2 kV | vss | 7, 8 | rfin_n, +2 kV and -2 kV | vss |
| 3, 4 | rfin_p | vcc | 9, 10 | rfin_n | vcc |
| 5, 6 | rfin_p | vss_rf | 11, 12 | rfin_n | vss_rf |
| 13, 14 | vss_rf, +2 kV and -2 kV | vss | | | |

The bench prints one line for each zap as it runs, then the worst of the 14 zaps for each figure, and beside it the number of the zap that gave it (`..._zap`).

| Figure | Definition |
|---|---|
| `driver_reverse_vbe_v` | Greatest V(e) - V(b) of a driver, from the nets `xcascode.base_p` and `base_n` and the emitter nets `e_p` and `e_n` |
| `ground_reverse_vbe_v` | The same over zaps 13 and 14 only |
| `hbt_reverse_vbe_v` | Greatest V(e) - V(b) of a cascode, follower, buffer sink or base-emitter clamp (a clamp's is its driver's V(b) - V(e)) |
| `hbt_vce_v` | Greatest V(c) - V(e) of a driver, cascode, follower, buffer sink or base-emitter clamp, collector above emitter |
| `hbt_vcb_v` | Greatest V(c) - V(b) of the same HBTs |
| `vcc_peak_v` | Peak of vcc over vss on the chip |
| `pad_p_diode_peak_a`, `pad_n_diode_peak_a` | Greatest current, either direction, in one pad diode of rfin_p (D1, D2) or rfin_n (D3, D4) |
| `ground_pair_peak_a` | Greatest current through the ground pair as a whole, taken as the current that enters vss_rf by its bond wire less what leaves through the emitter coils |
| `pad_diode_reverse_v` | Greatest reverse voltage across a pad diode, from vcc to the pad or from the pad to vss |

The bias block's HBTs are not probed. They sit between iref, vss and their own nodes, away from the pads.

## Limits

Each figure has a row of the project's own in the sign-off configuration, against a limit taken from the kit.

| Row | Limit | Source in the kit |
|---|---|---|
| `zap_driver_reverse_vbe`, `zap_ground_reverse_vbe`, `zap_hbt_reverse_vbe` | 1.6 V | vbe_max of the npn13G2 card, `sg13g2_hbt_mod.lib` |
| `zap_hbt_vce` | 1.6 V | vce_max of the same card |
| `zap_hbt_vcb` | 5.1 V | vbc_max of the same card |
| `zap_vcc` | 5 V | The bar of the clamp's own HBM row, under the least drain breakdown of sg13_hv_nmos (BVDSSNHV045, 5.3 V) in the SG13G2 Process Specification (Rev. 1.2), section 2.4, HV-NMOS |
| `zap_pad_p_diode`, `zap_pad_n_diode`, `zap_ground_pair` | 1.33 A | The 2 kV HBM class in the names diodevdd_2kv and diodevss_2kv, `sg13g2_esd.lib`: 2 kV through 1.5 kohm. The ground pair as a whole is held to the class of one diode |
| `zap_pad_diode_reverse` | 11.28 V | bv of diodevss_mod in `sg13g2_esd.lib` (diodevdd_mod has 11.81 V) |

Note that the card's limits are not the least values that the process specification guarantees for its test device (section 3.1, npn13g2): BVEBO is 1.0 V at least and 1.6 V as target, BVCEO 1.4 V and 1.6 V, BVCBO 3.8 V and 4.8 V. The specification gives VGS of at most 3.3 V for the hv devices in operation, which is not an ESD rating. The VBIC card has no emitter-base breakdown, so a reverse Vbe above its limit is not clamped by the model and the printed voltage is the stress itself.

The rows apply at all four corners. The part is unpowered, but the kit's HBT corners move the junction capacitances, and the diodes and the clamp change with temperature. At about 2 minutes a corner the bench is cheap enough to run at each.

## What the zaps showed

The table gives each zap at tt with the present lna_esd (zaps 7 to 12 match 1 to 6 within 1 %).

| Zap | Driver reverse Vbe (V) | Other reverse Vbe (V) | Vce (V) | Vcb (V) | vcc (V) | Pad diode (A) | Ground pair (A) | Pad diode reverse (V) |
|---|---|---|---|---|---|---|---|---|
| 1, +2 kV rfin_p against vss | 0.98 | 0.89 | 2.22 | 2.47 | 2.82 | 1.12 | 0.04 | 12.90 |
| 2, -2 kV rfin_p against vss | 5.41 | 1.68 | 1.13 | 5.43 | 0.06 | 1.29 | 0.005 | 8.53 |
| 3, +2 kV rfin_p against vcc | 1.07 | 0.98 | 0.19 | 0.84 | 0.03 | 1.29 | 0.02 | 11.45 |
| 4, -2 kV rfin_p against vcc | 5.34 | 2.33 | 3.27 | 6.99 | 2.82 | 1.29 | 0.005 | 11.35 |
| 5, +2 kV rfin_p against vss_rf | 0.15 | 0.78 | 3.11 | 2.37 | 2.65 | 1.14 | 1.10 | 12.82 |
| 6, -2 kV rfin_p against vss_rf | 7.46 | 1.34 | 0.72 | 5.31 | 0.06 | 1.29 | 1.29 | 8.53 |
| 13, +2 kV vss_rf against vss | 1.43 | 0.39 | 0.003 | 0.13 | 0.004 | 0.001 | 1.30 | 0.71 |
| 14, -2 kV vss_rf against vss | 0.00 | 0.01 | 0.64 | 0.20 | 0.00 | 0.001 | 1.30 | 0.60 |

### Negative zaps into an RF pad

The pad diode that conducts, D2 or D4 (diodevss_2kv), has a series resistance of 5.7 ohm (rs of 200 over its area of 35). At 1.29 A the pad falls to about -8.5 V against vss, and further by the drop of the ground pair when the zap is against vss_rf. Within the first 3 ns the driver base follows the pad through the DC block, while the emitter stays on vss_rf, so the drivers see 5.3 to 7.5 V of reverse Vbe and their collector-base junction up to 7 V. The base recovers only through the bias feed resistor, so the stress is long: with the first ground pair zap 6 still gave 2.2 V of reverse Vbe at 100 ns. Against vcc the clamp also turns on, and in the first nanosecond the cascode sees 3.27 V of Vce. Late in the pulse (about 200 to 460 ns) the driver Vce reaches 2.9 V and the cascode base, held by its decoupling, lags its emitter by 2.3 V.

### Positive zaps into an RF pad

D1 or D3 (diodevdd_2kv, 8.3 ohm) carries the pulse to vcc, and the clamp holds vcc at 2.8 V over vss at 1.1 to 1.3 A. The pad rises to 12.9 V, which puts 12.9 V across D2 in reverse, beyond its bv of 11.28 V, so D2 breaks down and carries about 0.17 A (zap 1 alone, first ground pair). With vcc at 2.8 V the buffer sink (out_p to vss, with the follower between it and vcc) sees 2.2 V of Vce, and the cascode about 2 V in the first nanosecond. Against vss_rf the emitters sit below vss by the drop of the ground pair as well, and the worst Vce reaches 3.1 V. The DC block charges while the base conducts, so the base ends up to 1.1 V below its emitter as the pulse decays.

### Zaps into vss_rf

The emitters follow vss_rf while the bases stay near vss through the bias network, so the drivers' reverse Vbe is the voltage across the ground pair less 0.2 to 0.4 V. With the first ground pair this was 3.27 V at tt. With vss_rf below vss the drivers are forward biased.

## Ground pair

With the first ground pair, zap 13 left 3.71 V across the grounds and 3.27 V of reverse Vbe on the drivers at tt (3.26 V at ss_cold). One diodevdd_2kv has 8.3 ohm of series resistance, so four in parallel drop 2.7 V at 1.3 A on top of the junction. Every unit added against it also puts about 30 fF between vss_rf and vss, and that capacitance reaches the common mode of the drivers. The stability figures below come from `signoff sim` of the stability bench. The zap figures come from this bench, or where marked from zap 13 alone, run by hand from the generated deck with the cell's netlist edited.

| Ground pair | Zap 13 reverse Vbe (V) | Least common-mode K | Kept |
|---|---|---|---|
| 4 diodevss_2kv and 4 diodevdd_2kv (first) | 3.27 tt, 3.26 ss_cold | 2.92 tt, 2.98 ss_cold, 4.20 ss_hot, 1.75 ff_cold | no |
| diodevdd_2kv m = 6 in four places | 1.23 tt, 1.25 ss_cold, 1.27 ff_cold | -0.38 tt | no |
| the same, and diodevss_2kv m = 6 in four places | 1.23 tt | not run | no: zap 5 Vce rose from 2.75 to 2.97 V and vcc from 2.18 to 2.49 V |
| diodevdd_2kv m = 2 in four places | 2.03 tt (zap 13 alone) | 2.86 tt | no |
| diodevdd_2kv m = 3 in four places | 1.63 tt, 1.65 ss_cold, 1.67 ff_cold (zap 13 alone) | 2.30 ss_hot | no |
| diodevdd_2kv m = 4 in four places, 4 diodevss_2kv | 1.43 tt, 1.45 ss_cold, 1.47 ff_cold (zap 13 alone) | 1.42 tt, 1.98 ss_cold, 0.87 ss_hot, 1.64 ff_cold | no |
| diodevdd_2kv m = 4 in four places, one n-well diode (D5) | 1.43 tt, 1.45 ss_cold, 1.38 ss_hot, 1.47 ff_cold | 2.21 tt, 2.42 ss_cold, 2.11 ss_hot, 1.77 ff_cold | yes |

In the kept version the diodes that conduct with vss_rf above vss are diodevdd_2kv with m = 4 in four places, and the four diodevss_2kv that conducted with vss_rf below vss are replaced by one diodevdd_2kv whose PAD and VDD are both on vss_rf. Its n-well to substrate diode carries that polarity at a sixth of the capacitance. The design note of lna_esd gives the details. The ESD testbench gave hbm_ground_peak_v 1.65 V at tt (3.71 V before), and clamp_leak_ua, ramp_clamp_ma, hbm_peak_v and pad_cap_ff within 6 % of their earlier values.

## Attempts on the RF zaps that were not kept

Both were run by hand from the generated deck with the cell's netlist edited, at tt.

| Change | Result | Why it was not kept |
|---|---|---|
| Pad diodes D1 to D4 with m = 4, ground pair at m = 6 both ways | Reverse Vbe of zap 6 from 7.25 to 3.33 V and of zap 2 from 5.39 to 1.85 V (those two zaps only) | Still above 1.6 V, and the pad capacitance would rise from about 50 fF to roughly 200 fF. 90 fF more input capacitance from the drawn cascode cell had already taken S11 at ss_hot to -7.94 dB until the coils were swept again (design note "Match after layout"), and the base coil sits in the `lna` level. Neither the pad capacitance nor S11 was simulated for this attempt |
| Clamp M3 6000 um and M1 400 um, ground pair at m = 6 | vcc from 2.83 to 2.39 V, worst Vce from 3.27 to 2.89 V, zap 1 Vce from 2.23 to 1.84 V | No row closes, so the clamp stayed as drawn in the schematic |

## Base-emitter clamp

Each half of lna_cascode holds one npn13G2 Nx=4 (Qclamp_p, Qclamp_n) connected as a diode across the drivers' base-emitter junction and in reverse to it. Its emitter is on `base_p` and its base and collector are on `e_p`, with the substrate on vss. When a zap pulls the base more than about 0.8 V below the emitter, the clamp's own base-emitter junction conducts and carries the DC block's displacement current. In operation it is reverse biased by the drivers' Vbe of about 0.77 V, inside its own vbe_max, and draws no current. The design note of the cascode layout describes where it is placed.

### Size

The clamp carries 34.6 mA at its peak in zap 6 at ss_cold, 0.14 ns into the zap, when the pad falls fastest. That value comes from zap 6 alone, run by hand from the generated deck with the clamp's emitter current saved. At that current most of the clamp's drop lies across its series resistance, which falls with the number of emitters. The smallest Nx that leaves at least 10 % of the 1.6 V limit at every corner is 4.

| Clamp | driver_reverse_vbe_v at tt (V) | At ss_cold (V) | Kept |
|---|---|---|---|
| none | 7.46 (6) | 7.67 (12) | no |
| npn13G2 Nx=2 | 1.46 (12) | 1.66 (6) | no: row missed at ss_cold |
| npn13G2 Nx=3 | not run | 1.46 (12) | no: 0.14 V of margin, less than 10 % |
| npn13G2 Nx=4 | 1.19 (12) | 1.33 (12) | yes |

The extraction holds no wire resistance. The clamp's wiring (the Metal2 leg from the base bus, the collector vias and the Metal4 strip from the emitter plane) comes to about 1.5 ohm from the drawn geometry, which would add about 50 mV at 35 mA, so the worst case at ss_cold is about 1.38 V.

### Figures before and after

From `signoff sim` of the bench. Before is the table of figures at each corner below. The zap that gave each figure is in parentheses.

| Figure | Row limit | tt before | tt after | ss_cold before | ss_cold after | ss_hot after | ff_cold after |
|---|---|---|---|---|---|---|---|
| driver_reverse_vbe_v (V) | 1.6 | 7.46 (6) | 1.19 (12) | 7.67 (12) | 1.33 (12) | 1.22 (12) | 1.15 (12) |
| ground_reverse_vbe_v (V) | 1.6 | 1.43 (13) | 0.77 (13) | 1.45 (13) | 0.82 (13) | 0.73 (13) | 0.82 (13) |
| hbt_reverse_vbe_v (V) | 1.6 | 2.33 (10) | 0.98 (3) | 2.64 (4) | 1.24 (4) | 0.94 (4) | 1.04 (9) |
| hbt_vce_v (V) | 1.6 | 3.27 (4) | 3.17 (4) | 3.43 (4) | 3.30 (4) | 3.50 (4) | 2.95 (4) |
| hbt_vcb_v (V) | 5.1 | 6.99 (10) | 2.63 (10) | 7.08 (4) | 2.73 (10) | 2.92 (10) | 2.67 (10) |
| vcc_peak_v (V) | 5 | 2.82 (4) | 2.83 (4) | 2.94 (10) | 2.94 (4) | 3.27 (4) | 2.52 (10) |
| pad_p_diode_peak_a (A) | 1.33 | 1.29 (2) | 1.29 (2) | 1.29 (2) | 1.29 (2) | 1.29 (2) | 1.29 (2) |
| pad_n_diode_peak_a (A) | 1.33 | 1.29 (8) | 1.29 (8) | 1.29 (8) | 1.29 (8) | 1.29 (8) | 1.29 (8) |
| ground_pair_peak_a (A) | 1.33 | 1.30 (13) | 1.30 (13) | 1.30 (14) | 1.30 (14) | 1.30 (13) | 1.30 (13) |
| pad_diode_reverse_v (V) | 11.28 | 12.90 (1) | 12.90 (7) | 12.90 (1) | 12.90 (1) | 13.10 (7) | 12.74 (1) |

The clamp also ends the collector-base stress, because the base no longer falls far below the emitter. Zaps 2 and 8 now give 1.00 V of driver reverse Vbe at tt (5.41 V before), and the worst Vcb falls from 6.99 to 2.63 V. The rows `zap_driver_reverse_vbe`, `zap_hbt_reverse_vbe` and `zap_hbt_vcb` are met at every corner. Vce and the pad diode's reverse voltage are almost unchanged (see Open rows).

The clamp's capacitance adds to the driver input. The ac and noise benches at ss_hot, run with and without it:

| Figure at ss_hot | Row limit | Without clamp | With clamp |
|---|---|---|---|
| gain_db after trim | at least 13 | 13.96 | 13.82 |
| s11_db | at most -8 | -10.72 | -10.47 |
| Least gain over ten mismatch samples (dB) | at least 13 | 13.79 | 13.81 |
| nf_db | at most 4 | 2.60 | 2.65 |

The trim kept tank code 000 and bias code 100 in both runs.

The stability bench, run with the clamp at every corner, gives a least common-mode K of 2.11 at tt, 2.33 at ss_cold, 1.81 at ss_hot and 1.83 at ff_cold, against the row's 1. The ground pair table above records 2.21, 2.42, 2.11 and 1.77 for the kept pair without the clamp. That run was not repeated here, so how much of the fall at ss_hot comes from the clamp is not known.

### Problems met

**Nx=2 missed the row at ss_cold.** The clamp's current is about 35 mA, not the 10 to 20 mA that the DC block's charge alone suggests, and at that current the drop of two emitters reached 1.66 V at ss_cold. Four emitters give 1.33 V.

**No room beside the drivers.** The driver block, the base trunk and the DC block's via stack leave no gap that holds a device. The clamp is placed beyond the far substrate rail, which makes the cell 15.2 um taller.

**The first collector landing was short.** Its Via3 row covered only 1.35 um of the collector strap, a few cuts of 9 ohm each, and the extraction does not see that resistance. The landing now runs the whole collector strap with 34 cuts, and the Metal2 and Metal4 legs are 2.55 um and 2.93 um wide.

**A hand run of the generated deck loaded no OSDI models.** The deck under `build/.../spec` relies on the kit's `.spiceinit`. The current probe was run from a copy of the deck with that file beside it and `PDK` set to `ihp-sg13g2`.

## Open rows

The base-emitter clamp closes the reverse base-emitter and collector-base rows of the negative RF zaps, and the pad diodes of the 4 kV class close the pad diodes' reverse voltage. `zap_hbt_vce` is still missed at every corner, and it carries the record of its attempts as `out_of_reach` in the sign-off configuration.

The worst Vce comes in the positive zaps into an RF pad against vss_rf and in the negative zaps against vcc. The pulse then runs through the rail clamp and, against vss_rf, through the ground pair as well, and the cascode and driver stack between vcc and vss_rf holds both drops. In the first nanosecond the stack's middle node does not share the voltage, so one HBT takes nearly all of it. Every HBT would stay under the card's vce_max of 1.6 V only if vcc stayed within about 1.6 V of vss_rf at 1.3 A. The ground pair alone drops about 1.4 V at that current with its 16 units, and more units pull the common mode's K below 1.

| Attempt | Worst Vce (V) |
|---|---|
| Rail clamp of 6000 um with a 400 um gate driver, ground pair at m = 6, tt | 2.89 |
| Pad diodes of the 4 kV class, tt | 3.26 |
| Base-emitter clamp of the drivers, tt and ss_cold | 3.17 and 3.30 |
| Rail clamp of 12000 um with an 800 um gate driver and the 4 kV pad diodes, tt (below) | 2.66 |

### Rail clamp four times wider

With the 4 kV pad diodes, M3 was made 12000 um wide and the gate driver M1 800 um, on an edited netlist in a copy of the project, without the base-emitter clamp. vcc then peaked at 2.11 V instead of 2.83 V, and the worst Vce moved to zap 5 (+2 kV into rfin_p against vss_rf) at 2.66 V. The clamp was not kept, because the row still fails and the wider clamp adds about four times the drain capacitance and leakage on vcc.

## Figures of the present design

From `signoff run --release signoff/lna.toml` of 2026-12-24, with the base-emitter clamp, the 2 kV pad diodes and the rebuilt ground pair. The reverse Vbe of the other HBTs includes the base-emitter clamps, whose reverse Vbe is their drivers' forward Vbe, and was taken again with `signoff sim` of the bench at each corner after they were added to it. The older tables below are kept as the record of how the design got here.

| Figure | Row limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| driver_reverse_vbe_v (V) | 1.6 | 1.19 | 1.33 | 1.22 | 1.15 |
| ground_reverse_vbe_v (V) | 1.6 | 0.77 | 0.82 | 0.73 | 0.82 |
| hbt_reverse_vbe_v (V), with the clamps | 1.6 | 1.08 | 1.24 | 1.04 | 1.12 |
| hbt_vce_v (V), missed | 1.6 | 3.17 | 3.30 | 3.50 | 2.95 |
| hbt_vcb_v (V) | 5.1 | 2.63 | 2.73 | 2.92 | 2.67 |
| vcc_peak_v (V) | 5 | 2.83 | 2.94 | 3.27 | 2.52 |
| pad_p_diode_peak_a, pad_n_diode_peak_a (A) | 1.33 | 1.29 | 1.29 | 1.29 | 1.29 |
| ground_pair_peak_a (A) | 1.33 | 1.30 | 1.30 | 1.30 | 1.30 |
| pad_diode_reverse_v (V), missed | 11.28 | 12.90 | 12.89 | 13.10 | 12.74 |

## Figures at each corner before the clamp

From `signoff sim` of the bench on 2026-12-24, before the base-emitter clamp was added. The four corner columns are the present lna_esd, and the last two the first ground pair, which was run at tt and ss_cold only. The zap that gave each figure is in parentheses.

| Figure | Row limit | tt | ss_cold | ss_hot | ff_cold | tt, first pair | ss_cold, first pair |
|---|---|---|---|---|---|---|---|
| driver_reverse_vbe_v (V) | 1.6 | 7.46 (6) | 7.67 (12) | 7.57 (12) | 7.31 (6) | 9.32 (6) | 9.54 (12) |
| ground_reverse_vbe_v (V) | 1.6 | 1.43 (13) | 1.45 (13) | 1.38 (13) | 1.47 (13) | 3.27 (13) | 3.26 (13) |
| hbt_reverse_vbe_v (V) | 1.6 | 2.33 (10) | 2.64 (4) | 2.45 (4) | 2.13 (10) | 2.32 (4) | 2.63 (4) |
| hbt_vce_v (V) | 1.6 | 3.27 (4) | 3.43 (4) | 3.59 (4) | 3.04 (4) | 3.27 (4) | 3.42 (4) |
| hbt_vcb_v (V) | 5.1 | 6.99 (10) | 7.08 (4) | 7.30 (4) | 6.66 (10) | 6.99 (10) | 7.08 (10) |
| vcc_peak_v (V) | 5 | 2.82 (4) | 2.94 (10) | 3.26 (1) | 2.52 (10) | 2.82 (4) | 2.94 (10) |
| pad_p_diode_peak_a (A) | 1.33 | 1.29 (2) | 1.29 (2) | 1.29 (2) | 1.29 (2) | 1.29 (2) | 1.29 (2) |
| pad_n_diode_peak_a (A) | 1.33 | 1.29 (8) | 1.29 (8) | 1.29 (8) | 1.29 (8) | 1.29 (8) | 1.29 (8) |
| ground_pair_peak_a (A) | 1.33 | 1.30 (13) | 1.30 (14) | 1.30 (13) | 1.30 (13) | 1.30 (13) | 1.30 (13) |
| pad_diode_reverse_v (V) | 11.28 | 12.90 (1) | 12.90 (1) | 13.10 (7) | 12.74 (7) | 12.91 (7) | 12.90 (1) |

The first-pair runs printed the ground zap's reverse Vbe on zap 13's progress line, before the bench had the figure of its own.

At ss_hot vcc reaches 3.26 V, under the row's 5 V but near the 3.3 V that the process specification gives for the hv gates in operation.

The bench takes about 2 minutes at a corner on one thread: 117 s at tt, 127 s at ss_cold, 99 s at ss_hot and 117 s at ff_cold.

## Pad diodes of the 4 kV class, not kept

The pad diodes' series resistance sets how far a zap drives the pad, and so the reverse voltage across the other pad diode, the drivers' collector-base voltage and the charge that the DC block carries into the driver base. The 2 kV diodes were replaced by the kit's diodevdd_4kv and diodevss_4kv, which have twice the area and half the resistance (4.1 and 2.9 ohm), on the netlist of a copy of the project. The pad capacitance rose from about 50 fF to 100.3 fF (esd_clamp bench at tt). These figures come from `signoff sim` of this bench with the cascode cell as it was before its base-emitter clamp.

| Figure | 2 kV diodes, tt | 4 kV diodes, tt | 4 kV diodes, ss_cold |
|---|---|---|---|
| driver_reverse_vbe_v | 7.46 | 4.84 | 4.98 |
| hbt_reverse_vbe_v | 2.33 | 1.54 | 1.79 |
| hbt_vce_v | 3.27 | 3.26 | 3.41 |
| hbt_vcb_v | 6.99 | 4.49 | 4.55 |
| pad_diode_reverse_v | 12.90 | 9.17 | 9.33 |
| vcc_peak_v | 2.82 | 2.83 | 2.94 |

With D1 and D3 alone of the 4 kV class, the reverse voltage was 11.35 V at tt, still above the 11.28 V of the row. With all four, the match absorbed the extra capacitance: the ac bench gave 15.26, 16.08, 14.00 and 15.99 dB of gain and -12.2, -13.6, -11.3 and -10.8 dB of S11 at tt, ss_cold, ss_hot and ff_cold, and the noise bench 2.60 dB at ss_hot. The common mode's Rollett K, however, fell to 0.88 at tt at the top of the stability sweep (10 GHz), and to 0.52 with the base-emitter clamp as well, against 2.11 with the 2 kV diodes and the clamp. The 2 kV diodes were therefore kept, and `zap_pad_diode_reverse` stays missed. Its record of attempts is in the sign-off configuration as `out_of_reach`:

| Attempt | pad_diode_reverse_v at tt (V) | Why it was not kept |
|---|---|---|
| Pad diodes with m = 4 and ground pair at m = 6 (above, attempts not kept) | not printed by that run | About 200 fF a pad; S11 and stability not run |
| D1 and D3 of the 4 kV class | 11.35 | Still above 11.28 V |
| All four pad diodes of the 4 kV class | 9.17 | Common-mode K 0.88 at 10 GHz, 0.52 with the base-emitter clamp |
| 2 kV diodes with the rail clamp of 12000 um and its 800 um gate driver | 12.44 | Still above 11.28 V; vcc fell from 2.83 to 2.10 V, but the upper diode's drop of about 10 V at 1.3 A remains |

The reverse voltage is the upper diode's drop at 1.3 A plus vcc. Under 11.28 V it needs the upper diode's resistance roughly halved, and the area that does so adds the capacitance that took the common mode below K = 1.
