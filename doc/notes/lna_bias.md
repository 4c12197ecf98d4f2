# lna_bias

## Design

The 100 uA reference from the chip enters `iref` and flows into Qref, an npn13G2 diode of ten emitters, so every emitter mirrored from its base carries 10 uA (one trim unit). A fixed sink of ten units and three sinks of one, two and four units are collected at the trim sum node. Each switched sink has an sg13_lv_nmos in its emitter, driven by its own code pin, so a set bit adds current. The sum goes into the hv PMOS mirror Mtrim and Mbias, which pushes 35/16 of it into the vbias node.

Qb (npn13G2, Nx=4) sits on vbias with its collector at vbias and its base behind Rb. The drivers in the cascode cell have 80 emitters per side, so Qb is a 1:20 replica, and Rb is 20 times the 5 kohm feed resistor so the base-current drops match. Rb carries 8 kohm more than that ratio. The extra drop raises the drivers' Vbe slightly above Qb's by an amount that grows as beta falls, which returns most of the current that the driver base currents take from the mirror output.

The sink reference uses its own branch. Qsink (Nx=5) draws 50 uA from the reference, Msink and Mvsink double it, and the result feeds Qv, an Nx=1 diode whose node is `vsink`. Rv (15 kohm) in series with the base of Qv compensates the base current of the four buffer sinks in the same way.

The cascode bases take `vcasc` from an rppd divider (212 ohm over 7.99 kohm, 182 uA at 1.5 V) that is decoupled to vss by 10 pF.

| Port | Direction | Function |
|---|---|---|
| iref | in | 100 uA reference current, the pin sits at one Vbe |
| bc2 | in | trim code MSB, 0 V or vlogic |
| bc1 | in | trim code bit 1 |
| bc0 | in | trim code LSB |
| vbias | out | driver base bias, through the 5 kohm feed resistors of the cascode cell |
| vcasc | out | cascode base voltage, about 0.9675 of vcc |
| vsink | out | base of the buffer sinks |
| vcc | supply | 1.425 V to 1.575 V |
| vss | supply | ground and substrate |

## Trim

The current into the drivers follows I(code) = Inom (10 + code) / 14. Code 100 is the reset value and gives Inom, and each step adds 7.1 % of Inom. Only sg13_lv_nmos gates see the code pins, so they never see more than vlogic. The switches are 20 um wide per emitter, so they drop at most 0.4 mV at every corner. The fixed sink and Qref have no switch because that drop is small enough to ignore.

## Devices

| Device | Size | Reason |
|---|---|---|
| Qref | npn13G2 Nx=10 | 10 uA per emitter sets the trim unit |
| Qfixed | npn13G2 Nx=10 | ten fixed units |
| Qbit0, Qbit1, Qbit2 | npn13G2 Nx=1, 2, 4 | switched units |
| Mbit0, Mbit1, Mbit2 | sg13_lv_nmos w=20u, 40u, 80u, l=0.13u, ng=2, 4, 8 | 20 um per emitter |
| Mtrim | sg13_hv_pmos w=160u l=0.5u ng=16 | Vsg stays at 0.88 V or less at ss_cold, so the sinks keep 0.54 V of Vce |
| Mbias | sg13_hv_pmos w=350u l=0.5u ng=35 | ratio 35/16 sets 6.0 mA per driver at tt |
| Qb | npn13G2 Nx=4 | 1:20 replica of one driver |
| Rb | rppd w=0.5u l=20.6u b=9 (108 kohm) | 20 x 5 kohm plus 8 kohm of base-current compensation |
| Cbias | cap_cmim 40 um x 40 um (2.4 pF) | vbias decoupling |
| Qsink | npn13G2 Nx=5 | 50 uA for the sink branch |
| Msink, Mvsink | sg13_hv_pmos w=60u and 120u, l=0.5u, ng=6 and 12 | 1:2 mirror to 100 uA |
| Qv | npn13G2 Nx=1 | sink reference, 1:20 to each buffer sink |
| Rv | rppd w=0.5u l=30u (15.4 kohm) | base-current compensation of the buffer sinks |
| Csink | cap_cmim 40 um x 40 um (2.4 pF) | vsink decoupling |
| Rtop | rppd w=4u l=3u (212 ohm) | sets the vcasc ratio |
| Rbottom | rppd w=4u l=38u b=2 (7.99 kohm) | lower divider leg |
| Ccasc1, Ccasc2 | cap_cmim 58 um x 58 um (5.1 pF each) | vcasc decoupling |

You can tune the vcasc ratio with the length of Rtop. It moves by about 0.08 % of vcc per 0.1 um. You can re-centre the driver current with the finger count of Mbias (2.8 % per finger) and the sink current with the length of Rv.

## Results

The testbench is `benches/bias.sp`. It loads vbias with one driver per side (a 5 kohm rppd feed into eight npn13G2 Nx=10), vcasc with two 24 uA sinks and vsink with two pairs of Nx=10 sinks. All collectors sit at 0.6 V. It steps the code from 000 to 111 and reports the figures at code 100. The figures below come from `signoff sim` runs of the bench at each corner on 2026-12-23, on the schematic, and the step row from the `signoff run signoff/lna.toml` of the same day.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| driver_ma | 5.997 | 5.877 | 5.594 | 6.113 |
| bias_step_max_pct | 7.13 | 7.11 | 7.08 | 7.12 |
| bias_span_low_pct | -28.48 | -28.44 | -28.24 | -28.42 |
| bias_span_high_pct | 21.33 | 21.27 | 21.02 | 21.33 |
| bias_monotonic | 1 | 1 | 1 | 1 |
| bias_block_ma | 0.821 | 0.789 | 0.789 | 0.856 |
| sink_ma | 2.001 | 1.994 | 1.960 | 2.004 |
| vcasc_ratio | 0.9676 | 0.9667 | 0.9668 | 0.9681 |

bias_block_ma is the whole current from vcc with iref fed from its own source. It includes the 48 uA of the cascode stand-ins and the base currents of the drivers and sinks, so the block alone draws less. At tt it breaks down into 230 uA through Rtop, 139 uA in Mtrim, 303 uA in Mbias and 149 uA in the sink branch.

bias_step_max_pct is taken against the nominal current at code 100, so every step reads 7.1 %. Against the lower code the first step (000 to 001) would read 10 % by the trim law itself, one unit on ten. No 3-bit binary-weighted trim referred to code 100 can keep that figure under 8 % and still span 20 % each way, because the two lower bit weights would then add up to at most 24.6 % of the code 000 current while the span above code 100 needs at least 25 %.

## Corners and headroom

The model's beta at the driver's 75 uA per emitter and 0.6 V is about 800 at tt, 680 at ss_cold, 320 at ss_hot and 2200 at ff_cold. The drivers' base currents come out of the Mbias current, so beta sets how much of it reaches Qb. Qb has four emitters rather than two, which halves that share, and the extra 8 kohm in Rb returns most of the rest at tt and at the cold corners. At ss_hot the drivers are still 6.7 % below tt. The 5 kohm feed then drops 100 mV, which degenerates the drivers, and a larger Rb raises every corner by about the same amount. An Nx=5 Qb reduces the deficit to 5.4 % for 78 uA more supply current. The trim covers the deficit either way.

With vcc at 1.4165 V and -20 C, the least Vce of a conducting npn13G2 is 0.54 V (the trim sinks at code 111), and Mbias keeps 0.52 V of Vsd. At ff_cold the highest Vce is 0.86 V. The emitter of a switched-off sink floats near 0.37 V at ss_cold, so its Vce reads about 0.2 V while it carries no current.

The 48 uA of cascode stand-in current moves vcasc by 9.9 mV at tt, 10.8 mV at ss_cold and 10.9 mV at ss_hot. With the model's beta at tt, the real cascode base current is about a third of the stand-in.

Everything follows iref. With vcc and iref ramped together over 10 us, the driver current settles within 2 % as the ramp ends.

## Interfaces

- The base-current compensation in Rb matches a feed of rppd w=0.5u l=9.57u (5.0 kohm). If the cascode cell draws its 5 kohm feed another way, re-centre Rb. A feed 10 % above 5 kohm lowers the driver current by 5 % at tt and 6 % at ss_hot.
- Rv assumes the buffer sink bases sit directly on vsink. If the buffer adds emitter resistors to its sinks, re-centre the sink current with Rv or the Mvsink fingers.

## Problems met

- A first hv PMOS of w=20u l=1u needed 1.35 V of Vsg at 150 uA, which left the sinks no headroom at 1.425 V. The mirrors now use 10 um fingers of 0.5 um length.
- In the testbench, vectors made with `let` after an `op` inside the loop belong to that run's plot and were gone by the end of the sweep. The results are now stored by index in vectors made before the first analysis.
- `let x = a > 0` in ngspice treated `>` as output redirection, so bias_monotonic printed the smallest step. The testbench uses `gt`.
