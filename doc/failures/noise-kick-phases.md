# Kicks bunched in half of the cycle

The kicks were first spaced by eight periods and one twenty-fourth of a period of 4.0 GHz, so that their phases would step evenly through the cycle. In a run where the tank ran 0.3% slow, the error added up over the spacing and the 24 kicks covered only 1.4 to 4.1 rad. The Fourier fit then swung far outside that range and gave an ISF rms of 75 against about 0.37. The kicks are now spaced by eight periods plus fractions of a period that follow the golden ratio, which stay spread when the tank is a little off 4.0 GHz, and the fit fails if the kicks of either kind leave a gap wider than a fifth of the cycle.
