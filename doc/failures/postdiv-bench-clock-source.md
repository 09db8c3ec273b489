# Post-divider bench clock source skewed the duty cycle

With each bench clock buffered by one sg13g2_buf_4, the 4.0 GHz clock at the block input had a high phase of 112 ps at typical and 86 ps at slow, so the row would have failed on the bench source alone. The cell's small first stage drives its large second stage, and the rise and fall delays no longer cancel at the slow corner. Two equal sg13g2_inv_8 cells in series keep the high phase between 122 and 128 ps at all three corners with the block's input load, and the bench now uses them for every clock.

The bench no longer uses pulse sources. They put c2 65 ps after c4 and c1 65 ps after c2, with 20 ps edges, while the real chain puts c2 69 to 98 ps after a fall of c4 and c1 190 to 280 ps after c2, as the note on the 4.0 GHz retiming describes. The bench now drives the real coil with a 4.0 GHz current and feeds the tank to cml2cmos for c4, and to cml_div2, cml2cmos and the four tspc_div2 stages for c2 and c1, with bias_gen biasing the divider. The drive current gives 0.80 V peak differential at typical, 0.73 V at slow, where the coil's Q is lower, and 0.86 V at slow and cold (hand-run chain decks, schematic).
