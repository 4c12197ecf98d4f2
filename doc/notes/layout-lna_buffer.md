# lna_buffer layout

The buffer layout is 60.5 by 29.6 um (1790.8 um²). It holds the two emitter followers (npn13G2, Nx=6) and the four sinks (npn13G2, Nx=10) of the schematic. The kit's PCells are used unchanged, so the schematic did not change. The p half lies left of the vertical axis of the cell and the n half is its exact mirror image. The inputs enter at the top edge and the outputs leave at the bottom edge.

You build it with `make layouts`, which writes the device cells from `layout/lna_buffer.devices` and runs `layout/lna_buffer.tcl` in Magic into `build/layout/`. You check it with `signoff run signoff/lna_buffer.toml`.

## Floorplan

Each half is a column of three devices. The follower is at the top and is placed upside down, so its base strap faces the input edge and its collector strap faces the sinks. The two sinks are below it. The lower sink is also upside down, so the base straps of the two sinks face each other across one Metal1 vsink bus. That bus runs through the centre of the cell and serves both halves.

| Net | Wiring |
|---|---|
| `in_p`, `in_n` | 0.6 um Metal1 from the follower base strap straight up to the top edge, 3.6 um long |
| `out_p`, `out_n` | Follower emitter strap (Metal2) dropped 4 um wide onto the upper sink collector through a Via1 array. The two sink collector straps join a 0.6 um Metal1 trunk on the outer side, which runs down to the bottom edge |
| `vsink` | Metal1 bus that covers both sink base straps of each half, from the base straps across the centre |
| `vcc` | Metal1 bus, 2 um wide, from the centre to the inner end of each follower collector strap |
| `vss` | Metal2 and Metal3 in parallel: a 3 um rail along the bottom, a 4 um spine on the axis and a 2 um spine at each outer edge. Each sink emitter strap leaves on Metal2 at both ends and is doubled on Metal3, with Via2 only between the emitter fingers |

The vcc bus stops at the inner end of each follower, so the emitter drop crosses only the 0.44 um collector strap. The sink collectors carry DC only, so their wiring is kept to the width of the PCell's collector strap.

## Ports

Every port is labelled in the top cell, on metal that covers the whole label.

| Port | Layer | Place |
|---|---|---|
| `in_p`, `in_n` | Metal1 | Top edge, x = ∓14.175 um |
| `out_p`, `out_n` | Metal1 | Bottom edge, x = ∓27.15 um |
| `vsink` | Metal1 | Centre of the vsink bus, y = 12.6 um |
| `vcc` | Metal1 | Centre of the vcc bus, y = 23.0 um |
| `vss` | Metal2 | Centre of the bottom rail, y = 2.5 um |

## Substrate ties

The cell has 34 ptap1 ties, all under the vss rail and spines: 14 along the bottom rail, 8 on the axis spine and 12 on the two outer spines, two of them at the outer ends of the rail. The substrate pins of the six npn13G2 devices are on vss, as in the schematic. The largest distance from any point of an npn13G2 active area to the nearest tie is 13.9 um. It was measured on the built GDS with KLayout's Python by sampling each device's active box on a 60 by 60 grid, so it is a sampled figure, not the kit's LU.b check.

## Extracted capacitance

`signoff extract` gives 56.1 fF of wiring capacitance in all (lna_buffer.wiring_fF). Per side it is:

| Net | To out | To vcc | To vsink | To vss | Total |
|---|---|---|---|---|---|
| `in_p`, `in_n` | 0.88 fF | 0.10 fF | | 0.91 fF | 1.90 fF |
| `out_p`, `out_n` | | 1.23 fF | 0.39 fF | 11.66 fF | 14.16 fF with the 0.88 fF to the input |

Most of this is the PCells' own metal. A Magic extraction of the placed devices with no wiring gives 8.6 fF on each output (sink collector straps beside the emitter pads, the follower emitter strap) and 1.6 fF on each input. The drawn wiring therefore adds about 5.5 fF to each output and 0.3 fF to each input. Note that the capacitance from input to output is bootstrapped by the follower and loads the tank very little.

In the testbench the extracted netlist shows 1.1 to 1.3 fF more input capacitance (`buffer_cin_ff`) than the schematic at every corner.

## Results

The figures come from `signoff sim` runs of the buffer testbench at each corner, on the schematic (`--schematic`) and on the extracted netlist. The row `buffer_loss` requires `buffer_gain_db` of at least -0.5 dB.

| Corner | Gain, schematic (dB) | Gain, extracted (dB) | Cin, schematic (fF) | Cin, extracted (fF) |
|---|---|---|---|---|
| tt | -0.322 | -0.339 | 13.5 | 14.7 |
| ss_cold | -0.313 | -0.329 | 14.5 | 15.7 |
| ss_hot | -0.450 | -0.475 | 16.6 | 17.9 |
| ff_cold | -0.228 | -0.239 | 11.4 | 12.5 |

The bias figures do not move with the extraction, because it holds no resistance. `buffer_ma` is 4.00 mA at tt and `sink_vce_min_v` is 0.539 V at ss_cold.

The margin at ss_hot is 0.025 dB. Every further femtofarad on the outputs costs about 0.002 dB there, so you should keep the route from the outputs to the mixer short.

## Supply resistance

The extraction is capacitance only, so the series resistance of the supply paths is estimated from the geometry. The sheet resistances are those of the kit's typical interconnect technology file (ITF): Metal1 0.110 ohm/sq, Metal2 and Metal3 0.088 ohm/sq, Via1 and Via2 9 ohm per cut. The high-end values in the kit's Magic extraction rules are 0.135 and 0.103 ohm/sq.

| Path per side | Typical | High-end |
|---|---|---|
| vcc pin to follower collector | 1.42 ohm | 1.75 ohm |
| vss pin to sink emitters | 0.21 ohm | 0.25 ohm |

The vcc path is the 2 um bus over 8.8 um from the pin to the strap (0.110 × 8.8 / 2.0 = 0.48 ohm) and then the 0.44 um collector strap, fed from its inner end, with the current drawn equally by the six emitter fingers at 1.85 um pitch. The strap's share is R = r (0.925 + 1.85 × Σ k² / 36) for k = 1 to 5, with r = 0.110 / 0.44 ohm per um, which is 0.94 ohm. At 2.0 mA the drop is 2.8 mV, against a follower Vce of about 0.8 V.

The vss figure is the mean emitter potential of the two sinks of one side divided by the 2.0 mA of that side. It comes from a nodal solution of a resistor network for one half. The network has 1 mA in each sink, split equally over its ten fingers, and the bottom rail (3 um), half of the axis spine (2 um) and the outer spine (2 um), all with Metal2 and Metal3 in parallel. It also has the emitter straps and their extensions, whose Metal2 (1.55 um) and Metal3 (1.4 um) are in parallel. Via resistance is left out because every junction holds long Via2 arrays. The lower sink's emitters sit 0.38 mV above the vss pin and the upper sink's 0.47 mV, so the sinks run about 1.5 to 1.8 % below the 20 to 1 mirror ratio at 27 C. The bench cannot show this because the extracted netlist has no resistance.

## Problems met

**Stale geometry in the rebuilt cell.** After the first change to the script, DRC reported Cnt.b and M1.b errors at taps that the script no longer placed. The cause was that `load lna_buffer` opens the `.mag` left by the previous build, so the script painted its new wiring over the old cell. The script now deletes `build/layout/lna_buffer.mag` before it loads the cell.

**Output capacitance and the ss_hot margin.** The first layout passed DRC and LVS, but it had 15.5 fF from each output to vss and 2.8 fF to vcc, and the ss_hot gain was -0.484 dB. The cause was wide Metal1 collector buses, a 1.5 um trunk and an emitter drop as wide as the follower, which ran over a vcc bus of full width. Since the sinks need no low collector resistance, the collector wiring was cut back to the strap width, the trunk to 0.6 um and the drop to 4 um, and the vcc bus now feeds only the inner end of each collector strap. The output capacitance fell to 11.3 fF to vss and 1.2 fF to vcc, and the ss_hot gain rose to -0.474 dB. The later Metal3 doubling of the sink emitters added 0.4 fF and less than 0.001 dB of loss.

**Unnamed cell on write.** `writeall force` reports that it cannot write a cell named (UNNAMED). That cell holds KLayout's context information from the device GDS, and the message is harmless.

## Not checked

The project's own measures of LU.b and of the wide-metal spacing, density rules and antenna rules were not run. Wire resistance was not extracted, so the supply resistances above are hand estimates. Mismatch was not simulated. The amplifier benches of `signoff/lna.toml` were not run with this layout, because that configuration does not yet point at it.
