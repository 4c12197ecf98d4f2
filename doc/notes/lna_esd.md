# lna_esd: input ESD protection

## Design

Each RF pad has the PDK's dual diodes at their default 2 kV areas: a diodevdd_2kv from the pad up to vcc and a diodevss_2kv from vss up to the pad. Their series resistance (8.3 and 5.7 ohm) lets a 2 kV zap drive the pad 12.9 V above vss and 8.5 V below it. The 4 kV areas halve that, but they took the common mode's K below 1 near 10 GHz (design note "HBM zaps on the whole amplifier"). A pad zap is steered into one of the rails, and an RC-triggered clamp between vcc and vss carries it to the other rail.

The clamp is a single sg13_hv_nmos that is 3000 um wide. Its gate is driven by one hv inverter whose input is the trigger node `trig`, fed from vcc through an rppd resistor and held to vss by a cap_cmim. In normal operation `trig` sits at vcc, the inverter output is low and the clamp is off. A fast edge on vcc leaves `trig` behind, the inverter pulls the clamp gate up to vcc, and the clamp stays on for about the trigger time constant. One inverter stage gives the right polarity with this RC orientation, so no further stages are used.

| Port | Direction | Function |
|------|-----------|----------|
| rf_p | inout | Positive RF pad |
| rf_n | inout | Negative RF pad |
| vcc | inout | Supply rail, 1.425 to 1.575 V |
| vss | inout | Ground rail |
| vss_rf | inout | Ground pad of the emitter coils, joined to vss by the ground pair |

| Instance | Device | Size | Reason |
|----------|--------|------|--------|
| D1, D3 | diodevdd_2kv | default | Pad to vcc, 2 kV class, 8.3 ohm |
| D2, D4 | diodevss_2kv | default | vss to pad, 2 kV class, 5.7 ohm |
| R1 | rppd | w = 0.5 um, l = 19 um, b = 9 | About 100 kohm at typical, in ten folded segments |
| C1 | cap_cmim | 80 um x 80 um | About 9.6 pF, giving a trigger time constant near 1 us |
| M1 | sg13_hv_pmos | w = 200 um, l = 0.45 um, ng = 20 | Keeps the clamp gate within 0.25 V of vcc during a 1.3 A pulse |
| M2 | sg13_hv_nmos | w = 50 um, l = 0.45 um, ng = 5 | Holds the clamp gate at vss in normal operation |
| M3 | sg13_hv_nmos | w = 3000 um, l = 0.45 um, ng = 300 | Carries the 1.3 A HBM peak at under 3.5 V |
| D6, D6_1 to D6_3 | diodevdd_2kv | m = 4 each, PAD on vss_rf, VDD on vss | Ground pair for vss_rf above vss |
| D5 | diodevdd_2kv | m = 1, PAD and VDD on vss_rf | Ground pair for vss_rf below vss, through its n-well to substrate diode |
| R2 | rppd | w = 20 um, l = 1.3 um | About 20 ohm across the ground pair, which damps the drivers' common-mode return near 10 GHz |

The trigger network draws no static current, because C1 blocks it. The static current is the off-state leakage of M3 and M1 plus the reverse current of the diodes.

The pad capacitance is that of the two reverse-biased diodes and depends on the pad voltage. You should absorb it in the input match. It is about 50 fF with the pad at 0.9 V (the driver base level, used in the testbench) and 53.6 fF with the pad at 0 V, at typical. The 4 kV diodes gave 100.3 fF at 0.9 V.

## Verification

The testbench `benches/esd_clamp.sp` runs on lna_esd alone and prints these figures:

| Figure | What is measured |
|--------|------------------|
| clamp_leak_ua | Current from vcc at the corner supply, from an operating point, in uA |
| ramp_clamp_ma | Peak current into vcc during a 10 us linear ramp from 0 V to the corner supply, in mA |
| hbm_peak_v | Peak vcc when 100 pF charged to 2 kV is discharged through 1.5 kohm and 1.5 uH into vcc of an unpowered cell, in V |
| pad_cap_ff | Capacitance from rf_p to ground at 5.2 GHz, from the imaginary part of the admittance, in fF |

The ramp current includes the charging current of C1 and of the diode and clamp junctions (about 2 uA in total), so the clamp itself conducts less than what is printed. During the ramp the clamp gate rises no higher than 0.2 V, and 40 us after the ramp the supply current is back at the leakage value.

The figures come from `signoff sim` runs of the bench at each corner on 2026-12-23, on the schematic.

| Corner | clamp_leak_ua | ramp_clamp_ma | hbm_peak_v | pad_cap_ff |
|--------|---------------|---------------|------------|------------|
| tt, 1.5 V, 27 C | 0.00011 | 0.0020 | 2.84 | 50.2 |
| ss_cold, 1.425 V, -20 C | 0.0000072 | 0.0022 | 2.95 | 49.1 |
| ss_hot, 1.425 V, 85 C | 0.0015 | 0.0020 | 3.41 | 52.2 |
| ff_cold, 1.575 V, -20 C | 0.000024 | 0.0020 | 2.54 | 48.2 |

The leakage budget of 1 uA also holds at ff, 1.575 V and 85 C, where the cell draws 0.026 uA.

## HBM rise time

The HBM network in the testbench has 1.5 uH in series, which gives a current rise of about 2.3 ns (10 to 90 %), the fast end of an HBM tester. Without it, the step of current is taken by the cell's own capacitance for the first 100 ps, and vcc overshoots before the clamp gate follows. With 10 nH in place of 1.5 uH (a rise of about 15 ps) the peak is 6.7 to 7.5 V over the four corners, and vcc stays above 5 V for 0.08 to 0.22 ns. Decoupling on the vcc rail outside this cell is expected to absorb such an edge, and a real HBM tester cannot produce it. With 7.5 uH (a 13 ns rise) the peak falls to 2.73 V at typical.

A zero-inductance run at ss_cold also stopped with "timestep too small" at the floating pad node of the unpowered cell. A small series inductance avoids it.

## rppd noise check

The testbench `benches/rppd_noise.sp` compares the output noise of a kit rppd (w = 1 um, l = 10 um, 2639 ohm at typical) with that of an ideal resistor of the same measured value. The ratio is 1.000 at 1 MHz and 0.998 at 5.2 GHz, where the rppd's own capacitance to its body lowers its impedance slightly. The kit's rppd model therefore produces full thermal noise in `.noise`, and noise figures that include rppd resistors are not optimistic.

## Notes on the testbenches

- Every `meas` result is printed as a figure and judged, so the ESD testbench takes peaks with `vecmax` instead.
- A current sense resistor of 1 mohm could not resolve microamperes against 1.5 V, so currents are read from the supply source.
- A `.noise` run with a single frequency point gives scalar vectors and no integrated-noise plot. The noise testbench therefore refers to the spectra by plot name (noise1 to noise4) and never indexes them.

## Ground pair

`vss_rf`, the emitter coils' own ground pad, is joined to `vss` by diodes in both directions, so a zap between `vss_rf` and any other pin reaches the clamp through diodes. The kit's diodes carry their substrate pin (VSS) on the substrate, which is `vss`, so every device of the pair has its VSS pin on `vss`.

- With `vss_rf` above `vss`, the current flows through D6 in four places: diodevdd_2kv with PAD on `vss_rf` and VDD on `vss`, each with m = 4, so 16 units in parallel.
- With `vss_rf` below `vss`, the current flows through D5, one diodevdd_2kv with PAD and VDD both on `vss_rf`. Its own diode is shorted, and the n-well to substrate diode of the cell (the kit's dsub_2kv, 0.02 ohm) conducts from `vss` to `vss_rf`.

The pair was first four anti-parallel pairs of single diodes, with diodevss_2kv (PAD on `vss_rf`) for `vss_rf` below `vss`. A 2 kV zap into `vss_rf` then left 3.71 V across the grounds at tt, and the whole-amplifier HBM bench (design note "HBM zaps on the whole amplifier") showed the drivers taking 3.27 V of it as reverse base-emitter voltage, against the card's vbe_max of 1.6 V. The series resistance of one diodevdd_2kv is about 8.3 ohm (rs of 289.6 over its area of 35), so the pair needs many units in parallel. Every unit also adds about 30 fF between the grounds, and that capacitance reaches the common mode of the drivers: with 24 units the least common-mode K at tt fell from 2.92 to -0.38, and with 16 units beside the four diodevss_2kv it fell to 0.87 at ss_hot. The well diode of D5 has a sixth of the capacitance of those four diodevss_2kv and a lower resistance, and it made room for the 16 units.

| Figure, tt unless stated | Four single pairs | 16 units and a well diode |
|---|---|---|
| Peak across the grounds, zap into vss_rf (`hbm_ground_peak_v`, either polarity) | 3.71 V | 1.65 V |
| Drivers' reverse Vbe, zap into vss_rf | 3.27 V | 1.43 V |
| Least common-mode K, tt / ss_cold / ss_hot / ff_cold, trim pins through 1 kohm to the board | 2.92 / 2.98 / 4.20 / 1.75 | 2.21 / 2.42 / 2.11 / 1.77 |

The cell's name gives its 2 kV HBM class for its own diode. The kit states no rating for the n-well to substrate diode that D5 uses, whose model has a series resistance of 0.02 ohm, so that path rests on the model alone.

After this change the ESD testbench was run again at tt only (`signoff sim` of 2026-12-24): clamp_leak_ua 0.00011, ramp_clamp_ma 0.0020, hbm_peak_v 2.84, pad_cap_ff 50.2 and hbm_ground_peak_v 1.65. The corner table above predates it. The ac bench, run once at ss_hot after the change, gave 13.96 dB of gain after trim and a worst S11 of -10.72 dB, and its rows at ss_hot held (ten mismatch samples from 13.79 to 14.09 dB, 14.01 and 14.15 dB with iref 10 % low and high, -10.72 dB with the inputs at vcc, 13.2 mA after trim). The ac bench was not run at the other corners, and the other amplifier benches were not run.

## Ground damping

R2, an rppd of about 20 ohm, sits across the ground pair. The pair's 0.5 pF alone made the drivers' common-mode emitter return capacitive near 10 GHz, which the common mode could not stand once the trim pins were driven from the chip's logic (design note "Common mode with the trim pins on the chip's logic"). R2 carries almost no DC, since the two grounds sit within millivolts of each other. In a zap between the grounds it runs beside the pair and carries about 80 mA at the peak, 4 mA per um of its width. With R2 in place the ESD testbench gives 1.61, 1.65, 1.57 and 1.64 V across the grounds at tt, ss_cold, ss_hot and ff_cold (`hbm_ground_peak_v`, `signoff sim` of 2026-12-25 at commit 5c2adf4), and the least common-mode K after trim is 3.08, 2.93, 3.94 and 2.15.
