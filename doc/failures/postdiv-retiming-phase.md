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
