CPU time of the loop bench
==========================

The loop bench runs the whole transistor deck, with every block of ``spice/shalor_analog.sp`` and
the bench's kit buffers, for 40 reference cycles after the step. Before its closed-loop run it
times the deck: one run stops after the operating point and its first time step, and one runs
2 ns. It prints both CPU times, the transient rate from their difference, and the closed-loop
run's projected and actual CPU.

These figures are from the whole ``signoff run`` that ``.ci/run`` made in a clean clone of this
tree, with the benches of all corners sharing eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating point (s)
     - 2 ns with its operating point (s)
     - Rate (s/ns)
     - Projected closed run (min)
     - Closed run (min)
   * - typ
     - 13.9
     - 19.5
     - 2.8
     - 16.1
     - 17.4
   * - slow
     - 15.3
     - 21.4
     - 3.1
     - 17.9
     - 16.3
   * - fast
     - 13.0
     - 19.7
     - 3.4
     - 19.6
     - 17.9

The closed-loop run takes about 17 minutes of CPU a corner, under the 30 minutes that the
specification allows before its two-run form is needed, so the bench runs the 40 cycles on
transistors. The band choice before it, one oscillator transient over 64 codes at vmid and one over
three codes at nine vctrl values, adds about 3 minutes. The spec check of that run took 30 minutes
on eight cores, at the 30 minutes that CI aims at. The loop bench at the fast corner starts last
and sets that time.

An earlier whole run, made while other simulations shared the machine, gave 26 minutes of CPU for
each closed-loop run and took 44 minutes. Its timing step was a single 2 ns run, operating point
included.
