# drift_reach judged a band that the search would not choose

The drift runs chose the band at each end of the temperature range as the highest code at or above 4.0 GHz at vctrl 0.6 V, and measured its reach at the other end with the tail filter's bypass closed. The search does not count at 0.6 V. It counts with vctrl precharged to the bias generator's vmid, 0.564 V at 1.14 V and 0.628 V at 1.26 V, and it keeps a bit when the window's count reaches 256. A band up to one count, 15.6 MHz, below 4.0 GHz can still reach that count, so the search may keep the next code down too. In lock the bypass is open and the tail gates sit behind their low-pass. The row therefore judged a band that the search might not keep, under a bias that lock does not have.

## Fix

You now find `shalor/drift.py` measuring vmid at each end with a small operating-point deck of the bias generator, sweeping the codes at vctrl 0.35 V, vmid and 0.85 V, and choosing by the search's rule at that vmid. It keeps the next code down as well when it lies within one count of 4.0 GHz. Each code that the search may keep is then measured at the other end in a deck of that code alone, where the bypass stays open as in lock, and the figure is the least margin of them all. The sweeps that choose the code keep the bypass closed, as the search does. `tests/test_drift.py` covers a table where vmid moves the choice by one code, at 0.564 and 0.628 V and with the two ends swapped, the next code kept or left by one count, the least of two kept codes in both orders, and a missing or garbled vmid line, which must fail.

## What moved

`signoff sim signoff/shalor.toml bank` at each corner, extracted core, by hand on this tree:

| Corner | vmid cold / hot (V) | Codes kept cold | Codes kept hot | drift_reach_mhz before | drift_reach_mhz now |
|---|---|---|---|---|---|
| typ | 0.5955 / 0.5960 | 23 | 17, 18 | 19.2 | 21.7 |
| slow | 0.5645 / 0.5647 | 19, 20 | 15 | 30.2 | 32.8 |
| fast | 0.6274 / 0.6286 | 25, 26 | 21, 22 | 20.8 | 24.2 |

The "before" column is the whole run of commit d3b4b92. The row stays met at every corner, with the least margin at typical, where the bands that the search may keep at 125 °C reach 4.0 GHz at -40 °C with 21.7 MHz to spare.
