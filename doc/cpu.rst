CPU time of the loop bench
==========================

The loop bench runs the whole transistor deck, with every block of ``spice/shalor_analog.sp`` and
the bench's kit buffers, for 40 reference cycles after the step. Before the closed-loop run it times
the deck: one run stops after the operating point and its first time step, and one runs 2 ns. It
prints both CPU times, the transient rate from their difference, and the closed-loop run's
projected and actual CPU.

The first whole ``signoff run`` of this tree, with eight to nine ngspice runs sharing eight cores,
gave these figures. That run's timing step was a single 2 ns run, operating point included.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 ns with its operating point (s)
     - Closed-loop run (s)
     - Simulated (ns)
     - Rate (s/ns)
   * - typ
     - 38.9
     - 1536
     - 338.8
     - 4.5
   * - slow
     - 39.4
     - 1426
     - 339.6
     - 4.2
   * - fast
     - 35.0
     - 1556
     - 338.5
     - 4.6

The operating point takes most of the 2 ns timing run, since the closed-loop rate puts 2 ns of
transient at about 9 s. The closed-loop run takes about 26 minutes of CPU a corner, under the
30 minutes that the specification allows before its two-run form is needed, so the bench runs the
40 cycles on transistors. The oscillator sweep of the blocks bench took 427 s and the detector and
pump deck 46 s at typical. The whole run took 44 minutes on eight cores. The same run in a clean
clone under ``.ci/run`` spent 31 minutes in its spec check, just over the 30 minutes that CI aims
at. The loop bench at the fast corner starts last and sets that time.
