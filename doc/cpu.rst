CPU time
========

The loop bench is the longest job of a sign-off run. Its closed run simulates the whole transistor
deck, every block of ``spice/shalor_analog.sp``, for 40 reference cycles after the step at the
5 ps step that every oscillator deck shares, so its cost is set by the devices that ngspice
evaluates at each of about 68,000 time points.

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

The loop bench therefore now gates the output during the 40-cycle run, as the logic does while
the loop settles, takes the power from a preset run with 4.0 GHz out, runs 20 ns preset runs
instead of 30 ns and the first two of them side by side, chooses its band from every eighth code
and the codes between, and fits the model beside the preset and closed runs. Since then the
detector has gained its lock-window samplers (132 transistors) and the post-divider its settling
latches, which added about 15% to the deck.

Bench times of the whole run
----------------------------

These times come from the whole ``signoff run`` that ``.ci/run`` made in a clean clone of this
tree on eight cores. signoff started the blocks, postdiv and pump benches first and the loop
benches a few minutes later, and the blocks bench runs three of its decks at a time, so up to 15
simulations shared the eight cores and every time below is longer than the same bench would take
alone. The spec check took 44.5 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - typ (min)
     - slow (min)
     - fast (min)
   * - loop
     - 45
     - 34.8
     - 33.4
     - 35.5
   * - blocks
     - 45
     - 21.5
     - 20.4
     - 23.1
   * - postdiv
     - 30
     - 10.1
     - 9.1
     - 11.6
   * - logic
     - 15
     - 4.2
     -
     -

The loop bench's closed run took 23.4, 20.5 and 24.1 CPU-minutes at typical, slow and fast, and
its fit, run beside the preset and closed runs, 10.1, 9.7 and 6.0 minutes of wall time. The blocks
bench's fit took 9.3 to 9.5 minutes of wall time and its noise estimate 2.5 to 2.8 CPU-minutes.

The loop and blocks benches finish within their limits, but not with the factor of two that a
machine 1.6 times slower would need, and ``signoff/pending`` lists that. The blocks bench's limit
was raised from 30 to 45 minutes once it held the model's fit, the detector's decks, the drift runs
and the noise estimate. A slimmer post-divider, which is half of the loop deck's time, is the
largest saving left.
