# Pump currents measured in one transient

The first measurement deck stepped vctrl through 13 values in one transient, with 30 ns of up alone and 30 ns of down alone at each. At typical it reported a mismatch of up to 9%, where a DC sweep of the same netlist gave 0.1%. With a single state the dummy follower could not carry a whole pump current, so the dummy node sagged by 80 to 100 mV, and the kick reached the replica loop, which rang with a 40 ns period. The follower's tails were raised from 50 to 250 uA, the Miller capacitor from 1 to 2 pF with a 2.6 kohm series resistor, and the capacitor on the sink gate was removed, which brought the transient figure to 0.25% at typical. A 50 mV step of vctrl still moved the net current by 40 uA for 100 to 150 ns at slow, so the currents are now taken from a DC sweep in the same run, and only the detector pulse is a transient.
