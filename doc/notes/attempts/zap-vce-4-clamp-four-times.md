# Vce in a zap: rail clamp four times wider

Row `zap_hbt_vce`.

With the 4 kV pad diodes, the rail clamp M3 was made 12000 um wide and its gate driver M1 800 um, on an edited netlist of a copy of the project, without the base-emitter clamp, at tt. vcc peaked at 2.11 V instead of 2.83 V, and the worst Vce moved to zap 5 (+2 kV into rfin_p against vss_rf) at 2.66 V. There the ground pair adds about 1.4 V at 1.3 A to the clamp's drop, and more ground diodes pull the common mode's K below 1. Not kept. Design note "HBM zaps on the whole amplifier", rail clamp four times wider.
