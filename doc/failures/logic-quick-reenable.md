# Logic: a quick re-enable raised out_en without the select reload

## Failure

Clearing CTRL.enable forces out_en low at once from the pclk domain, while the sequencer clears its own output enable only once the disable has crossed into ref_clk, 2 to 3 reference cycles later. A write that set CTRL.enable again inside that time found the sequencer's output enable still high, so out_en rose again for a few ns without the sel_req reload and its 4 reference cycles.

The logic bench case reenable_at_eight_phases shows it. From lock it disables and re-enables with two writes back to back, 20 ns apart, and moves pclk against ref_clk so that the disabling write lands 0.25 to 7.25 ns after a reference edge in eighths of a period. On the RTL before the change, out_en rose on the re-enabling write with no sel_req toggle between at the four phases from 0.25 to 3.25 ns. At 4.25 ns and later, the sequencer had already cleared its enable and out_en rose only after a fresh calibration and the reload.

## Change

The APB block keeps CTRL.enable as written, for read-back and for bias_en, but holds the enable that goes to the reference domain and to out_en low after a disable until the reference domain has acted on it. A flop on ref_clk echoes the enable on the same edge where the sequencer acts on it, and the echo returns to pclk through a two-flop synchroniser. The hold is released once the echo reads low.

## Result

With the change, reenable_at_eight_phases passes at all eight phases. At each phase out_en rose 18.98 to 19.14 us after the re-enabling write, after a fresh calibration, one sel_req toggle and its 4 reference cycles. The case was run alone with `python3 -m shalor.logic --case reenable_at_eight_phases` on the RTL before and after the change. The whole logic bench with the change (`signoff sim`, logic bench) gave 0 failures in 30 cases with 0 unknown outputs.
