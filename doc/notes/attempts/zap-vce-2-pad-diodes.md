# Vce in a zap: pad diodes of the 4 kV class

Row `zap_hbt_vce`.

The four pad diodes of lna_esd were made diodevdd_4kv and diodevss_4kv, on an edited netlist of a copy of the project, before the drivers' base-emitter clamp. The worst Vce was 3.26 V at tt and 3.41 V at ss_cold, against 3.27 and 3.43 V with the 2 kV diodes, because the stack between vcc and the grounds still holds the rail clamp's drop. The diodes also took the common mode's Rollett K below 1 at 10 GHz, and were not kept. Design note "HBM zaps on the whole amplifier", pad diodes of the 4 kV class.
