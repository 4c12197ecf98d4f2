# Vce in a zap: rail clamp of 6000 um

Row `zap_hbt_vce` (greatest Vce of any HBT over the 14 zaps, at most 1.6 V, vce_max of the npn13G2 card).

The rail clamp M3 of lna_esd was doubled to 6000 um with a 400 um gate driver M1, and the ground pair set to m = 6 both ways, on an edited netlist of a copy of the project, at tt. vcc fell from 2.83 to 2.39 V and the worst Vce from 3.27 to 2.89 V. The row still failed, and the change was not kept. Design note "HBM zaps on the whole amplifier", attempts that were not kept.
