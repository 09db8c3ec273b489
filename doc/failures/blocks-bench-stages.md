# Blocks bench decks waiting on each other

The blocks bench runs in three stages. In a whole run on eight cores it took 28.2 / 25.8 / 31.5 minutes at typical, slow and fast against its 45-minute limit (whole run of commit c9834e7), short of the factor of two that a slower machine needs. Alone at typical, beside the loop and postdiv benches at typical, it took 17.8 minutes (`signoff sim`, extracted core).

## Cause

The file times of that run show three waits that no deck needed.

- The first stage ran five decks on three workers. The bank's loss and settle decks started only when a sweep part ended, so the stage took 7.0 minutes where the sweep parts took 5.4.
- The noise decks waited for the fit, although none of them needs the fitted model. Only the shaping of each source by the loop does. The kicked oscillator, the tank, the divider, the edge and the pump decks then ran one after another for about 3.5 minutes at the end.
- The dead-zone and spur decks both start from the static run, but ran one after the other.

The loop bench's fit also ran the dead-zone and spur decks, although the loop bench reports neither figure and the model takes neither.

## Fix

The noise estimate is split into its decks and the shaping. The decks run as one chain (kicked oscillator, tank, divider, edges, pump and filter) beside the fit and the drift runs, and only the shaping waits for the fit. The pump's capacitance deck runs beside the lock window's sweep, and the dead-zone and spur decks run side by side. The loop bench's fit leaves out the dead-zone and spur decks. The first stage still runs three decks at a time.

## A first try that made the whole run slower

The first version of the fix also ran four decks at once in the first stage and the three noise chains side by side. Alone at typical, beside the loop and postdiv benches at typical, the blocks bench then took 13.6 minutes, with the first stage 5.7 minutes, the second 7.6 and the last 10 s, and every figure of both benches was the same to the printed digit, less the dead-zone and spur figures that the loop bench's fit no longer prints. The loop bench's fit was 65 s of CPU shorter at typical.

In the whole `.ci/run` of that version (commit 0f43f53, clean clone, eight cores), the spec check took 48.8 minutes where that of commit c9834e7 took 40.7, and the whole run 68.1 minutes. The blocks bench took 32.0 / 29.7 / 33.5 minutes at typical, slow and fast, the loop bench 36.3 / 32.9 / 31.6 and the postdiv bench 18.9 / 17.1 / 19.9. Every bench's simulations share the eight cores there, so more decks at once only lengthened the others. Each sweep part also took 380 to 414 s of CPU against 303 to 323 s in the hand run, so the crowded machine did less work a second. The postdiv bench finished later, and the loop bench at fast, which signoff starts only when an earlier bench ends, started 17 minutes into the check. Only the fault check gained, 11.0 minutes against 14.9, because its three blocks benches have the machine to themselves.

The first stage went back to three decks at a time and the noise decks to one chain, which keeps the bench's simulations at about the count of the version before.

## Result

In the whole `.ci/run` of commit e6ade3a (clean clone, eight cores), with the fix as it stands, the blocks bench took 30.8 / 28.3 / 32.7 minutes at typical, slow and fast, the loop bench 36.4 / 31.6 / 31.5 and the postdiv bench 16.0 / 14.7 / 16.5. The spec check took 46.2 minutes, the fault check 12.3 and the whole run 66.3. The fault check is 2.6 minutes shorter than in the run of commit c9834e7, but the spec check is not, and no bench came within half its limit. The rows and design-point figures that the README gives from both benches are those of the run of commit c9834e7, except the relock at slow, 1.30 against 1.28 µs, which follows the logic's new synchronisers. The other figures of the two runs were not compared one by one. The bench time stays in `signoff/pending`.
