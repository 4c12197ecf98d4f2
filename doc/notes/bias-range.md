# Bias range and mirror mismatch

## Case

In the first circuit the search kept bias code 000 at every corner, because code 000 (72 % of the code 100 current) already gave 15 dB at 27 C. The trim never acted, and a fast or typical part could save no current. The mirror was also built from single instances (Qref and the fixed leg Nx=10, the trim legs Nx=1, 2 and 4, Qb Nx=4, Qsink Nx=5). The kit's model draws each npn13G2 instance's area with its own 10 % sigma whatever its Nx, so the driver current carried about 18 % sigma, and one trim unit carried 10 %.

## Fix

Every device of the mirror is now built from repeated unit instances.

| Device | Units | Emitters |
|---|---|---|
| Qref | 20 x Nx=5 | 100, so 1 uA a trim emitter |
| Qfixed | 31 x Nx=4 | 124 |
| Bits 0, 1, 2 | 12, 24, 48 x Nx=1 | 12, 24, 48 |
| Qb | 4 x Nx=1 | 4, 1:20 to a driver side |
| Qsink | 8 x Nx=5 | 40, 40 uA for the sink branch |
| Qv | 2 x Nx=1 | 2, 1:10 to a buffer side |

The step between adjacent codes is 12 / 172 = 7.0 % of the code 100 current, and the span above code 100 is three steps, 20.9 %, so the `bias_span_high` row (at least 20 %) sets the least step. The largest step under mismatch is the one from 011 to 100, where 48 units replace 36, so its sigma is 0.1 x sqrt(84) / 12 = 7.6 % of a step.

The range is then placed from its top. The slowest part that the trim must rescue is ss at the tester's 27 C and 1.5 V, with iref 10 % low and the mirror three sigma low (2.8 % sigma of the driver current in ten samples at ss_hot, so 8.4 %). A scratch bench fed that part with 82.4 uA of iref and printed the gain at 5.2 GHz against bias code after the tank search. The Mbias finger count sets the scale, at about 2.8 % of current per finger.

## Attempts

1. Eight units per LSB (8, 16, 32 x Nx=1, fixed leg 21 x Nx=4) and 31 Mbias fingers, on the schematic. Typical kept code 010, ss code 011 and ff code 010, so the trim acted, and the greatest step in ten samples at ss_hot was 7.50 %.
2. The same with the cascode, tank and buffer drawn and extracted. The added capacitance cost gain, every corner kept code 100, and the slow part above reached 14.81 dB at code 111 against 15 dB. Mbias went to 33 fingers. The greatest step in ten samples at ss_hot on the drawn bias cell then read 8.21 % (sample 7) against the 8 % row, because one unit of 10 % sigma in the 011 to 100 step is too coarse.
3. Twelve units per LSB and a fixed leg of 31 x Nx=4, with Mtrim at 24 fingers to keep the mirror ratio. On the schematic the greatest step in ten samples at ss_hot is 7.46 % and at tt 7.61 %, and the span above code 100 is 20.58 % at ss_hot. On the drawn cell the ten samples at ss_hot reach 7.995 % (`make test` of 2026-12-24), which meets the row with almost no margin, and 100 samples run outside CI reach 8.17 % (8.06 % on the schematic). Twelve units per LSB is therefore the least that holds the row in the fixed samples, not a margin.

## Tool note

On the extracted netlist signoff rebuilds the four Nx=1 units of Qb as one Nx=4 device, because four parallel single emitters match a device size that the schematic also uses (the fixed leg's). LVS matches the four units. In mismatch runs Qb then draws one area sample instead of four, which doubles its share of the driver current's sigma. The mismatch rows are therefore slightly pessimistic on the drawn cell.

## After the tie strips

The contacted tie strips drawn through the array in the repair of the latch-up measure moved the rows apart, and the extracted netlist changed its device order, so the ten fixed-seed samples draw differently. In CI on 2026-12-24 (a clean clone of commit caa61c7 running `.ci/run`), sample 7 at ss_hot gave a greatest bias step of 8.015 % against the row's 8 %. The row `bias_step_mismatch` therefore stands as an open item. A wider trim step margin needs more units per LSB or a smaller nominal step. Neither has been tried since the strips were drawn.
