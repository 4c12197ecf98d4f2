# lna_cascode layout

## Design

The cell is 114.1 um by 93.4 um (10652 um²). The two halves are mirror images about a horizontal differential axis, with the p half above it. Signal runs from west to east. Each DC-block capacitor sits at the west edge with its TopMetal1 top plate as the RF input, and the tank port leaves from a Metal5 spine at the east edge. The script `layout/lna_cascode.tcl` draws the p half and then calls the same procedure with the sign of y reversed, so the n half is an exact mirror image.

The eight drivers of a half form a block of two columns by four rows. The second column is mirrored about the gap between the columns, and the two rows nearest the axis are drawn upside down, so the block is symmetric about its own centre in both directions. Each row's pair of drivers feeds the cascode at the east end of the same row. The cascode is placed the other way up from its drivers, so the mid node arrives on its base side and the tank leaves on its collector side. The mid node runs on Metal3 along each row, and a Metal3 bar in the gap before the cascodes joins the four rows into the one mid node that the schematic has.

The emitters come up through Via2 and Via3 over the whole emitter strap of every driver to an emitter plane on Metal4 and Metal5. The plane covers the upper two rows and the lower two rows and is joined by a neck, 4.8 um wide, in the gap between the columns. The `e_p` port sits at the centre of that neck, which is the centre of the block, so the emitter coil feeds every driver over the same distance.

The base path is symmetric and short. The bottom plate of the DC block (Metal5) comes down to Metal2 through a striped via stack along its east edge. A trunk on Metal1, Metal2 and Metal3, 21.7 um long, runs from there between the middle rows to the centre of a vertical base bus on Metal1 and Metal2 in the gap between the columns. Every driver's base strap is widened to 1.18 um on Metal1 and enters that bus from the end facing the gap. The emitter plane has a gap over the trunk, which keeps the base-to-emitter capacitance down.

The feed resistors lie along the axis, one per half, with their vbias ends joined by a Metal2 line across the axis. The cascode bases of each half run on a Metal2 bus at the east end of the cascodes to the axis. A ptap1 rail runs along the axis and one along the far side of the driver and cascode rows, over the whole width of the devices, and the rails are tied together on Metal1 at the east edge. Every point of every device's active area lies within 18.6 um of a rail.

The base-emitter clamp of each half, an npn13G2 Nx=4, sits beyond the far rail, with its first emitter over the gap between the driver columns where the base bus ends. It is the only device there, so it stands out from the edge of the block by 7.6 um, and the cell is 15.2 um taller than without it. The clamp's emitter strap stays on the cell's own Metal2 and Via1 and meets a Metal2 leg, 2.55 um wide and 10.4 um long, that continues the base bus across the top driver row and the rail. Its base strap is widened on Metal1 and joined to the collector strap by a Metal1 bar at the east end of the device. The collector comes up through Via1 and Via2 along the whole strap to Metal3, and through a row of Via3 set off from them to a Metal4 landing. A Metal4 strip, 2.93 um wide, runs from there across the rail to the top edge of the emitter plane. No cut is painted over the emitters.

| Port | Layer | Place |
|---|---|---|
| bin_p, bin_n | TopMetal1 | west edge, on the DC block's top plate |
| e_p, e_n | Metal5 | centre of the emitter plane |
| tank_p, tank_n | Metal5 | east edge, on the tank spine |
| vbias | Metal2 | on the axis, between the feed resistors |
| vcasc | Metal2 | on the axis, at the east end of the cascodes |
| vss | Metal1 | on the axis substrate rail |

The schematic was drawn as it stands: one 36 um cap_cmim, one rppd of 0.5 um by 9.57 um, eight drivers and four cascodes of npn13G2 Nx=10, and one clamp of npn13G2 Nx=4 per half.

## Series resistance and inductance

Capacitance-only extraction sees neither, so the values below are estimates from the drawn geometry. You should carry them per side as series elements in the SPICE level, beside the 30 pH and 0.1 ohm of coil wiring.

| Path, per side | R | L |
|---|---|---|
| Emitter bus, e port to the drivers' emitters, feed at the centre | 0.053 ohm, plus 0.014 ohm in the cells' own Via1 | 1.2 pH |
| Collector path, cascode collectors to the tank port | 0.135 ohm | 2.2 pH |
| Clamp path, base bus to the emitter plane through the clamp | about 1.5 ohm | not estimated |

The sheet and via resistances are the typical values of the PDK's interconnect technology file, which Magic's extraction rules repeat: Metal1 0.110 ohm per square, Metal2 to Metal5 0.088 ohm per square, TopMetal1 0.018 ohm per square, and 9 ohm for each Via1 to Via4 cut. Metal4 and Metal5 in parallel give 0.044 ohm per square.

The emitter bus resistance is the sum of three parts. The cuts give 9 ohm over 135 Via2 and 135 Via3 per driver and eight drivers in parallel (8.3 mohm each), and 2458 Via4 between the two plane layers (3.7 mohm). The plane itself gives 33 mohm. That value is the dissipated power over the square of the current for a grid solution of the plane outline, fed at the 2 um port and drawn off evenly over the emitter straps. A hand estimate through the neck and the four branches gives 28 mohm.

The inductances are partial self-inductances of flat bars, L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] pH with lengths in um, with t = 2.0 um for the Metal4 to Metal5 stack. The mutual inductance of parallel bars is taken as that of filaments at the centre distance d, M = 0.2 l [ln(l/d + sqrt(1 + l²/d²)) - sqrt(1 + d²/l²) + d/l] pH. Where the current falls linearly to zero along a row of emitters, the stored energy is a third of that at full current, so self and mutual terms over the devices are divided by 3.

- The emitter neck has two branches of l = 4.1 um and w = 4.8 um, each at half the current, which give 0.43 pH. The negative mutual of the opposed branches is ignored.
- The emitter plane has four branches of l = 18.8 um and w = 9.77 um, each at a quarter of the current, of 2.26 pH each after the factor of 3. Branches of the same column, 18 um apart, add 0.61 pH of mutual, and together the branches give 0.72 pH.
- The vertical path from the plane down to the emitters adds 0.07 pH, so the emitter bus totals 1.2 pH. The design review of the plan (finding E3) puts the same bus fed from one end at about 27 pH.
- The four collector fingers of l = 18.7 um and w = 2.2 um, 5.8 to 21.8 um apart, give 1.57 pH with their mutuals and the factor of 3.
- The tank spine is 3.9 um wide. Its segments of 2.9 um at half the current and 8 um at a quarter, on each side of the port, give 0.60 pH, so the collector path totals 2.2 pH.

The collector resistance comes from 90 Via1, 90 Via2 and 90 Via3 per cascode, four in parallel (25 mohm each), and 60 mohm from a grid solution of the Metal4 and Metal5 comb. The collector path lies between the cascodes and the tank node, not inside the loop of the tank coil and capacitors, so its effect on the tank's frequency and Q is small.

The clamp path is 0.36 ohm in the Metal2 leg, 0.36 ohm in the Metal4 strip and 0.26 ohm in each of the collector's three via rows (34 cuts each), about 1.5 ohm in all. It carries current only during a zap.

The base path from the DC block to the drivers is roughly 0.4 ohm per side. Of that, 0.12 ohm is the trunk, 0.03 ohm the bus, 0.07 ohm the base straps fed from one end, and the rest the capacitor plate and the via stack.

## Extracted capacitance

`signoff run` extracts 561.4 fF of wiring capacitance in total, all of it inside the cell (543.5 fF without the clamp). The largest parts per side are listed below. The wire loads that the core level carries at the inputs and emitters stand for the nets between the cells, which this extraction does not hold.

| Nets | C per side | Without the clamp |
|---|---|---|
| e to mid | 75.3 fF | 74.6 fF |
| base to vss | 39.6 fF | 38.1 fF |
| mid to tank | 33.3 fF | 33.3 fF |
| mid to vss | 30.9 fF | 31.2 fF |
| base to e | 32.4 fF | 28.9 fF |
| tank to vss | 16.4 fF | 16.4 fF |
| e to vss | 15.3 fF | 12.5 fF |

The clamp's wiring adds 3.5 fF from base to emitter and 1.5 fF from base to vss per side, and its junction capacitances come with the device model.

The base capacitances matter most. In the testbench at tt, with the emitters grounded, the input capacitance at the bases is 586 fF per side on the schematic and 676 fF on the extracted netlist. The base-to-emitter share lowers the drivers' effective fT and with it Re(Zin), and the base-to-vss share is absorbed in the input match. The tank node carries about 52 fF of wiring, which the bank must be centred for.

## Testbench and results

`benches/cascode_gm.sp` biases the drivers from an npn13G2 Nx=4 diode fed with 300 uA, with the bias block's 108 kohm base-current compensation, and sets vcasc at 0.967 of vdd from a divider decoupled by 10 pF. Each tank port has 30 ohm to vdd, the emitters are grounded, and the inputs are driven from 50 ohm per side through the cell's own DC blocks. `cascode_gm_ms` is the magnitude of the differential tank current over the differential voltage between the driver bases at 5.2 GHz. `cascode_ma` is the DC current per side.

| Corner | gm, schematic | gm, extracted | gm, extracted with the clamp | Current per side | Driver Vce | Cascode Vce |
|---|---|---|---|---|---|---|
| tt | 198.92 mS | 198.77 mS | 198.77 mS | 5.94 mA | 0.65 V | 0.67 V |
| ss_cold | 226.25 mS | 226.11 mS | 226.12 mS | 5.91 mA | 0.52 V | 0.72 V |
| ss_hot | 155.48 mS | 155.30 mS | 155.30 mS | 5.58 mA | 0.62 V | 0.64 V |
| ff_cold | 242.87 mS | 242.72 mS | 242.72 mS | 6.02 mA | 0.68 V | 0.71 V |

The row `cascode_gm` asks for at least 124 mS, which is 80 % of the least schematic value (155.48 mS at ss_hot). The Vce values come from this testbench's 30 ohm loads and fixed divider. The headroom rows of the whole amplifier stay with its own bench. `signoff run signoff/lna_cascode.toml` ends SIGNOFF PASS, with no DRC violation, 30 devices and 9 ports matched in LVS, and the row met at all four corners on the extracted netlist. The testbench drives the bases from 50 ohm, so the clamp's few femtofarads leave gm unchanged within 0.01 mS. Its effect on the match and the gain of the whole amplifier is given in the design note "HBM zaps on the whole amplifier", section "Base-emitter clamp".

## Current density

The limits are those of the SG13G2 Process Specification (section on current density, 11 years at 105 C): Metal1 carries 1 mA per um of width above 0.36 um, Metal2 to Metal5 2 mA/um, and one Via1 to Via4 cut 0.4 mA. Neither signoff nor the kit's DRC deck checks them.

The currents come from the operating point of the whole amplifier at bias code 111 (`benches/branch_currents.sp`), run by `make branch-currents` on 2026-12-24 at commit 1648921. The target runs `signoff sim benches/long.toml branch_currents --corner CORNER --schematic` at the four corners. No code that the trim can keep draws more than 111. Each row gives the corner with the largest current. The collector and emitter currents are largest at tt, the base currents at ss_hot. Widths and cut counts were read from the built GDS with KLayout's Python. Where Metal4 and Metal5 (or Metal2 and Metal3) run together, the limit is that of one layer. The margin is the limit less the current, as a share of the limit, and every row holds for each half.

| Branch | Current | Corner | Layer | Narrowest width or cuts | Limit | Margin |
|---|---|---|---|---|---|---|
| Tank spine, port to the comb (two cascodes each way) | 2.574 mA | tt | Metal4 and Metal5 | 3.9 um | 7.8 mA | 67 % |
| Tank spine onto its Metal4 | 5.149 mA | tt | Via4 | 400 cuts | 160 mA | 97 % |
| Comb finger, per cascode | 1.287 mA | tt | Metal4 and Metal5 | 2.2 um | 4.4 mA | 71 % |
| Comb finger down to the collector bar, per cascode | 1.287 mA | tt | Via4, Via3 | 90 cuts each | 36 mA | 96 % |
| Cascode collector bar, per cascode | 1.287 mA | tt | Metal2 (Metal3 2.0 um above it) | 1.1 um | 2.2 mA | 42 % |
| Cascode collector bar onto the strap | 1.287 mA | tt | Via2, Via1 | 90 cuts each | 36 mA | 96 % |
| Cascode collector strap, one finger's share | 0.129 mA | tt | Metal1 | 1.18 um | 1.18 mA | 89 % |
| Mid node row, two drivers into their cascode | 1.289 mA | tt | Metal3 | 2.0 um | 4.0 mA | 68 % |
| Cascode emitter onto the mid node | 1.289 mA | tt | Via2 | 135 cuts | 54 mA | 98 % |
| Cascode emitter cuts (the PCell's), per finger | 0.129 mA | tt | Via1 | 8 cuts | 3.2 mA | 96 % |
| Driver collector onto Metal3, per driver | 0.645 mA | tt | Via1, Via2 | 90 cuts each | 36 mA | 98 % |
| Driver emitter up to the plane, per driver | 0.645 mA | tt | Via2, Via3 | 135 cuts each | 54 mA | 99 % |
| Driver emitter cuts (the PCell's), per finger | 0.065 mA | tt | Via1 | 8 cuts | 3.2 mA | 98 % |
| Emitter neck, port to each pair of rows | 2.581 mA | tt | Metal4 and Metal5 | 4.8 um | 9.6 mA | 73 % |
| Emitter plane between its layers | 5.162 mA | tt | Via4 | 2458 cuts | 983 mA | 99 % |
| Base feed, vbias line to the feed resistor | 0.016 mA | ss_hot | Metal2 | 0.55 um | 1.1 mA | 99 % |
| Cascode bases, vcasc bus | 0.016 mA | ss_hot | Metal2 | 1.0 um | 2.0 mA | 99 % |
| Base-emitter clamp | no DC | | | | | |

No branch of the cell exceeds its limit. The tank and emitter ports are 2 um Metal5 labels on wider metal, and each carries the whole current of its half (5.15 and 5.16 mA at tt). The wires that the level above lands on them must therefore be at least 2.6 um of Metal4 or Metal5, or the ports must be widened.

## Problems met

**The mid node was four nets.** The first layout joined each row's drivers to the cascode of the same row only, so LVS found four mid nodes per half where the schematic has one. A Metal3 bar in the gap before the cascodes now joins the rows.

**A rerun of the script added to the old drawing.** Magic's `load` reads an existing `lna_cascode.mag` from the build folder, so each run painted over the previous geometry. The base-to-emitter capacitance stayed at 54 fF after the wiring that caused it had been removed. The script now deletes the old file before it loads the cell.

**Base-to-emitter capacitance was 53.5 fF per side.** A Metal2 double of every base strap beside the emitter strap added 12 fF for only 0.04 ohm less. A solid emitter plane over the base trunk added 8 to 13 fF. The base straps are now widened on Metal1 alone, and the emitter plane has a gap over the trunk, which gives 28.9 fF.

**A full tank plane over the cascodes added mid-to-tank capacitance.** Metal4 over the cascodes' mid-node Metal3 gave 42 fF from mid to tank, and almost all of it loads the tank. The tank now leaves on a comb, with a finger over each collector strap, which gives 33.3 fF.

**Three stacked cuts.** Magic's IHP technology stacks two contacts but not three. Where Via2, Via3 and Via4 would meet, the layout keeps them apart. The DC block's stack alternates stripes of Via3 and Via4 with stripes of Via2. The cascode's Via3 is moved off its Via1 and Via2 row, and the emitter plane's Via4 lies only between the rows.

**The feed resistor's body is a floating node.** Magic extracts the body of the kit's rppd as a node of its own, joined to nothing, and signoff ties it to ground through 1e15 ohm. It carries 1.3 fF to vss and changes no result.

**No room for the clamp inside the driver block.** The driver columns, the base trunk and the DC block's via stack leave no gap that holds an npn13G2, and a clamp between the top driver row and the far rail would have put the middle rows more than 20 um from a rail. The clamp therefore sits beyond the rail, and the Metal2 and Metal4 legs cross the rail and the top row's mid-node Metal3 to reach it.

## Not run

The 18.6 um distance to the substrate rails is read from the drawn geometry. The project's rules bench of the models configuration, run with the clamp in place, finds the farthest N+ area of this cell 2.1 um from a tie (it counts the devices' own p+ rings as ties) and no wide-metal spacing violation. The kit's DRC deck, as signoff runs it, checks neither density nor antennas. No resistance or inductance is extracted, and the estimates above are hand calculations and a grid solution of the resistive sheet only. Mismatch was not simulated in the cell's own testbench. The whole amplifier is simulated with this extracted cell in the models configuration, but with the clamp only the HBM and stability benches (every corner) and the ac and noise benches (ss_hot) were run. Headroom, transient, startup and the other corners of ac and noise were not run with the clamp.
