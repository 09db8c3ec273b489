# Post-divider bench clock source skewed the duty cycle

With each bench clock buffered by one sg13g2_buf_4, the 4.0 GHz clock at the block input had a high phase of 112 ps at typical and 86 ps at slow, so the row would have failed on the bench source alone. The cell's small first stage drives its large second stage, and the rise and fall delays no longer cancel at the slow corner. Two equal sg13g2_inv_8 cells in series keep the high phase between 122 and 128 ps at all three corners with the block's input load, and the bench now uses them for every clock.
