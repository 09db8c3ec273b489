# Model fault stops the detector's fit instead of failing a row

The circuit fault that must move a row of the model was first written as a slip in the loop filter: three of the four plates of C1 wired to vctrl, as if copied from the ripple capacitor's line. The fit follows it (C1 falls from 26.4 to 6.6 pF and C2 grows to 21.5 pF at typical), and the model around the logic then relocks in 6.4 µs at typical and 7.4 µs at fast against the 5 µs limit. On the whole blocks bench at slow, though, the detector's static-offset deck stops first: with 21 pF directly on vctrl the node hardly moves between pulses, so the pump's own capacitance cannot be fitted and the bench exits with an error. signoff counts a stopped bench as no catch, so the entry was taken out and the patch removed.

Three smaller slips were tried on the model with its design values before looking further: C1 at a quarter, the pump current at a quarter and R at a quarter. They gave relock times of 1.3, 2.6 and 2.3 µs and lock times of 19.3, 18.4 and 20.3 µs, all inside the limits, so none of them would be caught. A start-up device twenty times longer in the bias generator moved the bias settling only from 89 to 182 ns. The model fault stays listed until a slip is found that the benches measure through and a model row fails on.
