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
| `vss_rf` | ground, pad | 0 V | Return of the emitter coils, with a bond wire of its own. Joined to `vss` on chip by ESD diodes |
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

## Trim procedure

Trim each part once, at 27 C and 1.5 V, at the buffer outputs:

1. Set bias code 100. For each tank code from 000 to 111, sweep a tone from 4.7 to 5.7 GHz in 5 MHz steps and find the gain peak.
2. Keep the tank code whose peak lies nearest 5.2 GHz. On a tie keep the lower code.
3. Step the bias code up from 000 and keep the first whose gain at 5.2 GHz is at least 15 dB (13 dB, 0.5 dB for the tester and 1.5 dB for the loss of gain from 27 C to 85 C). If no code reaches it, keep 111.

Every figure below is taken at the corner's own supply and temperature with the codes that this search kept at 27 C, so the drift from the tester to the corner is inside each figure. At the four corners the search keeps bias code 100. It acts on the reference current, mismatch and the passives' spread: with iref at 90 uA at ss_hot it keeps code 110, and at the crossing of fast HBTs and slow passives it keeps 000.

## Electrical characteristics

RESULTS_TABLE

## Supply current after trim

SUPPLY_TABLE

## Trimmable spread

SPREAD_TEXT

## ESD

ESD_TEXT

## Curves

The curves come from `make datasheet`, which runs the `model` bench at the four corners and the `stability` and `tank_sweep` benches at tt into `build/datasheet/`, writes the run's date and commit into `build/datasheet/run.txt`, and draws the plots with `doc/plots/make_plots.py`. The plots here are from DATASHEET_RUN. Transistor curves are from the extracted drawn cells with the ESD and decoupling cells as schematics. Model curves say so.

![Gain at every tank code](plots/gain_tank_codes.png)

The bank's eight codes at tt and bias code 100, from the tank sweep (extracted). Each LSB moves the peak by 62.5 to 92.5 MHz.

![Noise figure at the corners](plots/nf_corners.png)

![S11 at the corners](plots/s11_corners.png)

Noise figure and differential S11 after trim at the four corners, each at the codes that the trim kept (extracted, from the whole-amplifier run of the `model` bench). The dashed lines are the specification's 4 dB and -8 dB.

![Gain and supply current against bias code](plots/bias_codes.png)

Gain at 5.2 GHz and supply current against bias code at the kept tank code (model). The model's supply current is that of the bias deck, which holds the whole core's DC circuit, and agrees with the whole amplifier's at the kept codes to 0.01 %.

![Stability](plots/stability.png)

Rollett K and the magnitude of delta after trim at tt, from 100 MHz to 10 GHz, in the differential mode (100 ohm ports) and the common mode (25 ohm ports), with the mixer load present (extracted).

![Trim residual over the spread](plots/trim_residual.png)

Peak error after the production trim, at each corner's own supply and temperature, over coil and capacitor deviations from -10 % to +10 % on top of the kit's corner (model). The white line is 60 MHz.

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

`lna_esd`: the pad diodes of each RF pad (diodevdd_2kv up to vcc, diodevss_2kv from vss), the rail clamp (a 3000 um sg13_hv_nmos driven by one inverter from a 1 us RC trigger) and the ground pair between vss_rf and vss.

![lna_cascode](plots/schematic_lna_cascode.png)

`lna_cascode`: per side, eight npn13G2 Nx=10 drivers under four Nx=10 cascodes, the 36 um cap_cmim DC block and the rppd bias feed.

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

LAYOUT_TABLE

![lna_cascode layout](plots/layout_lna_cascode.png)
![lna_bias layout](plots/layout_lna_bias.png)
![lna_tank layout](plots/layout_lna_tank.png)
![lna_buffer layout](plots/layout_lna_buffer.png)

Extraction holds capacitance only. The drawn tank loop (7.5 pH and 0.03 ohm per side) and the emitter bus (1.2 pH and 0.067 ohm per side) are estimated from the geometry and carried as series elements in `design/lna.spice`. The nets between cells carry estimated wire loads in `design/lna_core.spice` (15 fF at each driver base, 10 fF at each emitter, 25 fF at each tank node, 5 fF at each output), because no drawing holds them yet.

## What is not covered

- The coils and pads are lumped models with a Q of 15 at 5.2 GHz. Your own coils' Q and self-resonance, and the layout of the nets between the cells, move the match and the peak.
- Rows are simulated at four corners (tt; ss at 1.425 V and -20 C and 85 C; ff at 1.575 V and -20 C). Each block's shortest bench was run once outside CI at the crossings of the ranges (design note "Crossings"). At the crossing of slow HBTs and fast passives at 27 C, no bias code reaches the trim's 15 dB. Code 111 gives 14.53 dB there, which meets 13 dB but leaves no guard for 85 C. This stands as an open item.
- Mismatch is simulated in ten fixed-seed samples at tt and at ss_hot.
- ngspice's HBT and MOS models have no breakdown beyond what the cards hold, so the ESD figures above are the stress on each junction, not a proof that it survives.
- Linearity is given as the model's IIP3 and as the transistors' compression at -24 dBm. No two-tone transient of the whole amplifier was run.
