# CML divider stops dividing when fast and hot at low supply

At ff, bcs passives, 125 °C and 1.14 V, the post-divider change bench fails its function check, because c2 runs at 250 ps, the period of c4 (`signoff sim --corner fast --at temp=125 --at vdd=1.14`, schematic). A chain deck at the same crossing with a 4.0 GHz, 0.725 V tank (hand run, schematic) showed the cause. Both CML outputs sat between 0.867 and 0.906 V with less than 2 mV between them, so the latches neither tracked nor held, and the 2.0 GHz buffer amplified the clock's feed-through on their common mode instead. The tail node sat at 0.23 V and the clock pair's drains swung from 0.32 to 0.49 V, so the clock still steered the tail, but the outputs never parted. That points to the hold pairs' loop gain falling below one, as in the first design's failure at slow, and a run without noise then stays balanced.

The constant-gm bias gives 76.6 uA at this crossing against 50.2 uA at typical (hand-run bias deck, schematic), and the bcs loads are about 10% lower.

The same divider is starved of swing at slow and cold, where the bias gives 31.4 uA and the outputs swing 0.24 V peak differential. Raising the loads from about 590 ohm to about 1.1 kohm gives the hold pairs more gain and the outputs more swing at every corner without more current. In chain decks with the tank at 4.653 GHz, the top of the bank at slow and cold (hand runs, schematic), the divider then gave c2 a duty of 49.4% at slow, 49.4% at this crossing, 49.7% at typical and 49.7% at fast, and a first step to about 890 ohm had already restored division here with a 4.0 GHz tank.

The larger loads delay c2 by about 13 ps at typical, and the post-divider's 4.0 GHz enable timing then failed there, with min_pulse_ratio 0.1226 (`signoff sim`, schematic). The note on the post-divider's retiming phase describes that failure and its repair.

## Attempts

Each attempt below was judged in a hand-run chain deck (schematic) with a 4.0 GHz tank, at the crossing named.

| Attempt | Crossing | c2 | CML output, single-ended | Result |
|---|---|---|---|---|
| Loads of about 590 ohm, as before | fast and hot, 0.725 V tank | 250 ps period, 31 wrong periods | 0.867 to 0.906 V, balanced | Fails |
| Loads of about 590 ohm, as before | slow and cold, 0.861 V tank | 23.2% duty | 0.865 to 1.142 V | Fails in cml2cmos |
| 1.1 kohm loads, latch pairs halved to 8 um, tails cut to three quarters | fast and hot, 0.724 V tank | 430 ps period, 12 wrong periods | 0.64 to 0.98 V | Fails, the divider runs free near 2.3 GHz |
| Same | slow and cold, 0.860 V tank | 44.8% duty | 0.76 to 1.12 V | Divides |
| 1.1 kohm loads, devices and tails as before | fast and hot, 0.722 V tank | 499.8 ps period, 49.5% duty | 0.40 to 0.98 V | Divides, kept |
| Same | slow and cold, 0.863 V tank | 46.5% duty | 0.66 to 1.11 V | Divides, kept |

With the larger loads the hold pairs regenerate at fast and hot in both attempts. With the smaller latch pairs and tails, the clock no longer pulled the latches onto half its frequency and the divider ran at its own rate, so that attempt was not kept. With the loads doubled and the devices and currents kept, the outputs part fully at that crossing and each swing about 0.45 V at slow and cold against 0.28 V before.

## Fix

The four loads are rppd of 1 by 4 um, about 1.1 kohm, in place of 1 by 2 um. The tail mirrors, the clock pair and its coupling are unchanged, so the divider draws the same current from the bias generator and loads the tank as before. In the same chain decks c2 rises 77.9 ps after a fall of c4 at typical, against 65.3 ps with the old loads. The post-divider's enable path was rebuilt to take that later phase. The change bench then met its row at typical, slow and fast and at this crossing, with 0.4591 here (`signoff sim --corner fast --at temp=125 --at vdd=1.14`, schematic). At slow and cold the divider divides, but the 4.0 GHz enable timing still misses the row, as the note on the post-divider's retiming phase describes.
