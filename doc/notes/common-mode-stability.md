# Common-mode stability with bond wires

## Failure

With a 1 nH, 0.5 ohm bond wire added on the ground as well as on vcc, the stability bench showed the common mode potentially unstable at tt: least K of -3.0 and greatest |delta| of 1.19, with the common-mode |S11| at 1.23 near 1.9 GHz. The differential mode stayed at K above 7000. Before the ground bond wire was modelled, every node named gnd had been merged into node 0 (see the note on the ground node), so the bench could not see it.

## Cause

The emitter coils returned to the core's ground, which reaches the board through its bond wire and reaches vcc through the supply decoupling. Between the parallel resonance of that bond wire with the decoupling and the series resonance of the decoupling with the vcc bond wire (about 0.8 to 2 GHz), the ground path looks capacitive. A capacitive emitter return gives a common-emitter stage a negative input resistance, so the common-mode input reflected more than it received.

## Attempts

Each was run with the stability bench at tt, with port 2 on the chip's ground (see the fix).

| Change | Least K, common mode | Greatest common-mode S11 |
|---|---|---|
| None (1 nH on vcc and ground) | -13 | 1.24 at 2.0 GHz |
| Ground bond 0.25 nH (four wires) | -1.4 | 1.06 |
| 60 pF more decoupling | -18 | 1.04 at 0.7 GHz |
| 15 pF decoupling in series with 4 to 16 ohm | -5.7 to -3.4 | 1.16 to 1.88 |
| 2 to 8 ohm common emitter resistor | -10 to -5.7 | 1.11 to 1.04 |
| Emitter coils on a ground pad of their own | 0.36 | 0.996 |
| Own ground pad, vcasc decoupled to it | -23 | 5.6 at 4.2 GHz |
| Own ground pad, 30 pF and 8 ohm snubber on vcc | 4.3 | 0.98 |

## Fix

The emitter coils return to `vss_rf`, a ground pad with its own bond wire, so the drivers' common-mode return no longer shares a path with the supply decoupling. A 30 pF cap_cmim in series with an 8 ohm rppd across vcc and vss damps the vcc bond wire. The cascode bases stay decoupled to the core's vss. The differential mode carries no current in either path, so gain, match and noise did not move. Port 2 of the stability bench now sits on the chip's ground, as the mixer does, because a port on the board's ground put the output current back through the ground bond wire, which no mixer on the same chip would do.

The ESD diodes that later joined `vss_rf` to `vss` put about 0.5 pF between the grounds, and once the trim pins were driven by the chip's logic, that capacitance turned the common-mode emitter return capacitive again near 10 GHz. A 20 ohm rppd across the diodes now damps it (design note "Common mode with the trim pins on the chip's logic"). With each trim pin driven by a kit logic cell on the chip's `vss`, the least common-mode K after trim is 3.08 at tt, 2.93 at ss_cold, 3.94 at ss_hot and 2.15 at ff_cold, and the greatest common-mode delta is 0.56 at ff_cold (`signoff sim signoff/lna.toml stability` of 2026-12-25 at commit 75f67f2). Over the 27 crossings of process, supply and temperature, with the logic's ground on `vss` or on a pad of its own, the least is 2.14 (design note "Crossings").
