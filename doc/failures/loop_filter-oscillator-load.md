# The oscillator's varactor feed loads the loop filter

The loop bench at typical after the oscillator repairs settled to +16.0 ps and took 13 cycles to halve the 100 ps step, against 4 to 5 cycles for the model fitted from the blocks. The proportional kick on vctrl after each detector pulse was 2.2 mV where 107.7 µA into the planned 1.6 pF ripple capacitor gives 6.7 mV. The cause of that part is the varactor feed. The local low-pass (195 Ω and 1.2 pF) and the 80-finger varactor pair's source and drain hang on vctrl, so at loop frequencies the filter's ripple capacitor is 4.4 pF, not 1.6 pF. The fit measured the filter alone and missed it.

The fit now measures the filter's admittance with the oscillator's vctrl input on the node, at the band's code with the tail off, and reads R, C1 and C2 at 20 kHz, 500 kHz and 10 MHz, below the feed's 300 MHz pole. At typical that gives 12.04 kΩ, 26.4 pF and 4.40 pF. A model run with the larger C2 moves the model's response but does not bring it to the transistor's (57.6% apart at worst, against 56.5% with 1.6 pF, both from the same typical loop run), so a second cause remains and the agreement row stays open.

In the whole run of the final tree the loop bench settled to +16.0, +24.7 and +5.7 ps at typical, slow and fast, and the model fitted with the loaded filter to -18.1, -6.0 and -26.7 ps, 57.6, 57.4 and 53.5% of the step apart at worst. Over the 40 cycles at typical, vctrl rises for about 60 ns and then falls to 3 mV below its level before the step while the phase error stays positive, which is what a type-II loop shows when the free-running frequency ramps. A slow drift of the oscillator after its start from the operating point, for example the bank's off plates settling through their long bias resistors, is a candidate that has not been checked.

## Filter sized for the loaded vctrl

With the feed on vctrl the ratio of C1 to C2 was about 6, which allows at most about 48° of margin at any pump current, and the fitted loop crossed at 2.10 / 2.41 / 1.98 MHz with 44 / 40 / 46° at typical, slow and fast (model fitted to the extracted core, `signoff sim` of the blocks bench at typical and hand runs of the fit at slow and fast). The filter now has no ripple capacitor of its own, so C2 is the feed and the pump's output, about 3.1 pF. C1 is 52.8 pF in eight plates, about 17 times C2, and the zero resistor is 9.4 kΩ, which with the unchanged 107 µA pump and the measured 440 MHz/V crosses near 2.0 MHz at typical. C2 is largest at vctrl 0.35 V, and the fitted model still gives 61° at typical there. The sizes came from the fitted model of the whole run of commit c512cac with the new R, C1 and C2 put in.

The larger C1 would have doubled the precharge time, because C1 charges through the zero resistor. The mid-rail divider's resistors are four times shorter (about 2.9 kΩ each, 0.2 mA more from the supply) and the precharge switch twice as wide. A hand run of the fit's filter deck gives 1.63 / 2.08 / 1.28 µs to 1% of vmid at typical, slow and fast, about what the old filter took, so the precharge still ends after the search's first count.

The table gives what moved, before the pump's PMOS units were lengthened. The figures before are from the whole run of commit c512cac, except the margin and crossover at slow, which come from a hand run of the fit with the loaded detector decks on the old filter. All are on the extracted core.

| Figure, run | Before | After |
|---|---|---|
| Lock error at fast, `signoff sim` of the loop bench with the old decks | 35.9 ps | 25.0 ps |
| Agreement at fast, same run | 8.6% | 5.8% |
| Static phase error at fast, same run | 7.7 ps | 9.7 ps |
| 8 GHz line on vctrl at fast, same run | 2.0 mV | 9.1 mV |
| Phase margin at slow, `signoff sim` of the blocks bench with the loaded decks | 40.1° | 58.5° |
| Crossover at slow, same run | 2.41 MHz | 2.44 MHz |
| Jitter at slow, same run | 0.91 ps | 0.83 ps |

The 8 GHz line on vctrl grew because nothing but the pump's output and the feed hold vctrl at that frequency now. The feed's first-order low-pass near 300 MHz passes about a 27th of it to the varactor, by estimate.

The whole run of commit 443c1f2, with the loaded decks and the lengthened pump units as well, gives these figures against the whole run of commit c512cac (extracted core, model fitted at each corner).

| Figure | Before, typical / slow / fast | After, typical / slow / fast |
|---|---|---|
| Phase margin of the fitted loop | not printed | 61.8 / 58.2 / 62.5° |
| Crossover | not printed | 2.02 / 2.47 / 1.80 MHz |
| Lock error, loop bench | 25.4 / 12.5 / 35.9 ps | 13.8 / 0.9 / 20.0 ps |
| Agreement, loop bench | 8.0 / 4.7 / 8.6% | 6.0 / 1.6 / 6.8% |
| Static phase error, loop bench | 0.04 / 5.3 / 7.7 ps | 0.23 / 7.2 / 5.2 ps |
| Relock, blocks bench | 1.27 / 1.18 / 1.32 µs | 1.54 / 1.29 / 1.58 µs |
| Jitter at slow, blocks bench | 0.91 ps | 0.76 ps |
| 8 GHz line on vctrl, loop bench | 1.7 / 1.2 / 2.0 mV | 7.5 / 6.0 / 8.2 mV |

Relock takes about a fifth longer, because the crossover at typical fell from 2.10 to 2.02 MHz and the zero moved from 0.50 to 0.32 MHz.
