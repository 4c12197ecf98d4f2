# Pad diode reverse voltage: upper pad diodes of the 4 kV class

Row `zap_pad_diode_reverse` (greatest reverse voltage across a pad diode over the 14 zaps, at most 11.28 V, bv of diodevss_mod).

D1 and D3 of lna_esd were made diodevdd_4kv, with D2 and D4 left at the 2 kV class, on an edited netlist of a copy of the project, at tt. The worst reverse voltage fell from 12.90 to 11.35 V, still above 11.28 V, now on a negative zap against vcc across the upper diode. Not kept. Design note "HBM zaps on the whole amplifier", pad diodes of the 4 kV class.
