# Schematic sheets

Each of the six leaf cells has one xschem sheet in `design/`, and `make netlists` turns each sheet into a subcircuit in `build/xschem/CELL.spice`. Every device pin on a sheet is joined by wires, so you can follow the mirror, the followers, the bank and the clamp on the sheet itself.

## How the sheets are drawn

The signal runs from left to right. The vcc rail runs along the top of a sheet and the vss rail along the bottom, with vss_rf below vss on the ESD sheet. Ports sit on the left and right edges, inputs and supplies on the left and outputs on the right. The ESD sheet puts rf_p on the left edge and rf_n on the right edge, with the rail clamp between the two pads.

Repeated unit devices are drawn as rows. In an npn13G2 row the collectors rise to a collector bus above the row and the emitters drop to an emitter bus below it. The base bus runs just above the units and crosses the collector leads. A crossing has no dot, and a junction has one. Where a unit's emitter is on vss, its substrate pin is tied to the emitter. Otherwise the substrate pins join a substrate bus that ends in a vss label. Multi-row groups are joined by trunks at the ends of the rows. In the bias sheet each trim row holds twelve units, which is one LSB.

Repeated units are drawn without their own texts (`hide_texts=true`, which does not reach the netlist), and a caption beside each row gives the instance names, the device and its size. Single devices keep the kit's texts, except where they would run over a neighbour.

| Cell | Sheet written by | What the sheet shows |
|------|------------------|----------------------|
| lna_esd | hand | Pad diodes of rf_p and rf_n, RC trigger, inverter, rail clamp, the ground pair between vss_rf and vss |
| lna_buffer | hand | Two emitter followers from vcc, each with two sinks on the vsink base line |
| lna_cascode | `design/draw_cells.py` | Per side, eight drivers and four cascodes on one mid node, DC block and bias feed into the bases |
| lna_bias | `design/draw_cells.py` | Reference diode, sink reference, fixed leg and three switched trim legs, the two PMOS mirrors, the vbias and vsink diodes, the cascode divider |
| lna_tank | `design/draw_cells.py` | Loads and fixed capacitors per side, each bank bit as capacitor row, floating switch and capacitor row between tank_p and tank_n |
| lna_decap | `design/draw_cells.py` | Decoupling between the rails and the snubber |

You edit the hand-written sheets in xschem or as text. For the other four, you change the sizes or the drawing in `design/draw_cells.py` and run `make schematics`, then commit the script and the sheets it wrote. Their title text says that the script wrote them.

## Pictures

`make schematic-plots` renders each sheet into `doc/plots/schematic_CELL.png` with `design/plot_sheets.py`. The script exports an SVG from xschem without a display, in the light colour scheme, over the area of all wires, instances and texts. It then converts the SVG with ImageMagick into a 64-colour PNG with no date chunks, so a rerun gives the same files. A run takes about 10 s.

| Picture | Size (px) | File size |
|---------|-----------|-----------|
| schematic_lna_esd.png | 2400 x 905 | 32 kB |
| schematic_lna_buffer.png | 1420 x 809 | 12 kB |
| schematic_lna_cascode.png | 2140 x 1400 | 38 kB |
| schematic_lna_bias.png | 2400 x 2400 | 126 kB |
| schematic_lna_tank.png | 2376 x 1331 | 43 kB |
| schematic_lna_decap.png | 1931 x 701 | 15 kB |

## Netlist check

When the wired sheets replaced the labelled ones, each netlist was compared with the one from the earlier sheet. The comparison took the `.subckt` line (port order), the pin directions and the device lines, sorted. All six cells came out identical, and LVS under `signoff run signoff/lna_CELL.toml --only lvs` matched the four drawn cells. This comparison was a one-off and is not part of `make test`.

| Cell | Device lines | Netlist against the earlier sheet | LVS |
|------|--------------|-----------------------------------|-----|
| lna_esd | 17 | identical | no layout |
| lna_buffer | 6 | identical | 6 devices and 7 ports match |
| lna_cascode | 28 | identical | 28 devices and 9 ports match |
| lna_bias | 164 | identical | 164 devices and 9 ports match |
| lna_tank | 33 | identical | 33 devices and 7 ports match |
| lna_decap | 13 | identical | no layout |

The planted fault `tests/faults/bank_bits_crossed.patch` now reroutes the gate risers of Mbank0 and Mbank1 on the tank sheet, so that tc1's line feeds Mbank0 and tc0's line runs on to Mbank1, crossing Mbank0's riser without a junction. Its layout part is unchanged. It applies to a clean copy with `patch -p1 --dry-run`, and the patched netlist differs from the clean one in the gates of XMbank0 and XMbank1 alone, exactly as before the redraw. `signoff run signoff/lna.toml --only faults` still catches it, in spec:tank_steps at tt (a step of -87.5 MHz against a minimum of 40 MHz), after 532 s. The label series for that patch, which the lna_tank layout note describes under "Schematic change", no longer exists. The fault `tests/faults/bias_row_wrong_leg.patch` touches only `layout/lna_bias.tcl` and still applies.

## Problems met

**A pin on a wire joins it.** A test sheet showed that xschem connects a pin that lies on the middle of a wire, not only at its end. An npn13G2 row therefore cannot have its base bus at the level of the base pins, because each unit's substrate pin lies on that line. The base bus runs above the row instead, and no bus passes through a pin.

**The ground symbol adds a global net.** xschem's `gnd.sym` is global, and a sheet that uses it gains `.GLOBAL vss` in its netlist. Substrate buses therefore end in an ordinary net label.

**The fault could no longer swap two labels.** On the labelled sheet the fault swapped the gate labels of Mbank0 and Mbank1. On the wired sheet the gates are reached by wires from the tc pins, so the patch now changes the six wire lines of the two gate routes.

**The kit's xschemrc fails under another kit.** With `PDK` set to another kit, xschem exits 1 without a word or a picture. The plot script sets `PDK=ihp-sg13g2` for its own xschem runs and stops with xschem's output if no SVG was written.

**xschem's bounding box leaves texts out.** `xschem get bbox` covers wires and instances only, so the plot script takes the area from the sheet file and estimates the width of each text.

**ImageMagick gives up on the exported SVG.** Its own SVG reader stops with "vector graphics nested too deeply" on sheets with many elements, because each element refers to a style class. The plot script writes each layer's style into the elements before the conversion.

**The rppd resistance formula is printed as text.** Without a display, xschem prints the resistor's `R=expr_eng(...)` expression unevaluated, and it runs across the neighbouring devices. The plot script removes that text from the SVG.

**Thin lines turn pale.** Wires of one pixel blur to a pale blue wherever they fall between pixels, so the plot script draws every line at least 2 px wide.
