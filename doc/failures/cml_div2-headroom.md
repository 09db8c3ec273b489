# CML divider fails at slow with a low clock bias

The first version biased the clock gates at 0.62 of vdd and used 378 ohm loads. At typical the tail node sat at 0.14 V and the output swing was 0.17 V. At slow with a 4.0 GHz, 0.8 V input it did not divide and passed the input through with 0.06 V of swing. The tail mirror was in triode and the loop gain of the hold pair was below one, so the clock bias was raised to 0.75 of vdd and the loads to about 590 ohm, after which the divider works at all three corners.
