# Logic: a select write at the reload request hung the output

## Failure

After lock the sequencer asks the APB block for one more sel_req toggle and waits for its acknowledgement before it enables the output. The APB block served a select change first and the request only when no change came on the same pclk edge. A write that changed postdiv_sel on the edge of the request therefore toggled sel_req for the change and dropped the request, so the sequencer waited in its select state for ever with locked and cal_done set and out_en low.

The logic bench case select_write_at_reload shows it. It relocks the loop twelve times after a 200 ns reference loss and queues a select change 0 to 11 pclk cycles after the lock detector's count reaches 60, which moves the write from 21 to 129 ns after that count and across the request's cycles. On the RTL before the change, the writes at offsets 0 to 4 were served with two toggles each, and at offset 5, 69 ns after the count, out_en stayed low with the sequencer in its select state.

## Change

The APB block now flips sel_req once when a write changes the select, when the sequencer requests a reload, or when both come on one edge, and it acknowledges every request. The single toggle makes the post-divider load the new select, which is also what the request asks for.

## Result

With the change, select_write_at_reload enables the output at all twelve offsets with the written select loaded. At offset 5 one toggle served both the change and the request, and every other offset took two toggles. The case was run alone with `python3 -m shalor.logic --case select_write_at_reload` on the RTL before and after the change. The whole logic bench with the change (`signoff sim`, logic bench) then gave 0 failures in 22 cases with 0 unknown outputs.
