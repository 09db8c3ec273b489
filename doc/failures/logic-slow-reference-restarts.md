# Logic: a slow reference never released the sequencer

## Failure

A 25 MHz reference must end calibration in cal_fail after the ninth restart. Worked through the RTL before simulation, the first form of the rule never counted a restart. The watchdog sets ref_lost 4 divider cycles after each reference edge and clears it on the fourth returning edge, so at 25 MHz ref_lost is clear for only about 32 ns of every 160 ns. The clear reaches the sequencer through a reset synchroniser on ref_clk, which needs two reference edges while ref_lost stays clear. At 25 MHz no two edges fall in that window, so the sequencer saw one endless loss and waited for ever, with cal_fail never set.

## Fix

The watchdog now flips a toggle each time it sets ref_lost, and the toggle crosses into ref_clk on its own. The sequencer counts each loss that arrives from the moment it leaves its off state, whether or not the release has come through, and the ninth loss in one calibration sets cal_fail. A single long loss counts once, and an absent reference gives no ref_clk edge to count with, so neither case fails.

## Check

The logic bench case reference_at_25_mhz ends in cal_fail after 9 losses with out_en never high, and the cases loss_in_search_window_0 to 6 each count one restart for a 200 us loss and then lock.
