# Logic: lock after a reference return counted two stale samples

## Failure

Lock is 64 consecutive reference cycles inside the detector's window, and the window flags reach the count through a two-flop synchroniser. A lost reference clears the detector, synchroniser included, and the clear is released on a reference edge. The synchroniser reset to inside, so the two edges after the release counted its reset values as two samples inside the window, and a loop that was inside from the release locked on 62 fresh samples.

The logic bench case lock_on_fresh_samples shows it. From lock it stops the reference for 100 to 400 ns and returns it in phase with the divider. From the release on, at every reference edge, it holds the detector's count to the number of samples taken since the release less the two edges of the synchroniser, and at the rise of locked it checks that 64 counted samples are fresh and that the model's window flags were inside for at least 64 edges. On the RTL before the change, the count read 1 on the first edge after the release of the first loss, with no fresh sample counted yet.

## Change

The window synchroniser now resets to outside, so the count starts from the first sample taken after the release.

## Result

With the change, lock_on_fresh_samples passes. After each of the four losses the count never ran ahead of the fresh samples, and locked rose 74 to 84 edges after the release, on 72 to 82 counted samples, with the model inside the window for the last 65 or 66 edges. In this bench the loop is outside the window for some edges after a return, so the stale samples alone did not bring lock early. The case was run alone with `python3 -m shalor.logic --case lock_on_fresh_samples` on the RTL before and after the change. The whole logic bench with the change (`signoff sim`, logic bench) gave 0 failures in 31 cases with 0 unknown outputs.
