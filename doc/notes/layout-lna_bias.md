# lna_bias layout

The bias layout is 152.9 by 145.9 um (22,304 um², lna_bias.area_um2). It holds every device of the schematic as the kit's PCells, unchanged: 149 unit npn13G2, the three sg13_lv_nmos switches, the four sg13_hv_pmos mirror devices, the four rppd resistors and the four cap_cmim. The four capacitors lie on Metal5 and TopMetal1 over the circuit, which saves about 10,000 um² against placing them beside it.

The trim bits hold 12, 24 and 48 single-emitter units, so one LSB is 12 instances, and the fixed leg holds 31 units of Nx=4. The LSB grew from 8 units because the kit's mismatch model draws the area of every npn13G2 instance with its own 10 % sigma whatever its Nx, so the code step under mismatch is set by the number of instances per LSB. The schematic with 8 units gave 8.2 % as the greatest step in ten fixed-seed mismatch samples at ss_hot, against the 8 % of bias_step. Mtrim grew from 16 to 24 fingers in step with the trim sum.

You build it with `make layouts`, which writes the device cells from `layout/lna_bias.devices` and runs `layout/lna_bias.tcl` in Magic into `build/layout/`. You check it with `signoff run signoff/lna_bias.toml`.

## Floorplan

The mirror array fills the middle of the cell. The trim switches sit to its left, beyond the emitter trunks. The PMOS mirrors, the bias and sink diodes and the four resistors form a column to its right, beyond the collector and base trunks. From the top of that column down you find Mtrim with Mbias, Msink with Mvsink, Qb with Rb, Qv with Rv, and the divider Rtop over Rbottom.

The bit rows (80.4 um) are the widest rows of the array, 9.9 um wider than the Qref rows. The emitter trunks and the switches are placed 4 um further left than in the first drawing, and the right trunks and the whole right column 2.4 um further right, which leaves the array's clearances to its trunks at 0.78 um (Metal1, left) and 0.83 um (Metal2, right). The top mirror row, 7 um longer with the larger Mtrim, sets the right edge of the cell.

## Mirror array

The array has 19 rows at a pitch of 7.11 um, the height of the unit cell, so the units in a row abut and most rows abut too. The array is opened by 1.58 um above rows 2, 6, 11 and 15 for substrate tie strips (see Substrate ties below). Every row is centred on x = 0. Row 9 is the middle of the array, and every device of the array has its centroid on that row and on x = 0 exactly, weighted by emitters.

| Rows from the bottom | Device | Units per row | Emitter net |
|---|---|---|---|
| 0, 18 | Qsink | 4 of Nx=5 | vss |
| 1, 2, 16, 17 | Qref | 5 of Nx=5 | vss |
| 3, 4, 8 | Qfixed | 5 of Nx=4 | vss |
| 10, 14 | Qfixed | 6 of Nx=4 | vss |
| 15 | Qfixed | 4 of Nx=4 | vss |
| 5, 7, 11, 13 | bit 2 | 12 of Nx=1 | emitter2 |
| 6, 12 | bit 1 | 12 of Nx=1 | emitter1 |
| 9 | bit 0 | 12 of Nx=1 | emitter0 |

The fixed leg has 31 units, an odd number, over six rows. Every other device has the same number of units in each of its rows, so the distances of its rows from row 9 cancel, and those of the six fixed rows must then cancel too. One row of six units among five rows of five would therefore leave the sixth unit's weight off the middle wherever it sat. The rows hold five units at 6, 5 and 1 rows below row 9, and six, six and four units at 1, 5 and 6 rows above it, so the sum of units times distance is zero (5 × 6 + 5 × 5 + 5 × 1 = 6 × 1 + 6 × 5 + 4 × 6).

The gaps keep every centroid on row 9 because they lie in mirrored pairs about it (above rows 6 and 11, above rows 2 and 15). The fixed leg balances only while the distance of its rows 3 and 15 equals the sum of those of rows 8 and 4 (or 10 and 14). Each gap between row 9 and rows 3 or 15 therefore lies between rows 4 and 8 or between rows 10 and 14, where it adds to both, and no gap is placed next to rows 8, 9 and 10 or between rows 3 and 4 or 14 and 15.

Each row has three buses of its own. Because the units abut, the PCells' base and collector pads join into continuous Metal1 lines across the rings between the units, and the emitter straps join into one Metal2 line. No via is placed over a unit.

| Net | Wiring |
|---|---|
| Emitters | Metal2 row strap, run out to the left onto its Metal1 trunk through a Via1 array: vss (2.8 um), emitter2, emitter1, emitter0 (0.8 um each), 0.6 um apart |
| Bases (iref) | 0.24 um Metal1 line under each row, run out to the right onto the iref trunk |
| Collectors | Metal1 line over each row (0.24 um for Nx=1, 0.44 um for Nx=4 and 5), run out to the right onto its trunk: iref for Qref, trim_sum, sink_ref |
| Right trunks | Metal2, 0.8 um, 0.6 um apart: iref, trim_sum, sink_ref from the array outwards |

The collector and base lines pass under the Metal2 trunks of other nets, and the emitter straps pass over the Metal1 trunks of other nets, so no bus crosses another on its own layer.

## Trim switches

The three switches stand in a column left of the emitter trunks, fingers vertical, each 0.035 um below row 2, 4 or 6. The poly gates are joined by a bar below the fingers with one contact at its left end, where a short Metal1 stub carries the gate pin. The sources come down across the poly bar to a Metal1 vss bar that covers two ptap1 ties, and the drains go up to a Metal1 drain bar. Both bars reach their trunks on Metal2, placed in the gaps between array rows so that they cross only Metal1.

## PMOS mirrors

Each mirror is one row: the diode (Mtrim, Msink) on the left and the output device (Mbias, Mvsink) on the right, both the same way up, at the same 0.88 um finger pitch with a gap of 0.14 um more between the two PCells. One poly bar below the fingers joins the gates of both devices, with a contact at the left end. The drains come down across the poly bar to two Metal1 bars. The diode's bar is joined to the gate contact and continues on Metal1 to the trim_sum or sink_ref trunk. The sources rise to a 2.6 um Metal1 vcc bar. That bar covers a row of ntap1 ties (1 um wide, every 8 um) inside an n-well extended above the devices.

The top row holds Mtrim (24 fingers) and Mbias (33 fingers), 51.5 um long. The row below holds Msink (6 fingers) and Mvsink (30 fingers).

## Right column

| Net | Wiring |
|---|---|
| vcc | Metal2 line (1.5 um) from the Mtrim and Mbias vcc bar down past the Msink and Mvsink bar to the top of Rtop |
| vbias | Metal2 line (0.8 um) from the Mbias drain bar down to the collector line of Qb and the outer contact of Rb |
| vsink | Metal2 line (0.8 um) from the Mvsink drain bar down to the collector line of Qv and the lower contact of Rv |
| base_qb, base_qv | Metal1 base line of the diode row straight onto the inner contact of its resistor. Rb is turned 180 degrees so both contacts face Qb |
| vcasc | Metal1 junction of Rtop and Rbottom |
| vss | Metal2 line (2 um) at the inner edge of the column, which takes the Qb and Qv emitter straps directly, and a 2 um Metal1 bus under the array from the vss trunk to the line and to the lower end of Rbottom |

## Decoupling capacitors

Ccasc1 and Ccasc2 lie side by side over the lower half of the cell, Csink and Cbias over the upper half. Their Metal5 bottom plates are joined by Metal5 tabs and drop to vss through via towers at two places, onto the vss trunk and onto the vss line. Each top plate leaves on TopMetal1 across its own MIM edge to a via tower outside every bottom plate. Ccasc2 reaches the vcasc junction and Cbias the vbias line at the right edge. Csink has a tower at the left of its plate, and a Metal3 route from it crosses the array to the vsink line. A TopMetal1 strip joins the top plates of Ccasc1 and Ccasc2.

## Ports

Every port is labelled in the top cell, on metal that covers the whole label. Coordinates are the label centres in um.

| Port | Layer | Place |
|---|---|---|
| iref | Metal2 | iref trunk, (39.0, 60.5) |
| bc2, bc1, bc0 | Metal1 | Gate stubs of the switches, (-55.13, 13.54), (-53.09, 29.34), (-52.07, 43.56) |
| vbias | Metal2 | vbias line, (87.3, 100.5) |
| vcasc | Metal1 | Junction of Rtop and Rbottom, (86.15, 40.5) |
| vsink | Metal2 | vsink line, (73.4, 85.5) |
| vcc | Metal1 | vcc bar of Mtrim and Mbias, (63.4, 129.75) |
| vss | Metal2 | vss line between Qb and Qv, (43.8, 84.5) |

You should join vss at its label, between Qb and Qv. The reason is given under Ground resistance below.

## Substrate ties and wide metal

The p+ ring of an npn13G2 unit has no contact, so it is no substrate tie. Every tie of the cell is a contacted ptap1 on vss:

| Tie | Size (um) | Place | Joined to vss by |
|---|---|---|---|
| Array strips | 78.8 by 0.78 | In the gaps above rows 2, 6, 11 and 15, and above row 18, from x = -39.4 | Its Metal1 on the vss trunk |
| Diode strip | 26.8 by 0.78 | Between the Qv and Qb rows, from (45.4, 84.34) | Metal1 and Via1 onto the vss line |
| Switch ties | 0.78 square | Two on the vss bar of each switch | The vss bar |
| Bus ties | 0.78 square | Seven under the bus below the array | The bus |

Each strip's Activ lies 0.6 um from the unit rings, so its pSD keeps 0.37 um from theirs (pSD.b). Every strip holds a contact row along its whole length, so the 6 um reach of LU.d1 covers all of it.

The project's own measure counts a tie only within 6 um of a contact on it. It gives 17.42 um as the farthest distance from any N+ area outside a well to a tie, with no violation of the 20 um of LU.b (`python3 layout/rules.py build/layout/lna_bias.gds`, and the rules bench through `signoff sim signoff/lna.toml rules --out RUN/rules`, 2026-12-24, on commit d9bc481 with the strips drawn). That distance is set by row 9 and by row 0. Without the strips the same measure found 135 N+ areas beyond 20 um, the farthest at 115.07 um, in the top rows of the array and in the Qb and Qv rows. The eleven ntap1 ties sit at most about 12 um from any PMOS diffusion.

The same measure gives 0.60 um as the least space beside a wide line, with a margin of 0.36 um and no violation. That space is the one between the trunks.

## Ground resistance

The extraction is capacitance only, so the drops below are hand estimates with the typical sheet resistances (Metal1 0.110 ohm/sq, Metal2 0.088 ohm/sq) and the currents of the schematic at code 100 at tt. Each drop is taken along the vss line from the edge of a row's emitter strap to the pin, then along the strap to each unit.

Qb and Qv set vbias and vsink from their Vbe, so their emitters must sit close to the ground of the drivers and sinks that copy them. Every 1 mV between them moves the copied current by about 4 %. Their emitter straps therefore join the 2 um vss line directly, and the vss pin is labelled between the two rows. The emitters of Qb (223 uA) sit 0.11 to 0.23 mV above the pin. Those of Qv (194 uA) sit 0.22 to 0.25 mV above it, because the currents of the array (310 uA) and of Rbottom (182 uA) also come up the vss line below Qv. The drivers and sinks should therefore run about 0.4 to 1.0 % above the schematic's currents.

The emitters of the mirror array return through the 2.8 um vss trunk, which is fed from the bus at its lower end. Its top row sits about 0.75 mV above its lower end, but this offset is common to Qref and the legs. Weighted by current, the fixed leg's emitters lie 49 uV above those of Qref (0.19 % less current) and those of Qsink 53 uV below (0.21 % more). These drops were estimated for the array without its tie gaps. The gaps make the trunk 6.3 um (5 %) longer, which raises each drop in about that proportion.

## Current density

The limits are those of the SG13G2 Process Specification (section on current density, 11 years at 105 C): Metal1 carries 1 mA per um of width above 0.36 um, Metal2 to Metal5 2 mA/um, and one Via1 to Via4 cut 0.4 mA. Neither signoff nor the kit's DRC deck checks them. The specification's Metal1 figure holds above 0.36 um, and several lines of this cell are narrower. The rows marked (n) take the same 1 mA/um for them as an estimate, which you should check against the specification's figure for narrow Metal1.

The currents come from the operating point of the whole amplifier at bias code 111 (`benches/branch_currents.sp`), run by `make branch-currents` on 2026-12-24 at commit 1648921. The target runs `signoff sim benches/long.toml branch_currents --corner CORNER --schematic` at the four corners. Every current of this cell is largest at ff_cold, so the table holds that corner. The table covers the cell as drawn at that commit. Widths and cut counts were read from the built GDS with KLayout's Python. The margin is the limit less the current, as a share of the limit.

| Branch | Current at ff_cold | Layer | Narrowest width or cuts | Limit | Margin |
|---|---|---|---|---|---|
| vcc bar of Mtrim and Mbias, at the pin | 0.948 mA | Metal1 | 2.6 um | 2.6 mA | 64 % |
| vcc line to the Msink and Mvsink bar and to Rtop | 0.458 mA | Metal2 | 1.5 um | 3.0 mA | 85 % |
| vcc line onto each vcc bar | 0.458 mA | Via1 | 15 cuts | 6.0 mA | 92 % |
| Rtop's link from the vcc line | 0.218 mA | Metal1 | 0.30 um (n) | 0.30 mA | 27 % |
| Rtop's link onto the vcc line | 0.218 mA | Via1 | 3 cuts | 1.2 mA | 82 % |
| Mbias drain bar and its run to the vbias line | 0.284 mA | Metal1 | 0.6 um | 0.6 mA | 53 % |
| Mbias drain onto the vbias line | 0.284 mA | Via1 | 1 cut | 0.4 mA | 29 % |
| vbias line | 0.284 mA | Metal2 | 0.8 um | 1.6 mA | 82 % |
| Qb collector line, from the fourth unit to the vbias line | 0.279 mA | Metal1 | 0.46 um | 0.46 mA | 39 % |
| Qb collector line onto the vbias line | 0.279 mA | Via1 | 1 cut | 0.4 mA | 30 % |
| Mtrim drain bar and its link to the trim_sum trunk | 0.207 mA | Metal1 | 0.6 um | 0.6 mA | 66 % |
| Mtrim link onto the trim_sum trunk | 0.207 mA | Via1 | 1 cut | 0.4 mA | 48 % |
| trim_sum trunk | 0.207 mA | Metal2 | 0.8 um | 1.6 mA | 87 % |
| Mvsink drain bar | 0.200 mA | Metal1 | 0.6 um | 0.6 mA | 67 % |
| Mvsink drain onto the vsink line | 0.200 mA | Via1 | 1 cut | 0.4 mA | 50 % |
| vsink line | 0.200 mA | Metal2 | 0.8 um | 1.6 mA | 88 % |
| Qv collector line, from the second unit to the vsink line | 0.198 mA | Metal1 | 0.46 um | 0.46 mA | 57 % |
| Qv collector line onto the vsink line | 0.198 mA | Via1 | 1 cut | 0.4 mA | 50 % |
| PMOS source or drain strap, two fingers of Mbias | 0.017 mA | Metal1 | 0.16 um (n) | 0.16 mA | 89 % |
| Qref row collector line, five units | 0.025 mA | Metal1 | 0.44 um | 0.44 mA | 94 % |
| Bit row collector line, twelve units | 0.012 mA | Metal1 | 0.24 um (n) | 0.24 mA | 95 % |
| Row collector line onto its trunk | 0.025 mA | Via1 | 1 cut | 0.4 mA | 94 % |
| iref trunk | 0.100 mA | Metal2 | 0.8 um | 1.6 mA | 94 % |
| vss trunk, array emitters and switch sources | 0.347 mA | Metal1 | 2.8 um | 2.8 mA | 88 % |
| emitter2 trunk and the bit 2 switch bars | 0.047 mA | Metal1 | 0.6 um | 0.6 mA | 92 % |
| vss line, pin down to Qv and the bus | 0.758 mA | Metal2 | 2.0 um | 4.0 mA | 81 % |
| vss bus under the array, with Rbottom | 0.560 mA | Metal1 | 2.0 um | 2.0 mA | 72 % |
| vss line onto the bus | 0.560 mA | Via1 | 16 cuts | 6.4 mA | 91 % |
| Rbottom's lower end to the bus | 0.213 mA | Metal1 | 2.47 um | 2.47 mA | 91 % |
| vcasc junction of Rtop and Rbottom | 0.218 mA | Metal1 | 2.16 um | 2.16 mA | 90 % |
| Qb emitter strap on the vss line | 0.280 mA | Metal2 | 1.555 um | 3.1 mA | 91 % |

The Qb collector line, which carries all four units' collector current over 17.1 um to the vbias line, was first drawn 0.24 um wide. The kit states 1 mA/um for Metal1 only above 0.36 um, and taken pro rata that width allows 0.24 mA, which the line passed at every corner (0.246 to 0.279 mA). It and the Qv line are now 0.46 um wide, with the widths above read from the script. The base lines, Rb and Rv carry less than 1 uA.

## Results

The figures come from `signoff sim` runs of the bias testbench at each corner, on the schematic (`--schematic`) and on the extracted netlist. The row bias_step requires bias_step_max_pct of at most 8 %.

| Figure | tt sch. | tt ext. | ss_cold sch. | ss_cold ext. | ss_hot sch. | ss_hot ext. | ff_cold sch. | ff_cold ext. |
|---|---|---|---|---|---|---|---|---|
| driver_ma | 4.6203 | 4.6155 | 4.5306 | 4.5269 | 4.3119 | 4.3105 | 4.7196 | 4.7089 |
| bias_step_max_pct | 6.9528 | 6.9517 | 6.9408 | 6.9409 | 6.9142 | 6.9144 | 6.9479 | 6.939 |
| bias_span_low_pct | -27.805 | -27.8 | -27.76 | -27.761 | -27.599 | -27.601 | -27.728 | -27.701 |
| bias_span_high_pct | 20.853 | 20.851 | 20.796 | 20.802 | 20.581 | 20.586 | 20.835 | 20.809 |
| bias_monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_block_ma | 0.87319 | 0.87319 | 0.84154 | 0.84154 | 0.84114 | 0.84115 | 0.90865 | 0.90866 |
| sink_ma | 2.025 | 2.025 | 2.0187 | 2.0187 | 2.0383 | 2.0383 | 2.012 | 2.012 |
| vcasc_ratio | 0.96756 | 0.96756 | 0.96668 | 0.96668 | 0.96683 | 0.96683 | 0.96812 | 0.96812 |

After the tie strips were added, `signoff run signoff/lna_bias.toml` (2026-12-24, on commit d9bc481 with the strips drawn) gave bias_step_max_pct from 6.9144 % (ss_hot) to 6.9517 % (tt) on the extracted netlist, the same as in the table, and SIGNOFF PASS with the planted layout fault caught by LVS. The other figures of the table were not run again.

bias_block_ma stays under the 1.0 mA budget at every corner, and it includes the 48 uA of the cascode stand-ins and the base currents of the loads.

`signoff extract` gives 800.2 fF of wiring capacitance (lna_bias.wiring_fF), 4.5 fF more than before the tie strips. Most of it lies between the array buses and vss (iref 174 fF, trim_sum 100 fF, emitter2 60 fF). Every net of the cell carries DC only, so this capacitance does not enter the bias figures.

## Mismatch

The row bias_step is judged at the four corners without mismatch. The bias testbench was also run at ss_hot with fixed-seed mismatch samples (`signoff sim signoff/lna_bias.toml bias --corner ss_hot --samples N`, with and without `--schematic`). The greatest bias_step_max_pct over the samples was as follows.

| Samples | Schematic (%) | Extracted (%) |
|---|---|---|
| 10 | 7.4555 | 7.9954 |
| 30 | 7.8235 | 7.9954 |
| 100 | 8.0622 | 8.1732 |

Ten samples keep the step under 8 % on both netlists, the extracted one by only 0.005 %. Over 100 samples the greatest step exceeds 8 % on both, so 12 units per LSB does not hold the row with margin under mismatch. The trim figures also spread wider on the extracted netlist than on the schematic (over 100 samples, a sigma of 0.283 against 0.252 for bias_step_max_pct and 0.659 against 0.525 for bias_span_low_pct). The cause of that difference was not found. Both netlists hold the same 84 single-emitter bit units and 31 fixed units.

## Problems met

**Fixed leg of odd count.** The fixed leg cannot be drawn as one row of six units and five rows of five with its centroid on row 9, for the reason given under Mirror array. Its rows hold 5, 5, 5 units below the middle and 6, 6, 4 above it instead.

**Bias diode rebuilt as one device.** driver_ma reads 0.10 % (tt) to 0.23 % (ff_cold) lower on the extracted netlist than on the schematic. The cause is that signoff rebuilds Qb's four Nx=1 units as one npn13G2 with Nx=4 in the netlist it simulates, since Magic reports emitters rather than devices and 4 is also an Nx that the schematic uses. The schematic with Qb drawn as one Nx=4 device gives the extracted driver_ma at tt exactly (4.6155 mA). The layout has four units, as the schematic has, and LVS matches them. Under mismatch, however, the rebuilt netlist draws one area sample for Qb instead of four.

**pSD spacing between the two PMOS of a mirror.** With both PCells at the common finger pitch, their pSD regions lay 0.22 um apart and DRC reported pSD.b (0.31 um). The output device now sits 0.14 um further out, which leaves 0.36 um.

**Missing last finger of the output PMOS.** The first script counted one strap too few per mirror row, so the last drain strap and the last poly finger of Mbias and Mvsink were left unwired. LVS showed extra PMOS and unmatched nets. The strap count now includes both end straps of both devices.

**No cut in a narrow via.** The Via1 from the outer contact of Rb to the vbias line was drawn over a 0.3 um strip with a 0.1 um inset, which left an area too small for a cut, and LVS reported vbias without its resistor end. The Metal1 now runs to the line and the Via1 is drawn over the line only, 0.2 um tall inside the 0.3 um strip.

**Metal1 notch and enclosure.** DRC reported M1.b where the vcasc link met the corner of the via tower pad, and V1.c and V1.c1 where the Rv contact link stopped short of its via. Both links now cover their pads.

**Uncontacted rings counted as ties.** An earlier version of the project's LU.b measure took every pSD Activ outside a well as a tie, including the npn13G2 rings, and reported 9.32 um. Counting only contacted tie area within 6 um of a contact, 135 N+ areas lay beyond 20 um (115.07 um at worst). The array was opened for four contacted strips and one above its top row, and a strip was placed between Qv and Qb.

**Gap in the diode strip's link.** The first Metal1 link from the Via1 on the vss line to the diode strip left a 0.1 um gap at the via and stopped 0.03 um short of the strip's own Metal1, whose contacts start 0.23 um in from the Activ end. DRC reported M1.b at both places. The link now overlaps the via's Metal1 and runs 0.37 um onto the strip.

**Operating point at ss_hot.** With the tie strips, three runs of the amplifier's ac bench at ss_hot (mismatch sample 5 and the input at vcc) lost their operating point, which converged before. Nothing changed in DC, since the strips only add 4.5 fF of wiring. The operating point at ss_hot is fragile, and its cause and the deck options that restore it are given in the design note "lna_tank layout", under Problems met. The benches were left as they are.

**Least space beside a wide line.** An earlier version of the project's measure missed pairs in which both lines are wide and reported 2.04 um, although the Metal1 trunks of the array run 0.6 um apart over about 70 um. The present measure counts those pairs and reports the 0.60 um between the trunks.

## Not checked

Antenna and density rules were not run, and wire resistance was not extracted, so the ground drops above are hand estimates. Mismatch was simulated at ss_hot only. The amplifier benches of `signoff/lna.toml`, which uses this layout, were not run with this revision.
