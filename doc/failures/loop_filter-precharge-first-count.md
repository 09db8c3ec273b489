# The precharge ended after the search's first count

In the whole run of commit 994e174 the fit's filter deck gave a precharge of 1.63 / 2.08 / 1.28 µs to 1% of vmid at typical, slow and fast. The band search's first count starts 1.12 µs after enable, so the cold-start run on the fitted model found vctrl 14.3 / 20.8 / 8.8 mV below vmid at that count (blocks bench). The first count then measured a band up to about 10 MHz away from where it sits at vmid.

## Cause

C1 charged through the 9.4 kΩ zero resistor. The switch and the mid-rail divider give about 1.8 kΩ, so the zero resistor set most of the time constant of the 52.8 pF that C1 holds, and the precharge took about 2 µs at slow.

## Fix

A transmission gate across the zero resistor closes with the precharge, so C1 charges beside C2 from the mid-rail divider. The fit reads the gate's resistance from C1's charging current in the filter deck, and the model puts it in parallel with the zero resistor while the precharge is on. The switch and the divider are unchanged.

## Result

The table compares the blocks bench at slow alone on the extracted core (`build/signoff/precharge_slow`) with the whole run of commit 994e174 at slow.

| Figure | Before | After |
|---|---|---|
| Precharge to 1% of vmid, fit's filter deck | 2.08 µs | 0.75 µs |
| Bypass resistance, fit | none | 466 Ω |
| First count after enable, cold-start run on the fitted model | 1.12 µs | 1.12 µs |
| vctrl at the first count, from vmid | -20.8 mV | -0.63 mV |
| Cold start to lock flag | 18.5 µs | 18.5 µs |
| Relock | 1.22 µs | 1.22 µs |
| Crossover | 2.47 MHz | 2.47 MHz |
| Phase margin | 58.2° | 58.2° |
| Closed-loop peaking | 0.88 dB | 0.89 dB |
| Jitter | 0.76 ps | 0.76 ps |

The loop bench at slow alone (`build/signoff/precharge_loop_slow`) runs the transistor loop with the gate open, since it holds the precharge low and vctrl at its preset through a bench conductance. It has no cold start or relock of its own. Its figures moved by no more than their rounding against the whole run of commit 994e174 at slow.

| Figure | Before | After |
|---|---|---|
| Lock error | 0.9 ps | 0.87 ps |
| Agreement with the model | 3.5% | 3.54% |
| Static phase error | 7.6 ps | 7.54 ps |

Hand runs of the fit's filter deck at typical and fast give 0.54 and 0.40 µs, a bypass of 297 and 208 Ω, and a switch and divider of 1.91 and 1.58 kΩ. The typical figures are the model's design values. Typical and fast were not run on the blocks bench.

A hand run of a release deck, built from the fit's filter deck with the oscillator's vctrl input on vctrl at band 23, released the precharge at 4 µs. Once the charge had shared into C1, vctrl sat 0.04 mV above its held level at typical and 0.05 mV at slow with the gate, and 0.50 and 1.96 mV below it without the gate. A PMOS of twice the width gave 0.11 mV at slow. Over the following 3 µs at slow and 125 °C the open gate added less than 0.5 pA of drift current on vctrl. That deck is not kept in the tree.

These runs were made without a bypass of the oscillator's tail filter, so they say nothing about the tail's settling before the first count.

## Whole run

In the whole `.ci/run` of commit c9834e7, in which all four changes ran together, the blocks bench's fit gave a precharge of 0.54 / 0.75 / 0.40 µs to 1% of vmid, and the cold start on the fitted model put vctrl at the first count -0.05 / -0.63 / -0.00 mV from vmid at typical, slow and fast.
