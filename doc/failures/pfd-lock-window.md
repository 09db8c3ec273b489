# Detector lock window too narrow

The lock-window samplers first took each clock through three sg13g2_dlygate4sd3_1 gates, about 1.05 ns, on the reckoning that the window is that delay less the reset pulse. The window also loses the clock-to-output time of the flip-flop that raises UP or DN, about 0.2 ns at typical, because the sampled pulse starts that much after its clock. The window sweep at vctrl 0.6 V gave -331 to +309 ps at typical and -244 to +236 ps at fast (schematic, hand runs of the detector window deck).

A fourth gate in each clock path brings the delay to about 1.4 ns. The blocks bench's window sweep at the locked vctrl then gave -538 to +561 ps at typical, -787 to +833 ps at slow and -402 to +417 ps at fast (schematic). The window follows the reset pulse across the corners, because both are chains of kit cells, and it stays asymmetric by a few tens of picoseconds because the divider's edge reaches the detector more slowly than the reference's.
