# Pad diode reverse voltage: all pad diodes of the 4 kV class

Row `zap_pad_diode_reverse`.

All four pad diodes of lna_esd were made of the 4 kV class. The worst reverse voltage was 9.17 V at tt and 9.33 V at ss_cold, and the ac rows held at every corner. The common mode's Rollett K, however, fell to 0.88 at tt at 10 GHz, and to 0.52 with the drivers' base-emitter clamp, against the row's 1, so the 2 kV diodes were kept. Design note "HBM zaps on the whole amplifier", pad diodes of the 4 kV class.
