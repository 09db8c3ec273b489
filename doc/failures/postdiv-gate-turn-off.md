# Post-divider 4.0 GHz enable falls inside a high phase

When the 4.0 GHz path turns off, the retiming flip-flop's output falls late in the high phase of c4, and the gate latch then pulls its output down slowly through its single NMOS. In the full change bench the falling enable crossed half supply 71 ps into the next high phase of c4 at typical, so gate_setup_c4_ps printed -71. Widening the flip-flop's precharged stage and output pull-up brought this to 27 ps into the high phase at typical and 15 ps at slow. Widening the latch's pull-down instead slowed its rising output, and the first pulse at slow fell to 72 ps in a start-up run, so it was left as it is. In the first typical run clk_out stayed at 0 V through that high phase, and no short pulse was found at any turn-off, but the margin is negative and this stays open.
