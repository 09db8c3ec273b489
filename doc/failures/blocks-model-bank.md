# The model's bank came from a sweep in another bench

The fitted model searches over all 64 codes at start-up, so it needs every code's frequency at vctrl 0.6 V. The blocks bench took them from the 64-code sweep, which it ran beside its fit. The locked limits now name the four tuning rows as figures of a bench `tuning`, which runs that sweep apart from the fitted model's bench, and no bench may read another bench's results (design review, finding 56). The blocks bench therefore had no whole sweep left to give its model.

## Fix

The model now keeps the bank that the band choice gives at the same corner in the same bench. The band choice measures every eighth code, the last code and the codes between the two that bracket 4.0 GHz at vmid, 16 codes at typical, and fills in the rest in 1/f², as the loop bench's model already did. The band choice itself is unchanged, since the blocks bench chose its band this way already.

## What moved

At typical the band choice's bank lies 0.2 to 2.8 MHz below the sweep at the codes it measures, which it runs at vmid alone and in other transients, and up to 8.1 MHz below it at the codes it fills in, most at codes 7 and 31, beside the bank's coarse steps. The mean step is 12.9 MHz. That moves the model's start-up search and its acquisition on the chosen band, and so the cold start. `signoff sim signoff/shalor.toml blocks --corner typ` on the extracted core, with the bank as the only input of the model that changed, against the whole run of commit 556ddcb:

| Figure at typical | Whole run of 556ddcb | With the band choice's bank |
|---|---|---|
| Cold start (lock_time_us) | 18.6 µs | 18.5 µs |
| Relock (relock_time_us) | 1.50 µs | 1.50 µs |

Every other figure that the README gives at typical for the blocks bench is the same to the printed digit: jitter 0.49 ps, reference spur -75.8 dBc, phase noise at 1 MHz -115.7 dBc/Hz, phase margin 60.2°, crossover 1.96 MHz, peaking 1.18 dB, reset pulse 474 ps and the in-band floor -216.9 dBc/Hz. The slow and fast corners have not been run with this change. Both rows keep their margins, 25 and 5 µs.
