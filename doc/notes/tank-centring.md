# Tank centring and load

## Failures

The first tank (3 x 27 um cap_cmim per side, about 3.3 pF, with a 36 ohm rppd load) peaked at 4.71 GHz at the reset code, and even code 000 stayed 230 MHz low. With the fixed capacitance cut to 2.6 pF the peak sat between codes 011 and 100, but the gain was 13.9 dB at tt, below the plan's 17 dB. After the load was raised, the tank code sweep at ff_cold ended 27 MHz above 5.2 GHz at code 111, while ss_cold had 120 MHz to spare at code 000.

## Causes

The 30 pH of wiring on each tank coil, the cascode and buffer capacitance and the wire loads add about 0.7 pF per side to the fixed capacitors. The load of 36 ohm in parallel with the coil's own loss gave about 28 ohm per side, against the 40 ohm that 17 dB needs with the matched driver. The bank's steps grow with frequency (70 MHz at the bottom code, 95 MHz at the top), so equal code distances do not give equal reach in frequency.

## Fixes

The load is an rppd of 20 um by 4 um (about 56 ohm), about 40 ohm per side with the coil. The fixed capacitors are 3 x 24.4 um per side, which places tt between codes 011 and 100 and leaves 32.5 MHz of reach at ff_cold and 50 MHz at ss_cold in the tank code sweep of the `signoff run` of 2026-12-23.
