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

Every other transient of the blocks and loop benches runs at niceness 4 and waits for one of five
background slots of the run. The slots go in the order of the time by which each deck should
start, its bench's start plus three quarters of its limit, less the CPU-minutes that its chain of
decks still holds (10 for the fit, 7 for a sweep part, 6 for the noise decks and 4 for the power
run). The bank bench runs all its decks at the normal priority, because its limit is the shortest
and its decks are about 8 CPU-minutes at a corner. In the whole run of commit f44d794, on a machine
1.5 times slower than usual, its settle deck at typical waited in the queue past its limit. A bench that started later, or has the shorter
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

These times come from two whole ``.ci/run`` runs made one after the other in clean clones on eight
cores, with the oscillator core simulated from its extracted netlist in every bench. The first ran
commit 556ddcb and stopped in its fault check on a stale planted patch, after its spec check had
passed. The second ran commit f44d794, which only rebased that patch. Each time runs from the
bench's first command file to the last file it wrote, as ``python3 -m shalor.bench_times`` printed
them in that run's ``make check``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - 556ddcb, typ / slow / fast (min)
     - f44d794, typ / slow / fast (min)
   * - blocks
     - 45
     - 31.9 / 28.9 / 31.6
     - 39.3 / 39.7 / 38.8
   * - loop
     - 45
     - 32.2 / 19.2 / 28.3
     - 39.1 / 27.3 / 34.9
   * - bank
     - 25
     - 8.3 / 18.2 / 16.2
     - stopped at its 25-minute limit / 22.2 / 13.2
   * - postdiv
     - 30
     - 7.8 / 7.3 / 8.5
     - 12.0 / 11.6 / 13.2
   * - flow
     - 30
     - 5.5
     - 7.2
   * - logic
     - 15
     - 1.9
     - 2.3

In the first run every bench ended within three quarters of its limit. The second ran on a machine
about 1.5 times slower, as the postdiv bench shows, since it is one deck a corner that no scheduling
touches. There the blocks bench and the bank bench at slow came near nine tenths of their limits,
and the bank bench at typical was stopped at its limit while its settle deck still waited in the
background queue, which is why the bank bench now runs at the normal priority. The loop bench's closed run took 19.8 / 16.0 / 25.7 CPU-minutes in the first run.

The extracted core makes the loop deck slower. A 6 ns hand run of the loop's preset deck at
typical, one ngspice run at a time on an idle machine, took 26.3 s of CPU with the extracted core,
17.6 s with the schematic core, 19.3 s with the extracted core less the RF gate model that
signoff's extraction gives the cross-coupled pair, and 24.2 s with every coupling capacitor of the
extraction put to ground. The RF gate model costs more per time point and takes 10% more time
points. Two 40 ns hand runs of the blocks bench's sweep deck at typical, side by side with three
other decks, gave the same picture, 27.8 s of CPU with the RF gate model and 19.2 s with it set
off.

The order of the decks now fills every core while work waits, so a run is bound by its total work.
Every bench ends within its limit, but neither run gives the 60% of every limit that a slower
machine needs, and the loop bench at fast cannot reach it even alone, because its closed run is
about 26 CPU-minutes of one ngspice thread. ``signoff/pending`` lists the bench time with these
figures.
