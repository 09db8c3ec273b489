# Post-divider 4.0 GHz enable latches take most of a phase at the cold and passives crossings

At ss, wcs, -40 °C and 1.14 V the change bench gives gate_setup_c4_ps -48.5, and at ss, bcs, 125 °C and 1.14 V it gives -103.9, with runts of up to 0.17 and 0.36 V at the clock pin. The note on the CML divider's bias swing shows that the late edges do not follow c2. Hand-run probe decks of the change bench, its first 50 ns with the output of each enable latch written, show where they come from (schematic, tree of commit 132de56).

Each latch is one clocked inverter, a two-high stack, and at these crossings its edge crossed half supply 64 to 82 ps after its clock but reached the rail only near the end of the phase. The third latch drove the fourth at a fan-out of two. A latch that closed on a half-swung node was left to its minimum keeper, which finished the edge a cycle late or pulled it back, and the next latch passed whatever it held.

- At slow and cold, in the turn-off at 18.46 ns, the third latch had reached only 0.89 V when its phase ended. The fourth, driven from it, stopped at 0.31 V as it closed, and the fifth rose only as its own phase ended. The turn-off reached the output stage 48 ps into the low phase of c4_drive.
- At ss with fast passives, in the turn-on at 39.05 ns, the third latch sat between 0.47 and 0.65 V for a whole phase. The fourth rose to 0.85 V and drooped to 0.66 V after it closed, and the fifth fell to 0.22 V before its keeper pulled it back to 0.46 V. The turn-on passed a cycle later and reached the output stage 103 ps into the low phase.

A turn-on took 1.19 to 1.23 ns from the 2.0 GHz flip-flop's output to the output stage at slow and cold, against the 0.64 ns of two and a half c4 periods at typical, so edges were lost at several latches on the way.

The last stages add to this. The turn-off opens the fifth latch through the early inverse of c4 and then passes the fifth latch, the buffer and the driver, two stages more than c4_drive takes from c4. Even with its data at the fifth latch in time, it lands about 100 ps into a high phase of 127 ps at ss with fast passives.

## Attempts

Each probe figure is where the enable crossed half supply after the rise of c4_drive, whose high phase is 127 to 129 ps at these crossings, over the changes in the first 50 ns (hand-run probe decks, schematic).

| Attempt | Slow and cold | ss with fast passives | Result |
|---|---|---|---|
| As built | turn-on 46 to 53, turn-off 166 to 177 | turn-on 227 to 248, turn-off 95 | Runts of 0.17 and 0.35 V |
| Each latch a clocked inverter into its own output inverter, its keeper fed from that output | turn-on 100 to 109, turn-off 124 | turn-on 138 to 140, turn-off 132 to 133 | No half-swung node, but a hop is two stages, 90 to 160 ps at these crossings, and the turn-off lands late |
| Same, every latch on c4 and the early inverse of c4, fifth latch 6 um | turn-on 54 to 57, turn-off 111 | turn-on 72, turn-off 119 to 120 | Turn-off 8 ps inside the high phase |
| Same, the held enable straight into the first latch, so the path runs on c4 alone | turn-on 30 to 107, turn-off 111 | turn-on 72, turn-off 119 to 120 | With a wider fourth and fifth latch and buffer, a typical turn-off landed 133 ps after the rise, past the high phase |
| Transmission-gate latches | turn-off 73 ps into the low phase | turn-off 115 ps into the low phase | The turn-off raced through the fourth and fifth latches while both were open, runt 0.33 V |
| Fifth latch straight into the driver, no buffer | turn-off 15 to 16, one turn-on 180 | turn-off 17 to 18 | The turn-off lands at the rise of c4_drive at every corner, 6 ps after it at fast |
| First three latches at 3/6, 4/8 and 4/8 um | turn-on 55 to 83, turn-off 99 | turn-on 84 to 88, turn-off 112 | No runt, but the fourth latch's turn-on rose past half supply and fell back |
| Same, buffer 12/12 um and the early inverse 6/3 um | turn-on 53 to 80, turn-off 83 | turn-on 82 to 87, turn-off 96 to 97 | Best in the probes, not kept after the whole bench (below) |
| Same, fourth latch 5/12 um | first turn-on 208, runt 0.40 V | turn-on 100 to 103, turn-off 110 to 112 | A wider fourth latch loads c4 and moves the misses elsewhere |
| As built up to the fourth latch, then a fifth latch open while c4_drive is low and a clocked driver open while it is high, with an inverse of c4_drive, eight transistors more | the enable switched more than once in a change, runts of 0.27 and 0.30 V | runts of up to 0.47 V | At typical the turn-off landed 148 ps after the rise, 22 ps into the low phase |

The best row was run through the whole change bench with `signoff sim` (schematic). At ss with fast passives it gave min_pulse_ratio 0.4593 and gate_setup_c4_ps 32.4 with no runt, and at typical 0.4808 and 64.2. At slow it gave 0.4289 against the row's 0.45, because a turn-on at 95.0 ns landed 119 ps after the rise of c4_drive and cut the first pulse to 107.4 ps. At slow and cold a turn-on at 94.6 ns landed 99 ps into the low phase and left a 0.15 V runt. The wider latches load c4 and c4b, and the misses moved to other changes, so the netlist was left as built.

## What is left

The latches hop in 65 to 120 ps against phases of 118 to 132 ps at these crossings, so any sizing leaves some change of the bench at the edge of a phase. A fix needs either hops well inside a phase at ss, or a last latch timed from c4_drive's own phase, so that the enable's final stage starts at the rise of c4_drive. The one try of the second, in the last row, was not sized beyond its first run. Both crossings stay open in `signoff/pending`.
