# Trim at the tester's conditions

## Case

The first benches searched the codes again at each corner's own supply and temperature. A part is trimmed once, at the tester's 27 C and 1.5 V, so a slow part trimmed where 13.5 dB is just reached loses about 1.5 dB of gain at 85 C, and the bench's own search at 85 C hid it.

## Fix

The shared search runs at 27 C and 1.5 V (`option temp` after each `reset`, and the bench supply through the parameter `supply_v`), then restores the corner's supply, and `reset` returns the corner's temperature. Every row is then measured at the corner with the kept codes. The bias search keeps the least code with 15 dB at 5.2 GHz: 13 dB, 0.5 dB for the tester and 1.5 dB for the loss of gm between 27 C and 85 C. Each bench prints `trim_vdd_v` and `trim_temp_c` from the search and `vdd_v`, `temp_c` and the codes read off the pins for the measurement.

In the `signoff run` of 2026-12-23 the search kept bias code 000 at every corner, because the part reaches 15 dB there at 27 C. The least gain over the corners is 14.0 dB at ss_hot.
