# TSPC output edges too slow on c1

The first stage's output c1 drives the second stage, the post-divider's clock inputs and the wire, about 90 fF. With the stage's 1 um by 2 um output inverter on that load, c1 rose from 20 to 80% of the supply in 253 ps at slow and reached only 1.11 V, in a hand-run chain deck with the tank driven at 4.0 GHz and 0.73 V peak differential (schematic). It followed a rise of c2 by 262 to 276 ps.

Each stage now ends in a taper of two inverters, 1.5 um and 5 um NMOS with PMOS twice as wide. In the same deck c1 then rose in 63 ps, reached 1.18 V, and followed c2 by 268 to 278 ps. At typical it rose in 46 ps and followed c2 by 191 to 200 ps. The later stages carry the same taper, which costs little at 500 MHz and below and keeps one netlist for all four stages.
