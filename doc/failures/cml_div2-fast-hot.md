# CML divider stops dividing when fast and hot at low supply

At ff, bcs passives, 125 °C and 1.14 V, the post-divider change bench fails its function check, because c2 runs at 250 ps, the period of c4 (`signoff sim --corner fast --at temp=125 --at vdd=1.14`, schematic). A chain deck at the same crossing with a 4.0 GHz, 0.725 V tank (hand run, schematic) showed the cause. Both CML outputs sat between 0.867 and 0.906 V with less than 2 mV between them, so the latches neither tracked nor held, and the 2.0 GHz buffer amplified the clock's feed-through on their common mode instead. The tail node sat at 0.23 V and the clock pair's drains swung from 0.32 to 0.49 V, so the clock still steered the tail, but the outputs never parted. That points to the hold pairs' loop gain falling below one, as in the first design's failure at slow, and a run without noise then stays balanced.

The constant-gm bias gives 76.6 uA at this crossing against 50.2 uA at typical (hand-run bias deck, schematic), and the bcs loads are about 10% lower.

The same divider is starved of swing at slow and cold, where the bias gives 31.4 uA and the outputs swing 0.24 V peak differential. Raising the loads from about 590 ohm to about 1.1 kohm gives the hold pairs more gain and the outputs more swing at every corner without more current. In chain decks with the tank at 4.653 GHz, the top of the bank at slow and cold (hand runs, schematic), the divider then gave c2 a duty of 49.4% at slow, 49.4% at this crossing, 49.7% at typical and 49.7% at fast, and a first step to about 890 ohm had already restored division here with a 4.0 GHz tank.

The larger loads were not kept. They delay c2 by about 13 ps at typical, and the first latch of the 4.0 GHz enable, which takes 68 ps at typical, then only just settled before it closed, so the latches after it passed the edge on late. In the change bench at typical (`signoff sim`, schematic) the enable reached the output stage 53 to 67 ps into the low phase of c4_drive, and min_pulse_ratio fell to 0.1226. With the larger loads the change bench at slow and cold met the row, at 0.4674 with gate_setup_c4_ps 3.6 (`signoff sim --corner slow --at temp=-40`, schematic), so they mend both crossings as far as the divider goes. Widening the first two enable latches from 1.5 and 2 um to 3 um NMOS did not bring the enable back in time. The first latch still followed the bridge flip-flop's falling edge by 69 ps at typical, and at slow the turn-off reached the output stage 39 ps after the fall of c4_drive (hand-run turn-off decks, schematic). The enable path needs the bridge flip-flop's edges earlier, or one latch fewer, before the larger loads can go in. A bias that tracks the load resistors, so that the tail current times the load stays constant, is the other way. Neither is built, and this case stays listed.
