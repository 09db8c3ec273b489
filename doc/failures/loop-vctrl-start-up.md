# The loop bench's vctrl moved at start-up

The loop bench's transistor step answered about half as fast as the fitted model and settled at +16 ps at typical, where the model undershot to -18 ps. The model and the transistors were not running the same experiment.

## Cause

The loop deck starts from an operating point in which the tank does not oscillate, with vctrl set by `.ic` to the preset. Once the tank swings, the varactor pair holds a different average charge, and that charge leaves the varactor through its feed onto vctrl. At typical it lifted vctrl by about 16 mV within the first 2 ns, on C2 alone, and the step then bled into C1 through R with a time constant near 45 ns. The open-loop run measured the tank while vctrl was still falling, at 574 to 576 mV for a preset of 562.6 mV. In the closed run the fall went on for the whole 40 cycles, so the loop tracked a frequency that fell by several MHz while it answered the step. The transistor trace then looked slow and settled high.

The oscillator itself draws no such current once it runs. Averaged over whole tank periods with vctrl on a source, its draw is below 0.01 µA from 0.54 to 0.85 V and 0.11 µA at 0.35 V at typical, and its frequency settles from -5.74 to -5.14 MHz in the first 50 ns as its amplitude settles.

## Fix

The bench now holds vctrl at the preset through a 10 Ω conductance while the tank starts, as the precharge switch holds it during calibration. The hold stays on through the whole open-loop run, and in the closed run it is ramped off over 0.5 ns, 0.5 ns before the pump is enabled. The open-loop run is 30 ns long, its frequency window is 20 to 30 ns, and the step is anchored to the first divider edge after 21 ns, so the loop closes on a tank that has had about 20 ns to settle. With the hold, the open-loop frequency at the tuning estimate's vctrl was 3.99947 GHz at typical, against 4.0053 GHz without it.

## Result

In a loop bench run at typical alone on the schematic after the fix, the transistor and model traces lay 8.1% of the step apart at worst, against 57.6% before. The transistors settled to -18.0 ps over the last 8 cycles and the model to -18.1 ps, both the loop's own undershoot as it recovers through the zero, and the static phase error came to 1.4 ps. The lock error rose from 16.6 to 24.4 ps, because the drift had hidden part of that undershoot.
