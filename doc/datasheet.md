# ferro-tune datasheet

ferro-tune is a 5.2 GHz differential low-noise amplifier hard macro on IHP SG13G2, for the 5 GHz WLAN receiver of a camera sensor chip. You place it between two RF pads and the input of your mixer. Each half is an inductively degenerated npn13G2 driver under an npn13G2 cascode, matched for noise and power at once with the pad and ESD capacitance absorbed. The cascodes drive a tuned tank with a 3-bit capacitor bank, and emitter followers carry the tank to the mixer. A 3-bit bias trim sets the driver current. Both codes are static pins that your production test sets once.

```
        vcc (pad) ──┬──────────────┬───────────────┬────────────┐
                    Lt_p           Lt_n        [lna_decap]   [clamp]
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

The base, emitter and tank coils (Lb 2.1 nH, Le 150 pH, Lt 236 pH, each with a Q of 15 at 5.2 GHz) and the RF pads (60 fF) are lumped models outside the drawn core, each reached through about 30 pH and 0.1 ohm of wiring. The cascode, bias, tank and buffer cells are drawn. The ESD cell and the supply decoupling are schematics.

## Ports

| Port | Kind | Level | Function |
|---|---|---|---|
| `rfin_p`, `rfin_n` | RF input, pad | 0 V to vcc DC | 100 ohm differential input, blocked on chip behind the pad diodes. A source outside 0 V to vcc needs external blocking |
| `out_p`, `out_n` | RF output | about vcc - 0.8 V | Buffer outputs. Couple them into the mixer through its own capacitors |
| `vcc` | supply, pad | 1.425 to 1.575 V | The only supply, with the rail clamp across it |
| `vss` | ground, pad | 0 V | Core ground, clamp and decoupling |
| `vss_rf` | ground, pad | 0 V | Return of the emitter coils, with a bond wire of its own. Joined to `vss` on chip by ESD diodes and a 20 ohm resistor |
| `iref` | bias input | about one Vbe | 100 uA into the pin from the chip's reference |
| `tc2`, `tc1`, `tc0` | static logic | 0 or vlogic | Tank code. A set bit switches its capacitor in, so 000 is the highest frequency. Reset value 100 |
| `bc2`, `bc1`, `bc0` | static logic | 0 or vlogic | Bias code, 000 is the lowest current. Reset value 100 |

The trim pins come from the chip's 1.2 V logic (vlogic 1.08 to 1.32 V). They have no pads and no ESD, and the sg13_lv gates behind them must never see more than vlogic.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vcc | 1.425 | 1.5 | 1.575 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into `iref` | 90 | 100 | 110 | uA |
| Trim pin high level (vlogic) | 1.08 | 1.2 | 1.32 | V |
| Source impedance, differential | | 100 | | ohm |
| Load per side (mixer input) | | 300 fF and 2 kohm | | |
| Bond wires on vcc, vss and vss_rf, as simulated | | 1 nH, 0.5 ohm | | |
| Trim pin drive, as simulated | | one kit `sg13g2_buf_1` a pin | | |

For the stability rows below, each trim pin was driven by one kit `sg13g2_buf_1` on a vlogic rail referenced to the macro's `vss`, as the chip's logic drives it, with no other path from the pins to the board. They were also run with the logic's ground on a pad of its own (1 nH, 0.5 ohm to the board), which gives a least common-mode K of 3.93 at tt, 1.425 V and 85 C. The other rows come from the release run of 2026-12-24, whose fixture drove each pin from an ideal level on the board's ground through 1 kohm.

## Trim procedure

Trim each part once, at 27 C and 1.5 V, at the buffer outputs:

1. Set bias code 100. For each tank code from 000 to 111, sweep a tone from 4.7 to 5.7 GHz in 5 MHz steps and find the gain peak.
2. Keep the tank code whose peak lies nearest 5.2 GHz. On a tie keep the lower code.
3. Step the bias code up from 000 and keep the first whose gain at 5.2 GHz is at least 15 dB (13 dB, 0.5 dB for the tester and 1.5 dB for the loss of gain from 27 C to 85 C). If no code reaches it, keep 111.
4. If the kept tank code is 000 or 111 and its peak lies more than 60 MHz from 5.2 GHz, the bank cannot bring the part within the peak limit. Reject the part. The trim searches of the benches and of the model print `trim: out of range` for such a part.

Every figure below is taken at the corner's own supply and temperature with the codes that this search kept at 27 C, so the drift from the tester to the corner is inside each figure. At the four corners the search keeps bias code 100. It acts on the reference current, mismatch and the passives' spread: with iref at 90 uA at ss_hot it keeps code 110, and at the crossing of fast HBTs and slow passives it keeps 000.

## Electrical characteristics

Every figure is after trim, at the four corners tt (1.5 V, 27 C), ss_cold (1.425 V, -20 C), ss_hot (1.425 V, 85 C) and ff_cold (1.575 V, -20 C), from `signoff run --release signoff/lna.toml` of 2026-12-24 unless the source says otherwise. "Extracted" means the drawn cells from their extracted netlists (capacitance only, with the drawn tank loop and emitter bus as estimated series elements) and the ESD and decoupling cells as schematics. Min and max are over the four corners, and typ is tt.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Differential voltage gain at 5.2 GHz, matched input port to mixer load | 13.82 | 15.15 | 15.95 | dB | at least 13 | extracted |
| Gain peak distance from 5.2 GHz | 0 | 0 | 35 | MHz | at most 60 | extracted |
| Gain peak distance from 5.2 GHz before trim, reset codes | 80 | 80 | 310 | MHz | | extracted |
| Noise figure at 5.2 GHz, source at 290 K | 1.25 | 1.77 | 2.65 | dB | at most 4 | extracted, `.noise` |
| Worst differential S11, 5.15 to 5.35 GHz | -13.48 | -12.62 | -10.47 | dB | at most -8 | extracted |
| Gain change from small signal to -24 dBm, 3 to 8 ns after the tone starts | 0.13 | 0.14 | 0.16 | dB | at most 1 | extracted, transient |
| Transient gain at -40 dBm | 13.81 | 15.14 | 15.95 | dB | at least 13 | extracted, transient |
| Input third-order intercept, model | -7.45 | -6.07 | -5.01 | dBm | at least -12 (stretch) | model |
| Input third-order intercept, two-tone transient at tt | | -7.31 | | dBm | at least -12 (stretch) | transistors, `make two-tone` |
| Least Rollett K, 100 MHz to 10 GHz, worse mode | 2.15 | 3.08 | 3.94 | | above 1 | extracted, stability bench of 2026-12-25 |
| Greatest magnitude of delta, worse mode | 0.45 | 0.51 | 0.56 | | below 1 | extracted, stability bench of 2026-12-25 |
| Supply current at tt, 1.5 V, 27 C, bias code 100 | | 13.51 | | mA | at most 19 | extracted |
| Supply current settled after a 10 us ramp | | within the ramp | | | at most 10 us | extracted |
| Gain, ten mismatch samples at tt | 15.11 | | 15.30 | dB | at least 13 | extracted |
| Gain imbalance of the halves, ten mismatch samples at tt | 0.006 | | 0.071 | dB | at most 0.5 (stretch) | extracted |
| Gain, ten mismatch samples at ss_hot | 13.81 | | 14.09 | dB | at least 13 | extracted |
| Gain at ss_hot with iref at 90 and 110 uA | 13.87 | | 14.00 | dB | at least 13 | extracted |
| Gain and S11 with the RF inputs at vcc | 13.82, -13.47 | | 15.95, -10.48 | dB | 13, -8 | extracted |
| Bias step between adjacent codes | 6.91 | 6.95 | 6.95 | % | at most 8 | extracted |
| Bias step, ten mismatch samples at ss_hot | 6.73 | | 7.995 | % | at most 8 | extracted, before the tie strips. With them, sample 7 gives 8.015 %, an open item |
| Driver current at code 000 and 111 against code 100 | -27.8, 20.6 | -27.8, 20.9 | -27.6, 20.9 | % | -20, 20 | extracted |
| Least driver Vce, greatest cascode Vce, least sink Vce with the -24 dBm tone | 0.51, 0.84, 0.45 | 0.63, 0.89, 0.58 | 0.67, 0.95, 0.61 | V | 0.4, 1.1, 0.4 | extracted |
| Buffer gain into the mixer load | -0.47 | -0.34 | -0.24 | dB | at least -0.5 | extracted |
| Rail clamp leakage | 0.000007 | 0.0001 | 0.0015 | uA | at most 1 | schematic |
| Model's peak gain against the transistors' | 0.0016 | 0.0022 | 0.0022 | dB | at most 1 | model and extracted |

The gain is still falling in that window, so the settled change is larger.

At the tester's 27 C the process corners differ little in gain at one current, so the search keeps bias code 100 at all four corners. The tank codes kept are 011 at tt, 000 at ss_cold and ss_hot and 110 at ff_cold. With iref at 90 and 110 uA at ss_hot the search keeps bias codes 110 and 011, and the ten mismatch samples at ss_hot keep 100 or 101. The transient gain and compression come from single-tone transients of the whole amplifier. ngspice's devices are silent in transient, so the noise figure is from `.noise` alone.

## The model

The Python model in `model/` is a network model. It stamps the small-signal admittance matrices of the same cell netlists that the testbenches simulate, from block simulations at each corner, so its peak gain, peak frequency, S11 and supply current agree with the whole amplifier by construction, within 0.001 dB on peak gain. Its noise figure, its IIP3 and its spread study are approximations. The noise figure leaves out the cascodes' and the followers' base noise and reads 0.02 to 0.16 dB low against `.noise` (row `model_nf_agreement`, at most 0.25 dB). The IIP3 leaves out second-order feedback and reads 1.2 dB high against the two-tone transient at tt. The spread study scales the tank cell's susceptance and the coils.

## Supply current after trim

From the ac bench of `signoff run --release signoff/lna.toml` of 2026-12-24, with the codes kept at 27 C, at the corner's own supply and temperature (extracted):

| Corner | Tank code | Bias code | Supply current (mA) |
|---|---|---|---|
| tt | 011 | 100 | 13.51 |
| ss_cold | 000 | 100 | 13.31 |
| ss_hot | 000 | 100 | 13.22 |
| ff_cold | 110 | 100 | 13.31 |

The reference current into `iref` is not included. The supply current changes by about 0.6 mA a bias code step, from about 11 mA at code 000 to 15 mA at code 111 (model, curve below). At the crossing of fast HBTs and slow passives the search keeps code 000 and the part draws 11.20 mA (design note "Crossings").

## Trimmable spread

The model (`model` bench) runs the production trim on each corner's block simulations over a 9 by 9 grid of coil deviations and capacitor deviations, each from -10 % to +10 % of its typical value, and measures the peak error at the corner's own supply and temperature. The coils move alone in one direction of the grid and the capacitors alone in the other. The kit's capacitor corners already hold the MIM density at 1.1 (ss) and 0.9 (ff) of typical, so the grid's capacitor values are the same at every corner. The model scales the tank cell's whole susceptance, so the switch and wiring capacitance move with the MIM. From the `model` bench at each corner, `signoff sim signoff/lna.toml model`, 2026-12-24 at commit 44f676e:

| Corner | Worst peak error over the grid (MHz) | Share of the grid within 60 MHz | Coil deviation trimmed within 60 MHz, high | The same, low |
|---|---|---|---|---|
| tt | 200 | 85 % | 14.0 % | 14.5 % |
| ss_cold | 195 | 86 % | 4.0 % | 23.0 % |
| ss_hot | 200 | 89 % | 3.5 % | 23.5 % |
| ff_cold | 210 | 85 % | 26.5 % | 4.0 % |

The coil columns hold the capacitors at the corner's own value. The bank is centred on the kit's own corners, so at ss it trims only 3.5 to 4 % of coil deviation upwards, and at ff only 4 % downwards. A part whose coils deviate further in that direction keeps an end code with its peak more than 60 MHz from 5.2 GHz, and the trim search flags it (step 4 of the trim procedure). If your coils are not held within that, widen the bank.

## ESD

The RF pads have dual diodes of the kit's 2 kV class, an RC-triggered sg13_hv_nmos clamp sits across vcc and vss, and vss_rf is joined to vss by 16 diodevdd_2kv units one way and the well diode of one more the other, with a 20 ohm rppd across them that damps the drivers' common-mode return near 10 GHz. Each half of the cascode cell carries an npn13G2 Nx=4 across its drivers' base-emitter junction, in reverse to it, because a negative zap into an RF pad otherwise drives the driver base about 7.5 V below its emitter through the DC block.

The `esd_rf` bench zaps the whole unpowered amplifier with a 2 kV human-body-model pulse (100 pF through 1.5 kohm, about 2 ns rise) 14 times: into `rfin_p` and `rfin_n` against `vss`, `vcc` and `vss_rf`, and into `vss_rf` against `vss`, each in both polarities. The worst over the 14 zaps, from `signoff sim signoff/lna.toml esd_rf esd_clamp` of 2026-12-25 at commit 5c2adf4 (extracted):

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit | Source of the limit |
|---|---|---|---|---|---|---|
| Greatest reverse Vbe of a driver (V) | 1.19 | 1.33 | 1.22 | 1.15 | 1.6 | vbe_max, npn13G2 card |
| The same, zaps between vss_rf and vss (V) | 0.77 | 0.82 | 0.72 | 0.81 | 1.6 | vbe_max |
| Greatest reverse Vbe of a cascode, follower, sink or base-emitter clamp (V) | 1.08 | 1.24 | 1.04 | 1.12 | 1.6 | vbe_max |
| Greatest Vce of any HBT (V) | 3.11 | 3.29 | 3.39 | 2.88 | 1.6 | vce_max, npn13G2 card |
| Greatest reverse Vcb of any HBT (V) | 2.51 | 2.61 | 2.91 | 2.24 | 5.1 | vbc_max, npn13G2 card |
| Peak vcc over vss (V) | 2.83 | 2.94 | 3.27 | 2.52 | 5 | under the 5.3 V least drain breakdown of sg13_hv_nmos |
| Peak current in one pad diode (A) | 1.29 | 1.29 | 1.29 | 1.29 | 1.33 | 2 kV through 1.5 kohm |
| Peak current through the ground pair (A) | 1.30 | 1.30 | 1.30 | 1.30 | 1.33 | the same |
| Greatest reverse voltage across a pad diode (V) | 12.90 | 12.89 | 13.09 | 12.73 | 11.28 | bv of diodevss_mod |

Two figures exceed their limits. On a positive zap the upper pad diode (8.3 ohm) lifts the pad about 10 V above vcc, beyond the lower diode's breakdown, and in the zaps that run through the rail clamp and the ground pair one HBT of a two-high stack takes up to 3.4 V. Four attempts on the Vce row (a wider rail clamp, larger pad diodes, the base-emitter clamp and a rail clamp four times wider) and three on the pad diodes' reverse voltage (larger upper diodes, larger diodes on both sides and the clamp) are recorded in the design note "HBM zaps on the whole amplifier" and its attempt records. The pad diodes of the 4 kV class brought the reverse voltage down to 9.2 V, but their capacitance took the common mode's Rollett K below 1 near 10 GHz, so they were not kept. Both rows stand as open items. The models hold no breakdown beyond the cards, so these voltages are the stress on each junction, not a proof that it fails or survives. The zap into the clamp alone peaks vcc at 2.54 to 3.42 V, and the zap between the grounds leaves 1.57 to 1.65 V across them (esd_clamp bench, schematic).

## Curves

The curves come from `make datasheet`, which runs the `model` bench at the four corners and the `stability` and `tank_sweep` benches at tt into `build/datasheet/`, writes the run's date and commit into `build/datasheet/run.txt`, and draws the plots with `doc/plots/make_plots.py`. The curves here are from `make datasheet` of 2026-12-25 at commit 2d7d921. Transistor curves are from the extracted drawn cells with the ESD and decoupling cells as schematics. Model curves say so.

![Gain at every tank code](plots/gain_tank_codes.png)

The bank's eight codes at tt and bias code 100, from the tank sweep (extracted). Each LSB moves the peak by 62.5 to 90 MHz.

![Noise figure at the corners](plots/nf_corners.png)

![S11 at the corners](plots/s11_corners.png)

Noise figure and differential S11 after trim at the four corners, each at the codes that the trim kept (extracted, from the whole-amplifier run of the `model` bench). The dashed lines are the specification's 4 dB and -8 dB.

![Gain and supply current against bias code](plots/bias_codes.png)

Gain at 5.2 GHz and supply current against bias code at the kept tank code (model). The model's supply current is that of the bias deck, which holds the whole core's DC circuit, and agrees with the whole amplifier's at the kept codes to 0.01 %.

![Stability](plots/stability.png)

Rollett K and the magnitude of delta after trim at tt, from 100 MHz to 10 GHz, in the differential mode (100 ohm ports) and the common mode (25 ohm ports), with the mixer load present (extracted).

![Trim residual over the spread](plots/trim_residual.png)

Peak error after the production trim, at each corner's own supply and temperature, over coil and capacitor deviations from -10 % to +10 % of their typical values (model). The white line is 60 MHz.

![Model against the transistors](plots/model_vs_transistors.png)

Gain of the model (dashed) and of the whole amplifier (solid) at the trimmed codes, at the four corners.

The four steps of the noise and power match, from `make sizing` at typical on the schematic driver:

![NFmin against current density](plots/snpm_nfmin_density.png)
![Re(Zopt) against emitters](plots/snpm_zopt_emitters.png)
![Re(Zin) against Le](plots/snpm_rezin_le.png)
![Im(Zin) against Lb](plots/snpm_imzin_lb.png)

## Schematics

Every leaf cell is an xschem sheet drawn with wires, signal left to right and supplies at top and bottom. `lna_esd` and `lna_buffer` are drawn by hand. `design/draw_cells.py` writes the other four, whose repeated units are drawn as wired rows. `make schematic-plots` renders them with `design/plot_sheets.py`.

![lna_esd](plots/schematic_lna_esd.png)

`lna_esd`: the pad diodes of each RF pad (diodevdd_2kv up to vcc, diodevss_2kv from vss), the rail clamp (a 3000 um sg13_hv_nmos driven by one inverter from a 1 us RC trigger) and the ground pair between vss_rf and vss with the 20 ohm rppd R2 across it.

![lna_cascode](plots/schematic_lna_cascode.png)

`lna_cascode`: per side, eight npn13G2 Nx=10 drivers under four Nx=10 cascodes, the 36 um cap_cmim DC block, the rppd bias feed, and an npn13G2 Nx=4 across the drivers' base-emitter junction that clamps the base in a zap.

![lna_bias](plots/schematic_lna_bias.png)

`lna_bias`: the reference mirror built from unit instances (reference, fixed leg and the three binary trim legs with their MOS switches), the driver base feed, the cascode-base divider with its decoupling and the buffer sink reference.

![lna_tank](plots/schematic_lna_tank.png)

`lna_tank`: the fixed cap_cmim of each side, the rppd loads and the 3-bit bank, each bit a pair of capacitors joined by a differential sg13_lv NMOS switch.

![lna_buffer](plots/schematic_lna_buffer.png)

`lna_buffer`: two npn13G2 emitter followers, each with two Nx=10 sinks mirrored from vsink.

![lna_decap](plots/schematic_lna_decap.png)

`lna_decap`: the vcc decoupling and the 30 pF, 8 ohm supply snubber.

## Layout

The four drawn cells are Magic Tcl scripts in `layout/`, built by `make layouts` into `build/layout/` and rendered by `make layout-plots`. Each half is drawn once and mirrored about the differential axis. Each cell has its own sign-off configuration with DRC, LVS and one block row.

| Cell | Area (um2) | Extracted wiring (fF) | Block row of its own configuration |
|---|---|---|---|
| `lna_cascode` | 10652 | 561.4 | `cascode_gm`, at least 124 mS |
| `lna_bias` | 22304 | 800.2 | `bias_step`, at most 8 % |
| `lna_tank` | 7650 | 339.5 | `bank_step`, least capacitance step at least 38 fF |
| `lna_buffer` | 1791 | 66.7 | `buffer_loss`, at least -0.5 dB |

![lna_cascode layout](plots/layout_lna_cascode.png)
![lna_bias layout](plots/layout_lna_bias.png)
![lna_tank layout](plots/layout_lna_tank.png)
![lna_buffer layout](plots/layout_lna_buffer.png)

Extraction holds capacitance only. The drawn tank loop (7.5 pH and 0.03 ohm per side) and the emitter bus (1.2 pH and 0.067 ohm per side) are estimated from the geometry and carried as series elements in `design/lna.spice`. The nets between cells carry estimated wire loads in `design/lna_core.spice` (15 fF at each driver base, 10 fF at each emitter, 25 fF at each tank node, 5 fF at each output), because no drawing holds them yet.

## What is not covered

- The coils and pads are lumped models with a Q of 15 at 5.2 GHz. Your own coils' Q and self-resonance, and the layout of the nets between the cells, move the match and the peak.
- Rows are simulated at four corners (tt; ss at 1.425 V and -20 C and 85 C; ff at 1.575 V and -20 C). Each block's shortest bench was run once outside CI at the crossings of the ranges (design note "Crossings"). At the crossing of slow HBTs and fast passives at 27 C, no bias code reaches the trim's 15 dB. Code 111 gives 14.41 dB there, which meets 13 dB but leaves no guard for 85 C. This stands as an open item.
- Mismatch is simulated in ten fixed-seed samples at tt and at ss_hot.
- ngspice's HBT and MOS models have no breakdown beyond what the cards hold, so the ESD figures above are the stress on each junction, not a proof that it survives.
- Linearity is given as the model's IIP3 at every corner, the transistors' compression at -24 dBm, and one two-tone transient of the whole amplifier at tt. The two-tone run (tones at 5.195 and 5.205 GHz, -30 and -36 dBm each, an exact 200 ns window with 2 ps steps) gave -7.31 and -7.21 dBm, with third-order products rising 3.03 dB a dB, and the lower product 0.2 to 0.4 dB above the upper. The model's -6.07 dBm is therefore 1.2 dB optimistic at tt, because it leaves out the second-order products fed back through the emitter network and the bias feed. The run was made with `signoff sim benches/long.toml two_tone` on 2026-12-24 on the drawn cells of commit b17b84b, before the buffer, bias and tank redraws of this release, which move no RF node by more than a few femtofarads. `make two-tone` repeats it.
- Supply rejection is not yet mended. 20 mV of supply ripple at 10 and 100 MHz puts sidebands near -41 and -35 dBc on a -40 dBm tone, and 20 mV of static supply change moves the gain 0.16 to 0.29 % (design note "Supply rejection", draft testbenches). Keep the supply of the macro quiet until that is built.
