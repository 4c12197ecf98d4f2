# Crossings

Each block's shortest bench was run once outside CI with `make crossings` on 2026-12-23, on the schematic: `ac` for the cascode and the whole amplifier, `tank_sweep` for the tank, and the leaf benches `bias`, `buffer` and `esd_clamp`. The corners are ss_cold (slow and cold), ff_hot_low (ff, 1.425 V, 85 C), ff_passives_slow (ff and fast HBTs with slow resistors and capacitors, 1.5 V, 27 C) and ss_passives_fast (the opposite, 1.5 V, 27 C).

No block stopped working and no row was missed.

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
| Clamp leakage (uA) | 0.000007 | 0.024 | 0.0007 | 0.00003 |
| Peak vcc on the HBM pulse (V) | 2.95 | 2.97 | 2.66 | 3.05 |
