# Crossings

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
