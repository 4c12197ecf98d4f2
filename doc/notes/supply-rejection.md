# Supply rejection

The gain follows the drivers' current and their Vce, and both follow vcc through the bias cell. At 10 MHz most of the ripple arrives through vcasc: the divider of `lna_bias` hands the cascode bases nearly all of it, the driver collectors follow, and the drivers' Cbc couple it into bases fed through 5 kohm. The PMOS mirror's gate, which lags vcc, adds the rest.

## Present figures

The drawn cells as they stand were measured on 2026-12-24 with two draft testbenches that are not yet part of the project: a transient of a -40 dBm tone under 20 mV of supply ripple, read by a Fourier sum over exactly one ripple period, and an AC gain at 5.2 GHz with vcc 20 mV up and down. Both ran after the production trim, on the schematic of `lna_bias`.

| Corner | Gain change for 20 mV of vcc (%) | Greatest sideband at 10 MHz (dBc) | Greatest sideband at 100 MHz (dBc) |
|---|---|---|---|
| ss_cold | 0.249 | -40.7 | -35.5 |
| ss_hot | 0.288 | -40.8 | -35.2 |
| ff_cold | 0.158 | -42.0 | -35.6 |

The aim is 0.2 % and -60 dBc. Nothing here meets it.

## Fix under way

The fix follows the plan: only Mbias's gate is filtered to vcc with a pole near 0.4 us, and vcasc is taken from a filtered divider tap through a follower that carries the cascodes' base current. vcasc sits only about 0.1 V below vcc at ss_cold, so a plain emitter or source follower from vcc cannot reach it. A flipped voltage follower (a PMOS source follower on the filtered tap whose drain drives a PMOS from vcc) was tried on copies of the schematic and reached about -62 dBc at 10 MHz and -57 dBc at 100 MHz at tt, with the 100 MHz sideband mostly phase modulation. It is not in the design yet, and neither are its rows, its loop's stability check or its layout. The item stands in the list of open items as `supply_rejection`.
