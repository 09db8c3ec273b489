# Charge pump replica amplifier out of range at high vctrl

The first replica loop drove a sink 1 um long whose gate sat near 0.41 V. A DC sweep at typical showed the replica node falling short of vctrl by 54 mV at 0.8 V and by 138 mV at 0.9 V, because the NMOS pair of the amplifier cannot pull its output below about 0.41 V once its inputs are that high, and the mismatch reached 3.2% at 0.9 V. The sink and its replica were lengthened to 3 um, which lifts the gate to 0.47 to 0.63 V over the corners, and the same sweep then held the replica node within 20 mV of vctrl from 0.3 to 0.8 V at every corner.
