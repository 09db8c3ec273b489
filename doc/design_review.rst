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

Second review, after the first transistor loop
----------------------------------------------

The plan was reviewed again once the first loop had been built and measured. Each case was worked
by hand against the plan and the measured figures of that loop, and nothing was simulated for the
review itself. Each fix is now in the plan, and the last column names what covers it in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 8 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A band chosen at one end of the temperature range may not hold 4.0 GHz at the other
     - Calibrated at -40 °C and warmed to 125 °C while locked, the coil's Q, the varactor's
       threshold and the MOS capacitances all lower the band. A band that started high in its
       reach runs out of vctrl, and the plan recalibrated only after an early loss of lock.
     - high
     - The band that the search picks at either end must reach 4.0 GHz within vctrl 0.35 to
       0.85 V at the other end, with the same process and supply. A late loss of lock gates the
       output, waits 1024 cycles from the held band and then recalibrates with its attempts
       counted anew.
     - The project row ``drift_reach`` from the blocks bench, and the logic bench's case
       ``late_loss_after_warm_up``.
   * - 13
     - Two select writes while the oscillator is off cancel
     - With no 1.0 GHz clock, writing postdiv_sel 1 and then 2 toggles sel_req twice. The
       post-divider sees no toggle when its clock starts, keeps 4.0 GHz, and CTRL reads back 2.
     - high
     - Before each assertion of out_en, with the clocks running, sel_req toggles once more and the
       logic waits 4 reference cycles.
     - The logic bench's case ``select_writes_while_disabled``, checked against the select that the
       model's post-divider loads. The logic fault removes this toggle and the case catches it.
   * - 14
     - A stale lock state opens the output before relock
     - The lock detector freezes with locked set when the reference stops. When it returns, out_en
       is high on an unlocked clock until a synchronised toggle arrives.
     - high
     - ref_lost clears locked, the output enable and the lock counters asynchronously, released
       synchronously to ref_clk, and relock needs 64 fresh in-window cycles.
     - The logic bench's cases ``loss_at_eight_phases`` and ``loss_while_locked``.
   * - 15
     - Disabling the PLL can stop the clock that closes the output gate
     - bias_en falls at once, but out_en two synchroniser flops later. The tank decays in about
       1 ns, so the post-divider's gate stays open with no clock.
     - medium
     - Clearing CTRL.enable forces out_en low at once from the pclk domain, and bias_en falls
       8 pclk cycles later.
     - The logic bench's case ``disable_and_reenable``.
   * - 16
     - A 25 MHz reference restarts calibration for ever
     - Its edges are five divider cycles apart, so the watchdog trips between them, and each loss
       restarts calibration without counting as an attempt.
     - high
     - The ninth restart within one calibration sets cal_fail. An absent reference restarts
       nothing.
     - The logic bench's case ``reference_at_25_mhz``.
   * - 17
     - A divider-cycle budget for calibration fails a good part after a long reference loss
     - A budget of 16384 divider cycles is used up by a 200 µs loss during the search, so
       cal_fail is set and nothing restarts when the reference returns.
     - high
     - Count restarts, not cycles (finding 16).
     - The logic bench's cases ``reference_absent_at_enable`` and a 200 µs loss in each search
       window.
   * - 18
     - The lock-error budget does not close at fast
     - The budget gave 12 ps of static offset, all of it pump mismatch, but the measured mismatch
       explains only 0.4 ps of the -40 ps that the first loop settled to at fast.
     - high
     - Measure the net charge a cycle at zero input skew at every corner, split it into mismatch,
       switch injection and input-path skew, and mend the cause.
     - The blocks bench prints the three parts at every corner. The loop bench prints
       ``static_phase_error_ps`` beside the lock error.
   * - 19
     - The final count rejects a good band at slow
     - The search leaves the band up to one step above 4.0 GHz, and a step is 17.5 MHz at slow.
       Such a band counts 257.1 in 256 cycles, and a window of one count sets cal_fail.
     - medium
     - Count the seventh window over 512 cycles and accept 510 to 515.
     - The logic bench's case ``band_above_target``.
   * - 20
     - The CPU budget leaves out the drawn core
     - The extracted core's sweep, in the blocks bench and in the core's own configuration, and a
       slower varactor low-pass lengthen every sweep point.
     - medium
     - Put the low-pass pole near 300 MHz, count the core's configuration in the budget and time
       the sweep at each change.
     - Each bench's time and the core configuration's in ``doc/cpu.rst``, from the whole run.
   * - 21
     - A reference loss during calibration had two outcomes
     - Relocking on the trial band in use can wait 1024 cycles to fail, since band 32 reaches only
       3.87 GHz at slow.
     - medium
     - Relock only from closed-loop states. During calibration, discard the count, keep the
       precharge and restart the search when the reference returns.
     - The logic bench's case of a loss in each search window.

Repairs after the first loop
----------------------------

A reading of the first loop's netlists and lock transient found six faults in circuits and benches.
Each one is mended, and its failure note in ``doc/failures/`` says what moved.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 8 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The settled error was read as a static offset
     - The -14 ps at typical is mostly the loop's own undershoot after the step, read near cycle 40
       with a 317 ns zero time constant. At fast the loop settled to -40 ps, which the measured
       pump mismatch does not explain.
     - high
     - Measure the static offset as net charge a cycle on the real filter at the locked vctrl and
       zero input skew, split into pump mismatch, switch injection and input-path skew, and compare
       the transistor step with the model's. Hold vctrl at the preset while the loop bench's tank
       starts, because the varactor's start-up charge lifted vctrl by about 16 mV and drifted the
       closed run (``doc/failures/loop-vctrl-start-up.md``).
     - The blocks bench's ``static_*_ps`` figures at every corner, and the loop bench's
       ``static_phase_error_ps`` and ``agreement_pct``.
   * - R2
     - The post-divider bench ran on clocks the chain never makes
     - The bench's c1 arrived 65 ps after c2, where the real TSPC chain gives about 206 ps with
       262 ps edges.
     - high
     - Drive the bench from the coil, cml2cmos, cml_div2 and the real tspc_div2 chain.
     - The postdiv bench at every corner.
   * - R3
     - The first TSPC stage's output was too weak for c1's load
     - A 1 µm and 2 µm inverter drove about 90 fF of post-divider gates, next stage and wire.
     - medium
     - Each TSPC stage ends in a two-inverter taper. c1 now rises in 63 ps at slow against 253 ps.
     - The postdiv bench and the loop bench.
   * - R4
     - The bank's bias resistors loaded the tank
     - Scaled as 1/weight, the off bits' resistors put about 0.7 kΩ on each side of the tank at
       code 0, a quarter of the coil's parallel resistance.
     - medium
     - Resistors eight times longer, so the loss is under 5% at every code, while a code change
       still settles well inside the search's 64 ns wait.
     - The blocks bench's ``tank_bias_loss_code0_pct``, ``tank_bias_loss_code63_pct`` and
       ``code_settle_ns``.
   * - R5
     - The varactor put its 8 GHz common-mode current on vctrl
     - With the varactor's source and drain on vctrl, the tank left an 18 mV line at twice its
       frequency on the loop filter.
     - medium
     - A local rppd and cap_cmim low-pass inside vco_core, pole near 300 MHz.
     - The loop bench's ``vctrl_ripple_mv``.
   * - R6
     - Some benches did not load a block with its next stage
     - The oscillator sweep loaded the CML divider with capacitors, the post-divider bench drove
       c4 from ideal pulses, and up, upb, dn and dnb carried unequal wire loads.
     - medium
     - The oscillator sweep loads the CML divider with its cml2cmos, the post-divider bench feeds
       c4 from the real buffer, and every pump input carries the same 5 fF at the top and in the
       pump bench, which the real PFD now drives.
     - The blocks, postdiv and pump benches.

Third review, of the loop's design point
----------------------------------------

A review of the landed loop read every netlist, the fitted model, the lock transient and the
phase-noise plot, and found the loop off its design point in ways that no bench printed. It also
read the control logic and its cases, which gave findings 30 to 35. The last column names what
covers each finding in this tree. Where the fix is not built yet, the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 8 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The varactor feed capped the loop's phase margin
     - The feed and the pump put about 3 pF on vctrl beside the 1.6 pF ripple capacitor, so C1/C2
       was about 6 and allowed at most about 48°. The fitted loop crossed with 44 / 40 / 46° at
       typical, slow and fast, and the step undershot.
     - high
     - The filter has no ripple capacitor of its own. C1 is 52.8 pF, about 17 times the C2 that
       the loop has, and R is 9.4 kΩ for 2.0 MHz at typical with the same pump current
       (``doc/failures/loop_filter-oscillator-load.md``).
     - The blocks bench's ``loop_crossover_mhz``, ``loop_phase_margin_deg``, ``loop_peaking_db``
       and ``loop_c2_pf`` at every corner, and the project rows ``loop_phase_margin`` and
       ``loop_crossover``.
   * - 23
     - The model certified the planned loop
     - The design values held C2 = 1.6 pF and the planned gain, and the margin test passed on
       them while the measured loop had 44°.
     - medium
     - The design values come from the measured figures at typical, each with its source, and
       the fit table made before the feed load is gone from the model's guide.
     - ``tests/test_model.py``, which holds the design values to at least 60° and 1.4 to
       2.8 MHz.
   * - 24
     - The detector and spur decks saw a vctrl the loop never has
     - They loaded vctrl with the filter and 15 fF. Once the ripple capacitor went, the static
       deck at slow stopped, because the pump swung its own output within each pulse.
     - medium
     - Each deck carries the oscillator's vctrl input at the band's code, from the writer that
       the fit's filter deck uses (``doc/failures/detector-decks-vctrl-load.md``).
     - ``tests/test_detector.py`` and the blocks bench's spur and offset figures.
   * - 25
     - The tail mirror passes bias flicker into the tank
     - The diode drives about 80 times its own width of tail fingers with nothing between. At
       typical the bias path is about 99% of the free-running noise at 1 MHz.
     - medium
     - The tail gates take the diode's voltage through an rhigh low-pass near 10 kHz, which a
       switch bypasses while the filter is precharged, and the diode is two devices in series.
       The bias path fell from -98.0 to -116.7 dBc/Hz at 1 MHz at typical
       (``doc/failures/vco_core-bias-flicker.md``).
     - The noise estimate's ``osc_tank_1mhz_dbc`` and ``osc_bias_1mhz_dbc`` at every corner, and
       the stretch row ``phase_noise``, met at -115.1 dBc/Hz in the whole run of commit c9834e7.
   * - 26
     - The varactor feed resistor's FM noise was left out
     - Its thermal noise reaches the tank through Kvco, about -125 dBc/Hz at 1 MHz at typical.
     - low
     - The noise estimate adds it as a source of its own.
     - The noise estimate's ``osc_feed_1mhz_dbc`` and ``jitter_share_feed_pct``.
   * - 27
     - In-band noise was pump flicker
     - The pump's 1 µm PMOS units gave about three quarters of its in-band noise, half of it from
       the replica's source. The normalised floor was about -212 dBc/Hz against an aim of -220.
     - medium
     - The PMOS units are 3 µm long at the same width ratio. The reset delay is one inverter after
       the AND, which shortens the pulse by about a sixth.
     - The noise estimate's ``pump_share_*_pct`` and ``pll_floor_flat_aim_dbc_hz`` at every
       corner, with ``pll_floor_100khz_dbc_hz`` beside it, and the detector's
       ``pfd_deadzone_gain_ratio``. The aim stands in ``signoff/pending`` as ``inband_floor``.
   * - 28
     - The pump current moves 2.4 times across the crossings
     - The constant-gm bias gives the pump 67 to 161 µA across the crossings, and the crossover
       moves with it.
     - medium
     - Feed the pump from a leg whose current is a fixed voltage across an rppd matched to the
       zero resistor. The bias generator now has that leg, two fifths of the supply across a cell
       of the zero resistor, and the oscillator and divider stay on constant-gm.
     - The pump bench by hand at the crossings, in the note on the crossings, and the fitted
       crossover of 2.03 / 2.00 / 2.20 MHz at the corners in the whole run of commit c9834e7. The
       fitted crossover at the crossings is not run yet, and ``bias_temperature_current`` stays
       in ``signoff/pending``.
   * - 29
     - The filter is not settled when the search starts
     - The precharge reaches 1% of vmid in 1.3 to 2.1 µs, and the first count starts 1.12 µs
       after enable.
     - low
     - A switch across the zero resistor closes with the precharge, so C1 charges beside C2. At
       slow the precharge settles in 0.75 µs and vctrl at the first count lies 0.63 mV below
       vmid, from 20.8 mV before (blocks bench at slow alone, extracted core).
     - The blocks bench's ``first_count_vctrl_v`` and ``first_count_offset_mv`` from the cold-start
       run, -0.05 / -0.63 / -0.00 mV in the whole run of commit c9834e7.
   * - 30
     - A select write at the lock edge hung the output
     - After lock the sequencer asks for one more sel_req toggle. A write that changed
       postdiv_sel on the pclk edge of the request won, the request was never acknowledged, and
       the sequencer waited for ever with locked and cal_done set and out_en low.
     - high
     - The APB block acknowledges every request and toggles sel_req once for a change, a request
       or both (``doc/failures/logic-select-at-reload.md``).
     - The logic bench case ``select_write_at_reload``, which sweeps the write over the request's
       cycles.
   * - 31
     - ref_lost and locked reached the state machine unsynchronised
     - Both changed at once when ref_lost rose on div_clk. A rise inside a ref_clk edge's setup
       window could land the state in FAIL with cal_fail low, in OFF, or in RELOCK for ever.
     - high
     - The asynchronous clears stay. The sequencer reads ref_lost through a synchroniser and the
       lock flags through two flops of their own, and takes loss of lock from the detector's
       pulse (``doc/failures/logic-lost-reference-crossing.md``).
     - The logic bench cases ``loss_across_period_*``, which make ref_lost rise at 8 phases of a
       ref_clk period in each closed-loop state and in a search count, check the state and
       cal_fail after each, and fail on any change of the sequencer's loss or lock inputs off a
       ref_clk edge.
   * - 32
     - The retry flag was never cleared
     - An early loss at start-up was recalibrated and locked, held 60 µs, rode through a 10 µs
       loss, and a short excursion after the relock then ended in cal_fail for good.
     - medium
     - Lock held past 4096 cycles clears the attempt (``doc/failures/logic-retry-cleared.md``).
     - The logic bench case ``retry_cleared_after_hold``.
   * - 33
     - Disable and re-enable back to back re-asserted out_en
     - The sequencer cleared its output enable 2 to 3 ref_clk cycles after a disable, so a
       re-enable landing first let out_en rise without the sel_req reload.
     - medium
     - The pclk side holds the enable low until the reference domain has acted on the disable
       (``doc/failures/logic-quick-reenable.md``).
     - The logic bench case ``reenable_at_eight_phases``.
   * - 34
     - Lock after a return rested on 62 fresh samples
     - The window synchroniser reset to inside, so two stale samples counted toward the 64.
     - low
     - It resets to outside (``doc/failures/logic-stale-window-samples.md``).
     - The logic bench case ``lock_on_fresh_samples``, which holds the lock count to the samples
       taken since the release.
   * - 35
     - Promises of the Logic section had no case
     - No case reached the first-lock timeout, the early loss with its recalibration and cal_fail,
       a late loss that locks again on the held band, the 1024-cycle wait, CTRL.restart, the
       lock-loss sticky clear, STATUS.state, a 200 µs loss while locked, a loss in ACQUIRE,
       SELECT, BIAS or SETTLE, the keep-at-256 edge, or reset with div_clk stopped, and cal_fail's
       cause could not be read.
     - medium
     - One case each, and STATUS bits 13:12 name cal_fail's cause (final count, ninth restart,
       second failed attempt). The reset test drives presetn from an unknown level to low, as
       at power-up, since a reset held low from time 0 left the stopped div_clk domain unreset
       in simulation and STATUS.ref_lost unknown.
     - The logic bench cases ``first_lock_timeout``, ``early_loss_twice``,
       ``late_loss_after_warm_up`` (the 1024-cycle wait), ``restart_recalibrates``,
       ``status_and_control_read_back`` (a late loss that locks again on the held band, the
       sticky clear, STATUS.state and the forced band read back), ``long_loss_while_locked``,
       ``loss_across_period_acquire`` and ``_select``, ``loss_in_bias``, ``loss_in_settle`` and
       ``search_keeps_bit_at_256``, the cause read in every case that ends in cal_fail, and the
       reset test with div_clk stopped through the release.

Fourth review, of the drawn core, the crossings and the finger merge
--------------------------------------------------------------------

Once both configurations passed sign-off, the landed tree was read again as a designer would: every
changed netlist, the layout script and the GDS it draws, the finger merge, the drift and fit
benches, the crossings note and the plots. Its figures are arithmetic on the kit's sheet and via
resistances and on the project's printed figures, with a few calls of the loop model and one hand
operating point of a switch. The last column names what covers each finding in this tree. Where the
fix is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 8 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The core's current paths were drawn at 0.4 µm with single vias
     - The tail's 5 mA at code 63 returned through about 625 squares of Metal3 and Metal4 and
       single vias to the one vss pin, about 59 Ω or 0.3 V. Bit 5's plate trunks added about 8 Ω
       to its 3.1 Ω switch, so the tank's Q was about 14% lower at code 0 and 23% lower at code 63
       than any bench simulated. Milliamps passed single minimum vias. The capacitance-only
       extraction, DRC and LVS all passed it.
     - high
     - The tail and vss run as wide Metal3 and Metal4 straps with a second vss pin at the tail
       array, every current-carrying drop is a via array, the tank's and the plates' trunks are
       2 µm or wider and the varactor's gate straps are doubled. A check of the drawn cell holds
       each critical path to its drop or resistance and to the kit's current rule derated to
       125 °C (``doc/failures/vco_core-current-paths.md``).
     - ``make paths`` (``shalor/paths.py``) in ``make check``, its tests in
       ``tests/test_paths.py``, and the fault ``tail_single_via`` of ``signoff/vco_core.toml``,
       a tail drop left at one via, which the check must catch.
   * - 37
     - drift_reach judges a band that the search would not choose
     - The drift runs pick the band at vctrl 0.6 V by an ideal rule, where the search counts at
       vmid (0.564 V at 1.14 V, 0.628 V at 1.26 V) and keeps a bit at a count up to 15.6 MHz below
       4.0 GHz. At slow the margin can lose about a step, at fast up to two.
     - high
     - Choose the band at the corner's measured vmid by the count rule, also take the next code
       down when it lies within one count, with the tail's bypass open as in lock, and report the
       least margin (``doc/failures/drift-band-choice.md``).
     - ``tests/test_drift.py``, a table where vmid moves the choice by a code in both orders, and
       the project row ``drift_reach`` of the bank bench.
   * - 38
     - NMOS switches that pass mid-rail lose their overdrive at ss, -40 °C and 1.14 V
     - A hand operating point of the tail filter's bypass alone there gives 10 kΩ passing 0.55 V
       and 50 kΩ passing 0.60 V, against 1.4 and 2.4 kΩ at typical, so the 8 pF tail gates settle
       over hundreds of nanoseconds. This matches the tank creep that stops the blocks bench at
       that crossing. The filter's bypass and precharge switches pass 0.57 V in the same way.
     - medium
     - Transmission gates of half-micron devices with half-size dummies, 0.59 to 0.65 kΩ at that
       crossing passing 0.55 to 0.62 V (``doc/failures/switches-cold-slow.md``).
     - ``tests/test_switches.py``, ``python3 -m shalor.switches`` at the four crossings, and the
       bank bench's code settle at that crossing in ``doc/crossings.rst``.
   * - 39
     - The CML divider's swing follows the constant-gm current
     - ibias_div runs 31 to 78 µA over the crossings, so c2 rises 205 ps after a fall of c4 at slow
       and cold against 105 ps at slow, most of a 4.0 GHz half period, and the post-divider change
       gives 0.419 there.
     - medium
     - Feed cml_div2 from a leg whose current is a voltage across an rppd matched to its loads, or
       retime the 4.0 GHz enable on c4 alone. The bias generator now has that leg, two fifths of the
       supply across six of the divider's load cells, and c2 rises 128 ps after a fall of c4 at
       slow and cold, against 99 ps at slow. The change bench there gives 0.4731. The 4.0 GHz
       turn-off still lands late there, from the enable latches at cold.
     - The change bench at the slow and cold crossing, ``doc/failures/cml_div2-bias-swing.md``,
       and ``signoff/pending``, row ``crossing_postdiv_slow_cold``.
   * - 40
     - The finger merge wrote a zero source junction
     - One merged varactor line read ``as=0p ps=0u``, and the kit's model recomputes a junction
       from the width when its area is zero, adding about 50 to 60 fF on the tune node that was
       never drawn.
     - low
     - A group's total is split evenly between drain and source where one side sums to zero, and
       a group with no junction fails (``doc/failures/fingers-zero-junction.md``).
     - ``tests/test_fingers.py``, a group drawn with its drain alone, one with its source alone,
       and one with no junction, which must fail.
   * - 41
     - precharge and pump_en are decoded from the state without a register
     - The change from SELECT to LOCKED flips all four state bits, so the decode can glitch for a
       gate delay.
     - low
     - precharge, the pump enable and the detector enable come from flops one reference cycle
       after the state, and the output enable falls on the lock flag's own edge, so out_en needs
       no gate with the flag (``doc/failures/logic-decoded-outputs.md``).
     - ``shalor/registered_outputs.py`` on the synthesised logic, in ``make rtl`` and in the
       logic bench, with its tests in ``tests/test_registered_outputs.py``, and the logic bench's
       cases.
   * - 42
     - The change bench's drive outswung the core
     - At slow and cold the core swung 0.714 V and select 0 gave no clock.
     - high
     - Oscillator biased from the pump's leg.
     - The ``postdiv_core`` bench and its row.
   * - 43
     - clk_out not held low from power-up
     - At ss and -40 °C, uncleared stages power up open and pass clocks with out_en low.
     - high
     - Not built. Clears on every stage held the pin quiet but cut the 4.0 GHz enable's setup at slow and cold.
     - Benches postdiv_start and postdiv_open, open in ``signoff/pending``
