# Filter-resistor fault stops the pump's capacitance fit

The circuit fault that must move a model row is a slip in the loop filter, with the zero resistor drawn 107 µm long instead of 10.7 µm. The fit reads R as 124.3 kΩ at slow against 13.5 kΩ, and the loop then passes much more pump and detector noise to the output.

## What stopped

The first blocks bench at slow with this slip stopped in the detector's fine window sweep with "the pump's side of the probe fits -389 fF, outside 0 to 5000 fF". The detector took the pump's own output capacitance from the quiet spans of the window sweep, where vctrl relaxes through the filter's resistor. Behind a resistor ten times larger vctrl relaxes ten times slower, and the probe current in those spans follows the pump's own settling after each pulse more than vctrl's slope. The coarse sweep of the same run fitted 12 fF, and the fine sweep a negative value. The measurement read the pump through the filter, so a legitimately different filter broke it. The three-plate slip described in "Model fault stops the detector's fit instead of failing a row" stopped in the same fit, where vctrl hardly moved between pulses. That slip was not run again with the change below.

## What was changed

The detector now measures the pump's capacitance on a deck of its own. The pump runs with its bias and enable, its switch gates driven by the detector at rest, and a current probe into a vctrl driven in ramps of 1, 2 and 3 V/µs either way about the locked vctrl. The same straight-line fit of probe current against slope runs over each ramp less 1 ns at either end. No filter is in the deck, so the figure no longer depends on it. One edge on each detector input clears the detector's flip-flops before the ramps, and the run fails if a switch gate leaves its resting level after that. A first form of the deck held the switch gates from ideal sources. With the detector's own drivers a hand run at typical and vctrl 0.6 V gives 250.3 fF, against 250 fF from the ideal sources.

The table compares the two measurements on the design at typical with the same header, cells and inputs (hand runs of the detector decks at vctrl 0.6 V, schematic).

| Figure | Window sweep fit | Ramp deck |
|---|---|---|
| Pump capacitance | 453 fF | 250 fF |
| Static offset, total | 0.78 ps | 0.99 ps |
| Static offset, injection part | -18.10 ps | -17.90 ps |
| Leakage between pulses | 1.06 ps | 1.21 ps |
| Reference spur | -69.03 dBc | -68.94 dBc |
| Window | -568 to 572 ps | -568 to 572 ps |

The capacitance differs by almost a factor of two, because the window sweep's fit also took up part of the pump's settling after each pulse. Every figure that uses the capacitance moves by 0.2 ps or 0.1 dB at most, which is inside the 2 ps to which the spur deck nulls the net charge. At slow the ramp deck gives 286 fF both with and without the fault, against 319 fF from the window sweep of the design.

## Result

With the ramp deck the blocks bench runs through at every corner with the fault, and the jitter row at slow fails.

The table gives the blocks bench with the fault and the ramp deck (`signoff sim` of the blocks bench at each corner, model fitted to schematic decks, jitter an estimate). The jitter row is judged at slow alone, where the design gives 0.94 ps in its whole run.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Filter resistor in the fit | 110.7 kΩ | 124.3 kΩ | 98.6 kΩ |
| Jitter | 1.90 ps | 2.29 ps | 1.71 ps |
| Pump share of the jitter | 53% | 65% | 40% |
| Cold start | 19.6 µs | 19.6 µs | 19.1 µs |
| Relock | 2.34 µs | 2.27 µs | 2.30 µs |
| Reference spur | -67.9 dBc | -69.0 dBc | -70.2 dBc |
| Pump capacitance | 241 fF | 287 fF | 201 fF |

The fault is listed in the sign-off configuration against the jitter row, which it misses at slow by 0.79 ps. Cold start and relock stay inside their limits, so the slip does not reach them.

## With the resized filter

The filter's zero resistor is now 8.1 µm long for 9.4 kΩ, so the slip is 81 µm. `signoff sim` of the blocks bench at slow with the slip, before the pump's PMOS units were lengthened, gives a jitter of 1.83 ps against the 1.5 ps limit, a phase margin of 8.5° and a crossover of 3.59 MHz, while cold start and relock stay at 18.4 and 1.24 µs. The fault check of the whole run of commit 443c1f2 caught the slip.
