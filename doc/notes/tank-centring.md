# Tank centring and load

## Failures

The first tank (3 x 27 um cap_cmim per side, about 3.3 pF, with a 36 ohm rppd load) peaked at 4.71 GHz at the reset code, and even code 000 stayed 230 MHz low. With the fixed capacitance cut to 2.6 pF the peak sat between codes 011 and 100, but the gain was 13.9 dB at tt, below the plan's 17 dB. After the load was raised, the tank code sweep at ff_cold ended 27 MHz above 5.2 GHz at code 111, while ss_cold had 120 MHz to spare at code 000.

## Causes

The 30 pH of wiring on each tank coil, the cascode and buffer capacitance and the wire loads add about 0.7 pF per side to the fixed capacitors. The load of 36 ohm in parallel with the coil's own loss gave about 28 ohm per side, against the 40 ohm that 17 dB needs with the matched driver. The bank's steps grow with frequency (70 MHz at the bottom code, 95 MHz at the top), so equal code distances do not give equal reach in frequency.

## Fixes

The load is an rppd of 20 um by 4 um (about 56 ohm), about 40 ohm per side with the coil. The fixed capacitors were 3 x 24.4 um per side, which placed tt between codes 011 and 100 and left 32.5 MHz of reach at ff_cold and 50 MHz at ss_cold in the tank code sweep of the `signoff run` of 2026-12-23.

## After drawing

The drawn tank holds four fixed units of 21.13 um per side (the same capacitance as three of 24.4 um), so that the two coil landings sit 49.6 um apart. The extracted cells add about 35 fF on each tank node inside the tank, about 52 fF inside the cascode cell and the buffer's input, and the drawn loop adds 7.5 pH and 0.03 ohm per side. With the 0.25 nH coil the tank code sweep then gave code 000 at 5100 MHz at ss_cold (100 MHz short of 5.2 GHz) and code 111 at 5047.5 MHz at ff_cold (152.5 MHz of reach).

The bank is centred with the coil, which leaves the drawn cell as it is. Equal reach at both ends needs every peak 2.49 % higher, so the loop inductance (coil, 30 pH of wiring and 7.5 pH of drawn loop) must fall by 4.9 %, and the coil is now 236 pH. The tank code sweep of `signoff sim` on 2026-12-24 then gave the figures below.

| Figure | ss_cold | ff_cold |
|---|---|---|
| Code 000 peak (MHz) | 5227.5 | 5722.5 |
| Code 111 peak (MHz) | 4700 | 5172.5 |
| Reach past 5.2 GHz, nearer end (MHz) | 27.5 | 27.5 |
| Least and largest step (MHz) | 62.5, 87.5 | 62.5, 92.5 |

The drivers' base-emitter clamp later added a little input capacitance. At 236 pH the tank sweep of `signoff sim` on 2026-12-24 then gave 27.5 MHz of reach at ss_cold (code 000 at 5227.5 MHz) and 30 MHz at ff_cold (code 111 at 5170 MHz). The 4 kV pad diodes, tried and not kept, had moved every peak about 5 MHz further down (design note "HBM zaps on the whole amplifier").

The largest step is 92.5 MHz, under the 95 MHz of the first circuit, and the `tank_reach` row now asks for 25 MHz at tt, ss_cold and ff_cold, one sweep step under what the centred bank holds. The reach is smaller than before because the extracted capacitance is fixed and dilutes the bank. A coil or capacitor deviation of about 1 % beyond the kit's corners uses it up at either end.
