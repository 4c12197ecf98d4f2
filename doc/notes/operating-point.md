# Operating point on the drawn cells

## Case

With the four drawn cells simulated from their extracted netlists, the operating point that follows the trim failed in some runs at ss_hot: in the stability bench at the nominal sample, and in one of the ten mismatch samples of the ac bench. ngspice's direct iteration, dynamic and true gmin stepping and source stepping all failed, and its transient operating point ended in "timestep too small" after about five minutes. The same decks converged at every other corner.

## Attempts

The failure moved from run to run with any small change of the circuit or the options. Each of these made the failing run converge and another run fail: gmin raised to 100 pS, a shunt of 1 Gohm from every node to ground, stronger pivoting (pivrel 1e-2, pivtol 1e-15), and the KLU solver in every amplifier bench. Tying off the floating metal pieces that signoff leaves on 1e15 ohm did not help. Replacing any one drawn cell by its schematic made the failing run converge, so no single block is at fault.

ngspice's transient operating point can also ramp the supplies (`optran 1 1 1 50n 20u 10u`). It converged everywhere, but a one-resistor deck showed that the ramp leaves current sources at zero, and after a ramped operating point the ac bench printed -56.9 dB of gain at ss_hot with a correct operating point. The ramp is therefore not used.

## Fix

The stability bench shunts every node to ground by 1 Gohm (at most 1.6 nA a node) in place of the fixture's 1 Tohm, and every other bench keeps the fixture's settings. Six variants were run on the failing stability run at ss_hot: KLU with 100 pS of gmin, 1 Gohm of shunt, KLU with 1 Gohm of shunt and 100 pS of gmin alone all converged and gave K between 4.193 and 4.195, while stronger pivoting and KLU with stronger pivoting failed. The 1 Gohm shunt was kept, and the stability bench then converged at all four corners (`signoff sim` of 2026-12-24).

This is a fix of the simulation, not of the circuit, and it holds for the netlists as drawn now. A later change of a drawn cell can move the failure to another run, and the same options are then the first to try.

## ac and tank_sweep at ss_hot after the ties and the new switches

After the contacted ties were drawn through the bias array and the bank switches were redrawn with odd finger counts, the operating point at ss_hot failed again in the ac bench (plain run, and some mismatch samples and the run with the inputs at vcc), in the noise bench, in the model's whole-amplifier deck and in the tank sweep, at tank code 000 and bias code 100. ngspice reported that the HBT's temperature limiting function received NaN at a cascode, then that the transient operating point failed. The same decks at the commit before those drawings converged. `.option method=gear` alone did not help. These decks now run with `.option method=gear reltol=1e-4`, as the headroom, tran, startup and bias benches already did, and converge at ss_hot with 13.22 mA of supply current, the figure of the earlier drawings (`signoff sim signoff/lna.toml ac --corner ss_hot`, 2026-12-24).

## Logic drive of the trim pins

When each trim pin was first driven by a kit `sg13g2_buf_1`, the fixture joined the logic's ground to the chip's `vss` by 1 mohm and left the logic's own ground pad open through 1 Tohm. Every operating point of the ac bench's trim search at ff, 1.425 V, 85 C (the crossing ff_hot_low) then failed, with gmin and source stepping and the transient operating point all failing. The same bench converged with the former 1 kohm drive and the new ground resistor of `lna_esd`, and still failed four operating points with the logic drive and without that resistor, so the logic's ground was the cause. With a join of 10 mohm and an open path of 1 Gohm the bench converged there with 14.02 dB of gain after trim, the figure of the 1 kohm drive (`signoff sim benches/crossings.toml ac --corner ff_hot_low --samples 0`, 2026-12-25), but in CI the first operating point of mismatch sample 6 of the ac bench at ss_hot failed, after ngspice reported that the HBTs' temperature limiting function received NaN. The same deck converged with the 1 kohm drive, with a join of 1 ohm and with the logic tied straight to `vss`. With a join of 1 ohm, sample 10 then failed instead, as did sample 9 with a 1 Gohm shunt on every node, so the join alone is not the cause. The fixture now joins the logic's ground by 1 ohm and gives ngspice 300 iterations for the operating point and for each gmin step (`itl1` and `itl2`, 100 by default). With these, the plain run, the ten mismatch samples, both reference currents and the inputs at vcc of the ac bench at ss_hot all converge, and every run that converged before gives the same gain to the fifth decimal (run.sp of each run repeated in ngspice, 2026-12-25).
