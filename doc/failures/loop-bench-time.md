# The loop bench had no time to spare

In a whole run on a clean clone the loop bench took 35.7, 33.0 and 35.2 minutes at typical, slow and fast against its 45-minute limit. A machine 1.6 times slower, as one such run showed, would pass the limit. The closed 40-cycle run alone took 21 to 24 CPU-minutes.

## Cause

The closed run evaluates every transistor of the analog top at each of about 70,000 time points, and device evaluation is about 90% of its time. The post-divider holds 441 of the deck's 888 transistors, and its sequencer 296 of them. Holding out_en low, as the logic does until lock, took only 2% off, because ngspice evaluates a device at every time point whether it switches or not. The bench also chose its band from three oscillator decks run one after another, about 3 minutes before the first open-loop run.

## Fix

The post-divider's sequencer is now a subcircuit of its own, postdiv_sequencer, with the same devices. While out_en is low its flip-flops hold every path off and none of them changes state. The preset runs and the closed run therefore take a copy of the corner's cells in which the sequencer is its three outputs held low through 1 kΩ, written by the bench from the cells that signoff gives it. The sequencer's clock buffers, the handover latches, the retiming, the clock gates and the output stage all stay, and they run as in the whole deck. The power figure comes from a run of the whole deck at the preset with 4.0 GHz out, made beside the closed run. The quick band choice now runs each of its three sweeps as three oscillator transients side by side, as the blocks bench splits its 64-code sweep. Last, the closed run starts at the first secant point beside the open-loop run that checks it, on a divider edge interpolated between the first two runs. It is kept only if the check lands within the preset tolerance and within 1 ps of that edge, and otherwise it runs again after the check.

## Result

A 6 ns run of the preset deck at typical, by hand on this tree, took 18.3 s of device load with the whole sequencer and 11.6 s with it held, at 4,685 and 4,681 Newton iterations over the same 1,300 time points. The table gives the loop bench at typical alone on eight cores (`signoff sim` of the loop bench, schematic), before and after each step. The first two columns ran beside each other, the third alone and the last beside a postdiv bench for its first 5 minutes.

| Figure | Before | Sequencer held | Band choice in parts | Early closed run |
|---|---|---|---|---|
| Bench, wall | 28.7 min | 20.4 min | 17.2 min | 16.6 min |
| Band choice | | 3.1 min | 1.4 min | 1.4 min |
| Closed run | 22.3 CPU-min | 14.7 CPU-min | 13.2 CPU-min | 13.9 CPU-min |
| Open-loop run | 110 s | 72 s | 73 s | 73 s |
| Power at the preset | 15.08 mW | 15.08 mW | 15.08 mW | 15.08 mW |
| First phase error after the step | 101.2 ps | 100.1 ps | 100.1 ps | 100.1 ps |
| Lock error | 24.4 ps | 24.1 ps | 24.1 ps | 24.1 ps |
| Agreement | 7.9% | 7.8% | 7.7% | 7.7% |
| Static phase error | 1.4 ps | 1.2 ps | 1.3 ps | 1.3 ps |

The early closed run was placed 0.02 ps from the edge that its check gave. The first phase error after the step moved from 101.2 to 100.1 ps, because the preset runs and the closed run now have the same post-divider state, where before the preset runs had 4.0 GHz out.

In the whole run that `.ci/run` made in a clean clone of commit 3bc94f2 after these steps, the loop bench took 28.9, 27.3 and 25.6 minutes at typical, slow and fast, and the blocks bench 25.7, 23.8 and 26.7 minutes, against limits of 45. The spec check took 36.8 minutes against 43.4 before. That is still short of the factor of two, because up to 20 simulations share the eight cores for most of the run, and `signoff/pending` lists it. The first attempt, the output gated while the loop settles, is recorded in `doc/cpu.rst`.

## With the extracted core

In the whole run of commit 6505bd6, with the oscillator core simulated from its extracted netlist, the loop bench took 37.0, 30.3 and 33.3 minutes, the blocks bench 30.9, 27.5 and 33.1 minutes and the postdiv bench 15.7, 13.7 and 17.5 minutes against its 30. The closed run rose from 17.4 to 21.5 CPU-minutes at typical. A 6 ns hand run of the preset deck at typical took 26.3 s of CPU with the extracted core, 17.6 s with the schematic core and 19.3 s with the extracted core less the RF gate model that signoff's extraction gives the cross-coupled pair, whose gates share the tank nets with the varactors. That model was left in, since it is what the extraction gives.

The closed run alone is 21.5 CPU-minutes of one ngspice thread, so the loop bench cannot come within half its limit however the cores are shared, and the whole `.ci/run` used 331 CPU-minutes of user time in its 65.6 minutes on eight cores. Reaching the factor of two needs a cheaper closed run, not a different schedule, and that is not done yet.
