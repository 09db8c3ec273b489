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

These times come from the whole ``.ci/run`` made in a clean clone of commit d3b4b92 on eight
cores, with the oscillator core simulated from its extracted netlist in every bench. Each time runs
from the bench's first command file to the last file it wrote, as ``python3 -m shalor.bench_times``
printed them in that run's ``make check``. The spec check of ``signoff/shalor.toml`` took 40.6
minutes and its fault check 12.5 minutes. ``signoff/vco_core.toml`` followed, and the whole
``.ci/run`` took 62 minutes, a little over the hour it should stay within.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - typ (min)
     - slow (min)
     - fast (min)
   * - loop
     - 45
     - 30.4
     - 26.0
     - 32.2
   * - blocks
     - 45
     - 36.1
     - 34.3
     - 38.6
   * - bank
     - 25
     - 16.8
     - 8.4
     - 8.5
   * - postdiv
     - 30
     - 9.5
     - 8.3
     - 10.4
   * - pump, each of 8 samples at typical
     - 30
     - 0.3
     -
     -
   * - logic
     - 15
     - 2.9
     -
     -
   * - flow
     - 30
     - 22.7
     -
     -
   * - core (``signoff/vco_core.toml``)
     - 20
     - 7.0
     - 5.6
     - 8.3

The loop bench's closed run took 20.1, 16.3 and 23.6 CPU-minutes at typical, slow and fast. The
ngspice runs that the blocks bench's log names used 33.7 / 29.0 / 40.1 CPU-minutes, the bank
bench's 10.1 / 8.6 / 11.0 and the loop bench's 41.0 / 34.3 / 50.4.

The bank bench took the bank's loss and settle decks and the drift runs out of the blocks bench.
Alone at typical, beside the bank bench and the core bench, the blocks bench then took 16.1
minutes (``signoff sim``, extracted core). In the whole run it took 2.0 to 2.5 minutes longer than in the
run of commit 5181b8d, and the spec check 3.7 minutes longer. The whole run is bound by the work of
every bench spread over the eight cores, and the blocks bench, whose decks run at the lower
priority, ends about when that work is done. Moving work from one bench to another of the same
priority therefore does not shorten it. The bank bench also chooses its own band, three decks side
by side for about 1.6 minutes a corner (``signoff sim`` at typical), which the blocks bench did not
run, and the redrawn core and the merged
junctions move the frequencies a little, so some decks run for other codes.

The extracted core makes the loop deck slower. A 6 ns hand run of the loop's preset deck at
typical, one ngspice run at a time on an idle machine, took 26.3 s of CPU with the extracted core,
17.6 s with the schematic core, 19.3 s with the extracted core less the RF gate model that
signoff's extraction gives the cross-coupled pair, and 24.2 s with every coupling capacitor of the
extraction put to ground. The RF gate model costs more per time point and takes 10% more time
points. Two 40 ns hand runs of the blocks bench's sweep deck at typical, side by side with three
other decks, gave the same picture, 27.8 s of CPU with the RF gate model and 19.2 s with it set
off.

Every bench finishes within its limit, but the blocks bench at fast took 86% of its limit and the
flow 76%, and the loop, blocks, bank and flow benches miss the factor of two that a slower machine
needs. The loop bench at fast cannot reach it even alone, because its closed run is 24 CPU-minutes
of one ngspice thread. ``signoff/pending`` lists the bench time with these figures.
