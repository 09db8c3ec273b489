# Benches that ran each other's decks

In the whole `.ci/run` of commit f35733b on eight cores, the blocks bench took 37.2 / 35.8 / 39.7 minutes at typical, slow and fast against its 45-minute limit, 88% of it at fast. The loop bench took 31.8 / 26.9 / 32.3 minutes, the bank bench 18.3 / 8.6 / 6.6 against 25 and the flow 21.9 against 30. Every bench passed, but the blocks bench at fast needed only a machine 13% slower to fail.

## Cause

The whole run is bound by its work spread over the eight cores, and part of that work was done twice or three times.

- At each corner the blocks, loop and bank benches each swept the oscillator to choose the band. The loop and bank benches ran the same coarse and between decks, to the byte.
- The loop bench's fit ran the blocks bench's pump, filter, divider and detector decks again, about 9 CPU-minutes at fast.
- The blocks bench ran its fit and noise decks only after its 64-code sweep, although they need only the band, so its last 13 minutes at fast were one stage after another at the lower priority.
- The loop bench measured the supply power at every corner, where the specification states it at the typical corner alone.
- The flow ran at niceness 4, where its router got two fifths of a core.

## Fix

- Every deck that a bench runs under signoff is keyed by its text, the text of each file that it names and the names of its outputs within its folder. The first bench to run a key runs it, and every other bench at that key waits for the run and copies its outputs. `doc/cpu.rst` says which decks share and which do not.
- The blocks bench chooses its band as the loop bench does, and runs its fit, pump and noise decks beside the sweep. The model then takes every code's frequency from the sweep.
- The loop bench starts its fit after its first open-loop runs, so that the blocks bench has started the same decks by then.
- The background decks of the run wait for one of five slots, in the order of the time by which each should start (its bench's start plus three quarters of its limit, less its chain's CPU-minutes).
- The loop bench runs its power deck only at the typical corner, and the flow runs at the normal priority.

## Runs on the way

A whole run of commit 6301b1d, with the shared decks, the new order in the blocks bench and the flow at the normal priority but no slots, was stopped after 19 minutes. About twenty decks ran at niceness 4, and `ps` showed each closed run at about half a core, which would have taken the loop bench near its limit.

The whole run of commit 6938f79 added five slots taken in turn as they freed. The blocks bench took 36.2 / 24.2 / 34.7 minutes and the loop bench 32.7 / 21.9 / 30.3. The flow took 9.3 minutes, the postdiv bench 9.1 / 8.5 / 9.2 and the logic bench 2.0. Two faults showed.

- The blocks bench at typical waited 12 minutes for the pump deck, which the loop bench's fit had taken first and which then waited for a slot behind the sweep parts. Its chain of detector decks waited again at each step. Slots now go by the time each deck should start, and the loop bench's fit starts later.
- The bank bench failed at every corner, because a shared run that writes no file, such as the drift's vmid deck, found no folder to keep its record in. The share now makes the folder first, and a unit test runs such a deck in two benches.

The closed runs took 1391 / 1123 / 1632 s of CPU at typical, slow and fast, 16 to 18% more than in the run of commit f35733b, with the same deck and the same figures. With every core busy, each simulation does less work a second.

## Figures that moved

The loop bench's figures in the run of commit 6938f79 are those of the run of commit f35733b to the printed digit, less the power at slow and fast, which it no longer prints. The blocks bench's fit and noise figures moved, because they now come from the loop bench's band choice, where the band's vctrl comes from nine points of one band in three transients side by side, not from three points of the 64-code sweep. At typical the band is also one code lower, 20 against 21, because code 21 measured just under 4.0 GHz at vmid in the band choice and just over it in the sweep. The blocks bench prints the sweep's code as `sweep_search_code` beside it.

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Locked code | 21 | 20 | 15 | 15 | 24 | 24 |
| Locked vctrl (V) | 0.5993 | 0.5774 | 0.5528 | 0.5644 | 0.5740 | 0.5882 |
| Jitter (ps) | 0.508 | 0.502 | 0.728 | 0.721 | 0.380 | 0.379 |
| Phase noise at 1 MHz (dBc/Hz) | -114.9 | -115.6 | -117.1 | -117.2 | -114.0 | -113.6 |
| Reference spur (dBc) | -75.4 | -75.0 | -72.5 | -72.8 | -77.3 | -77.4 |
| Crossover (MHz) | 2.03 | 1.98 | 2.01 | 1.97 | 2.22 | 2.17 |
| Phase margin (deg) | 61.3 | 61.4 | 60.4 | 60.6 | 60.9 | 61.1 |

Every row stays met with the margin it had. The tuning figures of the sweep did not move.

## Result

The whole `.ci/run` of commit 001e6c1 (clean clone, eight cores, nothing else running) takes the slots by the time each deck should start and starts the loop bench's fit later. The spec check passed all 25 items in 38.8 minutes.

| Bench | Limit (min) | typ (min) | slow (min) | fast (min) |
|---|---|---|---|---|
| blocks | 45 | 32.0 | 38.7 | 34.2 |
| loop | 45 | 32.2 | 35.4 | 29.1 |
| bank | 25 | 19.2 | 17.3 | 6.7 |
| postdiv | 30 | 10.3 | 8.8 | 10.0 |
| flow | 30 | 7.1 | | |
| logic | 15 | 2.1 | | |

The flow fell from 21.9 to 7.1 minutes and the blocks bench at typical from 37.2 to 32.0, but the blocks bench at slow and fast, the loop bench at slow and the bank bench at typical still took more than three quarters of their limits. At slow the loop bench's fit took the filter, divider and detector decks first after all, queued them behind its own later start time, and the blocks bench at slow waited for them. The background decks are about 150 CPU-minutes in all, and five slots cannot clear them much before 34 minutes into the check, so the order alone cannot bring every bench within three quarters of its limit. The bench time stays in `signoff/pending`, with less background work as the next step: the 64-code sweep and the fit's detector chain are the largest parts.

## Idle cores and decks queued behind another bench

The run of commit 001e6c1 left cores idle in its last ten minutes, once the first closed runs had ended, while decks still waited for the five slots. The bank bench's AC loss deck, 1.7 s of CPU, waited 17 minutes for a slot at the head of its chain. At slow the blocks bench waited for the loop bench's fit, whose decks sat in the queue under the loop bench's later start time.

- The head of the queue now takes one of three spare slots when it has seen an idle core at every poll for a second, read from the kernel's count of running tasks.
- A bench that comes to a shared deck leaves its start time beside the deck, and the run of that deck waiting in the queue moves up to the soonest time left there.
- A deck without a transient, such as an AC, noise or operating-point deck, runs at once and takes no slot.
- The blocks bench queues its three noise chains at once.

A spec check of commit 2174f50 alone (`signoff run signoff/shalor.toml --only spec` in a clean clone after the build, nothing else running) took about 34 minutes.

| Bench | Limit (min) | typ (min) | slow (min) | fast (min) |
|---|---|---|---|---|
| blocks | 45 | 31.6 | 28.9 | 31.1 |
| loop | 45 | 31.3 | 21.0 | 29.0 |
| bank | 25 | 8.7 | 18.9 | 16.6 |
| postdiv | 30 | 8.2 | 7.3 | 8.8 |
| flow | 30 | 6.4 | | |
| logic | 15 | 1.9 | | |

Every bench but the bank bench at slow ended within three quarters of its limit. The bank bench at slow started 15 minutes into the check, and its first drift runs waited there for a slot until 31 minutes, behind the blocks bench's sweep parts, before three more steps of its chain ran one after another. The drift now runs its two ends side by side, and its chain counts 8 minutes in the queue's order, not 6, because each of its steps waits for a slot again.

## Result of the spare slots

The whole `.ci/run` of commit 556ddcb (clean clone, eight cores, nothing else running), with the spare slots, the hints, the drift's two ends side by side, the mid-rail transmission gates and the divider's bias leg, passed its spec check with every bench within three quarters of its limit. Its fault check then stopped, because the filter resistor's planted patch no longer matched the loop filter's new comment. Commit f44d794 rebased the patch.

| Bench | Limit (min) | typ (min) | slow (min) | fast (min) |
|---|---|---|---|---|
| blocks | 45 | 31.9 | 28.9 | 31.6 |
| loop | 45 | 32.2 | 19.2 | 28.3 |
| bank | 25 | 8.3 | 18.2 | 16.2 |
| postdiv | 30 | 7.8 | 7.3 | 8.5 |
| flow | 30 | 5.5 | | |
| logic | 15 | 1.9 | | |

The whole `.ci/run` of commit f44d794 started on the same machine a minute after that run ended. Its postdiv bench, one ngspice deck a corner that no scheduling touches, took 12.0 / 11.6 / 13.2 minutes against 7.8 / 7.3 / 8.5, and the loop bench's closed run at typical took 1588 s of CPU against 1187 s for the same deck, so the machine ran about 1.5 times slower. There the blocks bench took 39.3 / 39.7 / 38.8 minutes, the loop bench at typical 39.1 and the bank bench at slow 22.2, near nine tenths of their limits. The bank bench at typical was stopped at its 25-minute limit, because its settle deck waited in the background queue from its start behind the blocks and loop benches' decks, whose times to start came sooner, and that run failed the drift row. The bank bench's decks are about 8 CPU-minutes at a corner, and its limit is the shortest, so they now run at the normal priority without a slot. No whole run has measured that yet. The order of the decks holds every bench within three quarters of its limit on this machine at its usual speed, but not with the factor of two that a slower machine needs, which only less work gives. The bench time stays in `signoff/pending`.

## Removed

The shared decks, the background slots, the spare slots beside idle cores and the lower priority were later removed. A bench that copies another bench's outputs, or whose decks wait on the machine's load, no longer shows that its figures come from its own decks in that run (design review, finding 56). Each bench now runs only its own decks on a fixed number of workers, and the 64-code sweep runs once a corner in the bench `tuning` (`doc/cpu.rst`).

## Fixed workers

The first whole run of the shared-nothing benches started eight bench runs at once, with three workers for the tuning bench, two for the loop and bank benches and one for the blocks bench. Beside four hand simulations the load stood at 14 to 18, and the blocks bench at typical was still in its fit after 45 minutes, so the run was stopped. A second run, with signoff at six bench runs and the tuning bench on one worker, held the tuning bench's slots for 25 to 35 minutes, and the loop benches started 30 minutes in, so it was stopped too. The tuning bench then went back to three workers, the blocks bench to two and the bank and logic benches to one, and the project's long post-divider rows moved ahead of the bank bench's. The whole run of commit 49936b7 with that setting passed its spec check in 70.9 minutes, but its loop bench at fast took 44.5 of its 45 minutes, its closed run 33.0 CPU-minutes against 25.7 in the run of commit 556ddcb (`doc/cpu.rst`).
