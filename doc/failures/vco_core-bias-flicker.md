# Bias flicker sets the oscillator's phase noise

The noise estimate of the blocks bench at the typical corner gives -99.1 dBc/Hz at 1 MHz from the free-running oscillator, against the -110 dBc/Hz of the phase-noise stretch row and the -127 dBc/Hz that Leeson gives for the measured swing and a coil Q of 11 (estimate, schematic, run build/work/noise/typ). The tank's own devices, the coil and the two loads account for about -120 dBc/Hz. The rest is flicker noise of the bias generator (its PMOS mirror XM4 and XM3, its NMOS XM1 and XM2 and its resistor XRs) and of the core's mirror diode, which the tail mirror multiplies into the 5 mA tail. That low-frequency tail current reaches both tank nodes alike, and the kicks into both nodes measure a small mean phase step (-0.2 mrad for 20 fC on each node), so the noise is converted up to the carrier. The flicker that the mirror passes is not mended yet. A low-pass on the tail mirror's gate, an rppd from the diode and a cap_cmim to ground with a corner near 10 kHz, would remove most of it, and longer bias devices would lower what is left.
