CPU time
========

The loop bench is the longest job of a sign-off run. Its closed run simulates the whole transistor
deck, every block of ``spice/shalor_analog.sp`` with the post-divider's sequencer held as the logic
holds it until lock, for 40 reference cycles after the step at the 5 ps step that every oscillator
deck shares. Its cost is set by the devices that ngspice evaluates at each of about 70,000 time
points.

Where the loop deck's CPU goes
------------------------------

The deck of the first loop was profiled by running its first 4 ns at typical with one block
removed at a time, each open node tied to ground through 1 MΩ, one run after another with KLU.
These were hand runs on the first loop's netlists, outside CI, and their times are CPU seconds of
the transient after the operating point.

.. list-table::
   :header-rows: 1

   * - Deck
     - Transient, 4 ns (s)
     - Share of the whole
   * - Whole deck
     - 11.0
     - 100%
   * - Without the post-divider
     - 4.7
     - post-divider 57%
   * - Without the pump
     - 9.7
     - pump 12%
   * - Without the detector
     - 9.1
     - detector 17%
   * - Without TSPC stages 2 to 4 and the detector
     - 8.5
     - TSPC stages 2 to 4 about 5%
   * - Without every TSPC stage, the detector and the post-divider
     - 2.7
     - oscillator, CML divider, buffers, bias, filter and pump about 25%

The operating point took 12.5 s of the whole deck's run and 4.7 s without the post-divider. The
post-divider holds about half of the deck's transistors, and it switches at 4.0 GHz, so it sets
most of the deck's time. Gating the output (out_en low) took only 2% off, because ngspice
evaluates every device at every time point whether it switches or not. KLU took 10% less CPU than
the default solver on the same deck and gave the same tank edges to within 0.1 fs.

Of the post-divider's 441 transistors, 296 are its sequencer, which synchronises out_en and the
select toggle and turns the paths on and off at 1.0 GHz. While the logic holds out_en low, none of
its flip-flops changes state. A 6 ns run of the preset deck at typical, by hand on this tree, took
18.3 s of device load with the whole sequencer and 11.6 s with its three outputs held low, at
4,685 and 4,681 Newton iterations over the same 1,300 time points.

How the loop bench spends its time
----------------------------------

The loop bench first chooses its band from three oscillator sweeps, each run as three transients
side by side. The fit of the model then runs beside everything that follows. Two preset runs of
30 ns go side by side, and the closed run starts at the first secant point beside the preset run
that checks it, on a divider edge interpolated between the first two runs. It is kept when the
check lands within 0.25 MHz and within 1 ps of that edge, and otherwise it runs again after the
check. The preset runs and the closed run hold the post-divider's sequencer as the logic holds it
until lock, and the power comes from a run of the whole deck with 4.0 GHz out beside the closed
run. ``doc/failures/loop-bench-time.md`` gives the bench's time alone before and after each of
these steps. Alone on eight cores at typical it takes 16.6 minutes, 13.9 of them in the closed run.

Priorities in a whole run
-------------------------

signoff runs up to eight benches at once in the order of the rows, and the blocks and loop benches
each run several decks at a time, so about twenty simulations share the eight cores for most of a
whole run. With every deck at the same priority, the loop bench's closed run, one serial chain of
14 to 20 CPU-minutes, gets about two thirds of a core. In the whole run of commit 1a403e7 on this
machine, beside which other work ran, among it several flow runs of about 8 minutes, the closed run at typical took 32
minutes and the loop bench at typical ended 1.2 minutes short of its 45-minute limit.

The decks that nothing waits on now run at niceness 4. These are every deck of the blocks and bank
benches, the loop bench's fit and power run, and the flow. The loop bench's band choice, its open-loop runs and
its closed run stay at the normal priority, and so do the postdiv and pump decks that signoff runs
itself and the logic bench. The closed run then gets most of a core, the postdiv benches end within
9 minutes, and the loop bench at fast starts 8 minutes into the check instead of 15. The blocks
bench takes the cores that are left and ends last. A first try at niceness 10 starved it. Its sweep
got a fifth of a core for the first 20 minutes, and that run was stopped there, because at that pace
the blocks bench at fast would have come to its limit. ``doc/failures/ci-bench-time-out.md`` gives the run that led to the change.

Bench times of the whole run
----------------------------

These times come from the whole ``.ci/run`` made in a clean clone of commit 5181b8d on eight
cores, with the oscillator core simulated from its extracted netlist in every bench. Each time runs
from the bench's first command file to the last file it wrote, as ``python3 -m shalor.bench_times``
printed them in that run's ``make check``. The spec check of ``signoff/shalor.toml`` took 36.9
minutes and its fault check 12.0 minutes. ``signoff/vco_core.toml`` followed, and the whole
``.ci/run`` took 56.1 minutes, under the hour it should stay within. The figures of every row and design point are those of the run of commit e6ade3a to the
printed digit, with the flow's five figures added.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - typ (min)
     - slow (min)
     - fast (min)
   * - loop
     - 45
     - 27.6
     - 23.1
     - 30.2
   * - blocks
     - 45
     - 34.1
     - 31.8
     - 36.4
   * - postdiv
     - 30
     - 7.7
     - 6.6
     - 9.3
   * - pump, each of 8 samples at typical
     - 30
     - 0.2 to 0.3
     -
     -
   * - logic
     - 15
     - 3.0
     -
     -
   * - flow
     - 30
     - 19.6
     -
     -
   * - core (``signoff/vco_core.toml``)
     - 20
     - 5.9
     - 4.8
     - 6.8

The loop bench's closed run took 18.5, 14.9 and 21.7 CPU-minutes at typical, slow and fast. The
blocks bench used 37.8 / 34.5 / 45.0 CPU-minutes of ngspice and the loop bench 40.2 / 31.8 / 47.7,
against 40.3 / 36.5 / 46.9 and 42.6 / 33.9 / 43.9 in the run of commit e6ade3a, where every deck ran
at the same priority. The logic bench runs its 39 cases in three groups side by side, and the flow
took 7.9 CPU-minutes in its 19.6 minutes at the lower priority.

In the run of commit e6ade3a the loop bench took 36.4 / 31.6 / 31.5 minutes, the blocks bench
30.8 / 28.3 / 32.7, the postdiv bench 16.0 / 14.7 / 16.5 and the logic bench 8.5, and the spec
check 46.2 minutes. The blocks bench now takes 2 to 4 minutes longer, and every other bench is
shorter. The postdiv, pump and logic benches now finish within half their limits, and the loop,
blocks and flow benches do not. The blocks bench at fast used 81% of its limit, and a machine 1.3
times slower, as the landing run of commit cb1d032 was, would bring it to its limit.

The extracted core makes the loop deck slower. A 6 ns hand run of the loop's preset deck at
typical, one ngspice run at a time on an idle machine, took 26.3 s of CPU with the extracted core,
17.6 s with the schematic core, 19.3 s with the extracted core less the RF gate model that
signoff's extraction gives the cross-coupled pair, and 24.2 s with every coupling capacitor of the
extraction put to ground. The RF gate model costs more per time point and takes 10% more time
points. Two 40 ns hand runs of the blocks bench's sweep deck at typical, side by side with three
other decks, gave the same picture, 27.8 s of CPU with the RF gate model and 19.2 s with it set
off.

Every bench finishes within its limit, but the loop, blocks and flow benches miss the factor of two
that a slower machine needs. The loop bench at fast cannot reach it even alone, because its closed
run is 20 CPU-minutes of one ngspice thread, and in a whole run the blocks bench ends about when the
work of every bench, spread over the eight cores, is done. ``signoff/pending`` lists the bench time
with these figures.
