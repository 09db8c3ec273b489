# Pump current followed the constant-gm bias

The pump took its reference from a mirror of the constant-gm core, like the oscillator and the CML divider. That current goes inversely with mobility and with the square of the core's resistor, so it moved 31.6 to 77.8 µA for 50 µA across the crossings. The pump bench, run by hand, gave an up current of 63.9 to 72.2 µA at slow and cold and 160.9 to 166.9 µA at fast, hot and 1.14 V. The pump current moved about 2.5 times between them, and its product with the zero resistor, which sets the loop's crossover, 2.2 times.

## Fix

The bias generator now has a leg of its own for the pump. A divider of five cells of the zero resistor gives two fifths of the supply, and a PMOS-input amplifier holds the same voltage across a sixth cell through a pass device. XMout_cp mirrors the pass device into the pump. The current is a fixed voltage over a resistor matched to the zero resistor, so the product of the two holds over process and temperature. The oscillator and the CML divider stay on constant-gm. Each pump of the detector and pump deck now has a bias generator of its own, because only the pump output follows the zero resistor.

The reference follows the supply, so the pump current moves 5% either way over 1.14 to 1.26 V. You see this in the table below as most of the spread that is left.

## Leg alone

The leg was checked by hand in a deck of the bias generator alone, with every output sunk in a copy of the pump's reference diode (schematic, corner models without mismatch). The loop gain was read with the loop broken at the amplifier's sense input, through 1 kH and 1 F. Start-up is the time from en to 99% of the settled pump output, from rest. A supply ramped over 5 µs with en tied to it also starts the leg at every crossing.

| Crossing | Pump output | Output times the zero resistor | Loop gain | Unity gain | Phase margin | Start-up |
|---|---|---|---|---|---|---|
| typ, 27 °C, 1.2 V | 50.5 µA | 0.474 V | 36.5 dB | 14.0 MHz | 76° | 66 ns |
| slow, 125 °C, 1.14 V | 42.6 µA | 0.447 V | 34.5 dB | 8.6 MHz | 80° | 111 ns |
| fast, -40 °C, 1.26 V | 59.9 µA | 0.501 V | 37.7 dB | 20.2 MHz | 71° | 40 ns |
| ss, wcs, -40 °C, 1.14 V | 43.7 µA | 0.446 V | 37.8 dB | 13.2 MHz | 76° | 96 ns |
| ff, bcs, 125 °C, 1.14 V | 52.5 µA | 0.452 V | 33.9 dB | 12.0 MHz | 78° | 67 ns |
| ss, bcs, 125 °C, 1.14 V | 51.7 µA | 0.445 V | 33.0 dB | 9.4 MHz | 80° | 101 ns |
| ff, wcs, -40 °C, 1.26 V | 49.3 µA | 0.503 V | 38.9 dB | 16.9 MHz | 72° | 49 ns |
| tt, 27 °C, 1.14 V | 47.9 µA | 0.448 V | 35.9 dB | 12.9 MHz | 77° | 74 ns |
| tt, 27 °C, 1.26 V | 53.2 µA | 0.499 V | 37.0 dB | 15.1 MHz | 75° | 59 ns |

The pump output is 97.6 to 98.0% of the leg's current at every crossing. The amplifier's tail keeps only 0.13 to 0.2 V at 1.14 V, which lowers the loop gain but leaves the sense node within 2% of the reference. With en low the pump output is below 8 nA.

## What moved

The pump bench (`signoff sim signoff/shalor.toml pump`, schematic, 8 mismatch samples) gives the up current at vctrl 0.6 V below. The runs are build/signoff/pumpbias_typ, pumpbias_slow, pumpbias_fast, pumpbias_slow_cold and pumpbias_fast_hot_low.

| Corner or crossing | Up current before | Up current now | Worst mismatch now |
|---|---|---|---|
| typ | not recorded | 106.7 to 111.9 µA | 1.98% |
| slow | not recorded | 88.1 to 91.7 µA | 2.45% |
| fast | not recorded | 130.8 to 138.1 µA | 1.44% |
| slow and cold | 63.9 to 72.2 µA | 87.0 to 92.3 µA | 2.27% |
| fast and hot at 1.14 V | 160.9 to 166.9 µA | 113.1 to 117.5 µA | 1.99% |

Times the zero resistor of each corner, the pump now gives 0.89 to 1.16 V, where it gave 0.65 to 1.44 V before.

The blocks bench at slow (`signoff sim signoff/shalor.toml blocks --corner slow`, build/signoff/pumpbias_blocks_slow, model fitted to the extracted core and schematic blocks) meets every row that the whole run of commit 994e174 met there.

| Figure at slow | Whole run of commit 994e174 | Now |
|---|---|---|
| Pump current at the locked vctrl | 115.8 µA | 89.4 µA |
| Crossover of the fitted loop | 2.47 MHz | 1.98 MHz |
| Phase margin of the fitted loop | 58.2° | 61.5° |
| Closed-loop peaking | 0.88 dB | 0.96 dB |
| Jitter | 0.76 ps | 0.78 ps |
| Normalised in-band floor | -212.4 dBc/Hz | -211.8 dBc/Hz |
| Relock after a 10 µs loss | 1.22 µs | 1.37 µs |

The in-band floor is a little worse because the pump carries less current at slow, where the constant-gm bias had raised it.

The loop bench at typical (`signoff sim signoff/shalor.toml loop --corner typ`, build/signoff/pumpbias_loop_typ, extracted core and schematic blocks) meets every row. There the pump leg gives the same 50.5 µA as the constant-gm output it replaces.

| Figure at typical | Whole run of commit 994e174 | Now |
|---|---|---|
| Crossover of the fitted loop | 2.02 MHz | 2.03 MHz |
| Phase margin of the fitted loop | 61.8° | 61.8° |
| Lock error after a 100 ps step | 13.8 ps | 13.1 ps |
| Model against transistors on the step | 6.9% | 5.1% |
| Static phase error | 0.80 ps | 1.42 ps |
| Power with 4.0 GHz out | 15.2 mW | 15.3 mW |

The fitted crossover at the crossings, the blocks bench at typical and fast, and the loop bench at slow and fast were not run.

## Whole run

In the whole `.ci/run` of commit c9834e7, in which all four changes ran together, the blocks bench gave a pump current at the locked vctrl of 109.0 / 89.4 / 134.5 µA, a fitted crossover of 2.03 / 2.00 / 2.20 MHz and a phase margin of 61.8 / 61.3 / 61.4° at typical, slow and fast (model fitted to the extracted core and schematic blocks). The loop bench met every row at all three corners. The fitted crossover at the crossings is still not run.
