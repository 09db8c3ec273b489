# Noise estimate: the divider decks left out the post-divider

## Failure

The noise estimate times the divider's and the detector's edges in its divider deck, and takes the noise current into each edge node in its edge deck. Both decks loaded c4, c2 and c1 with their estimated wires alone, 20, 15 and 15 fF. In the loop the post-divider hangs on all three. c2 and c1 drive its retiming flops, clock latches and output gates, c1 also drives the clock buffer of its sequencer, and c4 drives the 4.0 GHz path into the converter's pin. The divider's share of the jitter came from edges lighter than the ones built.

## Change

Both decks now take the post-divider from the analog top, as the loop deck does. Its controls are held at their levels in lock through kit buffers, with out_en and rst_n high, the select on 4.0 GHz and sel_req steady, and its output drives the converter's 100 fF pin. Its sequencer is held with the 4.0 GHz path on and the two slower paths off, as it stands in lock. This is the loop deck's way of holding it off while the loop settles, with on4 high instead of low. The edge deck holds c4 and every post-divider node that drives a gate at its value in the divider run, as it holds the divider's own nodes. `tests/test_noise.py` checks that both decks carry it.

The oscillator's kicked and tank decks still load c4 with its wire alone. There c4 sits behind the 4.0 GHz buffer, which keeps its load off the tank.

## What moved

The table compares the blocks bench at typical on this change (`signoff sim signoff/shalor.toml blocks --corner typ`, commit 71dd301, extracted core, noise figures estimates) with the same bench on the tree before it. Only the noise figures and the model's lock times moved. Every oscillator, pump, fit and spur figure stayed the same to the last printed digit, apart from the CPU times of their decks. The lock times moved by one reference cycle, from the registered loop controls (`doc/failures/logic-decoded-outputs.md`).

| Figure | Before | With the post-divider |
|---|---|---|
| Jitter, 10 kHz to 62.5 MHz | 0.5022 ps | 0.5028 ps |
| Divider's share of the jitter | 10.01% | 10.25% |
| Detector's share of the jitter | 14.54% | 14.47% |
| Pump's share of the jitter | 58.32% | 58.19% |
| Filter resistor's share of the jitter | 13.04% | 13.01% |
| Bias path's share of the jitter | 2.80% | 2.79% |
| Oscillator's share of the jitter | 0.880% | 0.878% |
| Varactor feed's share of the jitter | 0.408% | 0.407% |
| Edge jitter of the divider | 464.0 fs | 469.1 fs |
| Edge jitter of the detector | 539.7 fs | 538.9 fs |
| In-band phase noise at 100 kHz | -104.06 dBc/Hz | -104.05 dBc/Hz |
| Normalised in-band floor at 100 kHz | -215.14 dBc/Hz | -215.12 dBc/Hz |
| Normalised in-band floor where the pump's noise is flat | not printed | -216.77 dBc/Hz at 426 kHz |
| CPU of the noise decks | 267 s | 321 s |
| Cold start (model around the logic) | 18.552 µs | 18.560 µs |
| Relock (model around the logic) | 1.440 µs | 1.448 µs |

The phase noise at 1 MHz stayed at -115.62 dBc/Hz. The oscillator's free-running parts and shares, the varactor feed's resistance, pole and gain, the ISF and tank amplitude, every pump device's share, the pump's duty and the filter resistor did not move either.

The post-divider doubles the capacitance of c2 and c1, from 44 to 89 fF and from 37 to 83 fF by the edge deck's admittance, and slows their edges from 45.9 to 29.7 V/ns and from 29.1 to 18.9 V/ns in the divider deck. Their own edges then jitter a little less (c1 from 25.0 to 21.8 fs), but the TSPC stages that they clock and the first stage of the 2.0 GHz buffer jitter more (the second stage's two switching nodes from 80 and 54 fs to 91 and 64 fs), so the divider's edge jitter rose by about 1% in all. The divider deck took 112 s of CPU against 88 s, and the edge deck 63 s against 26 s, with 87 held nodes against 64. Slow and fast were not rerun.
