# Crossings

## Schematic, first circuit

Each block's shortest bench was run once outside CI with `make crossings` on 2026-12-23, on the schematic: `ac` for the cascode and the whole amplifier, `tank_sweep` for the tank, and the leaf benches `bias`, `buffer` and `esd_clamp`. The corners are ss_cold (slow and cold), ff_hot_low (ff, 1.425 V, 85 C), ff_passives_slow (ff and fast HBTs with slow resistors and capacitors, 1.5 V, 27 C) and ss_passives_fast (the opposite, 1.5 V, 27 C).

A first pass stopped at ss_passives_fast, after the ground diodes of `lna_esd` were added: the operating point of one trim step failed in the `ac` and `tank_sweep` benches, with ngspice's gmin and source stepping stalled. The bench fixture now adds 1 Tohm from every node to ground (`.option rshunt=1e12`), which draws at most 1.6 pA and let every run converge. In the second pass no block stopped working and no row was missed. The table gives that pass.

| Figure | ss_cold | ff_hot_low | ff_passives_slow | ss_passives_fast |
|---|---|---|---|---|
| Gain after trim (dB) | 16.28 | 14.76 | 17.29 | 15.16 |
| Peak error after trim (MHz) | 45 | 20 | 15 | 10 |
| Worst S11 (dB) | -12.8 | -16.2 | -19.9 | -14.6 |
| Kept tank and bias codes | 000, 000 | 110, 000 | 001, 000 | 110, 011 |
| Bank margin past 5.2 GHz (MHz) | 50 | 47.5 | 82.5 | 80 |
| Driver current at code 100 (mA) | 5.88 | 6.07 | 6.13 | 5.75 |
| Greatest bias step (%) | 7.11 | 7.09 | 7.13 | 7.11 |
| Buffer loss (dB) | -0.31 | -0.36 | -0.28 | -0.37 |
| Least sink Vce, buffer bench (V) | 0.54 | 0.65 | 0.67 | 0.65 |
| Clamp leakage (uA) | 0.00002 | 0.025 | 0.0007 | 0.00004 |
| Peak vcc on the HBM pulse (V) | 2.95 | 3.01 | 2.69 | 3.08 |
| Peak across vss_rf and vss on the HBM pulse (V) | 2.96 | 2.91 | 2.94 | 2.94 |
| Bank switch node DC (mV) | 2.4 | 2.5 | 2.6 | 2.4 |

## Drawn cells

`make crossings` was run again on 2026-12-24 with the four drawn cells simulated from their extracted netlists, the re-placed bias range and the centred bank. No block stopped working and no row of the specification or of the project was missed at any crossing. The table gives that run.

| Figure | ss_cold | ff_hot_low | ff_passives_slow | ss_passives_fast |
|---|---|---|---|---|
| Gain after trim (dB) | 16.07 | 14.14 | 15.18 | 14.53 |
| Peak error after trim (MHz) | 30 | 25 | 35 | 0 |
| Worst S11 (dB) | -13.6 | -10.9 | -10.8 | -13.5 |
| Kept tank and bias codes | 000, 100 | 110, 100 | 001, 000 | 110, 111 |
| Supply current after trim (mA) | 13.31 | 13.57 | 11.20 | 15.05 |
| Bank margin past 5.2 GHz (MHz) | 27.5 | 37.5 | 57.5 | 65 |
| Largest bank step (MHz) | 87.5 | 90 | 90 | 87.5 |
| Driver current at code 100 (mA) | 4.53 | 4.67 | 4.72 | 4.43 |
| Greatest bias step (%) | 6.94 | 6.92 | 6.96 | 6.94 |
| Buffer loss (dB) | -0.33 | -0.38 | -0.30 | -0.39 |
| Least sink Vce, buffer bench (V) | 0.54 | 0.65 | 0.67 | 0.65 |
| Clamp leakage (uA) | 0.00001 | 0.025 | 0.0007 | 0.00003 |
| Peak vcc on the HBM pulse (V) | 2.95 | 2.99 | 2.68 | 3.07 |
| Peak across vss_rf and vss on the HBM pulse (V) | 3.74 | 3.68 | 3.71 | 3.71 |
| Bank switch node DC (mV) | 2.5 | 2.6 | 2.6 | 2.5 |

The trim acts at the passives' crossings. With fast HBTs and slow passives the search keeps bias code 000 and saves 2.3 mA. With slow HBTs and fast passives the rppd loads are low, no code reaches the search's 15 dB at 27 C, and the search keeps code 111 at 14.53 dB. That part still meets the 13 dB of the specification at this crossing, which runs at 27 C, but it has 1.5 dB less guard than the search asks for, and the same part at 85 C is not covered by any corner. The case stays open in `signoff/pending`.

## Base-emitter clamp and rebuilt ground pair

`make crossings` was run once more on 2026-12-24 after the drivers' base-emitter clamp was drawn into `lna_cascode` and the ground pair of `lna_esd` was rebuilt for the whole-amplifier zap. No block stopped working and no row of the specification or of the project was missed at any crossing.

| Figure | ss_cold | ff_hot_low | ff_passives_slow | ss_passives_fast |
|---|---|---|---|---|
| Gain after trim (dB) | 15.94 | 14.02 | 15.05 | 14.41 |
| Peak error after trim (MHz) | 30 | 25 | 35 | 5 |
| Worst S11 (dB) | -13.5 | -11.0 | -10.8 | -13.4 |
| Kept tank and bias codes | 000, 100 | 110, 100 | 001, 000 | 110, 111 |
| Supply current after trim (mA) | 13.31 | 13.57 | 11.20 | 15.05 |
| Bank margin past 5.2 GHz (MHz) | 27.5 | 40 | 55 | 67.5 |
| Largest bank step (MHz) | 87.5 | 90 | 87.5 | 90 |
| Driver current at code 100 (mA) | 4.53 | 4.67 | 4.72 | 4.43 |
| Greatest bias step (%) | 6.94 | 6.92 | 6.96 | 6.94 |
| Buffer loss (dB) | -0.33 | -0.38 | -0.30 | -0.39 |
| Least sink Vce, buffer bench (V) | 0.54 | 0.65 | 0.67 | 0.65 |
| Clamp leakage (uA) | 0.00001 | 0.024 | 0.0007 | 0.00003 |
| Peak vcc on the HBM pulse (V) | 2.95 | 2.97 | 2.66 | 3.05 |
| Peak across vss_rf and vss on the HBM pulse (V) | 1.69 | 1.61 | 1.65 | 1.65 |
| Bank switch node DC (mV) | 2.5 | 2.6 | 2.6 | 2.5 |

At ss_passives_fast the search still keeps code 111, now at 14.41 dB, so the open item stands.

## Trim pins on the chip's logic and the damped ground pair

`make crossings` was run once more on 2026-12-25 at commit 75f67f2, after the bench fixture began to drive the trim pins from kit logic cells on the macro's `vss` and a 20 ohm resistor was placed across the ground pair of `lna_esd` (design note "Common mode with the trim pins on the chip's logic"). No block stopped working. The target prints the first line of each block bench, so the table below is what was read of those runs. Every figure in it meets its row, and at ss_passives_fast, the last crossing, signoff's table shows every row of the `ac` bench met, the ten mismatch samples among them.

| Figure | ss_cold | ff_hot_low | ff_passives_slow | ss_passives_fast |
|---|---|---|---|---|
| Gain after trim (dB) | 15.94 | 14.03 | 15.05 | 14.41 |
| Peak error after trim (MHz) | 30 | 25 | 35 | 5 |
| Worst S11 (dB) | -13.5 | -11.0 | -10.8 | -13.4 |
| Kept tank and bias codes | 000, 100 | 110, 100 | 001, 000 | 110, 111 |
| Supply current after trim (mA) | 13.32 | 13.59 | 11.21 | 15.07 |
| Bank margin past 5.2 GHz (MHz) | 27.5 | 40 | 55 | 67.5 |
| Largest bank step (MHz) | 87.5 | 90 | 87.5 | 90 |
| Driver current at code 100 (mA) | 4.53 | 4.67 | 4.72 | 4.43 |
| Greatest bias step (%) | 6.94 | 6.92 | 6.96 | 6.94 |
| Buffer loss (dB) | -0.33 | -0.38 | -0.30 | -0.39 |
| Least sink Vce, buffer bench (V) | 0.54 | 0.65 | 0.67 | 0.65 |
| Clamp leakage (uA) | 0.000007 | 0.024 | 0.0007 | 0.00003 |
| Peak vcc on the HBM pulse (V) | 2.95 | 2.97 | 2.66 | 3.05 |
| Peak across vss_rf and vss on the HBM pulse (V) | 1.65 | 1.56 | 1.61 | 1.61 |
| Bank switch node DC (mV) | 2.5 | 2.6 | 2.7 | 2.5 |

The stability bench ran at the 27 crossings of tt, ss and ff with 1.425, 1.5 and 1.575 V (vlogic 1.08, 1.2 and 1.32 V) and -20, 27 and 85 C, each with the trim logic's ground on the macro's `vss` and on a ground pad of its own (1 nH, 0.5 ohm to the board). The passives follow the process (typical, wcs and bcs). The table gives the least common-mode K after trim. The least over the 54 runs is 2.14 (ff, 1.575 V, -20 C, logic on its own pad), and the greatest common-mode delta is 0.56 (ff, 1.575 V, -20 C, logic on `vss`). In every run the common mode was the worse of the two modes.

| Process, supply | -20 C | 27 C | 85 C | -20 C, own pad | 27 C, own pad | 85 C, own pad |
|---|---|---|---|---|---|---|
| tt, 1.425 V | 2.58 | 3.12 | 3.65 | 2.57 | 3.15 | 3.93 |
| tt, 1.5 V | 2.57 | 3.08 | 3.60 | 2.56 | 3.14 | 3.92 |
| tt, 1.575 V | 2.56 | 3.04 | 3.55 | 2.55 | 3.12 | 3.90 |
| ss, 1.425 V | 2.93 | 3.36 | 3.94 | 3.09 | 3.76 | 4.36 |
| ss, 1.5 V | 2.89 | 3.31 | 3.88 | 3.07 | 3.74 | 4.34 |
| ss, 1.575 V | 2.85 | 3.26 | 3.82 | 3.06 | 3.72 | 4.31 |
| ff, 1.425 V | 2.17 | 2.60 | 3.19 | 2.16 | 2.60 | 3.17 |
| ff, 1.5 V | 2.16 | 2.59 | 3.17 | 2.15 | 2.58 | 3.16 |
| ff, 1.575 V | 2.15 | 2.58 | 3.15 | 2.14 | 2.57 | 3.14 |

At ss_passives_fast the search still keeps code 111, at 14.41 dB, so the open item stands.
