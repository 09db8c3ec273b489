# Tank ripple on vctrl

The lock transient of the whole loop at typical shows vctrl moving by 37 mV peak to peak within every reference cycle. A spectrum of its last 19 ns from the loop bench's run has an 18 mV line at 8.0 GHz and nothing above 0.02 mV at 4.0 or 12.0 GHz. The varactor's source and drain sat on vctrl, so the tank's common mode at twice the oscillator frequency coupled straight into the filter's 1.6 pF.

The varactor is now fed through a low-pass inside the core, a 195 ohm rppd from vctrl to the varactor's source and drain with a 1.2 pF cap_cmim to vss there. The varactor itself adds about 1.5 pF to that node, which the resistor was sized for. An AC run of coil and core (hand run, schematic) put the pole at 303 MHz at typical, 269 MHz at slow and 337 MHz at fast.

A hand-run deck of the oscillator at its 4.0 GHz band, with vctrl driven by the loop filter held at vmid through its precharge switch, measured the line at twice the tank frequency with `shalor.oscillator.line_amplitude` over 25 to 40 ns at typical (schematic). It gave 22.7 mV with the previous core and 2.4 mV with the low-pass. The loop bench does not print this figure yet.

The pole slows every vctrl step of the tuning sweep, which now waits 3.5 ns after each step instead of 0.8 ns.
