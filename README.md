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

The coils (Lb, Le, Lt) and the RF pads are lumped models with a Q of 15 at 5.2 GHz, outside the drawn core. Everything in `lna_core` is transistors and the PDK's resistors and capacitors. The cascode, bias, tank and buffer cells are drawn in Magic and simulated from their extracted netlists. The ESD cell and the supply decoupling (`lna_decap`) stay schematics.

## Results

The figures are from `signoff run --release signoff/lna.toml` of 2026-12-24, after the production trim at 27 C and 1.5 V. The cascode, bias, tank and buffer cells are simulated from their extracted netlists (capacitance only, with the drawn emitter bus and tank loop carried as estimated series elements), and the ESD and decoupling cells from their schematics. signoff labels such a mixed netlist "schematic" in its table. Its verdict line was `SIGNOFF OPEN lna (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The two open rows are the project's own zap rows `zap_hbt_vce`, missed after four recorded attempts, and `zap_pad_diode_reverse`, missed after three, each printed with its figure. Every row of the specification is met, and both planted circuit faults were caught. `signoff run --release` on each drawn cell's own configuration ended SIGNOFF PASS, with the planted layout fault caught by LVS in `lna_bias`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain at 5.2 GHz (dB) | at least 13 | 15.15 | 15.94 | 13.82 | 15.95 |
| Peak error after trim (MHz) | at most 60 | 0 | 30 | 20 | 35 |
| Peak error at reset codes (MHz) | printed | 80 | 300 | 310 | 180 |
| Noise figure (dB) | at most 4 | 1.77 | 1.58 | 2.65 | 1.25 |
| Worst S11, 5.15 to 5.35 GHz (dB) | at most -8 | -12.6 | -13.5 | -10.5 | -12.1 |
| Gain change from small signal to -24 dBm, 3 to 8 ns after the tone starts (dB) | at most 1 | 0.14 | 0.16 | 0.13 | 0.14 |
| Least Rollett K, worse mode | above 1 | 3.08 | 2.93 | 3.94 | 2.15 |
| Greatest delta, worse mode | below 1 | 0.51 | 0.51 | 0.45 | 0.56 |
| Transient gain at -40 dBm (dB) | at least 13 | 15.14 | 15.94 | 13.81 | 15.95 |
| Supply current after trim (mA) | at most 19 at tt, reset codes | 13.51 | 13.31 | 13.22 | 13.31 |
| Kept tank code, bias code | | 011, 100 | 000, 100 | 000, 100 | 110, 100 |
| Model's peak gain against the transistors (dB) | at most 1 | 0.002 | 0.002 | 0.002 | 0.002 |
| IIP3, model (dBm) | at least -12, stretch | -6.1 | -5.6 | -5.0 | -7.4 |
| IIP3, two-tone transient on transistors (dBm) | at least -12, stretch | -7.3 | | | |
| Worst peak error after trim over the 10 % spread about typical, model (MHz) | printed | 200 | 195 | 200 | 210 |
| Greatest reverse Vbe of a driver in a 2 kV zap (V) | at most 1.6 | 1.19 | 1.33 | 1.22 | 1.15 |
| Greatest Vce of any HBT in a 2 kV zap (V) | at most 1.6, open | 3.11 | 3.29 | 3.39 | 2.88 |
| Greatest reverse voltage across a pad diode in a 2 kV zap (V) | at most 11.28, open | 12.90 | 12.89 | 13.09 | 12.73 |

The stability rows and the three zap rows are from `signoff sim` runs of 2026-12-25, after the bench fixture began to drive each trim pin from a kit logic cell on the macro's `vss` and a 20 ohm resistor was placed across the ground pair (design note "Common mode with the trim pins on the chip's logic"). Over the 27 crossings of process, supply and temperature the least common-mode K is 2.14 (design note "Crossings").

The supply current at tt is also the specification's row at the reset codes, because the typical part keeps bias code 100. Ten fixed-seed mismatch samples at tt gave 15.11 to 15.30 dB of gain and at most 0.07 dB of imbalance between the halves. Ten samples at ss_hot kept bias codes 100 and 101 and gave 13.81 to 14.09 dB, and the greatest bias step among them was 7.995 %, against the row's 8 %. With iref at 90 and 110 uA at ss_hot the search kept codes 110 and 011 and the gain was 13.87 and 14.00 dB.

The Python model in `model/` takes its parameters from block simulations of the cells at each corner and agrees with the whole amplifier on peak gain within 0.003 dB. Run on the model, the production trim leaves 85 to 89 % of a grid of coil and capacitor deviations from -10 % to +10 % of their typical values within 60 MHz. At ss the bank trims only 3.5 to 4 % of coil deviation upwards and at ff 4 % downwards, and the trim flags a part beyond that (the datasheet). The model's IIP3 is 1.2 dB above a two-tone transient of the transistors at tt. The bias path's supply rejection is not yet mended and stands as the open item `supply_rejection` (design note "Supply rejection").

The datasheet, written for the chip designer who places the macro, is `doc/datasheet.md`. It holds the electrical characteristics over the corners, the trim procedure, the ESD figures, the curves, the schematics and the layouts.

| Drawn cell | Area (um2) | Extracted wiring (fF) | Verdict of its own configuration, `--release` |
|---|---|---|---|
| `lna_cascode` | 10652 | 561.4 | SIGNOFF PASS |
| `lna_bias` | 22304 | 800.2 | SIGNOFF PASS, with the planted layout fault caught by LVS |
| `lna_tank` | 7650 | 339.5 | SIGNOFF PASS |
| `lna_buffer` | 1791 | 66.7 | SIGNOFF PASS |

The project's own measures of two of the kit's rules on the four GDS files gave a farthest N+ area 17.42 um from a contacted substrate tie (LU.b, at most 20 um, a tie counted only within 6 um of its contact as LU.d1 allows, `signoff sim signoff/lna.toml rules` of 2026-12-24) and a least space beside a wide line 0.09 um above its rule, with no violation of either.

![lna_cascode layout](doc/plots/layout_lna_cascode.png)
![lna_bias layout](doc/plots/layout_lna_bias.png)
![lna_tank layout](doc/plots/layout_lna_tank.png)
![lna_buffer layout](doc/plots/layout_lna_buffer.png)

The layout pictures are rendered from the built GDS by `make layout-plots` (`layout/render.py`).

## Ports of `lna`

| Port | Kind | Level | Function |
|---|---|---|---|
| `rfin_p`, `rfin_n` | RF input, pad | 0 V to vcc DC | 100 ohm differential input. Blocked on chip, but the pad diodes conduct outside 0 V to vcc, so a source outside that range needs external blocking |
| `out_p`, `out_n` | RF output | about vcc - Vbe | Buffer outputs to the mixer, which couples them through its own capacitors |
| `vcc` | supply, pad | 1.425 to 1.575 V | The only supply |
| `vss` | ground, pad | 0 V | Core ground, clamp and decoupling |
| `vss_rf` | ground, pad | 0 V | Return of the emitter coils, with a bond wire of its own, joined to `vss` on chip by the ground pair of `lna_esd` (16 diode units one way, one well diode the other) and a 20 ohm resistor across it |
| `iref` | bias input | about one Vbe | 100 uA flows into the pin from the chip's reference |
| `tc2`, `tc1`, `tc0` | static logic | 0 or vlogic | Tank code. A set bit switches its capacitor in, so 000 is the highest frequency. Reset value 100 |
| `bc2`, `bc1`, `bc0` | static logic | 0 or vlogic | Bias code, 000 is the lowest current. Reset value 100 |

The ground port is called `vss` because ngspice turns every node named gnd into node 0.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout with its Python module, GNU make, patch, Python 3.11 with NumPy and pytest (and matplotlib for `make sizing` and `make datasheet`, ImageMagick for `make schematic-plots`), and `signoff`, the project's sign-off command. `.ci/run` installs the packages that CI uses on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Netlists the six leaf schematics, draws the four cells from `layout/` into `build/layout/` (Magic database and GDS) and runs the amplifier benches (`ac`, `noise`, `tran`, `stability`, `startup`) at typical, printing their figures |
| `make layouts` | Draws the four cells only |
| `make test` | What CI runs: `signoff run` on every configuration in `signoff/` (the amplifier over every corner, mismatch sample and planted fault, and each drawn cell with DRC, LVS and its block row), the list of open items, then the project's tests with pytest |
| `make layout-plots` | Renders each drawn cell from its GDS into `doc/plots/layout_*.png` with `layout/render.py` |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, and the stability bench at the 27 crossings of process, supply and temperature with the trim logic on `vss` and on a ground pad of its own, outside CI |
| `make sizing` | The four steps of the noise and power match at typical, with their plots in `doc/plots/` |
| `make schematics` | Rewrites the cascode, bias, tank and decoupling schematics from `design/draw_cells.py` |
| `make schematic-plots` | Renders the six leaf schematics into `doc/plots/schematic_*.png` with `design/plot_sheets.py` |
| `make datasheet` | Runs the `model` bench at the four corners and the `stability` and `tank_sweep` benches at tt into `build/datasheet/`, names the run in `build/datasheet/run.txt`, and draws the datasheet's curves with `doc/plots/make_plots.py`, after the layout, schematic and sizing plots |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Design

The match follows four steps, run by `make sizing` at typical, and the figures here are from its run of 2026-12-23. Step 1 finds the NFmin floor of npn13G2 at about 75 uA per emitter. Step 2 sweeps the number of emitters at the 6 mA driver budget, and Re(Zopt) reaches 50 ohm per side at 76 emitters, built as eight Nx=10 instances. Steps 3 and 4 solve the emitter coil (139 pH plus 30 pH of wiring) and the base coil (2.67 nH) together for Zin = 50 ohm with the pad, the ESD diodes and the DC-block capacitor in place. The drawn cascode cell then added about 90 fF of input capacitance per side, and a sweep on the whole amplifier set the coils to Le 150 pH and Lb 2.1 nH (design note "Match after layout").

![NFmin against current density](doc/plots/snpm_nfmin_density.png)
![Re(Zopt) against emitters](doc/plots/snpm_zopt_emitters.png)
![Re(Zin) against Le](doc/plots/snpm_rezin_le.png)
![Im(Zin) against Lb](doc/plots/snpm_imzin_lb.png)

The tank is a 236 pH coil with about 3.4 pF per side, loaded to about 40 ohm per side, so its loaded Q is about 4.4 and the tank, not the input network, places the gain peak. The coil was chosen on the drawn tank, with 30 pH of coil wiring and 7.5 pH of drawn loop in series, so that the bank passes 5.2 GHz by the same 27.5 MHz at ss_cold and at ff_cold. The bank's LSB moves the peak by 62.5 to 92.5 MHz. The bias trim adds 7.0 % of the code 100 current per step, from 72 % at code 000 to 121 % at code 111, and its top code is placed for a slow part with iref 10 % low and its mirror three sigma low. The production trim runs at 27 C and 1.5 V. It keeps the tank code whose peak lies nearest 5.2 GHz, then the least bias code with 15 dB at 5.2 GHz (13 dB, 0.5 dB for the tester and 1.5 dB for temperature). Every bench runs that search from `benches/trim.ctl` and then measures at its corner.

The design review table is in `doc/design_review.rst` and the design notes, with each failure met, are in `doc/notes/`. The datasheet is `doc/datasheet.md`.

## Repository

| Folder | Holds |
|---|---|
| `design/` | Leaf schematics, the script that writes the regular ones and the one that renders them, the SPICE levels `lna_core` and `lna`, coil and pad models, the sizing script |
| `layout/` | One Magic Tcl script for each drawn cell with its table of kit device cells, the device-cell and GDS scripts, the rule measures and the renderer |
| `benches/` | ngspice decks, the shared trim search and the measurement control files |
| `model/` | The Python model (`python3 -m model.bench`, the `model` bench), its block decks and its production trim |
| `signoff/` | The amplifier configuration, one configuration of kind analog for each drawn cell, the copy of the locked limits and the open items |
| `tests/` | pytest tests, `cases/` written here, `faults/` planted bugs |
| `doc/` | Datasheet, design review, design notes with the records of attempts, and plots with their script |
