# The spec check failed on a slower machine

The whole CI run of commit cb1d032 on the landing machine ended SIGNOFF FAIL on the spec check of `signoff/shalor.toml` after 79 minutes, where its parent, commit e6ade3a, passed here in 66.3 minutes. The part of that run's output that could be read holds the verdict line and the bench times that `make check` prints after the check. The row that failed is not in it.

| Bench | Limit (min) | typ (min) | slow (min) | fast (min) |
|---|---|---|---|---|
| blocks | 45 | 39.8 | 36.1 | 43.4 |
| loop | 45 | 25.6 | 42.9 | 22.7 |
| postdiv | 30 | 19.7 | 18.3 | 20.9 |
| logic | 15 | 10.2 | | |
| pump, each of 8 samples at typical | 30 | 0.6 to 0.8 | | |

## Cause

The blocks bench at fast and the loop bench at slow came within two minutes of their 45-minute limits there, against 32.7 and 31.6 minutes here. A bench that signoff stops at its limit shows a time a little short of the limit, because the deck it was running writes no file until it ends. Run by hand here on commit cb1d032, side by side, the blocks bench met every row at fast and at slow in 20.4 and 14.8 minutes. The most likely cause is therefore a bench stopped at its limit on a machine about 1.3 times slower, but the failing row itself was not read.

In a whole run every bench shares the eight cores with the others from start to end, so each of the longest benches lasts about as long as the work of all of them spread over the cores. Only less work shortens them.

## Fix

Three changes went in.

- The decks that nothing waits on run at niceness 4: every deck of the blocks bench, the loop bench's fit and power run, and the flow. The loop bench's band choice, open-loop runs and closed run, the postdiv and pump decks and the logic bench keep the normal priority. The closed run, one serial chain, is then no longer stretched by twenty other simulations, and the postdiv benches end sooner, so the loop bench at fast starts earlier. A first try at niceness 10 was stopped 20 minutes into a whole run, because the blocks bench's sweep got only a fifth of a core and the bench at fast would have come to its limit.
- The logic bench runs its cases in three groups side by side, each in its own folder on one build of the RTL. The last group takes every case that the other two leave, and the bench fails when a case runs in two groups or a group gives no results. Alone it took 1.5 minutes and 236 CPU-seconds for the same 39 cases with 0 failures (`signoff sim signoff/shalor.toml logic`, commit 1a403e7).
- The oscillator, loop, detector and noise decks keep only the vectors that they write out. A 30 ns open-loop deck peaked at 67 MB against 211 MB with every vector, and a third of the 64-code sweep at 35 MB against 794 MB, with the same output to the last digit. Run as a pair beside its copy with every vector, each deck took 4 to 6% less CPU. Eight copies of a 120 ns sweep deck at once took 112 and 107 s each with every vector and 121 and 103 s with the written ones, in two rounds run in opposite order, so no gain shows under full load. The change keeps a whole run's memory low. The closed run held 66 MB part way through, where the open-loop deck's growth per nanosecond gives about 1.7 GB for it with every vector.

## Result

Hand runs of the blocks and loop benches at typical on commit 1a403e7 gave every figure of the whole run of commit e6ade3a to the printed digit, less the CPU times. In the whole run of commit 1a403e7, with every deck at the same priority and other work beside it, among it several flow runs of about 8 minutes, the loop bench took 43.8 / 39.4 / 40.6 minutes and the blocks bench 36.9 / 34.3 / 39.7. That run was stopped in its fault check.

In the whole `.ci/run` of commit b81d005, with the priorities, both configurations ended SIGNOFF PASS and the whole run took 54.2 minutes. The spec check passed 25 of 25 items in 35.5 minutes with every figure of the run of commit e6ade3a. The loop bench took 26.2 / 23.0 / 27.8 minutes, the blocks bench 32.3 / 30.3 / 34.6, the postdiv bench 8.3 / 7.7 / 8.8, the logic bench 2.7 and the flow 18.6 (`doc/cpu.rst`). The blocks bench at fast still uses 77% of its limit, so a machine 1.3 times slower would bring it to the limit again. The bench time stays in `signoff/pending`.
