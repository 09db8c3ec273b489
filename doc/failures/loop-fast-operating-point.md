# The loop bench lost its operating point at fast

Once vctrl was held at its preset, the closed run's operating point failed at fast with "Timestep too small" at the first time point. The open-loop runs of the same deck converged, and so did the closed runs at typical and slow. The same deck without the hold failed as well, so the hold was not the cause. The deck converged with the default sparse solver in place of KLU, and with KLU once every node was tied to ground through 1 TΩ (`rshunt=1e12`). The loop deck now keeps KLU and the 1 TΩ shunts, which draw 0.6 pA at vctrl against the pump's measured leakage of about 0.1 nA, and the operating points at typical and slow still converge with them.
