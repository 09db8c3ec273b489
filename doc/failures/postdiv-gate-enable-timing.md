# Post-divider gate enable reached the NAND too late

With static master-slave retiming flip-flops the enable needed about 130 ps from its clock edge, and the static clock gate latch needed another 95 to 108 ps after the fall of c4. In a 12 ns typical run the gate enable rose only 18 ps before the next rise of c4, and the first gated pulse was 107 ps wide (ratio 0.43). Feeding the gate NAND a copy of c4 two inverters late gave 115.8 ps, but at the slow corner the faster latch then cut the last pulse before a turn-off to 111 ps, because its falling enable beat the late clock. The fast enables are now retimed by true single-phase flip-flops (about 60 ps), and the gate latch is a true single-phase latch on c4 itself, whose rising output follows the fall of c4 by one stage and whose falling output by two. The typical start-up run then gave a first pulse of 122.3 ps against 125.7 ps in steady state.
