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

The passives crossings need their own corners, so you run them from a scratch configuration that
holds the same cells, the ``postdiv`` bench and the ``postdiv_pulse`` row. The bench's deck holds
every node to ground through 10 GΩ, without which the operating point fails at ss and -40 °C.

Results
-------

Every figure below is schematic except the oscillator bank's, which runs the extracted core. The
bench figures come from ``signoff sim`` on the change bench, the bank bench and the blocks bench, the
chain figures from hand-run chain decks, and the bias figures from hand runs of the bias generator
alone, each at the crossing named.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Result
   * - Post-divider, with the chain
     - Slow and cold
     - Every change ends at the selected clock. min_pulse_ratio 0.4194, gate_setup_c4_ps -53.3
     - Fails the row, from the 4.0 GHz enable timing, open
   * - cml2cmos, 2.0 GHz copy
     - Slow and cold
     - c2 duty 46.5% with a 4.0 GHz, 0.863 V tank.
     - Works
   * - cml2cmos, 4.0 GHz
     - Slow and cold
     - c4 duty 53.1% at 4.0 GHz and 58.0% at 4.653 GHz
     - Works
   * - cml_div2
     - Slow and cold
     - Divides at 4.0 GHz, each output swinging from 0.66 to 1.11 V
     - Works
   * - tspc_div2
     - Slow and cold
     - c1, q2 and q3 at 1.0, 0.5 and 0.25 GHz, duty 49.8 to 50.7%
     - Works
   * - bias_gen
     - Slow and cold
     - Oscillator and divider outputs 31.1 µA and pump output 43.6 µA, against 50.3 and 50.6 µA
       at typical, vmid 0.564 V
     - Works
   * - Oscillator bank, extracted core
     - Slow and cold
     - The code changes from 31 to 32 and back settle within 1 MHz in 27 and 28 ns. The search
       keeps code 21 at 4.0001 GHz, and drift_reach is 32.9 MHz. ``signoff sim
       signoff/shalor.toml bank --corner slow --at temp=-40 --at vdd=1.14``, run ``bank_cold``
     - Works
   * - Loop filter, precharge
     - Slow and cold
     - vctrl within 1% of vmid (0.564 V) 0.58 µs after enable, the switch and divider 1.97 kΩ and the
       bypass 124 Ω as the fit reads them, from the fit's filter deck in the blocks bench
       (``signoff sim signoff/shalor.toml blocks --corner slow --at temp=-40 --at vdd=1.14``, run
       ``blocks_cold``)
     - Works
   * - Post-divider, with the chain
     - Fast and hot at low supply
     - min_pulse_ratio 0.4591, gate_setup_c4_ps 61.2
     - Meets the row
   * - cml_div2
     - Fast and hot at low supply
     - c2 period 499.8 ps with 49.5% duty from a 4.0 GHz, 0.722 V tank, each output swinging from
       0.40 to 0.98 V.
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
     - Oscillator and divider outputs 77.5 µA, pump output 52.5 µA, vmid 0.568 V
     - Works
   * - Post-divider, with the chain
     - Slow transistors, fast passives
     - min_pulse_ratio 0.4597, gate_setup_c4_ps 10.9
     - Meets the row
   * - bias_gen
     - Slow transistors, fast passives
     - Oscillator and divider outputs 66.1 µA, pump output 51.7 µA, vmid 0.564 V
     - Works
   * - Post-divider, with the chain
     - Fast transistors, slow passives
     - min_pulse_ratio 0.469, gate_setup_c4_ps 60.2
     - Meets the row
   * - bias_gen
     - Fast transistors, slow passives
     - Oscillator and divider outputs 34.6 µA, pump output 49.3 µA, vmid 0.628 V
     - Works

The CML divider's loads are now about 1.1 kΩ and the post-divider's 4.0 GHz enable has five latches.
The slow-and-cold and fast-and-hot rows above come from those circuits. The two passives crossings
were run before that change and have not been repeated. The note on the post-divider's retiming
phase gives the change bench's figures at every corner and the open case at slow and cold.
The bias generator's rows come from its netlist with the pump leg, and were run at all four
crossings.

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

The blocks bench was run by hand at the same two crossings, on the extracted core and schematic
blocks of commit 7726fd1, with ``signoff sim signoff/shalor.toml blocks --corner fast --at temp=125
--at vdd=1.14`` and ``--corner slow --at temp=-40``. At fast, hot and low supply it finished, and
every figure below is the fitted model's or the noise estimate's from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast and hot at low supply
   * - Pump up and down current at the locked vctrl
     - 114.9 and 114.9 µA
   * - Crossover of the fitted model
     - 1.87 MHz
   * - Phase margin of the fitted model
     - 62.4°
   * - Jitter, 10 kHz to 62.5 MHz
     - 0.50 ps
   * - Phase noise at 1 MHz
     - -115.7 dBc/Hz
   * - Normalised in-band floor at 100 kHz
     - -215.6 dBc/Hz
   * - Reference spur
     - -77.6 dBc
   * - Cold start and relock
     - 18.6 and 1.30 µs
   * - Drift reach
     - 35.1 MHz

With the switches as transmission gates, the bank bench finishes at slow and cold (see the Results
table), and the blocks bench there (run ``blocks_cold``, this tree) gets through the fit's filter
deck, but the fit's divider deck ends in a failed transient, with NaN on the post-divider
sequencer's latch nodes. That run was stopped by hand at the time limit of the session before its
sweep and noise decks ended, so the fitted crossover at slow and cold is still not known. The rest
of this paragraph describes the earlier run of commit 7726fd1. At slow and cold the bench stopped in
its first stage. The bank's settle deck steps the code from
31 to 32 and back, and after the step up the tank's frequency was still creeping about 0.1 MHz every
5 ns at the end of its 80 ns hold, from 3.8598 to 3.8666 GHz, as its amplitude fell from 1.51 to
1.42 V. The settling measure refuses a final stretch that still moves, so the bench gave no figure
there. The fit was then run alone at that crossing by hand, from the same header and cells
(``python3 -m shalor.fit``), and its divider deck lost its operating point at the bias generator's
enable node. The fitted crossover at slow and cold is therefore still not known, and both failures
stay open in ``signoff/pending``.

At the slow corner, ``signoff sim signoff/shalor.toml blocks --corner slow`` in
``build/signoff/pumpbias_blocks_slow`` gave a pump current of 89.4 µA at the locked vctrl, a
crossover of 1.98 MHz and a phase margin of 61.5°, where the whole run of commit 994e174 gave
115.8 µA, 2.47 MHz and 58.2° (model fitted to the extracted core and schematic blocks).

Blocks not run
--------------

This note covers only the blocks above. The oscillator core and coil, the phase detector, the
charge pump and the loop filter are run at these crossings with their own benches.
