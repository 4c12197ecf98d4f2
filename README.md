# ferro-tune

ferro-tune is a 5.2 GHz differential low-noise amplifier hard macro on IHP SG13G2 for the 5 GHz WLAN receiver of a camera sensor chip. Each half is an inductively degenerated npn13G2 driver under an npn13G2 cascode, sized by simultaneous noise and power match with the pad and ESD capacitance absorbed. The cascodes drive a low-impedance tuned tank with a 3-bit capacitor bank, and emitter followers carry the tank to the next mixer. A 3-bit bias trim sets the driver current. It runs from 1.425 to 1.575 V over -20 to 85 C and gives at least 13 dB of gain and at most 4 dB noise figure after trim.

```
        vcc (pad) ──┬──────────────┬───────────────┬────────────┐
                    Lt_p           Lt_n        [snubber]     [clamp]
                    │              │               │            │
rfin_p ─[pad]─┬─ Lb_p ─┐  tank_p ──┼── tank_n      vss (pad) ───┘
            [esd]      │  │  [lna_tank: fixed cmim, load, 3-bit bank] ◄── tc2 tc1 tc0
rfin_n ─[pad]─┴─ Lb_n ─┤  │        │
                  [lna_cascode]  [lna_buffer] ──► out_p, out_n (mixer input)
                       │     ▲         ▲
                Le_p, Le_n   vcasc     vsink
                       │     │         │
              vss_rf (pad)   [lna_bias] ◄── iref, bc2 bc1 bc0
```

The coils (Lb, Le, Lt) and the RF pads are lumped models with a Q of 15 at 5.2 GHz, outside the drawn core. Everything in `lna_core` is transistors and the PDK's resistors and capacitors.

## Results

All figures are from `signoff run signoff/lna.toml` of 2026-12-23 on the schematic netlists with estimated wire loads, after the production trim at 27 C and 1.5 V. No layout is drawn yet.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain at 5.2 GHz (dB) | at least 13 | 15.70 | 16.28 | 14.04 | 16.73 |
| Peak error after trim (MHz) | at most 60 | 10 | 45 | 35 | 35 |
| Peak error at reset codes (MHz) | printed | 75 | 295 | 310 | 195 |
| Noise figure (dB) | at most 4 | 1.77 | 1.61 | 2.68 | 1.25 |
| Worst S11, 5.15 to 5.35 GHz (dB) | at most -8 | -15.0 | -12.8 | -9.86 | -20.0 |
| Gain change at -24 dBm (dB) | at most 1 | 0.19 | 0.21 | 0.17 | 0.19 |
| Least Rollett K, worse mode | above 1 | 3.87 | 3.86 | 4.84 | 2.79 |
| Greatest delta, worse mode | below 1 | 0.48 | 0.48 | 0.45 | 0.52 |
| Transient gain at -40 dBm (dB) | at least 13 | 15.69 | 16.28 | 14.04 | 16.73 |
| Supply current, reset codes (mA) | at most 19 at tt | 15.86 | 15.64 | 15.45 | 15.48 |
| Kept tank code, bias code | | 011, 000 | 000, 000 | 000, 000 | 110, 000 |

Ten fixed-seed mismatch samples at tt gave 15.07 to 17.03 dB of gain and at most 0.11 dB of imbalance between the halves. The supply current settled within 2 % before the end of the 10 us ramp at every corner. The model rows (agreement with the transistors, IIP3 and the trim residual) are not measured, because the Python model is not built yet.

## Ports of `lna`

| Port | Kind | Level | Function |
|---|---|---|---|
| `rfin_p`, `rfin_n` | RF input, pad | 0 V to vcc DC | 100 ohm differential input. Blocked on chip, but the pad diodes conduct outside 0 V to vcc, so a source outside that range needs external blocking |
| `out_p`, `out_n` | RF output | about vcc - Vbe | Buffer outputs to the mixer, which couples them through its own capacitors |
| `vcc` | supply, pad | 1.425 to 1.575 V | The only supply |
| `vss` | ground, pad | 0 V | Core ground, clamp and decoupling |
| `vss_rf` | ground, pad | 0 V | Return of the emitter coils, with a bond wire of its own, joined to `vss` on chip by four pairs of anti-parallel ESD diodes |
| `iref` | bias input | about one Vbe | 100 uA flows into the pin from the chip's reference |
| `tc2`, `tc1`, `tc0` | static logic | 0 or vlogic | Tank code. A set bit switches its capacitor in, so 000 is the highest frequency. Reset value 100 |
| `bc2`, `bc1`, `bc0` | static logic | 0 or vlogic | Bias code, 000 is the lowest current. Reset value 100 |

The ground port is called `vss` because ngspice turns every node named gnd into node 0.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, GNU make, patch, Python 3.11 with NumPy and pytest (and matplotlib for `make sizing`), and `signoff`, the project's sign-off command. `.ci/run` installs the packages on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Netlists the five leaf schematics into `build/` and runs the amplifier benches (`ac`, `noise`, `tran`, `stability`, `startup`) at typical, printing their figures |
| `make test` | What CI runs: `signoff run signoff/lna.toml` over every corner, mismatch sample and planted fault, the list of open items, then the project's tests with pytest |
| `make sizing` | The four steps of the noise and power match at typical, with their plots in `doc/plots/` |
| `make schematics` | Rewrites the cascode and tank schematics from `design/draw_cells.py` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Design

The match follows four steps, run by `make sizing` at typical, and the figures here are from its run of 2026-12-23. Step 1 finds the NFmin floor of npn13G2 at about 75 uA per emitter. Step 2 sweeps the number of emitters at the 6 mA driver budget, and Re(Zopt) reaches 50 ohm per side at 76 emitters, built as eight Nx=10 instances. Steps 3 and 4 solve the emitter coil (139 pH plus 30 pH of wiring) and the base coil (2.67 nH) together for Zin = 50 ohm with the pad, the ESD diodes and the DC-block capacitor in place.

![NFmin against current density](doc/plots/snpm_nfmin_density.png)
![Re(Zopt) against emitters](doc/plots/snpm_zopt_emitters.png)
![Re(Zin) against Le](doc/plots/snpm_rezin_le.png)
![Im(Zin) against Lb](doc/plots/snpm_imzin_lb.png)

The tank is a 0.25 nH coil with about 3.4 pF per side, loaded to about 40 ohm per side, so its loaded Q is about 4.4 and the tank, not the input network, places the gain peak. The bank's LSB moves the peak by 70 to 95 MHz. The production trim runs at 27 C and 1.5 V. It keeps the tank code whose peak lies nearest 5.2 GHz, then the least bias code with 15 dB at 5.2 GHz (13 dB, 0.5 dB for the tester and 1.5 dB for temperature). Every bench runs that search from `benches/trim.ctl` and then measures at its corner.

The design review table is in `doc/design_review.rst` and the design notes, with each failure met, are in `doc/notes/`.

## Repository

| Folder | Holds |
|---|---|
| `design/` | Leaf schematics, the SPICE levels `lna_core` and `lna`, coil and pad models, the sizing script |
| `benches/` | ngspice decks, the shared trim search and the measurement control files |
| `signoff/` | The configuration, the copy of the locked limits and the open items |
| `tests/` | pytest tests, `cases/` written here, `faults/` planted bugs |
| `doc/` | Design review, design notes and plots |
