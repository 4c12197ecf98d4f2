# Common mode with the trim pins on the chip's logic

## Failure

The stability bench used to drive each trim pin from an ideal level on the board's ground through 1 kohm. Through the bank and bias switch gates, those six resistors gave the chip a resistive path to the board that bypassed the bond wires. The trim pins have no pads, so no chip has that path. With each pin driven by a kit `sg13g2_buf_1` on a vlogic rail referenced to the macro's `vss`, as the chip's 1.2 V logic drives it, the common mode became potentially unstable near 10 GHz at all four corners. The differential mode stayed above K = 1700.

| Corner | Least common-mode K | Greatest common-mode delta |
|---|---|---|
| tt | -0.18 | 0.60 |
| ss_cold | 0.88 | 0.59 |
| ss_hot | -1.17 | 0.54 |
| ff_cold | 0.62 | 0.67 |
| ss, 1.575 V, 85 C | -1.52 | 0.55 |
| tt, 1.425 V, 85 C, logic ground on a pad of its own (1 nH, 0.5 ohm) | 0.77 | 0.53 |

These are `signoff sim` runs of the stability bench with the logic drive and the ground pair as it was, extracted cells.

## Cause

The emitter coils share one return through the `vss_rf` bond wire. The ground pair of `lna_esd` (16 diodevdd_2kv units one way and one well diode the other) puts about 0.5 pF between `vss_rf` and `vss`, about 30 fF a unit and 22 fF for the well diode. Between the parallel resonance of that capacitance with the two ground bond wires and its series resonance with the `vss` bond wire, the common-mode emitter return is capacitive, and a capacitively degenerated driver has a negative input resistance. Near 10 GHz nothing else damped it once the 1 kohm paths were gone.

## Attempts

Each element was added between `vss_rf` and `vss` in the ESD netlist of a copy of the project, and the stability bench was run with the logic drive. Figures are the least common-mode K.

| Element | tt | ff_cold | ss, 1.575 V, 85 C | tt, 1.425 V, 85 C, logic pad |
|---|---|---|---|---|
| None | -0.18 | 0.62 | -1.52 | 0.77 |
| 3 ohm | 0.42 | | | |
| 10 ohm | 2.52 | 1.84 | 3.80 | 3.14 |
| 20 ohm | | 2.15 | 3.98 | 3.92 |
| 30 ohm | 2.68 | | | |
| 5 ohm in series with 2 pF | -3.78 | | | |
| 10 ohm in series with 5 pF | 1.59 | | | |
| 3 ohm in series with 10 pF | -1.25 | | | |
| rppd 20 um wide, 11.3 ohm | 2.69 | 1.90 | | |
| rppd 20 um wide, 20.4 ohm | 3.08 | 2.15 | | |
| rppd 20 um wide, 30.8 ohm | 2.65 | 2.13 | | |
| rppd 20 um wide, 50.3 ohm | 2.25 | 1.91 | | |

A series RC across the pair moves the resonance but barely damps it. A plain resistor damps it over a wide range of values. Below about 5 ohm the two grounds are joined again, and the common mode falls back towards the 1 to 2 GHz mode of the note "Common-mode stability with bond wires".

## Fix

R2, an rppd 20 um wide and 1.3 um long (about 20 ohm), now sits across the ground pair in `lna_esd`. It carries almost no DC, since both grounds sit within millivolts of each other, and in a zap between the grounds it only adds a path beside the pair. The differential mode carries no current through it. The pad diodes, the rail clamp and the ground pair are unchanged.

The bench fixture keeps the logic drive for every amplifier bench, and the project row `stability_k_common_logic_pad` holds the case with the logic's ground on a pad of its own at tt, 1.425 V and 85 C. The figures after the fix are in the note "Common-mode stability with bond wires" and the note "Crossings".
