# Post-divider 4.0 GHz retiming sampled the 2.0 GHz flip-flop as it changed

Once the change bench was driven from the real divider chain, every c2 edge followed a fall of c4 by the CML divider's delay. A hand-run turn-on deck of the same circuit (schematic) gave 69 ps at typical and 98 ps at slow. The 2.0 GHz bridge flip-flop's output then changed within a few picoseconds of a rise of c4 at typical, which is the edge on which the 4.0 GHz retiming flip-flop sampled it. In the first `signoff sim` run of the new bench at typical (schematic), the gate enable rose 10 ps before a rise of c4 and let a 44.6 ps pulse through, so min_pulse_ratio was 0.1785 and gate_setup_c4_ps was -21.9. The earlier bench had put c2 65 ps after c4 with pulse sources, where this crossing has margin.

The 4.0 GHz path now takes its enable on c4b, the inverse of c4. The bridge flip-flop's output changes within about 65 ps of a rise of c4 at every corner, and the first latch of the enable closes at the next rise of c4b, half a period away.
