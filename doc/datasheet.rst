Shalor datasheet
================

Shalor multiplies a 125 MHz reference by 32 to 4.0 GHz and gives the data converter's clock pin
4.0, 2.0 or 1.0 GHz through a glitch-free post-divider. It is delivered as two parts that you wire
together: the analog top ``shalor_analog`` (``spice/shalor_analog.sp``) and the control logic
``shalor_ctrl`` (``rtl/``), which holds the start-up sequencer, the band search, the lock detector,
the reference watchdog and an APB register block.

.. code-block:: text

   ref_clk ─► pfd ─► charge_pump ─► loop_filter ─ vctrl ─► vco_core + coil ─┬─► cml2cmos ─► postdiv ─► clk_out
                ▲  └─ up_wide, dn_wide ─► shalor_ctrl ◄─ APB                 │        4.0, 2.0, 1.0 GHz
                │                          │ band, bias_en, precharge,       ▼
             div_clk ◄── tspc_div2 x4 ◄── cml2cmos ◄── cml_div2 ◄────────────┘
                                           pump_en, out_en, postdiv_sel, sel_req

The oscillator is an NMOS cross-coupled LC pair. A 6-bit cap_cmim bank sets its band and a MOS
varactor, fed from vctrl through a local low-pass, tunes it within the band. The same 6-bit code
switches binary-weighted tail legs, so the tank amplitude stays flat across the bands.

Pins
----

Connect every pin of the control logic that shares a name with a pin of the analog top. The
bank code ``band[5:0]`` drives ``b0`` to ``b5`` and ``postdiv_sel[1:0]`` drives ``sel0`` and
``sel1``.

.. list-table:: Analog top
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_clk
     - in
     - 125 MHz reference, CMOS levels
   * - b0 to b5
     - in
     - Band code, b0 the least significant. A higher code adds bank capacitance and tail current,
       so the frequency falls as the code rises
   * - bias_en, precharge, pump_en, out_en
     - in
     - From the control logic
   * - sel0, sel1, sel_req
     - in
     - Output select and its toggle, from the control logic
   * - rst_n
     - in
     - Clears the flops that hold the post-divider's path enables, active low. It does not clear
       the out_en and select samplers or the stages from those flops to the output, so clk_out can
       pass a clock from power-up before out_en rises (open in ``signoff/pending``)
   * - div_clk
     - out
     - Divided clock, 125 MHz in lock
   * - up_wide, dn_wide
     - out
     - Lock-window flags, high when the detector's up or down pulse outlasts its sampling delay
   * - clk_out
     - out
     - Converter clock, sized for a 100 fF pin
   * - vctrl
     - analog
     - Loop filter node, brought out for test
   * - vdd, vss
     - supply
     - 1.2 V, 5% either way

.. list-table:: Control logic
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_clk, div_clk
     - in
     - Reference and divider output. ref_clk clocks the sequencer and lock detector, div_clk the
       reference watchdog
   * - up_wide, dn_wide
     - in
     - Lock-window flags from the analog top
   * - band[5:0]
     - out
     - Band code, 32 after reset
   * - bias_en
     - out
     - Bias on, following CTRL.enable
   * - precharge
     - out
     - Holds vctrl at vmid during calibration
   * - pump_en
     - out
     - Enables the charge pump once the loop closes
   * - out_en
     - out
     - Lets the clock reach clk_out, raised only while locked. After a power-up with out_en low,
       clk_out may still carry a clock until the post-divider's stages have run
       (``doc/failures/postdiv-reset-clear.md``)
   * - postdiv_sel[1:0], sel_req
     - out
     - Output select, 0 for 4.0 GHz, 1 for 2.0 GHz, 2 for 1.0 GHz, and a toggle after each change
   * - pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB access. presetn resets all three clock domains
   * - prdata[31:0], pready, pslverr
     - out
     - APB response

Registers
---------

Every register is 32 bits wide. A read or write of an unmapped address returns pslverr and
changes nothing. A write of postdiv_sel 3 also returns pslverr, and the logic drops the whole
write, so the enable, restart and band fields written with it do not take effect either.

.. list-table::
   :header-rows: 1

   * - Register
     - Offset
     - Bits
     - Field
   * - CTRL
     - 0x00
     - 0
     - enable. Turns the bias on and starts calibration
   * -
     -
     - 5:4
     - postdiv_sel, 0 for 4.0 GHz, 1 for 2.0 GHz, 2 for 1.0 GHz
   * -
     -
     - 8
     - restart, write 1 to calibrate again
   * -
     -
     - 12
     - band_force, use the code in bits 21:16 instead of searching
   * -
     -
     - 21:16
     - forced band code, 32 after reset
   * - STATUS
     - 0x04
     - 0
     - locked
   * -
     -
     - 1
     - cal_done
   * -
     -
     - 2
     - cal_fail
   * -
     -
     - 3
     - ref_lost
   * -
     -
     - 4
     - loss of lock since last cleared, write 1 to clear
   * -
     -
     - 5
     - loss of reference since last cleared, write 1 to clear
   * -
     -
     - 11:8
     - sequencer state
   * -
     -
     - 13:12
     - cause of cal_fail, 0 for none, 1 for the final count, 2 for the ninth restart, 3 for a
       second failed attempt
   * - BAND
     - 0x08
     - 5:0
     - band found
   * -
     -
     - 25:16
     - last 512-cycle count of the final band
   * - ID
     - 0x0C
     - 31:0
     - 0x53484C01

The logic reads band_force and its code together, as one field, when the bias wait of a
calibration ends. A write after that point takes effect at the next calibration.

STATUS.state, the cause of cal_fail and BAND cross from the reference domain, so they hold their
last values while the reference is absent. The ref_lost and locked flags do not.

Power-up and calibration
------------------------

You set CTRL.enable, and the bias turns on at once, so the oscillator and the watchdog run even
with no reference. The sequencer then waits 128 reference cycles with the filter held at vmid and
the pump off. It searches the six band bits from the most significant down. After each code change
it waits 8 cycles, counts divider cycles over 256 reference cycles, and keeps the bit when the
count is at least 256. A seventh window counts the final band over 512 cycles and accepts 510 to
515, which is 3.977 to 4.031 GHz. It then releases the precharge, enables the pump and waits for
lock, which is 64 consecutive cycles inside the detector's window. Before it raises out_en, it
toggles sel_req once more and waits 4 cycles, so a select written while the oscillator was off is
loaded. Cold start to the lock flag takes about 19 µs (see the results below). precharge and
pump_en come from flip-flops that follow the sequencer's state one reference cycle later, and
out_en from a flip-flop that falls on the same edge as the lock flag, so no change of state can
glitch them on their way to the analog blocks.

If the final count falls outside 510 to 515, or the loop does not lock within 1024 cycles of
closing, or loses lock within 4096 cycles of locking, the sequencer calibrates once more. A second
failure sets STATUS.cal_fail with the pump off and the output gated.

Output select and disable
-------------------------

You change the output by writing CTRL.postdiv_sel. The logic holds the code and toggles sel_req.
The post-divider synchronises the toggle on its 1.0 GHz clock, loads both bits at once, turns the
running path off, waits a cycle and turns the new one on, so no output pulse is shorter than 45% of
the faster clock's period.

If your select write arrives on the same pclk edge as the sequencer's reload request before it
raises out_en, one toggle serves both, and the post-divider loads the code you wrote.

Clearing CTRL.enable forces out_en low at once and drops bias_en 8 pclk cycles later, so the
post-divider closes its gate while its clocks still run. If you set CTRL.enable again before the
reference domain has seen the disable, the logic holds the enable low towards that domain until
it has. The part then calibrates afresh, and out_en returns only after the sel_req reload.

Special cases
-------------

When the reference stops, the watchdog sets ref_lost after 4 divider cycles without a reference
edge. That tri-states the pump, gates the output, freezes the band and clears the lock state.
When 4 reference edges have been seen again, the loop relocks from the held band and vctrl and
the output returns after 64 fresh cycles in the window. A loss during calibration restarts the
search when the reference returns, and the ninth such restart in one calibration sets cal_fail,
which catches a reference far below 125 MHz.

A loss of lock more than 4096 cycles after locking, for example after the part has warmed up
since calibration, gates the output and waits 1024 cycles for lock on the held band. If lock does
not return, a fresh calibration starts.

Results
-------

The figures below come from the spec check of the whole ``.ci/run`` made in a clean clone of commit
556ddcb on eight cores, which passed all 25 items of ``signoff/shalor.toml``. That run's fault
check stopped on a planted patch that no longer applied, and the README says what followed. The
drawn core's row, code 0 at the top of vctrl, comes from a sign-off run of ``signoff/vco_core.toml``
on the drawing that ``doc/failures/switches-cold-slow.md`` records, which ended SIGNOFF PASS with
4.471 / 4.411 / 4.500 GHz. Figures are given as typical / slow / fast where a row
holds at every corner. The last column names the source and the bench. The oscillator core is
simulated from its extracted netlist (capacitance only) in every bench, and every other block from
its schematic. Every model figure uses the parameters fitted from block simulations at the same
corner in the same bench run. In that run the blocks bench also swept every code for the tuning
rows, which now come from the bench tuning, and gave the model every code's frequency from that
sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Source and bench
   * - Lowest frequency (tuning_low)
     - at most 3.90 GHz
     - 3.453 / 3.354 / 3.537 GHz
     - extracted core, 64-code sweep, now bench tuning
   * - Highest frequency (tuning_high)
     - at least 4.10 GHz
     - 4.472 / 4.411 / 4.502 GHz
     - extracted core, 64-code sweep, now bench tuning
   * - Band overlap
     - at least 1/3 mean step
     - 9.94 / 9.44 / 10.54 steps
     - extracted core, 64-code sweep, now bench tuning
   * - Amplitude spread over 64 codes
     - at most 15%
     - 1.83 / 5.78 / 4.41%
     - extracted core, 64-code sweep, now bench tuning
   * - Band reach after a temperature swing (project row)
     - at least 0 MHz
     - 22.8 / 33.6 / 17.5 MHz
     - extracted core, bank
   * - Integrated jitter, slow
     - at most 1.5 ps
     - 0.70 ps
     - estimate on the extracted core through the fitted model, blocks
   * - Reference spur
     - at most -40 dBc
     - -75.8 / -73.5 / -78.4 dBc
     - schematic with the extracted core's vctrl input and Kvco, blocks
   * - Phase noise at 1 MHz, typical (stretch)
     - at most -110 dBc/Hz
     - -115.7 dBc/Hz
     - estimate on the extracted core, blocks
   * - Cold start to lock flag
     - at most 25 µs
     - 18.6 / 18.4 / 19.1 µs
     - model around the RTL, blocks
   * - Relock after a 10 µs loss
     - at most 5 µs
     - 1.50 / 1.30 / 1.50 µs
     - model around the RTL, blocks
   * - Shortest pulse during a select change
     - at least 0.45 of the faster period
     - 0.478 / 0.460 / 0.480
     - schematic, postdiv
   * - The same with the clocks from the oscillator core, ss, wcs, -40 °C, 1.14 V (project row)
     - at least 0.45 of the faster period
     - 0.461
     - extracted core and schematic chain, postdiv_core, whole run of commit 49936b7
   * - clk_out before out_en after a power-up under rst_n, ss, wcs, -40 °C, 1.14 V (project row)
     - at most 0.1 of the supply
     - open: 1.011
     - extracted core and schematic chain, postdiv_start, whole run of commit 49936b7
   * - The same with the 4.0 GHz path powered up open, typical (project row)
     - at most 0.1 of the supply
     - open: 1.039
     - extracted core and schematic chain, postdiv_open, whole run of commit 49936b7
   * - Pump mismatch, 8 samples at typical
     - at most 5%
     - 0.21 to 1.90%
     - schematic, pump
   * - Lock error after a 100 ps step
     - at most 50 ps
     - 12.7 / 4.1 / 14.9 ps
     - extracted core and schematic blocks, loop
   * - Power with 4.0 GHz out, typical
     - at most 36 mW
     - 16.0 mW
     - extracted core and schematic blocks, loop, whole deck at the preset
   * - Model against transistors on the step
     - at most 20%
     - 2.9 / 2.8 / 1.1%
     - model and transistor loop, loop
   * - Static phase error (stretch)
     - at most 15 ps
     - 3.9 / 8.7 / 1.2 ps
     - transistor loop less model, loop
   * - Phase margin of the fitted loop (project row)
     - at least 55°
     - 60.2 / 60.2 / 59.9°
     - model fitted at the corner, blocks
   * - Crossover of the fitted loop (project row)
     - 1.4 to 2.8 MHz
     - 1.96 / 1.82 / 2.11 MHz
     - model fitted at the corner, blocks
   * - Logic bench failures, cases, unknown outputs after reset
     - 0, at least 5, 0
     - 0, 40, 0
     - RTL around the model, logic
   * - Flow slack, routing, period and derate
     - no negative slack, no violation, 8 ns, 5%
     - 0.787 and 0.102 ns, 0, 8 ns, 5%
     - routed logic, flow (see the control logic flow)

The rows that are not met, and the parts not built yet, are listed with their reasons in
``signoff/pending``.

Loop design point
-----------------

The loop filter is a 9.4 kΩ zero resistor in series with a 52.9 pF integrating capacitor, and it
has no ripple capacitor of its own. The oscillator's varactor feed, the pump's output and the open
filter's switches form C2, 3.43 / 3.48 / 3.38 pF at the locked vctrl and up to 3.58 pF at vctrl
0.35 V, so C1 is about 15 times C2. The table gives the loop at each corner from the same run (blocks bench, model fitted to
the extracted core and schematic blocks). The noise figures are estimates, integrated from 10 kHz
to 62.5 MHz at 4.0 GHz with the reference taken as noiseless.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Crossover
     - 1.96 MHz
     - 1.82 MHz
     - 2.11 MHz
   * - Phase margin
     - 60.2°
     - 60.2°
     - 59.9°
   * - Closed-loop peaking
     - 1.18 dB
     - 1.06 dB
     - 1.33 dB
   * - Pump current at the locked vctrl
     - 109.0 µA
     - 89.4 µA
     - 134.4 µA
   * - Jitter
     - 0.49 ps
     - 0.70 ps
     - 0.37 ps
   * - Phase noise at 1 MHz
     - -115.7 dBc/Hz
     - -117.4 dBc/Hz
     - -113.1 dBc/Hz
   * - Normalised in-band floor at 100 kHz
     - -215.3 dBc/Hz
     - -212.1 dBc/Hz
     - -217.7 dBc/Hz
   * - Normalised in-band floor where the pump's noise is flat
     - -216.9 dBc/Hz
     - -213.8 dBc/Hz
     - -219.6 dBc/Hz
   * - Detector reset pulse
     - 474 ps
     - 671 ps
     - 345 ps
   * - Precharge to 1% of vmid
     - 0.47 µs
     - 0.65 µs
     - 0.35 µs

The pump takes its current from a leg of the bias generator that holds two fifths of the supply
across a cell of the zero resistor, so the pump current times the zero resistor holds over process
and temperature, and the crossover stays within 1.82 to 2.11 MHz over the corners. The CML divider
takes its current from a second leg that holds the same reference across six of its own load
cells, so its swing follows only the supply. The oscillator mirrors the pump's leg as well, with an
output a quarter wider than the leg's pass device, 64.8 µA at typical and 55.9 µA at ss, wcs, -40 °C
and 1.14 V. There the constant-gm bias gave 31.6 µA, a 0.714 V tank, and no 4.0 GHz clock at
clk_out (``doc/failures/postdiv-core-slow-cold.md``). The oscillator, noise and loop figures on this
page come from whole runs made before that change, and that note gives those of the whole run of
commit 49936b7 with it.

The tail mirror's gates take the diode's voltage through an rhigh low-pass near 5 kHz (5.4 kHz at
typical in a hand AC run of the schematic core, ``doc/failures/switches-cold-slow.md``). At 1 MHz
the bias path gives -117.5 / -126.2 / -113.7 dBc/Hz of free-running noise, the tank's own devices
-122.0 / -119.5 / -123.3 dBc/Hz and the varactor feed's resistor -125.3 / -123.4 / -127.0 dBc/Hz.
A transmission gate bypasses the low-pass while the loop filter is precharged, and others precharge
the filter and bypass the zero resistor, so the tail and the filter both settle before the band
search's first count, 1.12 µs after enable. The filter's settling comes from the fit's filter deck in the blocks bench, and the
tail's, within 0.5 µs of bias_en, from a small deck of the extracted core that is not a bench. The in-band floor is set by the pump's flicker during the detector's reset pulse,
and it stays short of the plan's -220 dBc/Hz at every corner.

The plan's aim is held to the normalised floor where the pump's shaped noise is flat, which the
noise estimate finds below the crossover and prints as ``pll_floor_flat_aim_dbc_hz``, because
normalising by the division and the reference frequency describes a white floor. The floor at
100 kHz, printed as ``pll_floor_100khz_dbc_hz`` and given in the table, adds the pump's and the
detector's flicker. The pump's noise is flat at 426 / 426 / 530 kHz, where the table gives the
floor (blocks bench of the same run, extracted core, estimate).

Control logic flow
------------------

The control logic is taken from RTL to a routed block by the kit's stock OpenROAD-flow-scripts.
``flow/run.sh`` runs the flow's synthesis, floorplan, placement, clock tree and routing on
``shalor_ctrl`` and ends with its final timing report. Its settings are in ``flow/config.mk`` and
its constraints in ``flow/shalor_ctrl.sdc``. The flow runs on one thread and works in
``build/flow/orfs``, or in the bench's run folder when ``signoff`` runs it. Nothing of the kit or
the flow is copied into the project.

The constraints clock pclk at 8 ns, and ref_clk and div_clk at 6.5 ns. The three clocks are
asynchronous to each other, because every crossing between them is a synchroniser, a Gray count or a
toggle handshake. Every delay is derated by 5%, early and late. Each port has a fifth of its clock's
period outside the block. Each input is driven by an sg13g2_buf_4 and each output loaded with 10 fF.
The flow times the kit's slow cells (1.08 V, 125 °C) and fast cells (1.32 V, -40 °C) in one run and
repairs both, with 50 ps of hold margin. Its clock trees keep to the kit's fanout of 8, and its
routing tracks are put on the cells' grid.

The bench ``flow`` runs the script and reads its figures from the flow's own reports. The slack
comes from a report of each corner that the flow writes after its final timing, the violations from
the detailed router's metrics, and the period and derate from the constraints that the flow writes
with the routed block. The table gives the figures of the whole ``.ci/run`` of commit 556ddcb,
where the flow ran at the normal priority and took 7.1 minutes of wall time. Run by itself with ``signoff sim`` at the lowest priority, while
another whole run used the machine, it took 8.4 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Worst setup slack, slow and fast
     - at least 0 ns
     - 0.787 ns, at slow in ref_clk
   * - Worst hold slack, slow and fast
     - at least 0 ns
     - 0.102 ns, at fast
   * - Violations left by the router
     - 0
     - 0
   * - Slowest clock period, every clock constrained
     - at most 8 ns
     - 8 ns, pclk
   * - Derate, early and late
     - at least 5%
     - 5%

The routed block holds 1,701 cells, 296 of them flip-flops, on a die of 289.7 µm square
(0.084 mm²) at 47% utilisation. The flow's LVS step was left out, because it fails as installed, so
the routed block is not compared with its netlist.

To run the flow by hand, type ``flow/run.sh`` from the project's root, or ``python3 -m
shalor.flow`` to run it and print the figures.

Layout and area
---------------

The oscillator core is the one drawn block. ``layout/vco_core.py`` places the kit's PCells and
draws the wires: the cross-coupled pair as a common-centroid array, the varactors and their
low-pass, the bank's capacitors with their switches, clamps and bias resistors mirrored on both
sides, and the code-weighted tail legs with their enables, the two-device diode and the tail gates'
low-pass with its bypass. The bypass is a transmission gate with its dummies, its PMOS in a well of
its own on ibias, and the inverter that gives the gate its complement sits at the end of the bank's
inverter row. The tank nets run on TopMetal2, and the
coil's terminals p, n and vdd are pins at the top edge, because the coil stays outside the cell.
``make extract`` extracts the cell with capacitance only and merges its parallel fingers into the
netlist that every bench simulates.

The core's current paths are drawn for their currents. The tail and vss run as wide Metal3 and
Metal4 straps with a second vss pin at the tail array, every drop that carries current is a via
array, and the tank's and the bank plates' trunks are 2 µm or wider. The extraction sees no
resistance, so ``make paths`` reads the drawn cell and prints each critical path's series
resistance from the kit's sheet and via resistances, its drop at code 63 and its worst current
against the kit's current rule derated from 105 °C to 125 °C. It fails when a path exceeds its
limit, and ``make check`` runs it before sign-off.

.. list-table::
   :header-rows: 1

   * - Path
     - Figure
     - Limit
   * - Tail to vss, fixed tail and through leg 5
     - 10.6 and 11.2 mV at code 63
     - 15 mV
   * - Pair sources, lower and upper row
     - 3.8 and 4.6 mV
     - 5 mV
   * - Pair drains, p and n
     - 8.8 and 8.4 mV
     - 10 mV
   * - Bank plate loops, bits 0 to 5
     - 11.3, 10.2, 9.3, 6.1, 2.5 and 2.7 Ω
     - half the switch's on-resistance, 49.6, 24.8, 12.4, 6.2, 3.1 and 3.1 Ω
   * - Varactor straps, p and n
     - 6.1 Ω each
     - 8 Ω

Every DC path carries at most 0.96 of the derated current rule. These figures come from ``make
paths`` on the drawing of the sign-off run named above.

The core's area comes from the sign-off run named above. Every other block is estimated by
``python3 -m shalor.area`` from its devices, at a fill of 21%, the share of its area that the
drawn core's devices took before its current paths were widened. The widened core is 3% larger. The coil (about 0.05 mm²) is outside the IP.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area of one (µm²)
     - Source
   * - vco_core
     - 1
     - 32,993
     - drawn, 103.8 × 317.9 µm, sign-off run of ``signoff/vco_core.toml`` named above
   * - loop_filter
     - 1
     - 168,189
     - estimate from the schematic's devices
   * - charge_pump
     - 1
     - 25,832
     - estimate from the schematic's devices
   * - postdiv
     - 1
     - 3,131
     - estimate from the schematic's devices
   * - cml_div2
     - 1
     - 2,125
     - estimate from the schematic's devices
   * - pfd
     - 1
     - 1,835
     - estimate from the schematic's devices
   * - bias_gen
     - 1
     - 16,825
     - estimate from the schematic's devices
   * - cml2cmos
     - 2
     - 670
     - estimate from the schematic's devices
   * - tspc_div2
     - 4
     - 122
     - estimate from the schematic's devices
   * - Total
     - 13
     - 252,758
     - 0.253 mm², of which 0.033 mm² drawn

The filter is mostly capacitor plates, which pack tighter than the drawn core's devices, so its
estimate is high. The same holds for the bias generator's two 2 pF compensation capacitors. The control
logic, which the total leaves out, takes 0.084 mm² as the flow places it (see the control logic
flow).

Plots
-----

.. image:: plots/tuning_typ.png

.. image:: plots/lock_typ.png

.. image:: plots/phase_noise_slow.png

.. image:: plots/layout.png

The plots are drawn by ``shalor/plots.py``, which ``make plots`` runs. The tuning, lock and
phase-noise plots come from the whole run of commit 556ddcb named in the results, at the corner
that each title gives, and the layout plot from ``build/gds/vco_core.gds`` of that run. The lock plot shows the transistor loop
and the model fitted at the same corner, and the phase-noise plot is an estimate.
