# The flow's period figure took the tightest clock

The flow bench first printed `clock_period_ns` as the shortest period in the constraints that the flow writes with the routed block, 6.5 ns for ref_clk and div_clk. The row bounds the period that the flow closes at 8 ns, which is pclk's. With the shortest period as the figure, pclk relaxed to 20 ns would still have printed 6.5 ns and met the row, and a clock left out of the constraints, whose registers the flow then does not time, would not have been seen at all.

## Fix

The figure is now the longest clock period, and the bench fails unless pclk, ref_clk and div_clk are each created once in the written constraints. The tests read the written constraints of a run with pclk relaxed to 20 ns (20 ns), without div_clk (fails) and as the flow wrote them (8 ns). Read from the constraints of the whole run of commit b81d005, the figure is 8.0 ns, and the whole run of commit 5181b8d printed 8, which meets the row at its bound.
