# Bias flicker sets the oscillator's phase noise

In the whole run of commit 994e174 the noise estimate of the blocks bench gave -98.0 dBc/Hz at 1 MHz at the typical corner, against the -110 dBc/Hz of the phase-noise stretch row (estimate on the extracted core). The tank's own devices gave -122.1 dBc/Hz and the bias path -98.0 dBc/Hz. The bias generator held 88.6% of the free-running noise at 1 MHz and the core's tail mirror 10.8%. The tail mirror copied its 0.5 µm diode's voltage straight onto about 80 times its width of tail fingers, so the flicker of the bias generator's mirrors and of the diode reached the 5 mA tail multiplied by that ratio. That low-frequency tail current reaches both tank nodes alike and is converted up to the carrier.

## Fix

The tail gates now take the diode's voltage through a low-pass, `xfilter`, and the diode is two 0.5 µm devices in series, so its gate area is 4.4 times what it was. The NMOS switch `xbypass` shorts the low-pass while its port `bypass` is high. The analog top drives that port from `precharge`, which the sequencer holds high in every state but ACQUIRE, SELECT, LOCKED, LATE and RELOCK. The tail therefore follows the bias through the bias wait and the whole band search, and the low-pass is in from the moment the loop closes.

A first low-pass of about 300 kΩ of rppd gave a pole of 60 to 70 kHz on the tail gates' 8 pF. The blocks bench at typical then gave -108.7 dBc/Hz, and a split of the tank's noise by device showed that 88% of it was the filter resistor's own thermal noise. Above the pole, the noise that a resistor leaves on a capacitor falls as 1/R, so the resistor is now rhigh of the same drawn shape, about 1.9 MΩ, with a pole near 10 kHz.

## Results

| Figure at typical | Whole run of 994e174 | rppd filter, run build/signoff/tail_typ | rhigh filter, run build/signoff/tail_typ_rhigh |
|---|---|---|---|
| Phase noise at 1 MHz | -98.0 dBc/Hz | -108.7 dBc/Hz | -115.1 dBc/Hz |
| Free-running noise from the tank's own devices | -122.1 dBc/Hz | -122.2 dBc/Hz | -122.1 dBc/Hz |
| Free-running noise from the bias path | -98.0 dBc/Hz | -109.0 dBc/Hz | -116.7 dBc/Hz |
| Free-running noise from the varactor feed | -125.1 dBc/Hz | -125.1 dBc/Hz | -125.1 dBc/Hz |
| Jitter, 10 kHz to 62.5 MHz | 0.82 ps | 0.57 ps | 0.54 ps |
| Lowest and highest frequency | 3.469 and 4.524 GHz | 3.469 and 4.523 GHz | 3.469 and 4.523 GHz |
| Amplitude spread | 1.53% | 1.55% | 1.55% |
| Drift reach | 25.1 MHz | 28.0 MHz | 28.0 MHz |
| Reference spur | -73.2 dBc | -73.3 dBc | -73.2 dBc |
| Cold start on the fitted model | 18.9 µs | 18.8 µs | 18.9 µs |
| Relock on the fitted model | 1.52 µs | 1.52 µs | 1.50 µs |

All figures are from `signoff sim` of the blocks bench at typical on the extracted core, and the noise figures are estimates. Every row of the blocks bench is met in both runs but phase noise in the first, and the phase-noise row is now met at typical with 5.1 dB to spare. The filter resistor's own thermal noise is still the largest part, -117.5 dBc/Hz of the free-running noise at 1 MHz, ahead of the pair, the tail's fixed leg and the coil at -124.7 to -126.3 dBc/Hz. The drawn core with the rhigh filter ends SIGNOFF PASS in `signoff run signoff/vco_core.toml` (run build/signoff/core_run), with DRC clean, LVS matched and its three rows met. Its core bench gives 3.469 / 3.369 / 3.554 GHz lowest, 4.523 / 4.461 / 4.553 GHz highest and a band overlap of 9.68 / 9.19 / 10.29 mean steps at typical, slow and fast. The blocks bench at slow and fast and the loop bench have not been run with the low-pass.

## Checks of the switch and the filter

These figures come from small transistor decks of the extracted core with the schematic bias generator at band code 32, made alongside the bench and not part of it. The pole, the resistances and the currents are from the operating point and an AC sweep with the coil on the tank. The step is from a transient in which 200 Ω loads take the coil's place, so that the tank does not oscillate.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Filter pole, bypass open | 10.3 kHz | 10.7 kHz | 11.0 kHz |
| Bypass switch resistance | 390 Ω | 610 Ω | 260 Ω |
| Diode's small-signal resistance | 1.13 kΩ | 1.34 kΩ | 0.99 kΩ |
| Tail current against the single 10-finger diode, bypass closed | -0.2% | -2.0% | +0.7% |
| Drop across the filter from the gates' leakage, bypass open | 1.0 mV | 0.5 mV | 1.6 mV |
| Tail current with the bypass open against closed | -1.5% | -0.5% | -2.8% |
| Step on the tail gates as the bypass opens | -0.22 mV | -0.20 mV | -0.22 mV |

With the bypass closed, the tail gates settle with the bias generator, within 0.5 µs of bias_en, well inside the 128-cycle bias wait. The loop bench holds precharge low from the start, so it runs the lock with the low-pass in, and the fitted model's cold start does not simulate the bypass.

## Whole run

In the whole `.ci/run` of commit c9834e7, in which all four changes ran together, the blocks bench gave -115.1 / -116.7 / -113.1 dBc/Hz at 1 MHz at typical, slow and fast, with the bias path at -116.7 / -123.2 / -113.7 dBc/Hz and the tank's own devices at -122.1 / -119.6 / -123.9 dBc/Hz (estimates on the extracted core). Drift reach was 28.1 / 33.9 / 23.6 MHz. The loop bench locked to 8.6 / 4.1 / 14.0 ps at all three corners with the low-pass in. No transistor run opens the bypass, so the step on the tail as the precharge releases comes from the small deck above alone.
