# lna_buffer

The buffer carries the tank voltage to the mixer inputs through two emitter followers. Each follower (npn13G2, Nx=6) has its collector at vcc, its base on a tank node and its emitter on the output. Two npn13G2 Nx=10 sinks pull 2.0 mA from each emitter. The sink bases share `vsink`, which the bias block holds at the Vbe of an Nx=1 diode carrying 100 uA, so the 20 sink emitters mirror that diode 20 to 1.

The tank nodes sit at vcc in DC, so the outputs sit one follower Vbe below vcc and the sinks get the rest of the supply as Vce.

## Ports

| Port | Direction | Description |
|---|---|---|
| `in_p`, `in_n` | input | Tank nodes, at vcc in DC |
| `out_p`, `out_n` | output | Follower emitters, to the mixer inputs |
| `vsink` | input | Sink base reference from `lna_bias` |
| `vcc` | supply | Follower collectors |
| `vss` | supply | Sink emitters and substrate |

## Devices

| Instance | Device | Size | Reason |
|---|---|---|---|
| `Qfollow_p`, `Qfollow_n` | npn13G2 | Nx=6 | Loss under 0.5 dB into the mixer load at every corner while the input stays under 17 fF |
| `Qsink_p1`, `Qsink_p2`, `Qsink_n1`, `Qsink_n2` | npn13G2 | Nx=10 each | 20 emitters per side against the Nx=1 reference give 2.0 mA |

The sinks have no emitter resistors. The reference diode in the bias block has none, so resistors here would only pull the ratio away from 20 and take sink headroom.

## Follower size

The follower size trades loss against input capacitance at a fixed 2.0 mA. The table gives the bench figures for other sizes.

| Nx | Gain at tt (dB) | Gain at ss_hot (dB) | Cin at tt (fF) | Cin at ss_hot (fF) |
|---|---|---|---|---|
| 4 | -0.40 | -0.56 | 9.7 | 12.3 |
| 6 | -0.32 | -0.45 | 13.5 | 16.6 |
| 8 | -0.29 | -0.40 | 17.4 | 20.9 |
| 10 | -0.27 | -0.38 | 21.2 | 25.3 |

Nx=6 is the smallest size that meets 0.5 dB at ss_hot. Larger followers gain little because about 0.1 dB of the loss comes from the collector and substrate capacitance of the 20-emitter sinks (ideal sinks give -0.25 dB at tt). Every size adds less than 1 percent to the 3.75 pF of the tank.

## Testbench

Run `benches/buffer.sp` with `signoff sim` at each corner. The deck feeds each input from a source at vcc through 30 ohm and loads each output with 300 fF to ground and 2 kohm through 100 pF. It lowers vcc by 8.5 mV of bond-wire drop at every corner. An ideal 100 uA source drives the Nx=1 reference diode, and an ideal follower from the diode node feeds `vsink` in place of the bias block's beta helper.

| Figure | Meaning |
|---|---|
| `buffer_gain_db` | Differential output over differential input at 5.2 GHz |
| `buffer_cin_ff` | Input capacitance at 5.2 GHz from the imaginary part of the input admittance, larger side |
| `sink_vce_min_v` | Least sink Vce of the two sides, DC |
| `buffer_ma` | Collector current of both followers, DC |

## Results

The figures come from `signoff sim` runs of the bench at each corner on 2026-12-23, on the schematic.

| Corner | `buffer_gain_db` | `buffer_cin_ff` | `sink_vce_min_v` | `buffer_ma` |
|---|---|---|---|---|
| tt | -0.322 | 13.5 | 0.663 | 4.00 |
| ss_cold | -0.313 | 14.5 | 0.539 | 3.96 |
| ss_hot | -0.450 | 16.6 | 0.628 | 3.99 |
| ff_cold | -0.228 | 11.4 | 0.706 | 4.01 |

The budgets are a loss of 0.1 to 0.5 dB, a sink Vce of at least 0.40 V at ss_cold and 2.0 mA per follower at typical. The follower Vce equals its Vbe, 0.86 V at ff_cold against a limit of about 1.1 V.

The input resistance is negative, about -4 to -5 kohm at 5.2 GHz and -1 kohm at 12 GHz, as usual for a follower with a capacitive load. It is harmless beside the 30 ohm tank, but you should keep it in mind if the tank load resistor is ever removed.

## Bias block interface

The sinks need a beta helper on the reference. With a plain diode, the 40 sink bases take their current from the 100 uA, and each follower falls to 1.90 mA at tt and 1.77 mA at ss_hot.

A plain npn helper does not fit the supply. It puts the reference collector at two Vbe, which is 1.62 V at ss_cold against a vcc of 1.4165 V, so the helper in `lna_bias` must work with less headroom than that.

## Simulator messages

At ss_hot, ngspice reports that the temperature limiting function received NaN and then finishes the operating point with dynamic gmin stepping. The message comes from the self-heating limiter of the HBT model, and `.nodeset` values do not remove it. The printed figures agree to every digit with a run of the same deck that converges without the message.
