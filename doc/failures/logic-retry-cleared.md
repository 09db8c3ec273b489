# Logic: the retry flag was never cleared

## Failure

A loop that loses lock within 4096 cycles of locking is calibrated once more, and the sequencer marks that second attempt so that a second failure sets cal_fail. Nothing cleared the mark once lock had held. A part that lost lock early at start-up and then locked kept the mark for good, so any later early loss, such as a short excursion soon after a relock, ended in cal_fail.

The logic bench case retry_cleared_after_hold shows it. After a cold start it steps the bank 100 MHz down until the detector drops lock and then back, which is an early loss, and the part calibrates again and locks. It holds lock for 60 us, rides through a 10 us reference loss and relocks, and then makes the same short excursion. On the RTL before the change, the attempt was still marked after the 60 us hold, and the excursion after the relock ended in the failed state with cal_fail set.

## Change

In the locked state, once lock has held for 4096 cycles, the sequencer clears the attempt. A loss of lock within 4096 cycles of a later lock is then a first failure again and gets its one recalibration.

## Result

With the change, retry_cleared_after_hold reads the attempt cleared after the 60 us hold, and the excursion after the relock starts one recalibration that locks with the output enabled. The case was run alone with `python3 -m shalor.logic --case retry_cleared_after_hold` on the RTL before and after the change. The whole logic bench with the change (`signoff sim`, logic bench) gave 0 failures in 29 cases with 0 unknown outputs.
