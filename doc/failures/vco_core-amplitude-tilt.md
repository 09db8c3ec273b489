# Tank amplitude tilts across the bank once the bias loss is gone

The code-weighted tail was sized while the bank's bias resistors still took about a fifth of the tank's conductance at code 0. That loss lowered the amplitude of the low codes and hid part of the tilt that the coil and the on switches give the high codes. With the longer bias resistors and the 80-finger varactor, the blocks bench at slow (schematic) measured the amplitude at vmid falling steadily from 0.83 V at code 0 to 0.66 V at code 63, an amplitude_spread_pct of 13.1% against the 15% limit. At typical it gave 4.7%.

Each tail step is now 7 fingers a code unit instead of 5, so the current rises by about 70% from code 0 to code 63 instead of 50%, with the fixed leg unchanged. A short hand run of codes 0, 21, 42 and 63 then gave 0.94 to 0.99 V at typical and 0.81 to 0.88 V at slow at vmid. With the bank's small bits resized as well, the blocks bench printed amplitude_spread_pct of 0.81% at typical, 7.37% at slow and 3.81% at fast (schematic). The mean amplitude rose to 0.93 V at typical and 0.82 V at slow, and the core's mean current to 5.2 and 5.4 mA. The fixed tank capacitor was cut from about 560 fF to about 490 fF in the same change, because the larger varactor had lowered the whole bank by about 150 MHz.
