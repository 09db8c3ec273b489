# The oscillator's varactor feed loads the loop filter

The loop bench at typical after the oscillator repairs settled to +16.0 ps and took 13 cycles to halve the 100 ps step, against 4 to 5 cycles for the model fitted from the blocks. The proportional kick on vctrl after each detector pulse was 2.2 mV where 107.7 µA into the planned 1.6 pF ripple capacitor gives 6.7 mV. The cause of that part is the varactor feed. The local low-pass (195 Ω and 1.2 pF) and the 80-finger varactor pair's source and drain hang on vctrl, so at loop frequencies the filter's ripple capacitor is 4.4 pF, not 1.6 pF. The fit measured the filter alone and missed it.

The fit now measures the filter's admittance with the oscillator's vctrl input on the node, at the band's code with the tail off, and reads R, C1 and C2 at 20 kHz, 500 kHz and 10 MHz, below the feed's 300 MHz pole. At typical that gives 12.04 kΩ, 26.4 pF and 4.40 pF. A model run with the larger C2 moves the model's response but does not bring it to the transistor's (57.6% apart at worst, against 56.5% with 1.6 pF, both from the same typical loop run), so a second cause remains and the agreement row stays open.

The design itself still needs the filter and pump resized for the new load and the varactor's higher gain (487 MHz/V at the locked code at typical, against 314 in the plan). Neither is done yet.

In the whole run of the final tree the loop bench settled to +16.0, +24.7 and +5.7 ps at typical, slow and fast, and the model fitted with the loaded filter to -18.1, -6.0 and -26.7 ps, 57.6, 57.4 and 53.5% of the step apart at worst. Over the 40 cycles at typical, vctrl rises for about 60 ns and then falls to 3 mV below its level before the step while the phase error stays positive, which is what a type-II loop shows when the free-running frequency ramps. A slow drift of the oscillator after its start from the operating point, for example the bank's off plates settling through their long bias resistors, is a candidate that has not been checked.
