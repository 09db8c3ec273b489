# Static offset of the detector and pump

The transistor loop settled with a mean phase error of -14.2 ps at typical and -39.8 ps at fast, still drifting at fast. The blocks bench now measures the net charge a cycle that the detector and pump deliver into the real filter at zero input skew and at the locked vctrl, and splits it into pump mismatch, input-path skew and the rest, which is charge injection.

The first split read the net charge from a current probe between the pump and the filter, and gave totals of 27.5, 54.1 and 15.2 ps at typical, slow and fast (schematic, hand runs at vctrl 0.6 V). Those totals were wrong. After each pulse vctrl relaxes through the filter's resistor, and the pump's own output capacitance, about 0.5 pF of follower and replica amplifier gates, gives back charge through the probe as it does. The deck now fits that capacitance from the quiet part of the window sweep and corrects each cycle's charge by it. The capacitance now comes from a deck of its own, as "Filter-resistor fault stops the pump's capacitance fit" describes. The same hand runs then gave 0.7, -0.8 and 3.2 ps, and the blocks bench at the locked vctrl gives 1.3, -0.5 and 3.5 ps at typical, slow and fast (schematic).

The input-path skew is the largest part at every corner. The UP switch closes 12 to 24 ps before the DN switch, mostly because the UP switch's gate is driven through a transmission gate where the DN switch's has an inverter, and at typical the gate passes the edge in 41 ps against the inverter's 65 ps. The release edges cancel nearly all of it, so the injection part is -9 to -25 ps. Two changes that moved only the closing edges were tried at typical. A DN first inverter with a 1.48 um NMOS gave -16.1 ps, and the same with a 1.5 um DN release device gave -11.2 ps (schematic, hand runs at vctrl 0.6 V). Each moved the total away from zero, so the circuit was kept as it was.

The detector and pump therefore account for only a few picoseconds of the loop's settled error at any corner, and the -39.8 ps at fast has another cause. Loading upb and dnb like up and dn, as the analog top now does, moved the total by under 1.5 ps at typical and fast, so the unequal loads of the first loop are not that cause either.
