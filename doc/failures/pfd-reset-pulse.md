# Detector reset pulse longer than the dead zone needs

Both pump currents flow while the detector's up and down pulses overlap, so the pump's flicker enters the loop for the length of the reset pulse in every reference cycle. The reset path held an AND and three minimum inverters with 4 fF of trim on two of them, aimed at 150 ps of delay. The kit flip-flop's own clear already takes most of the pulse, so the pulse was 564 / 805 / 406 ps at typical, slow and fast (schematic detector, hand runs of the blocks bench's detector and pump deck). With the pump's PMOS units already lengthened, the normalised in-band floor was -213.9 / -212.4 / -215.3 dBc/Hz at typical, slow and fast (noise estimate, blocks bench, whole run of commit 994e174).

## Change

The reset delay is now one minimum inverter after the AND, and the two other inverters and their trim capacitors are gone. The inverter stays so that the clear is held for a gate delay after the first flip-flop falls, which lets the slower flip-flop finish clearing. A NAND alone would have saved only another 9 to 16 ps in the same hand runs.

Without the trim the pulse is 474 / 671 / 345 ps at typical, slow and fast in the same hand runs, about a sixth shorter. At fast the pump's switch gates still sit within 5% of the rail for about 280 ps of each pulse.

## Results

The blocks bench was run at fast (`build/signoff/reset_fast`), typical (`build/signoff/reset_typ`) and slow (`build/signoff/reset_slow`) with `signoff sim`, on the extracted core and the schematic detector, pump and filter. The dead-zone check has no reading from before the change, because it was added after the whole run of commit 994e174. Its gain ratio is the near gain of the worse side over the gain across ±20 ps, so 1 means no dead zone. Each cell gives the figure before and after the change.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Reset pulse, hand runs | 564 to 474 ps | 805 to 671 ps | 406 to 345 ps |
| Reset pulse, bench | 474 ps | 672 ps | 345 ps |
| Dead-zone gain ratio | 1.002 | 0.999 | 1.027 |
| Lock window | -668 to +651 ps | -977 to +963 ps | -493 to +487 ps |
| Static offset, total | -3.3 ps | -7.3 ps | -0.3 ps |
| Pump duty | 5.9% | 8.4% | 4.3% |
| Normalised in-band floor | -213.9 to -214.3 dBc/Hz | -212.4 to -212.7 dBc/Hz | -215.3 to -215.7 dBc/Hz |
| Reference spur | -73.2 to -74.7 dBc | -73.8 to -75.5 dBc | -75.8 to -77.4 dBc |
| Jitter | 0.82 to 0.80 ps | 0.76 to 0.72 ps | 0.88 to 0.87 ps |
| Cold start | 18.9 to 18.8 µs | 18.5 to 18.5 µs | 18.8 to 18.7 µs |
| Relock | 1.52 to 1.45 µs | 1.22 to 1.23 µs | 1.58 to 1.62 µs |

The before figures of the bench are from the whole run of commit 994e174, whose detector figures were not kept, so the rows above them give the new figure alone. Every row that was met there is still met at all three corners, and the phase noise row stays missed at -98.0 dBc/Hz at typical, as before.

The floor moved by only 0.3 to 0.4 dB at each corner. The noise estimate scales the whole pump's noise by the duty, so the pump's part falls by the ratio of the pulses, about 0.75 dB. The floor takes every source at 100 kHz, and the other sources do not move. The floor therefore stays 4.3 to 7.3 dB short of the aim of -220 dBc/Hz, and the pulse cannot close that gap, because the flip-flop's clear sets most of what is left of it.

The lock window widens as the pulse shortens, because the window is the sampling delay less the pulse. The earlier bench figures in "Detector lock window too narrow" were -538 to +561 ps at typical and -402 to +417 ps at fast.

The loop bench was not run with this change.

## Whole run

In the whole `.ci/run` of commit c9834e7, in which all four changes ran together, the blocks bench gave a pulse of 474 / 671 / 345 ps, a dead-zone gain ratio of 0.97 / 0.98 / 1.01 and a normalised floor of -215.1 / -212.1 / -217.5 dBc/Hz at typical, slow and fast. The loop bench gave a static phase error of 5.2 / 10.7 / 1.1 ps against 15 ps and a reference spur of -75.2 / -74.1 / -77.6 dBc (schematic detector, pump and filter, extracted core). The lock window is now -668 to +651 ps at typical and -977 to +963 ps at slow, wider than the plan's 0.5 ns, and no row holds it.
