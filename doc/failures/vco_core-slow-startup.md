# Oscillator dies out at the slow corner with a narrow pair

The sweep of all 64 codes at the slow corner, run with a pair of w 30 µm and l 0.26 µm, measured a tank amplitude of 0.19 V or less at every code, falling to below 1 mV from code 28 upward, while the same core held 0.80 to 0.83 V at typical. An operating point at slow gave each pair device a gm of 7.6 mS at 1.6 mA, so the pair's negative resistance was only about -260 Ω against a tank that has lost Q to the 125 °C coil and the bank switches. The pair was widened to w 80 µm with 20 fingers, and the tank capacitor was cut by about 75 fF to pay for its capacitance. At slow the oscillator now starts within 6 ns from a 20 fC kick and holds 0.60 to 0.73 V over all codes.
