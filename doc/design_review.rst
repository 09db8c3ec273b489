Design review
=============

The plan was reviewed before any circuit was designed, against the specification and its locked
limits alone. Each finding below was worked as a concrete case, and the plan now carries its fix.
The last column names the bench or run that covers it in this tree. Where that part is not built
yet, it names the part that will carry it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 8 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search lands above the target
     - Keeping a bit only for a count above 256 ends on the last band still fast, up to two steps
       above 4.0 GHz at vmid. A band that reaches only about two steps below vmid then locks with
       vctrl outside compliance, and the final band is never counted.
     - high
     - Keep the bit for a count of at least 256, count the final band in a seventh window and
       fail calibration beyond one count. Each band must reach two mean steps below and above
       vmid.
     - The blocks bench prints each band's reach below and above vmid at every corner. The logic
       bench with references outside the bank comes with the control logic.
   * - 2
     - A reference just outside the bank hangs or chatters
     - At 142.2 MHz the top band counts 253 or 254 and passes, but the varactor cannot reach it.
       Without a first-lock timeout the sequencer waits forever or toggles lock.
     - high
     - A 1024-cycle timeout after closing the loop, and a loss of lock within 4096 cycles of lock,
       each recalibrate once and then set cal_fail.
     - The logic bench and the flow's 6.5 ns constraint on ref_clk, both with the control logic.
   * - 3
     - The loop bench's preset decides the lock and agreement rows
     - A preset vctrl interpolated from three sweep points is 2 to 4 MHz off, and 4 MHz alone
       gives 56 ps of lock error.
     - high
     - Find the preset by secant in short open-loop runs of the same deck with the same time step,
       within 1 MHz, and report what remains.
     - The loop bench (``shalor/loop.py``) prints ``preset_offset_mhz`` beside ``lock_error_ps``.
   * - 4
     - The kit flip-flop's clear makes the reset pulse three to five times longer than planned
     - sg13g2_dfrbp_1 clears in 0.24 ns typical and 0.38 ns slow, so the pulse is about 0.5 and
       0.75 ns. At 5% pump mismatch the static offset alone is 25 to 37 ps.
     - high
     - Budget the lock row as 18 ps residual, 12 ps static and 5 ps preset, and hold the pump's
       systematic mismatch at the locked vctrl to 1.5%.
     - The blocks bench prints the measured reset pulse and the systematic mismatch at the locked
       vctrl at every corner.
   * - 5
     - The model cannot represent a reference loss
     - A model that steps only on reference edges has no divider edges to clock the watchdog and
       cannot hold DN on, while the circuit droops vctrl by 0.1 to 0.17 V.
     - high
     - An event-driven model on every reference and divider edge, with the PFD state, the pump
       current against vctrl and the leakage.
     - The loop model and the droop run on the PFD, pump and filter transistors, both with the
       model.
   * - 6
     - Select bits cross into the 1.0 GHz domain one at a time
     - A change from 01 to 10 with 20 to 50 ps of skew reads 00 for a cycle, so the 4.0 GHz path
       turns on between and the output carries 125 ps pulses.
     - high
     - The logic holds the code and toggles sel_req. The post-divider synchronises the toggle and
       only then loads both bits.
     - The postdiv bench, which sweeps the change instant with skewed bits. The write of code 3
       comes with the register block.
   * - 7
     - The 4.0 GHz gate's enable has no defined phase to its clock
     - A clock-to-output spread of 0.2 to 0.43 ns, about one 4.0 GHz period, lets the enable meet
       the gate latch's closing edge and cut the first or last pulse.
     - medium
     - Retime each path's enable on that path's own clock before its gate.
     - The postdiv bench, at every corner.
   * - 8
     - A reference absent at enable, or lost during the search
     - With the bias enabled from the reference domain, an absent reference leaves everything off.
       A loss during a count adds over 1000 divider cycles to it.
     - medium
     - CTRL.enable turns the bias on directly, and a loss during calibration discards the count and
       restarts when the reference returns.
     - The logic bench, with the control logic.
   * - 9
     - The static phase error figure cancels itself
     - Subtracting the full model, which holds the measured mismatch, removes the offset that the
       row measures.
     - medium
     - Subtract a model run with mismatch and asymmetry set to zero.
     - The loop bench's ``static_phase_error_ps``, with the model.
   * - 10
     - The CPU budget does not close
     - 450 to 600 transistors, 192 separate oscillator runs and a loop bench that repeats the sweep
       give 26 to 35 minutes of CI on 8 cores.
     - medium
     - Sweep the oscillator in one transient a corner, let the loop bench measure only what it
       needs, and time 2 ns of the loop deck before fixing the 40-cycle plan.
     - The timed 2 ns run in ``doc/cpu.rst`` and each bench's time in the CI log.
   * - 11
     - Trapezoidal error shifts the tank frequency
     - At 50 steps a cycle the trapezoidal rule lowers a 4.0 GHz tank by about 0.13%.
     - medium
     - Every oscillator bench and the loop deck share one maximum time step
       (``shalor.MAX_STEP_S``).
     - The loop bench's preset offset.
