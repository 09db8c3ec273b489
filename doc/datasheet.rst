Shalor datasheet
================

Shalor multiplies a 125 MHz reference by 32 to 4.0 GHz and gives the data converter's clock pin
4.0, 2.0 or 1.0 GHz through a glitch-free post-divider. This page covers the analog top,
``shalor_analog`` in ``spice/shalor_analog.sp``. The control logic that drives its band code and
sequencer inputs is not built yet, so in every bench those inputs come from the bench through kit
buffers. The measured figures and the runs that made them are in the results table of the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_clk
     - in
     - 125 MHz reference, CMOS
   * - b0 to b5
     - in
     - Band code, b0 the least significant. A higher code adds bank capacitance and tail current,
       so the frequency falls as the code rises
   * - bias_en
     - in
     - Turns the bias generator on, and with it every bias current and vmid
   * - precharge
     - in
     - Holds vctrl at vmid while high
   * - pump_en
     - in
     - Enables the charge pump. While low the pump's currents are parked and vctrl floats
   * - out_en
     - in
     - Lets the selected clock reach clk_out, synchronised inside the post-divider
   * - sel0, sel1
     - in
     - Output select, 0 for 4.0 GHz, 1 for 2.0 GHz, 2 for 1.0 GHz. Hold them stable and toggle
       sel_req after each change
   * - sel_req
     - in
     - Toggle that loads sel0 and sel1 into the post-divider
   * - rst_n
     - in
     - Clears the post-divider's sequencer with every path off, active low
   * - div_clk
     - out
     - Divided clock, 125 MHz in lock
   * - clk_out
     - out
     - Converter clock, sized for a 100 fF pin
   * - vctrl
     - analog
     - Loop filter node, brought out for test
   * - vdd, vss
     - supply
     - 1.2 V, 5% either way

Normal operation
----------------

After ``bias_en`` rises, the bias generator settles to 1% within 84 to 97 ns (schematic, a hand
run of the bias generator at the three corners). The sequencer holds the filter at vmid with
``precharge`` while it searches the band code. It then releases the precharge and raises
``pump_en``, and the loop pulls vctrl to the point where the chosen band runs at 4.0 GHz. The
charge pump delivers 107.7 uA at the locked vctrl (schematic, blocks bench at typical), and the
filter is 12 kohm in series with 26.4 pF, with 1.6 pF across both. With the 349 MHz/V that the
loop bench measures on its band at typical, these values put the crossover at about 2.2 MHz, the
zero near 0.5 MHz and the ripple pole near 9 MHz (computed from those figures, not simulated).

Change the output frequency by setting ``sel0`` and ``sel1`` and toggling ``sel_req``. The
post-divider synchronises the toggle on the 1.0 GHz clock, turns the running path off, waits a
cycle with every path off and turns the new one on, about eight 1.0 GHz cycles after the toggle.

Plots
-----

.. image:: plots/tuning_typ.png

.. image:: plots/lock_typ.png

Both plots are drawn by ``make plots`` from the last whole ``signoff run``, at the typical corner
on the schematic.
