# Post-divider first 4.0 GHz pulse short at the slow corner

In the full change bench at the slow corner, the first output pulse after the 4.0 GHz path turns on is short at every one of its five turn-ons. It was 93.4 ps high with the gate latch and retiming flip-flop of the first full run, and 102.5 ps after the flip-flop's output stage was widened, which gives min_pulse_ratio 0.410 against the 0.45 that the specification requires. The steady 4.0 GHz output there is about 131 ps high and 119 ps low. A chain-only bench with the enable stepped during a low phase shows the same effect in each stage of the gate, merge and driver path: an edge launched from a long-settled rail arrives about 10 ps later than one in steady toggling, where the nodes do not fully settle within 125 ps. Resizing the NAND ratios moved the steady duty cycle by up to 40 ps but left the first pulse about 30 ps short of it, and a six-stage driver did no better. This row stays open at the slow corner.
