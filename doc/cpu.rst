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

Bench times of the whole run
----------------------------

These times come from the whole ``.ci/run`` made in a clean clone of commit e6ade3a on eight
cores, with the oscillator core simulated from its extracted netlist in every bench. signoff runs
up to eight benches at once in the order of the rows. It started the three blocks benches, the
three postdiv benches and the pump's mismatch samples first, the loop benches at typical and slow
once the pump samples had ended, and the loop bench at fast only when the postdiv bench at slow
ended, 15 minutes into the check. The blocks bench runs three of its decks at a time and the loop
bench up to four, so about 20 simulations shared the eight cores for most of the check, and every
time below is longer than the same bench would take alone. Each time runs from the bench's first
command file to the last file it wrote, as ``python3 -m shalor.bench_times`` printed them in that
run's ``make check``. The spec check of ``signoff/shalor.toml`` took 46.2 minutes and its fault
check 12.3 minutes. ``signoff/vco_core.toml`` followed, and the whole ``.ci/run`` took 66.3 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - typ (min)
     - slow (min)
     - fast (min)
   * - loop
     - 45
     - 36.4
     - 31.6
     - 31.5
   * - blocks
     - 45
     - 30.8
     - 28.3
     - 32.7
   * - postdiv
     - 30
     - 16.0
     - 14.7
     - 16.5
   * - pump, each of 8 samples at typical
     - 30
     - 0.5 to 0.7
     -
     -
   * - logic
     - 15
     - 8.5
     -
     -
   * - core (``signoff/vco_core.toml``)
     - 20
     - 6.1
     - 4.9
     - 7.2

The loop bench's closed run took 18.3, 14.2 and 20.0 CPU-minutes at typical, slow and fast. The
logic bench now holds 39 cases, against 21 before, and a hand run of it with ``nice -n 19``
beside other work took 3.8 minutes.

Between this run and that of commit c9834e7 the blocks bench's noise decks moved beside its fit,
its dead-zone and spur decks run side by side, and the loop bench's fit no longer runs them
(``doc/failures/blocks-bench-stages.md``). The whole run of commit c9834e7 gave loop 30.4 / 26.2 /
29.5, blocks 28.2 / 25.8 / 31.5 and postdiv 12.3 / 11.2 / 12.9 minutes, a spec check of 40.7
minutes, a fault check of 14.9 and 63.0 minutes in all. The fault check gained 2.6 minutes,
because its three blocks benches have the machine to themselves. The spec check did not gain,
since every core is busy there and the benches do the same work, and the spread between runs of
the same tree on this machine is several minutes. In the run of commit 0f43f53, with more of the
blocks bench's decks at once, the spec check took 48.8 minutes and the whole run 68.1.

The extracted core makes the loop deck slower. A 6 ns hand run of the loop's preset deck at
typical, one ngspice run at a time on an idle machine, took 26.3 s of CPU with the extracted core,
17.6 s with the schematic core, 19.3 s with the extracted core less the RF gate model that
signoff's extraction gives the cross-coupled pair, and 24.2 s with every coupling capacitor of the
extraction put to ground. The RF gate model costs more per time point and takes 10% more time
points. Two 40 ns hand runs of the blocks bench's sweep deck at typical, side by side with three
other decks, gave the same picture, 27.8 s of CPU with the RF gate model and 19.2 s with it set
off.

Every bench finishes within its limit, but the loop bench at typical uses 81% of its limit, and
the loop, blocks, postdiv and logic benches miss the factor of two that a machine 1.6 times slower
would need. The loop bench at fast cannot reach it even alone, because its closed run is 20 CPU-
minutes of one ngspice thread. ``signoff/pending`` lists the bench time with these figures.
