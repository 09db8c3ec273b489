# Post-divider 4.0 GHz retiming sampled the 2.0 GHz flip-flop as it changed

Once the change bench was driven from the real divider chain, every c2 edge followed a fall of c4 by the CML divider's delay. A hand-run turn-on deck of the same circuit (schematic) gave 69 ps at typical and 98 ps at slow. The 2.0 GHz bridge flip-flop's output then changed within a few picoseconds of a rise of c4 at typical, which is the edge on which the 4.0 GHz retiming flip-flop sampled it. In the first `signoff sim` run of the new bench at typical (schematic), the gate enable rose 10 ps before a rise of c4 and let a 44.6 ps pulse through, so min_pulse_ratio was 0.1785 and gate_setup_c4_ps was -21.9. The earlier bench had put c2 65 ps after c4 with pulse sources, where this crossing has margin.

The 4.0 GHz path now takes its enable while c4b, the inverse of c4, is low, and holds it from the rise of c4b. In the final change bench runs (`signoff sim`, schematic) the bridge flip-flop's output rose 133 ps and fell 176 ps after a fall of c4 at typical, and rose 190 ps and fell 250 ps after it at slow, where its falling edge takes one stage more than its rising one. At slow the falling edge therefore reaches the first latch about one inverter delay before that latch closes at the rise of c4b. The runs captured it in that cycle, but this margin is small and stays listed.

| Corner | Rise after a fall of c4 (ps) | Fall after a fall of c4 (ps) |
|---|---|---|
| typical | 133 | 176 |
| slow | 190 | 250 |
| fast | 100 | 134 |
| slow transistors, fast passives | 180 | 240 |
| fast transistors, slow passives | 122 | 155 |

## With the CML divider's larger loads

The CML divider's loads went from about 590 ohm to about 1.1 kohm to mend its crossings, and c2 then rose 78 ps after a fall of c4 at typical instead of 65 ps (hand-run chain decks, schematic). The bridge flip-flop's falling output then reached the first enable latch about 190 ps after a fall of c4 at typical, as that latch closed, and min_pulse_ratio fell to 0.1226 there (`signoff sim`, schematic).

With the larger loads the bridge flip-flop's output reaches the first latch 144 ps (rising) and 188 ps (falling) after a fall of c4 at typical, 198 and 258 ps after it at slow, and 114 and 147 ps after it at fast (`signoff sim` runs and hand-run probe decks of the change bench, schematic). The first latch closes 285 ps after a fall of c4 at typical and 296 ps after it at slow, and at slow it needs most of its open phase, so whichever edge lands late in that phase at one corner is captured only in part. Each attempt below is a `signoff sim signoff/shalor.toml postdiv` run (schematic) with the larger loads.

| Attempt | Typical | Slow | Result |
|---|---|---|---|
| Bridge flip-flop fed the inverted enable, its output inverter removed, so its edges come one or two stages sooner | 0.475, gate_setup_c4_ps 28.9 | 0.4339, gate_setup_c4_ps -38.8 | The turn-off reached the first latch as it opened at slow, and each latch after it missed its phase |
| Two more latches before the last, five in all | 0.4729, gate_setup_c4_ps 18.1 | 0.4548, gate_setup_c4_ps -120.2 | Some turn-ons reached the output stage up to 18 ps before the rise of c4_drive at slow |
| Same, with the last latch's NMOS clocked by c4_drive | 0.3401 | 0.4453, gate_setup_c4_ps -115.7 | The turn-on raced through the fourth and fifth latches while both were open |
| Five latches, the fourth twice the second, the early inverse of c4 twice its size | 0.4698, gate_setup_c4_ps 54.4 | 0.4474, gate_setup_c4_ps 25.6 | Timing met, but the larger early inverter loads c4, and the steady low phase at slow fell to 112.0 ps |
| Same, with the early inverse at its old size | not run | 0.4529, gate_setup_c4_ps -124.4 | The turn-on again reached the output stage 3 ps before the rise of c4_drive |
| Same as the first five-latch row, with the c4_drive inverter's NMOS at 13 um | 0.4776, gate_setup_c4_ps 56.4 | 0.4604, gate_setup_c4_ps 30.4 | Kept |

## Kept design

The enable path has five latches. The first two are as before, the third and fourth repeat them at 2 and 4 um, and the fifth is the old third latch. The bridge flip-flop, the gate latches and the output stage are unchanged, the early inverse of c4 is 3 um NMOS, and the c4_drive inverter's NMOS is 13 um. Each figure below is a `signoff sim signoff/shalor.toml postdiv` run at that corner (schematic).

| Corner | min_pulse_ratio | gate_setup_c4_ps | gate_hold_c4_ps | CPU |
|---|---|---|---|---|
| typical | 0.4776 | 56.4 | 63.0 | 5 min 18 s |
| slow | 0.4604 | 30.4 | 52.2 | 4 min 55 s |
| fast | 0.4798 | 76.3 | 45.3 | 6 min 2 s |
| slow and cold | 0.4194 | -53.3 | -53.3 | 5 min 0 s |
| fast and hot at low supply | 0.4591 | 61.2 | 58.5 | 5 min 19 s |

At slow and cold c2 rises 205 ps after a fall of c4, against 105 ps at slow, and the bridge flip-flop's output reaches the first latch 111 to 159 ps after a fall of c4, varying from one change to the next. Two of the five turn-offs reached the output stage about 50 ps into the low phase of c4_drive, and one turn-on cut an output high phase to 104.8 ps. The row is met at the three sign-off corners, but this crossing stays open.
