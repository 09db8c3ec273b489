# Blocks bench decks waiting on each other

The blocks bench runs in three stages. In a whole run on eight cores it took 28.2 / 25.8 / 31.5 minutes at typical, slow and fast against its 45-minute limit (whole run of commit c9834e7), short of the factor of two that a slower machine needs. Alone at typical, beside the loop and postdiv benches at typical, it took 17.8 minutes (`signoff sim`, extracted core).

## Cause

The file times of that run show three waits that no deck needed.

- The first stage ran five decks on three workers. The bank's loss and settle decks started only when a sweep part ended, so the stage took 7.0 minutes where the sweep parts took 5.4.
- The noise decks waited for the fit, although none of them needs the fitted model. Only the shaping of each source by the loop does. The kicked oscillator, the tank, the divider, the edge and the pump decks then ran one after another for about 3.5 minutes at the end.
- The dead-zone and spur decks both start from the static run, but ran one after the other.

The loop bench's fit also ran the dead-zone and spur decks, although the loop bench reports neither figure and the model takes neither.

## Fix

The first stage runs four decks at once, the three sweep parts beside the bank decks, with the pump deck after the bank. The noise estimate is split into its decks and the shaping. The decks run as three chains side by side (kicked oscillator then tank, divider then edges, pump and filter) beside the fit and the drift runs, and the shaping runs after the fit. The pump's capacitance deck runs beside the lock window's sweep, and the dead-zone and spur decks run side by side. The loop bench's fit leaves out the dead-zone and spur decks.

## Result

The same hand run, at typical beside the loop and postdiv benches, took 13.6 minutes, with the first stage 5.7 minutes, the second 7.6 and the last 10 s. Every figure of the blocks bench is the same to the printed digit, and so is every figure of the loop bench, less the dead-zone and spur figures that its fit no longer prints. The loop bench's fit is 65 s of CPU shorter at typical. The bench does as much work as before, so in a whole run, where every core is busy, it gains less.
