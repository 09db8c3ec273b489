# Post-divider first 4.0 GHz pulse short at the slow corner

## First bench

In the full change bench at the slow corner, the first output pulse after the 4.0 GHz path turns on was short at every one of its five turn-ons. It was 93.4 ps high with the gate latch and retiming flip-flop of the first full run, and 102.5 ps after the flip-flop's output stage was widened, which gave min_pulse_ratio 0.410 against the 0.45 that the specification requires. The steady 4.0 GHz output there was about 131 ps high and 119 ps low. A chain-only bench with the enable stepped during a low phase showed the same effect in each stage of the gate, merge and driver path. An edge launched from a long-settled rail arrived about 10 ps later than one in steady toggling, where the nodes do not fully settle within 125 ps. Resizing the NAND ratios moved the steady duty cycle by up to 40 ps but left the first pulse about 30 ps short of it, and a six-stage driver did no better.

## Judged on the real divider's phases

The bench now takes c4, c2 and c1 from the real chain. Each attempt below was judged in a hand-run turn-on deck of that bench, 14 ns with out_en rising at 6 ns and 4.0 GHz selected, at slow (schematic). The figures are the first pulse, and the steady high and low phases after it.

| Attempt | First pulse (ps) | Steady high / low (ps) | Result |
|---|---|---|---|
| Gate, merge and driver as before | 112.4 | 151.6 / 98.4 | Steady low phase 0.394 of the period |
| Same path gated on c4b, the inverse of c4 | 77.3 | 122.0 / 128.0 | Duty centred, first pulse 45 ps short |
| Gate moved into the output stage, enable PMOS at the supply | 85.6 | 100.6 / 149.4 | First pulse 15 ps short, output pull-up too weak |
| Clock PMOS at the supply, 20 um NMOS | 136.9 | 159.7 / 90.3 | Output fell only to 0.235 V |
| Clock PMOS at the supply, 28 um NMOS | 95.6 | 96.8 / 153.2 | First pulse 1.2 ps short, duty 39% |
| Clock PMOS at the supply, 24 um NMOS, c4_drive NMOS 15 um | 118.1 | 125.0 / 125.0 | Kept |

The gate on c4b showed the cause plainly. With the gate, merge NAND and two drivers in series, each stage that had rested on a rail added 8 to 10 ps to the first leading edge and took 1 to 10 ps off the first trailing edge, so the first pulse at the pin was 45 ps short of the steady one.

The 4.0 GHz clock now reaches the pin through nodes that toggle all the time, and the gate is in the last stage. The output stage is an OAI21 whose pull-up is the clock PMOS at the supply in series with the enable PMOS. While the path is off, the clock PMOS keeps charging the node between the two to vdd, and that charge lends the first leading edge the speed that the settled output node takes from it.

## Change bench

With the kept design and the enable latches of the turn-off note, the full change bench gave the figures below.

| Corner | min_pulse_ratio | Shortest pulse | gate_setup_c4_ps | CPU |
|---|---|---|---|---|
| typical | 0.4744 | 118.6 ps low, steady | 16.7 | 5 min 13 s |
| slow | 0.4587 | 114.9 ps low, steady | 9.3 | 4 min 15 s |
| fast | 0.469 | 117.3 ps low, steady | 60.0 | 5 min 41 s |

Each is a `signoff sim signoff/shalor.toml postdiv` run at that corner (schematic). The shortest pulse is now a steady low phase at every corner, not a first pulse. The row is met at all three corners.

## With the CML divider's larger loads

The enable path now has five latches, as the note on the post-divider's retiming phase describes. The larger early inverse of c4 loads c4 a little more, and at slow the steady low phase of the output fell to 112.0 ps, so min_pulse_ratio was 0.4474 (`signoff sim`, schematic). The NMOS of the c4_drive inverter went from 15 to 13 um, which lengthens the high phase of c4_drive, the output's low phase. The change bench at slow then gave 0.4604, with the shortest pulse a 2.0 GHz high phase of 231.3 ps (`signoff sim`, schematic).
