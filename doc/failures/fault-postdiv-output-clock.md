# Post-divider fault stops the post script at slow

The circuit fault for the post-divider took the output stage's 4.0 GHz clock from c4b, the node before its driver. In the whole run of the final tree it gave min_pulse_ratio 0.164 and 0.098 at typical and fast against the 0.45 that the row needs, but at slow the output stopped after a change at 32.4 ns, and the post script refused the record ("fewer than two output edges in 2.5 ns"). signoff counts a run that gives no value as no catch, so the fault check failed. The entry and its patch were taken out, and the second circuit fault stays listed until a slip is found that every corner measures through.
