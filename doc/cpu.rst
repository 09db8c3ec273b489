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

The loop bench first chooses its band from three oscillator sweeps, each run as three transients.
Two preset runs of 30 ns go side by side, and the closed run starts at the first secant point beside
the preset run that checks it, on a divider edge interpolated between the first two runs. It is kept
when the check lands within 0.25 MHz and within 1 ps of that edge, and otherwise it runs again after
the check. The fit of the model starts after the first two preset runs and runs beside the rest. The
preset runs and the closed run hold the post-divider's sequencer as the logic holds it until lock,
and at the typical corner the power comes from a run of the whole deck with 4.0 GHz out beside the
closed run. ``doc/failures/loop-bench-time.md`` gives the bench's time alone before and after each of
these steps. Alone on eight cores at typical it took 16.6 minutes, 13.9 of them in the closed run,
before each bench had a fixed number of workers. On its two workers it took 23.5 minutes at typical
(``signoff sim``, beside other simulations), 18.4 CPU-minutes of them in the closed run, which ran
at a whole core, and its figures were those of the last whole run to the printed digit.

Workers of each bench
---------------------

Each bench runs only its own decks, in its own folder, and reads no file that another bench wrote.
No deck is shared between benches, nothing is cached, and no bench reads the machine's load or
changes its priority. signoff runs the benches side by side, and each command bench runs at most a
fixed number of ngspice runs at once, one thread each. You set that number with ``--workers`` on the
bench's command line in ``signoff/shalor.toml``, and a bench stops at once on a missing count or
one below 1.

``shalor/spice.py`` holds the count for the whole bench, so that decks started from nested groups
of tasks, such as the fit's detector chain beside the noise decks, still share the same workers. A
thread may mark its decks foremost, and these take the next free worker before any other deck that
waits. The loop bench marks its preset and closed runs, so that the closed run, one serial chain of
16 to 26 CPU-minutes a corner, never waits behind the fit's queue.

.. list-table::
   :header-rows: 1

   * - Bench
     - Workers
     - What runs side by side
   * - loop
     - 2
     - The three transients of each band-choice sweep, the first two preset runs, then the preset and
       closed runs on one worker and the fit and power run on the other
   * - blocks
     - 2
     - The band choice's transients, then the fit's decks beside the noise decks' three chains
   * - tuning
     - 3
     - The 64-code sweep's three transients, codes 0 to 21, 22 to 42 and 43 to 63
   * - bank
     - 1
     - Nothing. The band choice, the bank's loss and settle decks and the drift runs run one after
       another
   * - logic
     - 1
     - Nothing. The three groups of cases around the model run one after another
   * - core (``vco_core.toml``)
     - 1
     - One deck a corner

The postdiv and pump benches are decks that signoff runs itself, one ngspice run each, and the flow
runs one thread. ``make check`` runs ``signoff run -j 6``, so signoff keeps six bench runs (bench
and corner) going at once. In the whole runs here it started them in the order in which the rows
first name them, the tuning bench first and the loop bench after the postdiv and pump benches. The
tuning bench's three workers end its sweep in about a third of the time of one, so the loop benches
start sooner. While the loop benches run, at most nine ngspice runs share the eight cores.

A first whole run of the shared-nothing benches started eight bench runs at once, with three
workers for the tuning bench, two for the bank bench and one for the blocks bench. On this machine,
beside four hand simulations, the load stood at 14 to 18 for the first 40 minutes, and the blocks
bench at typical was still in its fit after 45 minutes, its limit. That run was stopped and its
figures are not used. The bank bench and the logic bench then went to one worker, the blocks bench
to two, and signoff to six bench runs at once. A second whole run of that setting, with the tuning
bench on one worker, was made beside the last hand simulations. Its tuning bench held its three
slots for 25 to 35 minutes, and the loop benches started only 30 minutes into the run, so the
tuning bench went back to three workers.

The tuning sweep and the core's row
-----------------------------------

The bench ``tuning`` sweeps every code and gives the four tuning rows. Its three transients split
the codes where the blocks bench split them before, and its figures at typical are those of the
last whole run to the printed digit. A first run with two transients, codes 0 to 31 and 32 to 63,
gave fmin 3.45333 GHz, fmax 4.47209 GHz, overlap 9.945 and amplitude spread 1.760%, against 3.45312
GHz, 4.47209 GHz, 9.935 and 1.834% from three. The first code of each transient runs from the
tank's start-up rather than from a code step, and its amplitude at vmid moved by up to 0.8% (codes
22, 32 and 43) and its frequency by up to 1.1 MHz with the split. Code 63 is swept down in one split
and up in the other, which moved its amplitude by 0.08% and the spread that it sets by 0.07 points.

The core bench of ``signoff/vco_core.toml`` runs code 0 at vctrl 0.85 V alone, one transient of
about 16 ns, with the sweep's schedule and measure. A deck of one code keeps the tail filter in, as
in lock, so the bench holds its bypass on as the sweep does. With the filter in, the point gave
4.4657 GHz at typical, and with the bypass on 4.4709 GHz, against 4.4721 GHz for the same point in
the sweep, where it comes 9 ns later after the codes' lower vctrl points.

.. list-table::
   :header-rows: 1

   * - Run on the extracted core, at typical unless named
     - Wall (min)
     - CPU (min)
   * - ``signoff sim`` tuning, 3 workers
     - 5.5
     - 15.3
   * - ``signoff sim`` tuning, 2 workers
     - 8.2
     - 15.9
   * - ``signoff sim`` core, 1 worker
     - 0.35
     - 0.34
   * - ``signoff sim`` blocks, 1 worker
     - 17.7
     - 17.8
   * - ``signoff sim`` loop, 2 workers
     - 23.5
     - 38.4
   * - ``signoff sim`` bank, 2 workers
     - 6.1
     - 11.3
   * - ``signoff run signoff/vco_core.toml``, three corners, DRC, LVS, extraction and fault
     - 0.47
     - 1.2

These runs were made in a worktree while other simulations used three to five of the eight cores.
The blocks bench's 23 decks took 17.5 CPU-minutes of ngspice, 4.5 of them in the band choice, and
its fit and noise decks took turns on the one worker for 12 minutes.

Bench times of the whole run
----------------------------

The times below come from the whole ``.ci/run`` of commit 49936b7, made in a clean clone on eight
cores with an empty HOME and nothing else running, as ``python3 -m shalor.bench_times`` printed
them. That run had the benches as they are now, six bench runs at a time, no deck shared and no
priority set. The loop bench's closed runs took 28.0 / 21.4 / 33.0 CPU-minutes there, against
19.8 / 16.0 / 25.7 in the run of commit 556ddcb. A hand run of the loop bench at fast on the
constant-gm bias afterwards, with nothing else running, took over 33 CPU-minutes in its closed run
too, so the oscillator's new bias does not account for that. The spec check took 70.9 minutes. Each time runs from the bench's first command file to the last file it wrote.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit (min)
     - typ / slow / fast (min)
   * - loop
     - 45
     - 38.2 / 29.2 / 44.5
   * - blocks
     - 45
     - 25.8 / 23.1 / 29.0
   * - tuning
     - 45
     - 14.7 / 10.2 / 17.4
   * - bank
     - 25
     - 13.4 / 11.8 / 15.4
   * - postdiv
     - 30
     - 12.1 / 10.3 / 11.5
   * - postdiv_core, slow at -40 °C
     - 90
     - 40.6
   * - postdiv_start, slow at -40 °C
     - 30
     - 18.0
   * - postdiv_open, typ
     - 30
     - 18.3
   * - flow
     - 30
     - 8.3
   * - logic
     - 15
     - 5.3
   * - pump, 8 samples at typ
     - 30
     - 0.3 to 0.7

The fault check took 14.0 minutes, and its longest bench, the blocks bench rerun at slow under the
filter resistor's planted fault, 13.9. The whole ``.ci/run`` took 86.4 minutes and ended with
``signoff/shalor.toml`` OPEN on the two start-up rows and ``signoff/vco_core.toml`` PASS.

The loop bench at fast ended half a minute inside its limit. It spent about 10 minutes on its band
choice and first preset runs before its closed run started, and the closed run then ran at 0.97 of a
core. The earlier whole runs,
of commits 556ddcb and f44d794, shared decks between benches and gave the loop bench 32.2 / 19.2 /
28.3 and 39.1 / 27.3 / 34.9 minutes.

The extracted core makes the loop deck slower. A 6 ns hand run of the loop's preset deck at
typical, one ngspice run at a time on an idle machine, took 26.3 s of CPU with the extracted core,
17.6 s with the schematic core, 19.3 s with the extracted core less the RF gate model that
signoff's extraction gives the cross-coupled pair, and 24.2 s with every coupling capacitor of the
extraction put to ground. The RF gate model costs more per time point and takes 10% more time
points. Two 40 ns hand runs of the sweep deck at typical, side by side with three
other decks, gave the same picture, 27.8 s of CPU with the RF gate model and 19.2 s with it set
off.

No whole run gives the 60% of every limit that a slower machine needs, and the loop bench at fast
cannot reach it even alone, because its closed run is about 26 CPU-minutes of one ngspice thread.
``signoff/pending`` lists the bench time.
