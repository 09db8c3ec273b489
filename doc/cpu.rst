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
side by side. Two preset runs of 30 ns go side by side, and the closed run starts at the first
secant point beside the preset run that checks it, on a divider edge interpolated between the
first two runs. It is kept when the check lands within 0.25 MHz and within 1 ps of that edge, and
otherwise it runs again after the check. The fit of the model starts after the first two preset
runs and runs beside the rest. The preset runs and the closed run hold the post-divider's sequencer
as the logic holds it until lock, and at the typical corner the power comes from a run of the whole
deck with 4.0 GHz out beside the closed run. ``doc/failures/loop-bench-time.md`` gives the bench's time alone before and after each of
these steps. Alone on eight cores at typical it takes 16.6 minutes, 13.9 of them in the closed run.

Decks shared between benches
----------------------------

At each corner the blocks, loop and bank benches start from the same oscillator decks, and the
blocks and loop benches fit the model from the same block decks. ``shalor/spice.py`` therefore keys
every deck that a bench runs under signoff by its text, the text of each file that it names (less
the comment lines) and the names of the files it writes within its run folder. The first bench to
run a key runs it and keeps its outputs, log and CPU time in ``shared_decks`` beside the benches'
folders of the run. Every other bench that comes to the same key waits for that run and copies its
outputs into its own folder, and its log says so. A deck that writes a file it does not list, names
a file that does not exist or includes a file by a relative path runs in each bench, as before.
Runs outside signoff, such as the unit tests, share nothing.

The blocks bench chooses its band as the loop bench does, from the same decks, so that its fit
decks are the loop bench's. Its fit and its noise decks then no longer wait for its 64-code sweep,
and the model takes every code's frequency from the sweep once it ends. The loop bench starts its
fit only after its first open-loop runs, behind the blocks bench at the same corner, which has
started the same decks by then.

Priorities in a whole run
-------------------------

signoff runs up to eight benches at once in the order of the rows. The loop bench's band choice,
open-loop runs and closed run, the band choices of the other two benches, the postdiv and pump decks
that signoff runs itself, the logic bench and the flow run at the normal priority. The closed run is
one serial chain of 19 to 27 CPU-minutes, and needs a core of its own for most of a whole run.

Every other transient of the blocks, bank and loop benches runs at niceness 4 and waits for one of
five background slots of the run. The slots go in the order of the time by which each deck should
start, its bench's start plus three quarters of its limit, less the CPU-minutes that its chain of
decks still holds (10 for the fit, 8 for the drift runs, 7 for a sweep part, 6 for the noise decks,
4 for the power run and 3 for the bank's decks). A bench that started later, or has the shorter
limit, can therefore still go ahead of one that started earlier.

Three more slots serve the head of the queue while a core stands idle, which it reads from the
kernel's count of running tasks at each poll, five times a second, and takes only after a whole
second of idle polls. They fill the cores that the closed runs leave once they end. A bench that
comes to a shared deck leaves its start time beside the deck's key, and a run of that deck still
waiting in the queue moves up to the soonest time left there, so a deck queued by a bench with time
to spare cannot hold back one without. AC, noise, DC and operating-point decks take a few seconds of
CPU and run at once, without a slot.

The slots came after a whole run of the shared decks without them, which was stopped after 19
minutes. About twenty decks ran at niceness 4 there, and each closed run got about half a core,
which would have taken the loop bench to its limit. The loop bench measures the supply power only
at the typical corner, where the specification states it, and the flow runs at the normal
priority, because at niceness 4 its router got two fifths of a core and the flow took three
quarters of its limit. ``doc/failures/bench-time-shared-decks.md`` gives the runs.

Bench times of the whole run
----------------------------

These times come from the whole ``.ci/run`` made in a clean clone of commit 001e6c1 on eight
cores, with the oscillator core simulated from its extracted netlist in every bench. Each time runs
from the bench's first command file to the last file it wrote, as ``python3 -m shalor.bench_times``
printed them in that run's ``make check``. The spec check of ``signoff/shalor.toml`` took 38.8
minutes and its fault check 9.0 minutes. The ``.ci/run`` then stopped after 48 minutes in the
bench-time listing, which read the shared decks' folder as a bench. The listing was mended, and it
and ``signoff run signoff/vco_core.toml`` ran again in the same tree, which gave the core's times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - typ (min)
     - slow (min)
     - fast (min)
   * - loop
     - 45
     - 32.2
     - 35.4
     - 29.1
   * - blocks
     - 45
     - 32.0
     - 38.7
     - 34.2
   * - bank
     - 25
     - 19.2
     - 17.3
     - 6.7
   * - postdiv
     - 30
     - 10.3
     - 8.8
     - 10.0
   * - pump, each of 8 samples at typical
     - 30
     - 0.5 to 0.7
     -
     -
   * - logic
     - 15
     - 2.1
     -
     -
   * - flow
     - 30
     - 7.1
     -
     -
   * - core (``signoff/vco_core.toml``)
     - 20
     - 6.9
     - 5.7
     - 8.2

The loop bench's closed run took 23.2, 19.6 and 26.2 CPU-minutes at typical, slow and fast, 16 to
18% more than in the run of commit f35733b with the same deck, because the closed runs now get a
core each while every other core is busy too. The ngspice runs that the blocks bench's log names
used 39.4 / 29.8 / 48.7 CPU-minutes, the bank bench's 8.8 / 7.4 / 7.9 and the loop bench's 33.8 /
29.2 / 33.7, each counted where the deck ran. The blocks bench took 4 / 6 / 1 decks from the share
at typical, slow and fast, the loop bench 13 / 11 / 16 and the bank bench 6 at each corner.

The background decks are the limit now. Five slots clear about 5 CPU-minutes a minute, and the
blocks, bank and loop benches' background decks are about 150 CPU-minutes in all, so the last of
them cannot end much before 34 minutes into the check, the first four of which go to the band
choices. At slow the loop bench's fit won the race for the filter,
divider and detector decks and queued them behind its own later start time, and the blocks bench
at slow waited for them. A run that ends every bench within three quarters of its limit needs less
background work, not another order.

The extracted core makes the loop deck slower. A 6 ns hand run of the loop's preset deck at
typical, one ngspice run at a time on an idle machine, took 26.3 s of CPU with the extracted core,
17.6 s with the schematic core, 19.3 s with the extracted core less the RF gate model that
signoff's extraction gives the cross-coupled pair, and 24.2 s with every coupling capacitor of the
extraction put to ground. The RF gate model costs more per time point and takes 10% more time
points. Two 40 ns hand runs of the blocks bench's sweep deck at typical, side by side with three
other decks, gave the same picture, 27.8 s of CPU with the RF gate model and 19.2 s with it set
off.

Every bench finishes within its limit, but the blocks bench at slow and fast, the loop bench at
slow and the bank bench at typical took more than three quarters of their limits, and the loop,
blocks and bank benches miss the factor of two that a slower machine needs. The loop bench at fast
cannot reach it even alone, because its closed run is 24 to 26 CPU-minutes of one ngspice thread.
``signoff/pending`` lists the bench time with these figures.
