# Logic: the sequencer read the lost reference and the lock flag unsynchronised

## Failure

The watchdog sets ref_lost on div_clk, and a rise of ref_lost clears the lock detector and the sequencer's output enable at once. The sequencer read the same clear as its reference_lost input and read the cleared locked flag directly, and it took a loss of lock from `!locked`. Both inputs therefore changed between ref_clk edges. A rise inside a ref_clk edge's setup window can leave some bits of the state register on each side of the clear, which can land the state in its failed state with cal_fail low, in its off state with the restart count cleared, or in the relock state with no way out.

A simulation without delays has no setup window, so the bench cannot show a mixed state. The cases loss_across_period_locked, _select, _relock, _acquire, _late and _calibration show the cause instead. Each stops the reference in its state and returns it 5 periods after its last edge plus one eighth of a period per step, so that ref_lost rises at 8 phases across a ref_clk period. A monitor fails the case whenever the sequencer's reference_lost, locked or lock_lost input changes off a rising ref_clk edge. On the RTL before the change, all six cases failed on that monitor, with the inputs changing from 1.0 to 8.0 ns after a ref_clk edge in the locked state. The state checks passed in all 48 steps, which is what a simulation without delays gives.

## Change

The asynchronous clears stay. The sequencer now reads ref_lost through a two-flop synchroniser on ref_clk, and it reads the lock flag and the detector's loss-of-lock pulse through two flops of their own, so both reach it together and two cycles later. A loss of lock in the select and locked states now comes from the detector's pulse, not from a low lock flag, so a flag cleared by a lost reference leads only to the relock state.

## Result

With the change, the six cases pass in the whole logic bench (`signoff sim`, logic bench), which gave 0 failures in 28 cases with 0 unknown outputs. In each of the 48 steps ref_lost rose, the sequencer reached its relock state from a closed-loop state or its hold state from a search count, never passed its off or failed state, kept cal_fail low, and locked again with the output enabled. The reload in select_write_at_reload now meets the write at offset 7, two cycles later than before.
