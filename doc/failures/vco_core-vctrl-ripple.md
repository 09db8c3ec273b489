# Tank ripple on vctrl

The lock transient of the whole loop at typical shows vctrl moving by 37 mV peak to peak within every reference cycle. A spectrum of its last 19 ns from the loop bench's run has an 18 mV line at 8.0 GHz and nothing above 0.02 mV at 4.0 or 12.0 GHz. The varactor's source and drain sit on vctrl, so the tank's common mode at twice the oscillator frequency couples straight into the filter's 1.6 pF. The loop still locks at every corner and the lock plot shows vctrl averaged over 1 ns. The fix is a local low-pass between the filter and the varactor inside the oscillator core, which is not built yet, so this stays listed.
