# Pump flicker set the in-band noise

The noise estimate's split of the pump by device showed that its PMOS units, 1 µm long, carried most of the pump's in-band noise. The replica's source alone gave half of it, because the replica amplifier copies its noise onto the sink's gate. The normalised in-band floor was -212.1 dBc/Hz at typical and -210.3 dBc/Hz at slow, against an aim of -220.

| Device, share of the pump's noise | Typical | Slow |
|---|---|---|
| Replica source | 50.2% | 50.4% |
| Up source | 24.5% | 23.7% |
| Replica sink | 15.8% | 12.8% |
| Down sink | 7.7% | 5.9% |

These shares are from `signoff sim` of the blocks bench at typical and slow with the old filter and pump (noise estimate on the extracted core).

Every PMOS unit on the pump's bias line is now 3 µm long and three times as wide, so the width ratio, the current and the headroom stay as they were while the gate area grows nine times. That covers the diode, the up source, the replica's source and the tails of the replica amplifier and of the dummy follower, which all mirror the same gate. The pump bench at typical gives a worst mismatch of 1.94% over its 8 samples.

With the resized filter and the loaded detector decks also in, `signoff sim` of the blocks bench at typical gives a floor of -213.9 dBc/Hz, jitter of 0.81 ps against 0.93, and a pump share of the jitter of 27% against 35%. The bias generator is now the largest share of the jitter at typical, 57%. The reset pulse is not shortened yet, so the floor stays on the pending list.

In the whole run of commit 443c1f2 the floor is -213.9 / -212.4 / -215.4 dBc/Hz at typical, slow and fast, and at slow, where the jitter row is judged, the pump's share of the jitter fell from 61% to 54% and the jitter from 0.91 to 0.76 ps, with the resized filter in the same run.
