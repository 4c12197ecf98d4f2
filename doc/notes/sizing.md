# Noise and power match sizing

## Density of the NFmin floor

The review expected the card's lowest NFmin at 0.1 to 0.2 mA per emitter. The step 1 sweep of `make sizing` put it at 75 uA per emitter (0.306 dB), and the density at which step 2 lands on the 6 mA budget (72 uA per emitter) is within 0.01 dB of it. The 80 emitters at 6 mA are therefore at the floor, not 0.05 dB above it.

## Failures in the sizing script

The first noise deck had a node between two series capacitors with no DC path, so the operating point failed and every figure read zero. The script now stops on any failed operating point.

Steps 3 and 4 were first run one after the other, three times. The emitter coil swung between 258, 94 and 189 pH, because the base coil moves Re(Zin) through the pad and ESD capacitance. The script now solves both coils together with Newton steps on Zin = 50 + j0 ohm, which converges in five steps, and then draws the two sweeps through the solution.
