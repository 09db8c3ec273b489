# CML divider's swing followed the constant-gm current

The CML divider's tail mirrored the constant-gm core, like the oscillator's. That current goes inversely with mobility and with the square of the core's resistor, so the divider took 31.4 µA at ss, wcs, -40 °C and 1.14 V against 50.2 µA at typical and 76.6 µA at ff, bcs, 125 °C and 1.14 V. Its outputs then swung only from 0.66 to 1.11 V at slow and cold, and the 2.0 GHz CML-to-CMOS buffer, a chain of self-biased inverters, was slow to follow that small input. c2 rose 204 ps after a fall of c4 there, against 103 ps at slow and 75 ps at typical, and the post-divider's 4.0 GHz enable, which is retimed from the 2.0 GHz domain, cut an output high phase to 104.8 ps. The change bench gave min_pulse_ratio 0.4194 at that crossing against the 0.45 that the specification requires (`signoff sim signoff/shalor.toml postdiv --corner slow --at temp=-40`, schematic).

## Fix

The bias generator now feeds the divider from a leg of its own, built as the pump's. An amplifier holds the same two fifths of the supply across six of the divider's load cells (rppd 1 by 4 µm) through a pass device, and the divider's output mirrors the pass device. The leg's current times one load cell is then a fixed fraction of the supply at every crossing, so the divider's swing no longer follows mobility or the sheet resistance. The oscillator stays on the constant-gm core. The leg is six cells, 72 µA at typical, rather than nine cells and 50 µA, because the nine-cell leg gave the divider 43 µA at slow where the constant-gm core had given 56 µA.

In hand runs of the bias generator alone (schematic), with the divider's output sunk in a copy of its diode, the divider takes 61.1 µA at slow, 72.6 µA at typical and 85.5 µA at fast, and 62.8 µA at slow and cold. The leg reaches 99% of its current within 52 to 136 ns of en at every crossing. The oscillator's and the pump's outputs are unchanged.

## Attempts

Each figure below comes from a hand-run chain deck (schematic), which drives the real coil at 4.0 GHz as the change bench does and runs the bias generator, both buffers, the divider, the four TSPC stages and the post-divider for 14 ns. The delay is from a fall of c4 to the next rise of c2, over the last 8 ns.

| Crossing | Constant-gm core | Nine load cells | Six load cells, kept |
|---|---|---|---|
| typical | 74.8 ps, 50.2 µA, 0.51 to 1.09 V | 74.5 ps, 50.6 µA, 0.51 to 1.09 V | 58.0 ps, 72.6 µA, 0.37 to 1.04 V |
| slow | 102.6 ps, 56.3 µA, 0.47 to 1.01 V | 115.2 ps, 43.0 µA, 0.55 to 1.04 V | 99.3 ps, 61.1 µA, 0.45 to 1.01 V |
| fast | 63.3 ps, 46.0 µA, 0.64 to 1.19 V | 55.1 ps, 59.4 µA, 0.50 to 1.13 V | 36.6 ps, 85.5 µA, 0.33 to 1.08 V |
| slow and cold | 203.7 ps, 31.4 µA, 0.66 to 1.11 V | 159.7 ps, 43.8 µA, 0.52 to 1.09 V | 127.9 ps, 62.8 µA, 0.39 to 1.05 V |
| fast and hot at low supply | 41.2 ps, 76.6 µA, 0.40 to 0.98 V | 54.9 ps, 52.6 µA, 0.51 to 1.01 V | 42.0 ps, 74.9 µA, 0.41 to 0.99 V |
| slow transistors, fast passives | not run | not run | 77.9 ps, 72.0 µA, 0.48 to 1.02 V |
| fast transistors, slow passives | not run | not run | 57.1 ps, 71.2 µA, 0.32 to 1.05 V |

Each cell gives the delay of c2 after c4, the divider's bias current and the range of one divider output.

With nine cells the change bench met the row at slow and cold with 0.4679, but at slow a change to 4.0 GHz opened its gate 8.56 ns after the change, later than the bench's next change, and the bench failed there (`signoff sim signoff/shalor.toml postdiv --corner slow`, schematic). c2 had moved 12 ps later at slow, and the 4.0 GHz enable then waited one more c4 period in its latches. A leg of 60 µA at typical gave 106.6 ps at slow and 142.3 ps at slow and cold, so six cells were kept.

Most of what is left between slow and slow and cold is the 2.0 GHz buffer, not the divider. In the same decks with six cells, the divider's outputs cross 65 ps after the tank's differential crossing at slow and 67 ps after it at slow and cold, while the buffer takes 295 and 324 ps from the divider's crossing to the rise of c2. Its inverters sit at a threshold near half of 1.14 V, where cold ss devices have little overdrive. With the constant-gm core the same two figures at slow and cold were 74 and 392 ps.

## What moved

Each figure below is a `signoff sim signoff/shalor.toml postdiv` run at that corner or crossing (schematic). The figures before are those of the note on the post-divider's retiming phase.

| Corner or crossing | min_pulse_ratio before | gate_setup_c4_ps before | min_pulse_ratio now | gate_setup_c4_ps now | latency_cycles now |
|---|---|---|---|---|---|
| typical | 0.4776 | 56.4 | 0.4787 | 56.4 | 7.74 |
| slow | 0.4604 | 30.4 | 0.4599 | 30.5 | 8.52 |
| fast | 0.4798 | 76.3 | 0.4797 | 76.3 | 7.88 |
| slow and cold | 0.4194 | -53.3 | 0.4731 | -48.5 | 8.06 |

The row is now met at slow and cold. The 4.0 GHz turn-off still reaches the output stage 37 to 49 ps into the low phase of c4_drive there, and leaves runts of up to 0.17 V at the clock pin at four of the five turn-offs. That lateness belongs to the enable latches at cold, because it stayed between -48 and -56 ps while c2 moved from 204 to 128 ps after c4, so it stays listed.

The divider now draws more at typical. Its two tails take 1.55 mA with the clocks at rest against 1.32 mA, and the leg and its amplifier about 0.1 mA more, so the supply takes about 0.4 mW more (hand operating points, schematic). The bias generator's estimated area grows from 9,546 to 16,825 µm², most of it the leg's 2 pF compensation capacitor.
