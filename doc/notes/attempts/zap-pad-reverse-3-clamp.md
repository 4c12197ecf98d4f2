# Pad diode reverse voltage: rail clamp four times wider

Row `zap_pad_diode_reverse`.

With the 2 kV pad diodes, the rail clamp M3 was made 12000 um wide and its gate driver M1 800 um, on an edited netlist of a copy of the project, without the base-emitter clamp, at tt. vcc fell to 2.10 V, but the upper diode still drops about 10 V at 1.3 A, and the reverse voltage was 12.44 V. Not kept. Design note "HBM zaps on the whole amplifier", pad diodes of the 4 kV class.
