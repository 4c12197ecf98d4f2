# Ground node merged into node 0

## Failure

The first benches modelled the ground bond wire, but the chip's ground carried no current through it: the node read 0 mV while 16 mA flowed.

## Cause

ngspice renames every node called gnd to 0 before it flattens the netlist, in subcircuits too. The leaf cells and the SPICE levels used gnd as their ground port, so every ground connection went straight to the bench's node 0 and the bond wire was shorted out.

## Fix

The ground port of every cell and level is `vss`, and the bench's chip ground is `chip_gnd`. A check deck then read 8.2 mV on the chip ground, the expected drop of 16 mA in 0.5 ohm.
