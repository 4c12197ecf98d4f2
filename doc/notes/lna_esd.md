# lna_esd: input ESD protection

## Design

Each RF pad has the PDK's dual diodes at their default 2 kV areas: a diodevdd_2kv from the pad up to vcc and a diodevss_2kv from vss up to the pad. A pad zap is steered into one of the rails, and an RC-triggered clamp between vcc and vss carries it to the other rail.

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
| D1, D3 | diodevdd_2kv | default | Pad to vcc, 2 kV class |
| D2, D4 | diodevss_2kv | default | vss to pad, 2 kV class |
| R1 | rppd | w = 0.5 um, l = 19 um, b = 9 | About 100 kohm at typical, in ten folded segments |
| C1 | cap_cmim | 80 um x 80 um | About 9.6 pF, giving a trigger time constant near 1 us |
| M1 | sg13_hv_pmos | w = 200 um, l = 0.45 um, ng = 20 | Keeps the clamp gate within 0.25 V of vcc during a 1.3 A pulse |
| M2 | sg13_hv_nmos | w = 50 um, l = 0.45 um, ng = 5 | Holds the clamp gate at vss in normal operation |
| M3 | sg13_hv_nmos | w = 3000 um, l = 0.45 um, ng = 300 | Carries the 1.3 A HBM peak at under 3.5 V |

The trigger network draws no static current, because C1 blocks it. The static current is the off-state leakage of M3 and M1 plus the reverse current of the diodes.

The pad capacitance is that of the two reverse-biased diodes and depends on the pad voltage. You should absorb it in the input match. It is about 50 fF with the pad at 0.9 V (the driver base level, used in the testbench) and 53.6 fF with the pad at 0 V, at typical.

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

`vss_rf`, the emitter coils' own ground pad, is joined to `vss` by four anti-parallel pairs of 2 kV diodes, so a zap between `vss_rf` and any other pin reaches the clamp through diodes. With one pair the bench's 2 kV pulse into `vss_rf` left 8.5 V across the grounds, because the diode model's series resistance is about 5.7 ohm.

The kit's diodes carry their substrate pin (VSS) on the substrate, which is `vss`. The diodes that conduct with `vss_rf` below `vss` are diodevss_2kv with PAD on `vss_rf` and VSS on `vss`. The diodes that conduct with `vss_rf` above `vss` were first also diodevss_2kv, with VSS on `vss_rf`, which cannot be built: in silicon their substrate pin would tie `vss_rf` to `vss` through the substrate. They are now diodevdd_2kv with PAD on `vss_rf` and both VDD and VSS on `vss`, so every substrate pin is on `vss`.

With this change the peak across the grounds on the bench's pulse rose from 2.9 V to 3.71 V at tt (`hbm_ground_peak_v`, `signoff sim` of 2026-12-24), against the 5 V row. Whether the drivers' emitter-base junctions take part of that pulse is not simulated, because no bench zaps the whole amplifier yet.
