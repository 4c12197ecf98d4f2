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

CURVES_TEXT

## Schematics

SCHEMATICS_TEXT

## Layout

LAYOUT_TEXT

## What is not covered

LIMITS_TEXT
