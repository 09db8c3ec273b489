# Bank bias resistors load the tank

An off bit's plates are pulled to vdd through rppd resistors scaled as the inverse of the bit's weight, 42 kohm for the unit. Through the off bank each resistor sees nearly the whole tank swing, so at code 0 the twelve of them load the tank heavily. An AC deck of coil and core with the pair off, compared at the built tank's resonance with a copy whose bias resistors are 1 Gohm, gave a bias loss of 21.5% of the tank's own parallel conductance at code 0 (schematic, hand run at typical). At code 63 every plate sits near the switch's virtual ground and the loss is nil.

The loss and a bit's release time trade against each other, because the loss of a bit is about its capacitance over the plate's time constant. Hand runs of the same AC deck at typical with the resistors 4, 6, 8, 16 and 32 times longer gave 5.7, 3.9, 3.1, 2.1 and 2.3%. Beyond about 16 times the resistors' own capacitance keeps the loss from falling further. The resistors were made 8 times longer and folded, 340 kohm for bit 0, and bits 4 and 5 are driven by stronger inverters so that the inverter's own resistance stays small beside their resistors.

The long resistors of the small bits then added their own capacitance to the plates, which an off bit sees in series with its capacitor. The blocks bench at typical (schematic) measured band steps from 5 to 40 MHz against a mean of 14.2 MHz, and a fit of 1/f² at vmid over the 64 codes gave bit weights of 1, 3.3, 7.8, 16.4, 33.3 and 66.7 times bit 0. A step of 33 MHz lay next to the 4.0 GHz band, so the search could keep a band further above 4.0 GHz than the final count's 4.031 GHz. Bits 0 and 1 now have 85 kohm resistors, whose loss is small on such small capacitors, and the capacitors of bits 0 to 3 were resized to 27.6, 50, 96 and 182 fF to make up for each plate's parasitic capacitance. A short hand run at typical then measured 9.9 to 10.0 fF of differential capacitance a unit for every bit, and the blocks bench at typical measured steps of 9.6 to 20.5 MHz, 15 to 17 MHz near 4.0 GHz. The bench now runs the AC deck at every corner and printed tank_bias_loss_code0_pct of 2.93% at typical, 2.40% at slow and 3.49% at fast (schematic).

A released bit's plates now charge with a time constant near 10 ns. The blocks bench runs codes 31, 32 and 31 in one transient and times each change until the frequency stays within 1 MHz of its final value, and it printed code_settle_ns of 27 ns at typical, 30 ns at slow and 23 ns at fast (schematic), inside the band search's 64 ns wait.

The tuning sweep used to wait 5 ns after every code change. That was already short with the old resistors, because bit 5's plates charged through the minimum inverter as well as their resistor. A hand run at typical with the old core was still 7 MHz off 5 ns after the change from 32 to 31. The sweep now waits 5 ns plus 9 ns times the natural logarithm of the released weight, which leaves each point within a fraction of a MHz and adds about 0.3 us to the sweep.
