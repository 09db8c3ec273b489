# CML divider stops dividing when fast and hot at low supply

At ff, bcs passives, 125 °C and 1.14 V, the post-divider change bench failed its function check, because c2 ran at 250 ps, the period of c4 (`signoff sim --corner fast --at temp=125 --at vdd=1.14`, schematic). A chain deck at the same crossing with a 4.0 GHz, 0.725 V tank (hand run, schematic) shows the cause. Both CML outputs sit between 0.867 and 0.906 V with less than 2 mV between them, so the latches neither track nor hold, and the 2.0 GHz buffer amplifies the clock's feed-through on their common mode instead. The tail node sits at 0.23 V and the clock pair's drains swing from 0.32 to 0.49 V, so the clock still steers the tail, but the outputs never part. That points to the hold pairs' loop gain falling below one, as in the first design's failure at slow, and a run without noise then stays balanced.

The constant-gm bias gives 76.6 uA at this crossing against 50.2 uA at typical (hand-run bias deck, schematic), and the bcs loads are about 10% lower. Which of the two tips the hold pairs is not yet known.

The same divider is starved of swing at slow and cold, where the bias gives 31.4 uA and the outputs swing 0.24 V peak differential. A bias that tracks the load resistors, so that the tail current times the load stays constant, is the change to try first, since it would also hold the swing at slow and cold. It is not built, and this case stays listed.
