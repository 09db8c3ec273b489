Crossings of the divider chain and post-divider
===============================================

The divider chain, the two CML-to-CMOS buffers, the post-divider and the bias generator are each
run once by hand at the crossings that the specification's ranges allow. These runs are outside CI
and are not signed off. A failure found here is mended or listed in ``signoff/pending``.

The post-divider change bench drives ``postdiv`` from the real chain. The bias generator biases the
CML divider, one buffer takes c4 from the tank, and the divider, the other buffer and the four TSPC
stages give c2 and c1. One run of that bench at a crossing therefore exercises every one of these
blocks, and its function check fails if any clock is wrong. Where it failed, a short chain deck of
the same netlist, 14 ns with the output left at 4.0 GHz, shows which block broke. The bias generator
is also run alone, with each output sunk in a diode, to read its currents and its mid-rail
voltage 1.1 µs after ``en``.

Running the crossings
---------------------

You run the bench at a crossing with ``signoff sim``, which leaves each run's deck and log in the
folder given by ``--out``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, passives, temperature, supply
     - Command
   * - Slow and cold
     - ss, wcs, -40 °C, 1.14 V
     - ``signoff sim signoff/shalor.toml postdiv --corner slow --at temp=-40``
   * - Fast and hot at low supply
     - ff, bcs, 125 °C, 1.14 V
     - ``signoff sim signoff/shalor.toml postdiv --corner fast --at temp=125 --at vdd=1.14``
   * - Slow transistors, fast passives
     - ss, bcs, 125 °C, 1.14 V
     - a scratch copy of the configuration with this corner
   * - Fast transistors, slow passives
     - ff, wcs, -40 °C, 1.26 V
     - a scratch copy of the configuration with this corner

The change bench drives the tank with a current through the coil, which swings it more at slow and
cold than the oscillator core does. The ``postdiv_core`` bench takes the clocks from the extracted
core instead, at band 18 and vctrl 0.582 V, biased from the bias generator. It has its own row at
that crossing alone, and you run it with ``signoff sim signoff/shalor.toml postdiv_core --corner slow
--at temp=-40``.

The passives crossings need their own corners, so you run them from a scratch configuration that
holds the same cells, the ``postdiv`` bench and the ``postdiv_pulse`` row. The bench's deck holds
every node to ground through 10 GΩ, without which the operating point fails at ss and -40 °C.

Results
-------

Every figure below is schematic except the oscillator bank's and the two rows driven by the core,
which run the extracted core. The
bench figures come from ``signoff sim`` on the change bench, the bank bench and the blocks bench, the
chain figures from hand-run chain decks, and the bias figures from hand runs of the bias generator
alone, each at the crossing named. The divider rows come from the divider fed by its own bias leg,
six of its load cells across two fifths of the supply, and from the five-latch 4.0 GHz enable.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Result
   * - Post-divider, with the chain
     - Slow and cold
     - Every change ends at the selected clock. min_pulse_ratio 0.4731, gate_setup_c4_ps -48.5
     - Meets the row. The 4.0 GHz turn-off lands late, open
   * - Post-divider, driven by the core
     - Slow and cold
     - Every change ends at the selected clock. min_pulse_ratio 0.4610 from a 1.016 V tank. On the
       constant-gm bias select 0 gave no clock after out_en or after either change back to it
     - Meets the row
   * - cml2cmos, 4.0 GHz, driven by the core
     - Slow and cold
     - c4 duty 53.9% at the post-divider's input, against 69.6% from a 0.714 V tank on the
       constant-gm bias
     - Works
   * - cml2cmos, 2.0 GHz copy
     - Slow and cold
     - c2 duty 49.7%, rising 127.9 ps after a fall of c4, with a 4.0 GHz, 0.865 V tank
     - Works
   * - cml2cmos, 4.0 GHz
     - Slow and cold
     - c4 duty 53.1% at 4.0 GHz and 58.0% at 4.653 GHz
     - Works
   * - cml_div2
     - Slow and cold
     - Divides at 4.0 GHz, each output swinging from 0.39 to 1.05 V
     - Works
   * - tspc_div2
     - Slow and cold
     - c1, q2 and q3 at 1.0, 0.5 and 0.25 GHz, duty 49.8 to 50.7%
     - Works
   * - bias_gen
     - Slow and cold
     - Oscillator output 55.9 µA, divider output 62.8 µA and pump output 43.7 µA, against 64.8,
       72.6 and 50.5 µA at typical, vmid 0.564 V
     - Works
   * - Oscillator bank, extracted core
     - Slow and cold
     - The code changes from 31 to 32 and back settle within 1 MHz in 28 and 27 ns. The search
       keeps code 20 at 4.0128 GHz, and drift_reach is 33.6 MHz. ``signoff sim
       signoff/shalor.toml bank --corner slow --at temp=-40 --at vdd=1.14``, run ``bank_cold``
     - Works
   * - Loop filter, precharge
     - Slow and cold
     - vctrl within 1% of vmid 0.58 µs after enable, from the fit's filter deck in the blocks bench
       (``signoff sim signoff/shalor.toml blocks --corner slow --at temp=-40 --at vdd=1.14``, run
       ``blocks_cold``)
     - Works
   * - Post-divider, with the chain
     - Fast and hot at low supply
     - min_pulse_ratio 0.4591, gate_setup_c4_ps 61.2
     - Meets the row
   * - cml_div2
     - Fast and hot at low supply
     - c2 duty 49.6%, rising 42.0 ps after a fall of c4, from a 4.0 GHz, 0.722 V tank, each output
       swinging from 0.41 to 0.99 V
     - Works
   * - cml2cmos, both
     - Fast and hot at low supply
     - c4 and c2 toggle at 250 and 500 ps with no missing edge
     - Works
   * - tspc_div2
     - Fast and hot at low supply
     - c1, q2 and q3 at 1.0, 2.0 and 4.0 ns, duty 50.2 to 50.4%
     - Works
   * - bias_gen
     - Fast and hot at low supply
     - Oscillator output 67.3 µA, divider output 74.9 µA, pump output 52.5 µA, vmid 0.569 V
     - Works
   * - Post-divider, with the chain
     - Slow transistors, fast passives
     - min_pulse_ratio 0.4609, gate_setup_c4_ps -103.9
     - Meets the row. The 4.0 GHz turn-on lands late, open
   * - cml_div2
     - Slow transistors, fast passives
     - c2 rising 77.9 ps after a fall of c4, each output swinging from 0.48 to 1.02 V
     - Works
   * - bias_gen
     - Slow transistors, fast passives
     - Oscillator output 66.4 µA, divider output 72.0 µA, pump output 51.7 µA, vmid 0.564 V
     - Works
   * - Post-divider, with the chain
     - Fast transistors, slow passives
     - min_pulse_ratio 0.4797, gate_setup_c4_ps 76.6
     - Meets the row
   * - cml_div2
     - Fast transistors, slow passives
     - c2 rising 57.1 ps after a fall of c4, each output swinging from 0.32 to 1.05 V
     - Works
   * - bias_gen
     - Fast transistors, slow passives
     - Oscillator output 63.1 µA, divider output 71.2 µA, pump output 49.3 µA, vmid 0.628 V
     - Works

The two rows driven by the core come from ``signoff sim signoff/shalor.toml postdiv_core --corner
slow --at temp=-40``, run ``core_cold_band18``, with the extracted core at band 18, and the figures
on the constant-gm bias from run ``core_cold_before`` of the same bench at band 20, which the search
kept on that bias. The other cml2cmos row for the
4.0 GHz buffer and the tspc_div2 rows come from chain decks run before the divider's bias leg. With the leg, the change bench measured c4, c2 and c1 within 0.5% of 250, 500
and 1000 ps at every crossing and corner, so every clock of the chain was right. The change bench's rows at slow and cold and at
fast and hot come from ``signoff sim signoff/shalor.toml postdiv --corner slow --at temp=-40`` and
``--corner fast --at temp=125 --at vdd=1.14``, and the two passives rows from a scratch
configuration with those corners. At typical, slow and fast the same bench gives 0.4787, 0.4599
and 0.4797, with gate_setup_c4_ps 56.4, 30.5 and 76.3.

At slow and cold the 4.0 GHz turn-off reaches the output stage 37 to 49 ps into the low phase of
c4_drive and leaves runts of up to 0.17 V at the clock pin at four of its five turn-offs. It stayed
between -48 and -56 ps while c2 moved from 204 to 128 ps after c4, so it comes from the enable
latches at cold and not from the divider, and it stays open in ``signoff/pending``. The note on the
CML divider's bias swing gives the delay of c2 after c4 at every crossing, before and after the
leg.

At slow transistors with fast passives every 4.0 GHz turn-on reaches the output stage about 100 ps
into the low phase of c4_drive and leaves runts of 0.28 to 0.36 V at the pin at five of its six
turn-ons. The same bench with the constant-gm bias gave -113.7 ps there, and its change to 4.0 GHz
at 59.855 ns opened only after the bench's next change, so the passives crossing failed before the
leg as well. It stays open in ``signoff/pending``.

Hand-run probe decks of the change bench, which write the output of each enable latch, show the
cause at both crossings. Each latch is one clocked inverter, and there its edge reaches the rail
only near the end of a c4 phase. A latch that closes on a half-swung node leaves it to its minimum
keeper, which finishes the edge a cycle late or pulls it back.
``doc/failures/postdiv-enable-latch-hops.md`` gives the waveforms and the sizings and latch types
tried. The best of them met both crossings in the probes and gave gate_setup_c4_ps 32.4 at slow
transistors with fast passives in the whole bench, but it failed the row at slow (0.4289) and left a
0.15 V runt at slow and cold, so the netlist is unchanged and both figures above still stand.

The bias generator's rows come from runs of it alone with the divider's output sunk in a copy of the
divider's diode and the pump's output in the pump's. The oscillator's output now mirrors the pump's
leg, and its figures come from later hand runs with that output sunk in a copy of the core's diode.
On the constant-gm core it gave 31.6, 78.0, 66.0 and 34.8 µA at the four crossings in the same runs
(``doc/failures/postdiv-core-slow-cold.md``). The divider's leg reaches 99% of its current within 52
to 136 ns of ``en`` at every crossing.

Charge pump at the crossings
----------------------------

The pump takes its reference from the bias generator's pump leg, a fixed fraction of the supply
across a cell of the zero resistor, so the pump current times the zero resistor holds over process
and temperature. The pump bench was run by hand at the two crossings that ``--at`` reaches, and
with ``signoff sim`` at the three corners for comparison, with 8 mismatch samples each. The up
current is read at vctrl 0.6 V. Every figure is schematic.

.. list-table::
   :header-rows: 1

   * - Crossing or corner
     - Command and run
     - Up current over 8 samples
     - Worst mismatch
   * - Slow and cold
     - ``signoff sim signoff/shalor.toml pump --corner slow --at temp=-40``,
       ``build/signoff/pumpbias_slow_cold``
     - 87.0 to 92.3 µA
     - 2.27%
   * - Fast and hot at low supply
     - ``signoff sim signoff/shalor.toml pump --corner fast --at temp=125 --at vdd=1.14``,
       ``build/signoff/pumpbias_fast_hot_low``
     - 113.1 to 117.5 µA
     - 1.99%
   * - Typical
     - ``signoff sim signoff/shalor.toml pump --corner typ``, ``build/signoff/pumpbias_typ``
     - 106.7 to 111.9 µA
     - 1.98%
   * - Slow
     - ``signoff sim signoff/shalor.toml pump --corner slow``, ``build/signoff/pumpbias_slow``
     - 88.1 to 91.7 µA
     - 2.45%
   * - Fast
     - ``signoff sim signoff/shalor.toml pump --corner fast``, ``build/signoff/pumpbias_fast``
     - 130.8 to 138.1 µA
     - 1.44%

Fed from the constant-gm bias, the pump gave 63.9 to 72.2 µA at slow and cold and 160.9 to 166.9 µA
at fast, hot and low supply. Times the zero resistor's cell at each crossing, taken from the same
hand runs of the bias generator, the pump now gives 0.89 to 0.94 V at slow and cold and 0.97 to
1.01 V at fast, hot and low supply, where it gave 0.65 to 0.74 V and 1.38 to 1.44 V.

Between the corners most of what is left is the supply, because the leg's reference is two fifths
of it. The two crossings share 1.14 V, and there the leg holds 0.45 V across its cell at both. The
rest is the pump's own gain from its reference to its up current, about 2.05 at slow and cold and
2.2 at fast and hot.

Mid-rail switches at the crossings
----------------------------------

The tail filter's bypass in the oscillator core and the loop filter's precharge and zero-resistor
bypass pass a voltage near mid-rail. Each is a transmission gate of half-micron devices with
half-size dummies on the side whose charge matters. ``python3 -m shalor.switches --out DIR`` writes
``benches/switches.sp`` with the kit's models at each crossing and the schematic cells, sweeps the
passed voltage from 0.3 to 0.9 V with each switch closed and open, and prints each switch's largest
on-resistance from 0.55 to 0.62 V. It also prints the open filter's leakage at vctrl 0.35 and 0.85 V
and the capacitance that the open filter puts on vctrl, and fails when a switch is above 1 kΩ.
``--cells`` takes the two netlists from another folder, which ran the switches that these replaced.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Precharge switch
     - Zero-resistor bypass
     - Tail filter bypass
     - Open filter's leakage at 0.35 / 0.85 V
   * - Typical
     - 326 Ω (306 Ω before)
     - 326 Ω (1.52 kΩ)
     - 265 Ω (3.06 kΩ)
     - -0.59 / 0.27 nA
   * - Slow
     - 585 Ω (529 Ω)
     - 585 Ω (2.59 kΩ)
     - 540 Ω (8.36 kΩ)
     - -9.29 / -3.41 nA
   * - Fast
     - 179 Ω (170 Ω)
     - 179 Ω (765 Ω)
     - 137 Ω (1.19 kΩ)
     - -1.95 / 0.52 nA
   * - Slow and cold
     - 651 Ω (591 Ω)
     - 651 Ω (12.3 kΩ)
     - 588 Ω (105 kΩ)
     - -0.06 / 0.06 nA

Every figure is schematic, from ``python3 -m shalor.switches`` on this tree in run ``final``, and
the figures in brackets come from the same command with ``--cells`` on the netlists of commit
6301b1d in run ``old``. Each worst case lies at 0.62 V, where the NMOS weakens. The old precharge
switch already had half-micron devices and met 1 kΩ, while the minimum-length bypasses did not. At a
length of 0.13 µm the kit's NMOS has a higher threshold at ss and -40 °C than at 0.5 µm, so a hand
sweep of single devices of equal W/L there, not kept in the tree, gave 2.5 to 22 kΩ at 0.13 µm
against 190 to 395 Ω at 0.5 µm over 0.55 to 0.62 V.

The open filter now puts 0.27 to 0.32 pF on vctrl, against 0.04 pF before, because the dummies are
on while the loop runs. That adds about a twelfth to the loop's C2. Its leakage at 125 °C is at most
9.3 nA, against 3.0 nA before. A hand operating point of the core alone at the locked band with
50 µA into ibias puts the tail gates -0.9 to +0.7 mV from ibias once the bypass opens, and the diode
at 0.34 to 0.44 V.

Loop at the crossings
---------------------

The blocks and bank benches were run by hand at all four crossings on this tree, with the
extracted core, the schematic blocks, the mid-rail switches as transmission gates and the CML
divider on its own bias leg, but before the oscillator took its current from the pump's leg, so
they have not been run with the oscillator's present bias. The blocks bench then covered the
oscillator's sweep, which the bench tuning runs now, the detector, the pump, the loop filter and its
precharge, the fitted loop, the noise estimate and start-up on the fitted model, and the bank bench
the bank's loss, its code settling and the drift. The two
temperature crossings ran with ``signoff sim signoff/shalor.toml blocks --corner slow --at temp=-40
--at vdd=1.14`` and ``--corner fast --at temp=125 --at vdd=1.14``, and the two passives crossings
from a scratch configuration with those corners and the same two benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow and cold
     - Fast and hot at low supply
     - Slow transistors, fast passives
     - Fast transistors, slow passives
   * - Lowest and highest frequency (GHz)
     - 3.391 and 4.512
     - 3.526 and 4.478
     - 3.598 and 4.616
     - 3.329 and 4.329
   * - Least band overlap (band steps)
     - 11.48
     - 10.60
     - 10.83
     - 8.79
   * - Amplitude spread over the bank
     - 7.9%
     - 4.1%
     - 1.5%
     - 1.6%
   * - Locked code and vctrl
     - 20, 0.584 V
     - 23, 0.565 V
     - 32, 0.597 V
     - 10, 0.602 V
   * - Pump up current at the locked vctrl
     - 89.4 µA
     - 114.9 µA
     - 106.2 µA
     - 113.0 µA
   * - Crossover and phase margin of the fitted model
     - 2.12 MHz, 59.4°
     - 1.83 MHz, 60.7°
     - 1.72 MHz, 61.5°
     - 2.39 MHz, 56.0°
   * - Precharge within 1% of vmid
     - 0.58 µs
     - 0.42 µs
     - 0.46 µs
     - 0.50 µs
   * - Jitter, 10 kHz to 62.5 MHz
     - 0.62 ps
     - 0.50 ps
     - 0.64 ps
     - 0.42 ps
   * - Phase noise at 1 MHz
     - -116.8 dBc/Hz
     - -116.1 dBc/Hz
     - -115.7 dBc/Hz
     - -116.7 dBc/Hz
   * - Reference spur
     - -72.1 dBc
     - -78.2 dBc
     - -77.0 dBc
     - -77.1 dBc
   * - Cold start and relock
     - 18.6 and 1.29 µs
     - 18.5 and 1.45 µs
     - 18.4 and 1.42 µs
     - 18.4 and 1.72 µs
   * - Code settle, 31 to 32 and back
     - 28 and 27 ns
     - 18 and 17 ns
     - 23 and 19 ns
     - no figure, see below
   * - Drift reach
     - 33.6 MHz
     - 29.3 MHz
     - 23.6 MHz
     - no figure, see below

Every figure that a row of the specification judges at the corners meets that row at all four
crossings. The least phase margin, 56.0° with fast transistors and slow passives, lies 1° above the
row, and the open loop filter's transmission gates take about 1° of it by the 0.27 to 0.32 pF that
their dummies put on vctrl. At slow and cold the margin is 59.4°, against 60.8° in the earlier run
with the NMOS-only switches and the divider's bias leg.

With fast transistors and slow passives, the bank bench stopped at its code settle. The tank came
within 1 MHz of its final frequency 28 ns after the step from 31 to 32, but the two halves of the
last 10 ns of the 80 ns hold differed by 0.126 MHz, just over the 0.125 MHz that the settle measure
allows a settled stretch, and the 5 ns readings still rose about 0.37 MHz from 40 to 80 ns after the
step. The measure therefore gave no figure, and the bench printed no drift reach either, although
its drift runs finished and the search kept codes 11 and 12 at -40 °C and code 7 at 125 °C. It
stays open in ``signoff/pending``.

Each run is named by its ``--out`` folder, ``blocks_cold``, ``blocks_fast_hot``, ``blocks_ss_bcs``,
``blocks_ff_wcs``, ``bank_cold``, ``bank_fast_hot``, ``bank_ss_bcs`` and ``bank_ff_wcs``. The folders
are not kept.
