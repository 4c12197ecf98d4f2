# lna_bias

## Design

The 100 uA reference from the chip enters `iref` and flows into Qref, 20 repeated npn13G2 of Nx=5 as one diode, so every emitter mirrored from its base carries 1 uA. A fixed leg of 124 emitters (31 x Nx=4) and three trim legs of 12, 24 and 48 single-emitter units are collected at the trim sum node. Each trim leg's emitters go through an sg13_lv_nmos to vss, driven by its own code pin, so a set bit adds current. The sum goes into the hv PMOS mirror Mtrim and Mbias (24 and 33 fingers of 10 um), which pushes 33/24 of it into the vbias node.

The kit's model draws each npn13G2 instance's area with its own 10 % sigma whatever its Nx, so every device of the mirror is built from repeated unit instances. The design note "Bias range and mirror mismatch" gives the reasons for the unit counts and the placing of the range.

Qb (four npn13G2 Nx=1) sits on vbias with its collector at vbias and its base behind Rb. The drivers in the cascode cell have 80 emitters per side, so Qb is a 1:20 replica, and Rb is 20 times the 5 kohm feed resistor plus 8 kohm, which returns most of the current that the driver base currents take from the mirror output.

The sink reference uses its own branch. Qsink (8 x Nx=5) draws 40 uA from the reference, Msink and Mvsink (1:5) give 200 uA, and the result feeds Qv, two Nx=1 diodes whose node is `vsink`. Rv (rppd, 11 um) in series with the bases of Qv compensates the base current of the four buffer sinks.

The cascode bases take `vcasc` from an rppd divider (212 ohm over 7.99 kohm) that is decoupled to vss by 10 pF.

| Port | Direction | Function |
|---|---|---|
| iref | in | 100 uA reference current, the pin sits at one Vbe |
| bc2, bc1, bc0 | in | trim code, 0 V or vlogic, 000 is the lowest current |
| vbias | out | driver base bias, through the 5 kohm feed resistors of the cascode cell |
| vcasc | out | cascode base voltage, about 0.9675 of vcc |
| vsink | out | base of the buffer sinks |
| vcc | supply | 1.425 V to 1.575 V |
| vss | supply | ground and substrate |

## Trim

The current into the drivers follows I(code) = Inom (124 + 12 code) / 172. Code 100 is the reset value and gives Inom (4.62 mA per side at tt), and each step adds 7.0 % of Inom. Code 000 gives 72 % and code 111 gives 121 %. Only sg13_lv_nmos gates see the code pins, so they never see more than vlogic.

## Results

The testbench is `benches/bias.sp`. It loads vbias with one driver per side (a 5 kohm rppd feed into eight npn13G2 Nx=10), vcasc with two 24 uA sinks and vsink with two pairs of Nx=10 sinks. All collectors sit at 0.6 V. It steps the code from 000 to 111 and reports the figures at code 100. The figures below are from `signoff run signoff/lna_bias.toml` of 2026-12-24, on the extracted cell.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| driver_ma | 4.616 | 4.527 | 4.311 | 4.709 |
| bias_step_max_pct | 6.95 | 6.94 | 6.91 | 6.94 |
| bias_span_low_pct | -27.80 | -27.76 | -27.60 | -27.70 |
| bias_span_high_pct | 20.85 | 20.80 | 20.59 | 20.81 |
| bias_monotonic | 1 | 1 | 1 | 1 |

bias_block_ma is 0.873 mA at tt. It is the whole current from vcc with iref fed from its own source, and it includes the 48 uA of the cascode stand-ins and the base currents of the drivers and sinks.

bias_step_max_pct is taken against the nominal current at code 100. Against the lower code the first step would read 9.7 % by the trim law itself. The span above code 100 is three steps, so the `bias_span_high` row (at least 20 %) sets the least step that the law can have.

## Problems met

- A first hv PMOS of w=20u l=1u needed 1.35 V of Vsg at 150 uA, which left the sinks no headroom at 1.425 V. The mirrors now use 10 um fingers of 0.5 um length.
- In the testbench, vectors made with `let` after an `op` inside the loop belong to that run's plot and were gone by the end of the sweep. The results are now stored by index in vectors made before the first analysis.
- `let x = a > 0` in ngspice treated `>` as output redirection, so bias_monotonic printed the smallest step. The testbench uses `gt`.
