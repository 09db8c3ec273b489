Block swaps in the development loop
===================================

The loop was first closed on behavioural models of every block (``benches/behavioural/``), and
then one group of blocks at a time was swapped for its transistors, keeping the loop locked at each
stage. ``make swaps STAGE=N`` runs stage N at the typical corner with the loop bench's own steps: a
2 ns timing run, a secant preset on the open-loop deck, and 40 reference cycles after a 100 ps step.
The behavioural oscillator runs at 4.0 GHz at vctrl 0.6 V with 120 MHz/V, so its band code is
fixed until the oscillator itself is swapped.

Every figure below is from one run of that stage at the typical corner (schematic for the swapped
blocks, behavioural for the rest). Lock error is the largest phase error over the last 8 of the 40
cycles, and the settled error is their mean. CPU is that of the 2 ns timing run, operating point
included. Stages 0 to 4 ran with the first pump and filter, sized for the planned 120 MHz/V, and
stage 5 with the pump and filter resized for the measured gain
(``doc/failures/loop-kvco-twice-the-plan.md``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Blocks on transistors
     - Lock error (ps)
     - Settled error (ps)
     - CPU (s/ns)
     - What broke
   * - 0
     - none
     - 15.3
     - -13.8
     - 0.74
     - Nothing. The undershoot after the step decays with the filter zero's time constant.
   * - 1
     - loop_filter
     - 16.3
     - -14.3
     - 1.1
     - Nothing.
   * - 2
     - charge_pump, bias_gen
     - 15.1
     - -13.8
     - 1.5
     - Nothing.
   * - 3
     - pfd
     - 8.5
     - -7.0
     - 3.9
     - Nothing. The kit flip-flops' longer reset pulse changes the damping slightly.
   * - 4
     - cml_div2, cml2cmos, tspc_div2
     - 40.2
     - -39.2
     - 7.4
     - The operating point failed to converge (``doc/failures/loop-operating-point.md``). With the
       clocks held low through it, the loop locked, with a deeper undershoot after the step.
   * - 5
     - vco_core, coil
     - 15.2
     - -14.4
     - 9.6
     - The measured Kvco near 4.0 GHz was 349 MHz/V, about three times the behavioural model's, so
       the pump and filter were resized before this stage. The tuning deck's preset estimate was
       7 MHz off in the whole deck, and the secant took two open-loop runs to reach 0.52 MHz.
   * - 6
     - postdiv
     - 15.0
     - -14.2
     - 9.7
     - Nothing. This stage is the loop bench itself, and its figures are from the whole
       ``signoff run`` in a clean clone (``README.md``). An earlier whole run on a busier machine
       gave 19.5 s/ns for the same 2 ns, so this column follows the load as much as the deck.
