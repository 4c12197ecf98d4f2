# lna_buffer layout

The buffer layout is 60.5 by 29.6 um (1790.8 um²). It holds the two emitter followers (npn13G2, Nx=6) and the four sinks (npn13G2, Nx=10) of the schematic. The kit's PCells are used unchanged, so the schematic did not change. The p half lies left of the vertical axis of the cell and the n half is its exact mirror image. The inputs enter at the top edge and the outputs leave at the bottom edge.

You build it with `make layouts`, which writes the device cells from `layout/lna_buffer.devices` and runs `layout/lna_buffer.tcl` in Magic into `build/layout/`. You check it with `signoff run signoff/lna_buffer.toml`.

## Floorplan

Each half is a column of three devices. The follower is at the top and is placed upside down, so its base strap faces the input edge and its collector strap faces the sinks. The two sinks are below it. The lower sink is also upside down, so the base straps of the two sinks face each other across one Metal1 vsink bus. That bus runs through the centre of the cell and serves both halves.

| Net | Wiring |
|---|---|
| `in_p`, `in_n` | 0.6 um Metal1 from the follower base strap straight up to the top edge, 3.6 um long |
| `out_p`, `out_n` | The follower emitter strap (Metal2) leaves at the outer end of the follower and drops 1.6 um wide onto the upper sink's collector bar. Each sink collector strap is joined along its whole length by Via1 to a Metal2 bar, 0.8 um wide. Both bars run out on Metal2 to a 0.8 um Metal2 trunk at the outer side. Below the lower bar the trunk, which carries no DC there, continues as 0.6 um of Metal1 across the vss rail to the bottom edge |
| `vsink` | Metal1 bus that covers both sink base straps of each half, from the base straps across the centre |
| `vcc` | Metal3 bus, 1.5 um wide, across the axis and over the inner 4.4 um of each follower's collector bar, joined to it by 30 Via2. The collector bar (Metal2, 1.5 um) is joined along the whole collector strap by 78 Via1 |
| `vss` | Metal2 and Metal3 in parallel: a 3 um rail along the bottom and a 2 um spine at each outer edge. The spine on the axis (4 um) is Metal2 and Metal3 up to the upper sinks and Metal2 alone above them, where the vcc bus crosses it. Each sink emitter strap leaves on Metal2 at its inner end and is doubled on Metal3 out to both spines, with Via2 only between the emitter fingers and at the strap's outer end |

Every collector strap keeps the PCell's 0.44 um Metal1 and is widened away from the emitters. Its Metal2 bar starts 0.83 um from the emitter strap's Metal2, and the Via1 cuts lie over the widened part and the strap, never over an emitter.

## Ports

Every port is labelled in the top cell, on metal that covers the whole label.

| Port | Layer | Place |
|---|---|---|
| `in_p`, `in_n` | Metal1 | Top edge, x = ∓14.175 um |
| `out_p`, `out_n` | Metal1 | Bottom edge, x = ∓27.15 um |
| `vsink` | Metal1 | Centre of the vsink bus, y = 12.6 um |
| `vcc` | Metal3 | Centre of the vcc bus, y = 22.67 um |
| `vss` | Metal2 | Centre of the bottom rail, y = 2.5 um |

Both followers draw their current from the vcc port, 4.1 mA in all at ss_hot, so the wire that the level above brings to it must be at least 2.1 um of Metal2 or Metal3.

## Substrate ties

The cell has 34 ptap1 ties, all under the vss rail and spines: 14 along the bottom rail, 8 on the axis spine and 12 on the two outer spines, two of them at the outer ends of the rail. The substrate pins of the six npn13G2 devices are on vss, as in the schematic. The largest distance from any point of an npn13G2 active area to the nearest tie is 13.9 um. It was measured on the built GDS with KLayout's Python by sampling each device's active box on a 60 by 60 grid, so it is a sampled figure, not the kit's LU.b check.

## Current density

The limits are those of the SG13G2 Process Specification (section on current density, 11 years at 105 C): Metal1 carries 1 mA per um of width above 0.36 um, Metal2 to Metal5 2 mA/um, and one Via1 to Via4 cut 0.4 mA. Neither signoff nor the kit's DRC deck checks them.

The currents come from the operating point of the whole amplifier at bias code 111 (`benches/branch_currents.sp`), run by `make branch-currents` on 2026-12-24 at commit 1648921. The target runs `signoff sim benches/long.toml branch_currents --corner CORNER --schematic` at each corner. The buffer's currents are largest at ss_hot, so the table holds that corner. Widths and cut counts were read from the built GDS with KLayout's Python. The margin is the limit less the current, as a share of the limit. Each row holds for each half, since the halves are mirror images.

| Branch | Current at ss_hot | Layer | Narrowest width or cuts | Limit | Margin |
|---|---|---|---|---|---|
| vcc bus, pin to the follower's collector bar | 2.029 mA | Metal3 | 1.5 um | 3.0 mA | 32 % |
| vcc bus onto the collector bar | 2.029 mA | Via2 | 30 cuts | 12 mA | 83 % |
| Follower collector bar | 2.029 mA | Metal2 | 1.5 um | 3.0 mA | 32 % |
| Collector bar onto the collector strap | 2.029 mA | Via1 | 78 cuts | 31 mA | 93 % |
| Follower collector strap, one finger's share | 0.338 mA | Metal1 | 2.08 um | 2.08 mA | 84 % |
| Follower emitter strap and its exit at the outer end | 2.036 mA | Metal2 | 1.555 um | 3.11 mA | 35 % |
| Follower emitter cuts (the PCell's), per finger | 0.339 mA | Via1 | 8 cuts | 3.2 mA | 89 % |
| Emitter drop to the upper sink's bar | 2.036 mA | Metal2 | 1.6 um | 3.2 mA | 36 % |
| Upper sink bar, drop to the trunk (lower sink and the outer finger) | 1.120 mA | Metal2 | 0.8 um | 1.6 mA | 30 % |
| Upper sink bar, drop to its inner end (eight fingers) | 0.814 mA | Metal2 | 0.8 um | 1.6 mA | 49 % |
| Links and trunk between the sink bars | 1.018 mA | Metal2 | 0.8 um | 1.6 mA | 36 % |
| Lower sink bar | 1.018 mA | Metal2 | 0.8 um | 1.6 mA | 36 % |
| Sink collector strap onto its bar, per sink | 1.018 mA | Via1 | 90 cuts | 36 mA | 97 % |
| Sink collector strap, one finger's share | 0.102 mA | Metal1 | 1.38 um | 1.38 mA | 93 % |
| Sink emitter strap, whole sink on Metal2 alone | 1.018 mA | Metal2 | 1.555 um | 3.11 mA | 67 % |
| Sink emitter strap onto Metal3, per sink | 1.018 mA | Via2 | 52 cuts | 21 mA | 95 % |
| Axis or outer spine, both sinks of a half on one spine | 2.036 mA | Metal2 (and Metal3) | 2.0 um | 4.0 mA | 49 % |
| vss rail, both sinks of a half | 2.036 mA | Metal2 (and Metal3) | 3.0 um | 6.0 mA | 66 % |
| Follower base, `in` | 0.007 mA | Metal1 | 0.6 um | 0.6 mA | 99 % |
| vsink bus, sink bases | 0.006 mA | Metal1 | 5.6 um | 5.6 mA | 100 % |
| Output stub below the lower bar | no DC | Metal1 | 0.6 um, 4 Via1 | | |

The spine and rail rows count the current on Metal2 alone, although Metal3 runs beside it. The output stub carries only the signal current, because the mixer couples the outputs through its own capacitors. The currents at the other corners are lower by at most 1.1 % (2.006 to 2.026 mA per follower).

With the chip's reference current 10 % high, the case of the row `gain_iref`, the same deck at ss_hot (`--at iref_current=110u`) gives 2.249 mA per follower and 1.128 mA per sink. The two tightest branches then keep 25 % (vcc bus and collector bar) and 22 % (upper sink bar to the trunk).

## Extracted capacitance

`signoff run signoff/lna_buffer.toml` on 2026-12-24 at commit 1648921 gives 66.7 fF of wiring capacitance in all (lna_buffer.wiring_fF). Per side it is:

| Net | To out | To vcc | To vsink | To vss | Total |
|---|---|---|---|---|---|
| `in_p`, `in_n` | 0.88 fF | 0.11 fF | | 0.91 fF | 1.90 fF |
| `out_p`, `out_n` | | 2.02 fF | 0.36 fF | 15.77 fF | 19.03 fF with the 0.88 fF to the input |

Most of this is the PCells' own metal. A Magic extraction of the placed devices with no wiring gives 8.6 fF on each output (sink collector straps beside the emitter pads, the follower emitter strap) and 1.6 fF on each input. The drawn wiring therefore adds about 10.4 fF to each output and 0.3 fF to each input. The collector bars of the sinks are the largest share of it. Note that the capacitance from input to output is bootstrapped by the follower and loads the tank very little.

In the testbench the extracted netlist shows 1.2 to 1.4 fF more input capacitance (`buffer_cin_ff`) than the schematic at every corner.

## Results

The figures come from `signoff sim signoff/lna_buffer.toml buffer --corner CORNER`, with and without `--schematic`, on 2026-12-24 at commit 1648921. The same extracted figures came from the `signoff run` above, which ended SIGNOFF PASS with DRC and LVS clean. The row `buffer_loss` requires `buffer_gain_db` of at least -0.5 dB.

| Corner | Gain, schematic (dB) | Gain, extracted (dB) | Cin, schematic (fF) | Cin, extracted (fF) |
|---|---|---|---|---|
| tt | -0.322 | -0.345 | 13.5 | 14.7 |
| ss_cold | -0.313 | -0.335 | 14.5 | 15.8 |
| ss_hot | -0.450 | -0.483 | 16.6 | 18.0 |
| ff_cold | -0.228 | -0.243 | 11.4 | 12.5 |

The bias figures do not move with the extraction, because it holds no resistance. `buffer_ma` is 4.00 mA at tt and `sink_vce_min_v` is 0.539 V at ss_cold.

The margin at ss_hot is 0.017 dB. Every further femtofarad on the outputs costs about 0.002 dB there, so you should keep the route from the outputs to the mixer short.

## Supply resistance

The extraction is capacitance only, so the series resistance of the supply paths is estimated from the geometry. The sheet resistances are those of the kit's typical interconnect technology file (ITF): Metal1 0.110 ohm/sq, Metal2 and Metal3 0.088 ohm/sq, Via1 and Via2 9 ohm per cut. The high-end values in the kit's Magic extraction rules are 0.135 and 0.103 ohm/sq.

| Path per side | Typical | High-end |
|---|---|---|
| vcc pin to follower collector | 1.0 ohm | 1.1 ohm |
| vss pin to sink emitters | 0.21 ohm | 0.25 ohm |

The vcc path is the 1.5 um Metal3 bus over 8.75 um from the pin to the first Via2 (0.51 ohm), the 30 Via2 (0.30 ohm), the 78 Via1 (0.12 ohm) and about 0.05 ohm in the Metal2 bar to the outer fingers. At 2.0 mA the drop is 2.0 mV, against a follower Vce of about 0.8 V.

The vss figure is the mean emitter potential of the two sinks of one side divided by the 2.0 mA of that side. It comes from a nodal solution of a resistor network for one half, made for the previous drawing, in which the outer extension of each sink emitter strap was Metal2 and Metal3 in parallel. The network has 1 mA in each sink, split equally over its ten fingers, and the bottom rail (3 um), half of the axis spine (2 um) and the outer spine (2 um), all with Metal2 and Metal3 in parallel. It also has the emitter straps and their extensions, whose Metal2 (1.55 um) and Metal3 (1.4 um) are in parallel. Via resistance is left out because every junction holds long Via2 arrays. The lower sink's emitters sit 0.38 mV above the vss pin and the upper sink's 0.47 mV, so the sinks run about 1.5 to 1.8 % below the 20 to 1 mirror ratio at 27 C. The outer extension is now Metal3 alone over 4.8 um, about 0.3 ohm in place of 0.14 ohm, and the network was not solved again, so these figures are somewhat low. The bench cannot show this because the extracted netlist has no resistance.

## Problems met

**Stale geometry in the rebuilt cell.** After the first change to the script, DRC reported Cnt.b and M1.b errors at taps that the script no longer placed. The cause was that `load lna_buffer` opens the `.mag` left by the previous build, so the script painted its new wiring over the old cell. The script now deletes `build/layout/lna_buffer.mag` before it loads the cell.

**Output capacitance and the ss_hot margin.** The first layout passed DRC and LVS, but it had 15.5 fF from each output to vss and 2.8 fF to vcc, and the ss_hot gain was -0.484 dB. The cause was wide Metal1 collector buses, a 1.5 um trunk and an emitter drop as wide as the follower, which ran over a vcc bus of full width. Since the sinks need no low collector resistance, the collector wiring was cut back to the strap width, the trunk to 0.6 um and the drop to 4 um, and the vcc bus now feeds only the inner end of each collector strap. The output capacitance fell to 11.3 fF to vss and 1.2 fF to vcc, and the ss_hot gain rose to -0.474 dB. The later Metal3 doubling of the sink emitters added 0.4 fF and less than 0.001 dB of loss.

**Collector and supply currents over the metal limits.** The previous drawing fed each follower's 2.03 mA through the PCell's 0.44 um Metal1 collector strap alone, with no Via1 on it, which is 4.6 mA/um against 1 mA/um. The sink links (0.44 um) and the output trunk (0.6 um) carried 1.01 mA on Metal1, and the 2 um Metal1 vcc bus 1.02 mA/um. The cause was that the wiring had been cut back to the PCell's strap for capacitance, with no current density check. Every collector strap now has Via1 along its whole length onto a Metal2 bar, the vcc bus is Metal3, the follower emitter leaves at its outer end so that the drop no longer crosses the collector, and the sink collectors reach the trunk on Metal2. The trunk passes under the outer emitter extensions, which are Metal3 alone for that reason. With the bars at the least Metal2 space (0.33 um) from the emitter straps, the side walls added about 2.5 fF to each output and the ss_hot gain was -0.488 dB. The bars now start 0.83 um from the emitter straps, which gives -0.483 dB. The drop keeps 0.475 um from the follower's collector bar, where 0.275 um left only 0.035 um over the wide-metal space.

**Unnamed cell on write.** `writeall force` reports that it cannot write a cell named (UNNAMED). That cell holds KLayout's context information from the device GDS, and the message is harmless.

## Not checked

The project's own measure (`python3 layout/rules.py build/layout/lna_buffer.gds`) gives no LU.b and no wide-metal spacing violation, with 0.235 um of margin beside a wide line. It counts the devices' uncontacted p+ rings as ties (finding F2 in "Design review of the plan", section "Review of the drawn core and the model"), so its LU.b figure of 2.1 um is not the sampled 13.9 um above. Density and antenna rules were not run. Wire resistance was not extracted, so the supply resistances above are hand estimates. The current density table rests on the schematic's operating point. A reduced copy of the deck that prints only the supply current and the DC level of `out_p`, run once outside the project at ss_hot on 2026-12-24, gave 14.968 mA on the extracted cells against 14.971 mA on the schematics, and 0.62487 V on both. No other extracted current was compared. Signal currents are not in the table. Mismatch was not simulated. The amplifier benches of `signoff/lna.toml` were not run with this revision of the layout.
