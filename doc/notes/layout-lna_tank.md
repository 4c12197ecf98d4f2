# lna_tank layout

## Design

The tank cell is drawn by `layout/lna_tank.tcl`, which places the kit's PCells listed in `layout/lna_tank.devices` and wires them in Magic. You rebuild it with `make layouts` and sign it off with `signoff run signoff/lna_tank.toml`. The cell is 112.4 um by 68.1 um (7650 um²). The differential axis runs vertically through x = 0, and the p half is the n half flipped about it, cell by cell, so the two halves are exact mirror images.

Each half is three rows of capacitors under one TopMetal1 sheet (53.0 um by 67.7 um) that joins every top plate. The sheet is the tank strap, and the coil lands on it at the port label, at the centre of the half's capacitors.

| Rows, from the top | y (um) | Contents of each half |
|---|---|---|
| Upper fixed row | 22.4 to 44.7 | Two fixed cap_cmim of 21.13 um |
| Bank | 0 to 21.4 | Eight 9 um units in two rows of four, a dummy strip at the outer end |
| Lower fixed row | -23.3 to -1.0 | Two fixed cap_cmim of 21.13 um |

The fixed capacitors' Metal5 bottom plates are merged into one vss plane per row, and each plane runs across the axis to the other half. A Metal4 plane lies under each Metal5 plane, joined to it by 1642 Via4 cuts under every fixed capacitor. The strap therefore has its return directly below it in both fixed rows.

The bank is common-centroid about the landing, which sits at the centre of the array.

| Bank row | Column 0 (at the axis) | Column 1 | Column 2 | Column 3 | Outer end |
|---|---|---|---|---|---|
| Upper | bit 2 | bit 0 | bit 1 | bit 2 | dummy strip |
| Lower | bit 2 | bit 1 | dummy | bit 2 | dummy strip |

Bits 2 and 1 have their centroids at the array's centre. Bit 0, a single unit, is half a pitch off in each direction. The dummy strip (3 um by 20.2 um) gives the outer column the same capacitor edge at 2.8 um as the inner columns see. Both dummies have their two plates on the tank node (the bottom plate is tied to the strap through TopVia1), so LVS drops them as shorted dummies. The bank plates reach their switch over Metal4 tracks 2 to 3 um wide, with Via4 under the plates.

The three switches sit on the axis, bit 2 at the bottom, then bit 1 and bit 0. Their fingers run across the axis, so every source and drain strip has one end on each side. The p side's Metal1 comb takes the even strips and the n side's comb the odd ones, which is the only place where the halves differ. Every switch has an odd number of fingers, so each comb takes one of the two outer strips and as many inner strips as the other. A switch turned half a turn about its centre therefore maps the p node onto the n node. The gates are joined by a poly loop around both finger ends and contacted on the axis. Each gate line has its own route along the axis: tc2 on Metal2 to the bottom edge, tc1 on Metal3 and tc0 on Metal2 to the top edge.

The devices under the capacitors are as follows.

- The three hold resistors of each half run outward from their switch's comb under the bank and end on a Metal2 vss riser at 47 um that joins both fixed rows' planes.
- The load resistor of each half lies under the dummy strip. Its inner end is stacked up to the strip's bottom plate and so to the strap, and its outer end goes down to a Metal3 vcc bus under the lower fixed row, which joins both halves.
- Two ptap1 pairs on the axis, below the bit 2 switch and above the bit 0 switch, are stacked up to the vss planes. No switch diffusion is farther than 12 um from a tie.

| Port | Layer | Place |
|---|---|---|
| `tank_p`, `tank_n` | TopMetal1 | Landing at x = -24.8 um and +24.8 um, y = 10.7 um |
| `tc2` | Metal2 | Bottom edge, on the axis |
| `tc1` | Metal3 | Top edge, on the axis |
| `tc0` | Metal2 | Top edge, on the axis |
| `vcc` | Metal3 | vcc bus, bottom, on the axis |
| `vss` | Metal5 | Upper fixed row's plane, on the axis |

## Schematic change

The fixed capacitors are four units of 21.13 um per side in place of three of 24.4 um, so that each half is two units wide and the landings come 49.6 um apart. By the kit's cap_cmim coefficients (1.5 fF/um² and 0.04 fF/um) the four units give 2692.4 fF against 2690.8 fF, 0.06 % more. `design/draw_cells.py` still writes all fixed units of a side ahead of its load resistor. Since the sheets were drawn with wires (design note "Schematics"), the planted fault `tests/faults/bank_bits_crossed.patch` reroutes the two lower bank gates' wires instead of swapping labels. The bank switches later took the odd finger counts and widths given under Bank switches, written by `design/draw_cells.py` from one table. The fault's patch carries the changed caption lines as context and plants the same crossing.

## Bank switches

| Switch | Width (um) | Fingers | Finger width (um) | On-resistance at tt (ohm) |
|---|---|---|---|---|
| Mbank2 | 95.7 | 15 | 6.38 | 6.398 |
| Mbank1 | 47.67 | 7 | 6.81 | 12.793 |
| Mbank0 | 24.3 | 5 | 4.86 | 25.616 |

The switches had 16, 8 and 4 fingers of 6 um before, so the p comb took both outer strips of each. An outer strip carries 2.04 um² of diffusion against 1.14 um² for each side of an inner one, so every p switch node carried 1.8 um² and 12.6 um of perimeter more than its n node, about 2.8 fF.

The widths were chosen so that each switch keeps its former on-resistance (6.401, 12.802 and 25.604 ohm). The kit's model gives a slightly lower resistance per um of width for longer fingers, so a plain change of finger count at the same width would have moved it by -0.4 %, -0.8 % and +1.4 %. The on-resistance was taken from a 1 kHz AC analysis at tt with the gates at vlogic, as the real part of the admittance between the two switch nodes of the extracted netlist. The total diffusion of each switch is within 0.3 um² of its former value, so the bank's capacitance with every switch off stays as it was.

Two mirrored devices per switch, each with half the fingers, were tried first. They match the nodes as well, but each side then takes one outer strip of each device, so the n node gains a whole strip (1.8 um² and about 3 fF per switch node) instead of the p node losing one. The peak of code 000 fell 4.1 MHz at ss_cold, and tank_reach there dropped from 27.62 to 23.55 MHz, below its 25 MHz.

The table gives the p and n switch nodes of the extracted netlist (`signoff extract signoff/lna_tank.toml lna_tank`), before (commit 4017b1b, even finger counts) and after (odd finger counts), both on 2026-12-24. Wiring is the sum of the extracted capacitors on the net, and diffusion is the sum of the switch fingers' source and drain areas and perimeters on it. The node capacitance is the node's total capacitance to every other net at 5.2 GHz, tt, code 000, with the bank's MIM units removed, taken from an AC analysis of the extracted netlist in which every other net is held at AC ground. That analysis was run by hand and is not a bench of the project.

| Net | Wiring before (fF) | Wiring after (fF) | Diffusion before (um², um) | Diffusion after (um², um) | Node before (fF) | Node after (fF) |
|---|---|---|---|---|---|---|
| sw2_p | 45.16 | 44.68 | 20.04, 114.68 | 19.14, 108.08 | 116.69 | 115.00 |
| sw2_n | 44.47 | 44.73 | 18.24, 102.08 | 19.14, 108.08 | 113.88 | 115.05 |
| sw1_p | 27.14 | 26.56 | 10.92, 63.64 | 10.08, 57.44 | 64.93 | 63.19 |
| sw1_n | 26.51 | 26.69 | 9.12, 51.04 | 10.08, 57.44 | 62.17 | 63.32 |
| sw0_p | 14.71 | 14.60 | 6.36, 38.12 | 5.35, 31.36 | 35.64 | 34.49 |
| sw0_n | 14.03 | 14.74 | 4.56, 25.52 | 5.35, 31.36 | 32.83 | 34.63 |
| tank_p | 63.25 | 63.25 | | | | |
| tank_n | 63.25 | 63.25 | | | | |

The p node exceeded the n node by 2.81, 2.76 and 2.81 fF before, and by -0.05, -0.13 and -0.14 fF after. The remaining difference comes from the strip stubs, which reach the combs one strip pitch apart on the two sides. The tank nets themselves were already equal.

## Tank loop estimate

Capacitance-only extraction sees no inductance or resistance, so the drawn loop is estimated from the geometry. Carry these per side, in series with each half's capacitors, beside the 30 pH and 0.1 ohm of coil wiring.

| Per side | Value |
|---|---|
| Series inductance | 7.5 pH |
| Series resistance | 0.03 ohm |

The stack and sheet resistances come from the kit's typical interconnect technology file (the ITF of the SG13G2 open PDK). TopMetal1 is 2.0 um thick at 0.018 ohm/sq, with 1.34 um of oxide over Metal5. Metal5 to Metal2 are 0.49 um thick at 0.088 ohm/sq. A TopVia1 cut is 2.2 ohm, Via1 to Via4 are 9 ohm each and a TopVia2 cut is 1.1 ohm.

Inductance. The tank current enters the strap at the landing, passes through the capacitors into the return plane, and crosses the axis to the other half, where the two returns meet in differential mode. Two terms make up the loop.

1. Between the two landings, the strap and the plane together carry the whole current across the cell. As a flat conductor of length l = 49.6 um (landing to landing) and width w = 68.1 um (the cell's height), its partial self-inductance is L = (μ0 / 2π) l [ln(2l / w) + 1/2 + 0.2235 w / l] = 11.7 pH, or 5.9 pH per side.
2. At the landing the current spreads out from the coil's lead over the plane. For a strap a height h above its return, L = (μ0 h / 2π) ln(R / r0), with h = 2.59 um (TopMetal1 to Metal5 centres), r0 = 2 um (a 4 um lead) and R = 10.7 um (landing to the fixed rows), which gives 0.9 pH per side.

The sum of the two terms is 6.8 pH per side. A partial-element model of the same sheets was also solved at 5.2 GHz, with the strap, the Metal5 and Metal4 return (taken as one sheet of 0.044 ohm/sq midway between them) and each fixed capacitor's current spread over its plate, on cells of 2 to 3 um. It gave 14.3 to 14.9 pH for the whole loop, 7.1 to 7.5 pH per side, so 7.5 pH is carried. An 8 um lead lowers it by about 0.25 pH per side. The model was run once outside the project and is not part of it. The bank units lie under the strap around the landing, so their share of the current sees less of the loop than the fixed units do.

Term 1 dominates, and it grows with the distance between the landings. The first floor plan had halves 57.4 um wide (three 17.25 um fixed units in each fixed row, and a full dummy column), with landings 61.4 um apart. By the same formula that gives 8.8 pH per side.

Resistance, per side:

| Part | Estimate | mohm |
|---|---|---|
| Strap | Radial from the landing, (ρ / 2π) ln(R / r0) = 4.8 mohm, plus 1.5 mohm into the fixed rows. TopMetal1 is 1.5 skin depths thick at 5.2 GHz, so times 1.5 | 9.5 |
| Return plane | Metal5 and Metal4 in parallel (0.044 ohm/sq), a load spread along 45.7 um of each 22.3 um row to the axis: ρ l / (3 w) = 30 mohm per row, two rows in parallel, plus 2 mohm across the axis strip | 17 |
| Vias | 1642 Via4 under each fixed capacitor, four capacitors | 1.4 |
| MIM contact | 256 Vmim cuts per fixed unit would give 8.6 mohm at the TopVia1 value (the ITF lists no Vmim). The kit's cap_cmim model already holds 55 mohm in series per device (13.8 mohm per side), so nothing is added | 0 |
| Sum | | 28 |

The partial-element model gave 25.5 mohm per side with DC sheet resistances. If the coil arrives on TopMetal2, its TopVia2 array at the landing belongs to the coil wiring. At 1.1 ohm a cut, it needs about 110 cuts to stay under 10 mohm.

Each bank bit also has its Metal4 track in series when it is set. The longest, from the outer bit 2 units to the axis (43 um by 3 um), is 1.3 ohm and about 33 pH. Neither is in the extracted netlist.

## Extracted capacitance

Magic's extraction adds 339.5 fF of wiring capacitance to the cell (`lna_tank.wiring_fF`), the same with the odd finger counts (339.48 fF). The part on the tank nodes, per node, is listed below.

| Between | fF |
|---|---|
| tank_p or tank_n and vss | 34.95 |
| tank node and its bit 2, bit 1 and bit 0 switch nodes | 12.8, 5.1, 1.9 |
| tank node and vcc | 3.1 |
| tank node and its load resistor's body | 2.7 |
| tank_p and tank_n | 2.3 |

The switch nodes gain capacitance too (for bit 2, 11 fF to vss and 10.6 fF across the switch), which raises the bank's capacitance when it is off. At tt the bench reads 50.7 fF more differential capacitance on the extracted cell than on the schematic at code 000, and 32.3 fF more at code 111. That is about 101 fF and 65 fF per side, and the tank must be centred with it in.

## Testbench

`benches/tank_bank.sp` instantiates `lna_tank` with vcc from {vdd} and the code pins driven from {vlogic} through 1 kohm. Both tank nodes sit at vdd in DC, as through the coils, and are driven in antiphase through 1 ohm each. For each code from 000 to 111, set with `alterparam` and `reset`, it runs one AC point at 5.2 GHz. It takes the differential capacitance, between tank_p and tank_n, from the imaginary part of the admittance. The capacitance per side is twice that.

| Figure | Meaning |
|---|---|
| `bank_step_min_ff` | Least differential capacitance step between adjacent codes |
| `bank_step_max_ff` | Largest differential capacitance step between adjacent codes |
| `bank_cap_ff` | Differential capacitance at code 100 |
| `bank_monotonic` | 1 if every step is positive |

The row `bank_step` asks for `bank_step_min_ff` of at least 38 fF, which is 80 % of the least schematic value over the four corners (47.50 fF at ff_cold).

## Results

The schematic figures come from `signoff sim` runs of the bench on 2026-12-24 with the even finger counts. The extracted figures come from `signoff run signoff/lna_tank.toml` with the odd finger counts on the same day, which ended SIGNOFF PASS. DRC found no violation, and LVS matched 33 devices and 7 ports. The extracted figures with the even finger counts are given in parentheses.

| Corner | Schematic step min | Schematic step max | Schematic at code 100 | Extracted step min | Extracted step max | Extracted at code 100 | Monotonic |
|---|---|---|---|---|---|---|---|
| tt | 53.34 | 55.81 | 1616.2 | 48.51 (48.18) | 54.59 (54.85) | 1659.1 (1659.9) | 1 |
| ss_cold | 59.15 | 61.67 | 1773.9 | 54.10 (53.75) | 60.35 (60.63) | 1817.2 (1818.0) | 1 |
| ss_hot | 58.96 | 61.49 | 1774.3 | 53.89 (53.50) | 60.16 (60.47) | 1817.5 (1818.5) | 1 |
| ff_cold | 47.50 | 49.90 | 1457.7 | 42.92 (42.65) | 48.79 (49.01) | 1500.0 (1500.7) | 1 |

The tank sweep of the amplifier (`signoff sim signoff/lna.toml tank_sweep --corner CORNER`, 2026-12-24) places the peaks as follows, in MHz, before and after the change of finger counts. The peaks between the sweep's 2.5 MHz points were found by a parabola through the three highest points of each code's response. The rows read the sweep's own points, which gave tank_reach of 252.5, 27.5 and 30 MHz and tank_steps of 62.5, 62.5 and 65 MHz at tt, ss_cold and ff_cold, as before the change.

| Corner | Code 000 | Code 011 | Code 100 | Code 111 | Least step | Reach margin |
|---|---|---|---|---|---|---|
| tt, before | 5452.96 | 5199.54 | 5119.15 | 4915.40 | 62.91 | 252.96 |
| tt, after | 5452.95 | 5199.69 | 5119.03 | 4915.40 | 62.76 | 252.95 |
| ss_cold, before | 5227.62 | 4977.60 | 4898.82 | 4698.35 | 61.97 | 27.62 |
| ss_cold, after | 5227.60 | 4977.74 | 4898.72 | 4698.36 | 61.84 | 27.60 |
| ff_cold, before | 5720.08 | 5461.37 | 5378.68 | 5169.96 | 64.35 | 30.04 |
| ff_cold, after | 5720.06 | 5461.53 | 5378.55 | 5169.96 | 64.17 | 30.04 |

All values are differential, in fF. On the extracted cell, bit 0's step depends on the other bits. At ff_cold it is 46.5 fF with them off and 42.65 fF with both on, because its switch nodes couple 4 fF to bit 1's and 2.3 fF to bit 2's, and those become a virtual ground once their switch closes. The largest step does not grow, so half the largest step in the trim budget is unchanged.

With the changed schematic, `signoff run signoff/lna.toml` ended SIGNOFF OPEN, with only the model's row open as listed in the pending items, and the planted fault was caught.

The mismatch of the units was not simulated. Density and antenna rules were not run (signoff runs density only on cells marked for it). The amplifier's benches simulate this cell's extracted netlist, because `signoff/lna.toml` lists its layout, and `design/lna.spice` carries the loop estimate.

## Current density

The limits are those of the SG13G2 Process Specification (section on current density, 11 years at 105 C): Metal1 carries 1 mA per um of width above 0.36 um, Metal2 to Metal5 2 mA/um, and one Via1 to Via4 cut 0.4 mA. Neither signoff nor the kit's DRC deck checks them.

The only DC path inside the cell is the load resistor of each half, which carries the drop across the tank coil's series resistance. The hold resistors carry leakage (9 nA at most) and the bank switches, the gate lines and the capacitors carry no DC. The currents come from the operating point of the whole amplifier at bias code 111 (`benches/branch_currents.sp`), run by `make branch-currents` on 2026-12-24 at commit 1648921. The target runs `signoff sim benches/long.toml branch_currents --corner CORNER --schematic` at the four corners. The load current is largest at ff_cold. Widths and cut counts were read from the built GDS with KLayout's Python. The margin is the limit less the current, as a share of the limit.

| Branch | Current at ff_cold | Layer | Narrowest width or cuts | Limit | Margin |
|---|---|---|---|---|---|
| vcc bus under the lower fixed row, both loads | 0.126 mA | Metal3 | 4.0 um | 8.0 mA | 98 % |
| vcc riser to a load's outer end | 0.063 mA | Metal3 | 1.8 um | 3.6 mA | 98 % |
| Load's outer end | 0.063 mA | Metal2 | 1.2 um | 2.4 mA | 97 % |
| Load's outer end, each via level | 0.063 mA | Via1, Via2 | 94 cuts each | 38 mA | 100 % |
| Load's inner end up to the strip's plate | 0.063 mA | Metal2 to Metal4 | 1.1 um | 2.2 mA | 97 % |
| Load's inner end, each via level | 0.063 mA | Via1 to Via4 | 94 cuts each | 38 mA | 100 % |

The cascode's collector current (5.15 mA per side at tt) comes from the tank coil, which lands on the port. It stays out of this cell if the level above, which is not drawn yet, lands the cascode's tank wire at the same place. Otherwise it crosses the TopMetal1 sheet, 53 um wide, whose limit the rule above does not give. Either way the wiring of the level above must be sized for it.

## Problems met

- A rebuild failed V3.b and V4.b near the vss risers. `load lna_tank` reopens the `.mag` of the last build, so the script painted over the old layout and left two via stacks on top of each other. The script now deletes `lna_tank.mag` before it loads the cell.
- Splitting the fixed capacitors would have renumbered the bank's labels in `lna_tank.sch`, and the planted fault's patch would no longer apply. The added units' labels now take their own series.
- With the fourth fixed unit written after the bank, the stability bench of the amplifier lost its operating point at ss_hot (a singular matrix at the cascode HBTs' substrate nodes, and gmin and source stepping failed), although nothing had changed in DC. The netlist order alone decided it, because the same devices written in the original order converge. The fixed units are therefore written together ahead of the load, as before. That operating point is fragile, and a change of the tank netlist, such as the extracted one, can trip it again.
- Two mirrored devices per switch matched the switch nodes but raised the n nodes to the p nodes, which lowered the all-off peak 4.1 MHz and took tank_reach at ss_cold below 25 MHz (23.55 MHz). Odd finger counts, with the widths set for the former on-resistance, match the nodes with the same total diffusion. The details are under Bank switches.
- With the odd finger counts, the tank sweep and the ac bench of the amplifier at ss_hot lost the operating point of tank code 000, bias code 100, after the trim search (gmin and source stepping and the transient operating point failed at a cascode HBT, after the HBT temperature limiting received NaN). With the even finger counts and the bias cell's new substrate tie strips, three other ac runs at ss_hot lost their operating point instead (mismatch sample 5 and the input at vcc), and before the tie strips none did. The operating point at ss_hot is fragile, as noted above. The failing operating point converges with `.option method=gear reltol=1e-4` or with `.option rshunt=1e9 gmin=1e-11` added to the deck, at 13.22 mA of supply current, the value of the design before both changes. The benches were left as they are.
- A Metal3 vss plane was tried under the bank, to give the strap a return across the bank row as well. The partial-element model showed that it lowers the loop by only 0.13 pH per side, while it added 15 fF from bit 2's switch nodes to vss and cut the least step by 3 %. It was removed.
- The loop inductance is set mostly by the distance between the two landings, not by the strap. The first floor plan, with three 17.25 um fixed units per row and a full dummy column, put the landings 61.4 um apart. Halves two fixed units wide bring them to 49.6 um, at the cost of a dummy strip in place of a dummy column.
- A via box in Magic gives its metals only 0.005 um of enclosure. Every via box is therefore painted with metal at least 0.05 um larger on each side, or lies inside a larger plane.
