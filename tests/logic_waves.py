"""Logic waveforms for the post-divider tests"""

import numpy as np

# Linear edge of every sampled transition
EDGE = 10e-12


def logic_wave(time, edges, supply, initial=0):
    """Sample a logic signal between 0 and supply with linear edges of 10 ps."""
    points_t = [time[0]]
    points_v = [initial * supply]
    level = initial
    for at, value in sorted(edges):
        if value == level:
            continue
        points_t += [at - EDGE / 2, at + EDGE / 2]
        points_v += [level * supply, value * supply]
        level = value
    points_t.append(time[-1])
    points_v.append(level * supply)
    return np.interp(time, points_t, points_v)
