# Python model

## Design

The model in `model/` solves one half of the amplifier in its differential mode as a nodal network at every frequency from 4.5 to 6.0 GHz in 5 MHz steps (`model/network.py`, `model/amplifier.py`). The pad, the coils with their Q of 15, the wiring and bus estimates, the wire loads between cells and the mixer load are lumped elements whose values are read from `design/lna.spice`, `design/lna_core.spice` and `benches/fixture.spice`, so the model always follows the netlist. The cells enter as admittance matrices from block simulations at the same corner:

| Block deck | Cell | What it gives |
|---|---|---|
| `bias.sp` | lna_bias, loaded by lna_cascode and lna_buffer, inside the package's DC network | Bias levels, driver current and supply current at every bias code |
| `cascode.sp` | lna_cascode, on ideal sources at those levels | Four-port admittance (DC block input, driver base, emitter, tank node), driver currents, collector current against forced base-emitter voltage |
| `buffer.sp` | lna_buffer | Two-port admittance (tank node, output) and follower current |
| `tank.sp` | lna_tank | Admittance at every tank code |
| `esd.sp` | lna_esd | Pad admittance |

Each deck runs twice, at the tester's 27 C and 1.5 V and at the corner's own supply and temperature. The drawn cells enter through their extracted netlists, because the bench lists all six cells in `cell` and the decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Each port's admittance comes from one excitation a port, as Y = I V^-1, so a port voltage that differs slightly from its source's does not matter. The blocks are simulated at 31 frequencies and interpolated by a natural cubic spline.

The `model` bench (`python3 -m model.bench`) runs the production trim on the model at the tester's conditions, simulates the whole amplifier at the kept codes at the corner, and prints the model's peak gain against the transistors' as `gain_error_db`. It also prints `iip3_dbm`, `nf_error_db` against the whole amplifier's `.noise`, and the trim over a 9 by 9 grid of coil deviations and capacitor deviations, each from -10 % to +10 % of its typical value: the worst peak error (`trim_residual_mhz`), the share of the grid within 60 MHz, the largest coil deviation that the bank still trims within 60 MHz in each direction with the capacitors at the corner's own value, and `trim_out_of_range` for a part whose kept tank code is an end code with its peak more than 60 MHz from 5.2 GHz.

## What the model is

The model is a network model, not a set of closed-form equations. It stamps the small-signal admittance matrices of the same cell netlists that the amplifier benches simulate, so its peak gain, peak frequency, S11 and supply current agree with the whole amplifier by construction (within 0.003 dB and one 5 MHz step). `model_agreement` therefore shows that the assembly is right, not that a physical approximation holds. Its other figures are approximations and are held against the transistors where a bench can:

| Figure | How the model gets it | Held against |
|---|---|---|
| Noise figure | Uncorrelated sources stamped into the network (below) | `.noise` of the whole amplifier at the model's codes, row `model_nf_agreement` at every corner |
| IIP3 | The drivers' i(v) power series with the network's base-emitter drive at 5.2 GHz | The two-tone transient of the whole amplifier at tt, `make two-tone`: -7.31 dBm against -6.07 dBm (datasheet, "What is not covered") |
| Spread | The tank cell's susceptance and the coils scaled, the capacitors about their typical value with the corner's MIM density read from the kit's cap corner file | Not held against transistors. The kit's capacitor corners are the only capacitor runs on transistors |

The noise sources, each uncorrelated with the others, are the source resistance at 290 K, the pad, coil and wiring resistances, the ESD cell's and the tank cell's conductance and the mixer's resistance at the corner temperature, the drivers' collector shot noise 2 q Ic (referred to the tank node through the cascode), base shot noise 2 q Ib, base resistance 4 k T rb and the feed resistor, and the followers' and the sinks' collector shot noise at the output. The cascodes' noise and the followers' base noise are neglected, and the extracted capacitances count as noiseless, so the model reads low.

The intercept uses the drivers' collector current against base-emitter voltage from a forced-base sweep of the cascode cell, i = g1 v + g2 v^2 + g3 v^3. It neglects the charge nonlinearity of the junction and diffusion capacitances, the second-order products fed back through the emitter network and the shared vss_rf return at the difference and double frequencies, the cascode's and the buffer's distortion, and the bias network's response to the tones. The two-tone transient shows the effect of what it neglects.

## Problems met

**Block decks took five minutes a corner.** The first deck held every block and the driver copy in one circuit and changed codes with `alterparam` and `reset`. Each reset reloaded the kit's models, and every operating point of the combined circuit needed ngspice's gmin stepping, about 2 s each for 90 analyses. The blocks now sit in five small decks that change codes, supply and temperature only by `alter` and `option temp`. Only the bias deck, which holds the MOS-heavy bias cell, still needs about 1 s an operating point, and all five decks take about 16 s.

**Driver current 4.6 % high.** With ideal supply and ground, the bias deck gave 4.61 mA a side at tt, against 4.31 mA in the amplifier. The bond wires lift the core's ground by about 7 mV and the emitters by as much through vss_rf, and the bias cell's output against its own ground fell with it. The bias deck now has the fixture's 0.5 ohm bond resistances and the coils' and wiring's series resistance in the tank and emitter feeds, and hands the cascode deck its levels against the emitter. The supply current then agreed with the amplifier's to 0.01 %. When a 20 ohm resistor joined vss_rf to vss in the ESD cell, part of the emitter current returned through it, and the model's peak gain moved 0.006 dB from the transistors' at tt. The bias deck now holds the ESD cell too, with the cell's vcc on the core's ground because its clamp stopped the operating point at ss_hot, and the model agrees again within 0.0001 dB on peak gain and exactly on supply current at tt (`signoff sim signoff/lna.toml model --corner tt`, 2026-12-25).

**Noise figure 0.35 dB low.** With only the source, passive losses and the drivers' shot and base-resistance noise, the model gave 1.40 dB at tt against 1.75 dB from `.noise`. The feed resistors (5.0 kohm, from the drop across them at the drivers' base current) and the followers' and sinks' shot noise at the output were added, and the model then gave 1.70 dB against 1.77 dB (`model` bench at tt, `signoff sim signoff/lna.toml model --corner tt`, 2026-12-24 at commit 44f676e). The rest is the cascodes' and the followers' base noise, which the model neglects.
