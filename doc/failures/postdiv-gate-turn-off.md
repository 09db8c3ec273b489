# Post-divider 4.0 GHz enable falls inside a high phase

## First design

When the 4.0 GHz path turned off, the retiming flip-flop's output fell late in the high phase of c4, and the gate latch then pulled its output down slowly through its single NMOS. In the full change bench the falling enable crossed half supply 71 ps into the next high phase of c4 at typical, so gate_setup_c4_ps printed -71. Widening the flip-flop's precharged stage and output pull-up brought this to 27 ps into the high phase at typical and 15 ps at slow. Widening the latch's pull-down instead slowed its rising output, and the first pulse at slow fell to 72 ps in a start-up run, so it was left as it was. No short pulse was found at any turn-off, but the margin was negative.

## With the gate in the output stage

Once the 4.0 GHz gate moved into the output stage, its enable drives about 150 fF of gates and must change only while c4_drive is high. The same retiming flip-flop and gate latch, now on c4b, with an inverter to the output stage, were judged in the change bench on the real divider chain (`signoff sim`, schematic). The turn-off edge arrived 85 ps into the low phase of c4_drive at typical and 71 ps at slow. At typical it cut a pulse to 53.4 ps, and min_pulse_ratio was 0.2136. In a hand-run turn-off deck at typical, the flip-flop's falling output took 117 ps from the rise of c4b, the latch's first stage 92 ps and its 2 um pull-down another 111 ps.

The enable is now carried by three static latches, each one clocked inverter, so both edges pass the same number of stages. The first two are on c4b and c4, and the third on c4 and a lightly loaded copy of its inverse, so it opens two stages before c4_drive rises. A tapered buffer drives the output stage. Hand-run turn-on and turn-off decks (schematic) placed each edge as below, in ps from the rise or fall of c4_drive.

| Attempt | Corner | Turn-on | Turn-off |
|---|---|---|---|
| 1 um latches, third on c4b | slow | 18 after the rise, 103 before the fall | 5 after the fall |
| Wider latches and output buffer, third on c4b | slow | 23 after, 99 before | 63 after the fall |
| Third latch on c4 | slow | 46 after, 74 before | 61 after the fall |
| Wider PMOS on the turn-off edge | slow | 76 after, 44 before | 69 after, 54 before |
| Same | typical | 121 after the fall | 85 after, 39 before |
| Wider third latch NMOS, kept | typical | 102 after, 18 before | 105 after, 20 before |
| Kept | slow | 110 after, 9 before | 116 after, 10 before |
| Kept | fast | 48 after, 75 before | 62 after, 60 before |

In the wider-PMOS attempt at typical, the third latch's 3 um NMOS had pulled its output only to 0.27 V by the end of the high phase of c4, and it then rose back to about 0.5 V and stayed there until the latch opened again.
