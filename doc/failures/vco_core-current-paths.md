# The core's current paths were drawn at 0.4 µm with single vias

The first drawing of the core drew every wire 0.4 µm wide and every drop from one metal to the next as one minimum via. By hand arithmetic on the kit's sheet and via resistances, the tail's 5 mA at code 63 returned through about 625 squares of Metal3 and Metal4 and single vias to the one vss pin, about 59 Ω or 0.3 V. Bit 5's plate trunks added about 8 Ω to its 3.1 Ω switch, which takes the bit's Q from about 36 to 10. Milliamps crossed single vias, where the kit's process specification allows 0.4 mA a via for 11 years at 105 °C. DRC, LVS and the capacitance-only extraction all pass such a drawing, so no bench saw any of it.

## Fix

You now find each current-carrying wire of `layout/vco_core.py` sized for its current, with a via array at every drop.

| Path | First drawing | Now |
|---|---|---|
| Tail, pair to the tail mirror | 0.4 µm Metal4 trunk and Metal3 spine | 5.5 µm Metal4 strap below the pair and 5.5 µm Metal3 spine, joined by 121 Via3 |
| vss, tail mirror to the pin | each row to a 0.4 µm spine through one via, the pin at the inverter row | three via stacks a row to a 2 µm Metal4 strap, and a 6 µm Metal4 strap with a second vss pin at the tail array |
| Legs 5 and 4 | 0.4 µm spines and trunks | 1.5 and 0.6 µm spines, 2.0 and 0.6 µm trunks, leg5's enable dropped at three points |
| Pair sources | one drop a row at the row's end | a stack in every column, the upper row's coming down a 0.9 µm riser between the column's lanes |
| Pair drains | one via a level, 0.4 µm trunks | arrays as tall as the drain strap and the trunk, 2.6 µm trunks, jogs and tank trunks, 4 µm stacks to the coil's buses |
| Bank plates | 0.4 µm trunks, one via a level | 2 µm trunks, 3 µm for bits 4 and 5, risers up to 2.6 µm, a Metal2 strap over each switch's source bar, 3 µm stubs to the plates |
| Varactor gates | 0.26 µm Metal1 strap, one via a level | Metal1 strap doubled to 0.52 µm and a second 0.95 µm strap on Metal2, drops from pads about 2 µm long with eight Via2 and landings of ten Via3 |

The source bar of every row now reaches 1.15 µm below the devices, 0.23 µm from its tap, so that the bar can carry its row's current to the stacks.

## The check

`make paths` runs `python3 -m shalor.paths`, and `make check` runs it after `make extract`. The layout script writes beside the cell a note of each critical path, the points and via boxes that the path runs through with its current at code 63. The check reads the drawn cell, measures each wire's width along its run and counts the vias in each box that lie inside both metals, and traces the metal nets to see that each step lies on its net. It takes the sheet and via resistances and the current rule from the kit's process specification (SG13G2 Process Specification, Rev. 1.2, sections 2.13 to 2.15), typical values.

The current rule holds for 11 years at 105 °C and the junction runs to 125 °C. The check derates the rule to 0.50 by Black's law, with a current exponent of 2 and an activation energy of 0.9 eV taken for aluminium lines, because the table gives neither. A path that carries DC is held to that rule and to its drop at code 63. A bank plate loop or a varactor strap carries only AC, whose average is zero, so it is held to its series resistance alone. Its rms current against the DC rule is printed beside it, and is 0.6 to 3.0 times the rule. The kit's specification may give a limit for rms current, which was not typed in here.

| Path | Figure | Limit | Reason |
|---|---|---|---|
| tail to vss, fixed tail | 7.39 Ω, 10.6 mV | 15 mV | 1.3% of the slow supply, against 0.3 V before |
| tail to vss through leg5 | 19.3 Ω, 11.2 mV | 15 mV | as above |
| pair source, lower / upper row | 3.8 / 4.6 mV | 5 mV | adds to the tail's drop |
| pair drain, p / n | 8.8 / 8.4 mV | 10 mV | lowers the tank's common mode |
| bit 0 to bit 5 plate loop | 11.3, 10.2, 9.3, 6.1, 2.5, 2.7 Ω | half the switch's on-resistance, 49.6, 24.8, 12.4, 6.2, 3.1, 3.1 Ω | keeps the bit's Q above two thirds of the switch's own |
| varactor strap, p / n | 6.1 / 6.1 Ω | 8 Ω | a row's gates have 2 Ω in the model |

Every DC path is at most 0.96 of the derated rule. The largest shares are the 2.6 µm pair trunks and the tail's Metal4 strap.

## What moved

The tank's wiring grew with the wider trunks, buses and varactor straps. The extracted netlist of the first drawing has 91.6 fF on p and 94.5 fF on n, and the new drawing has 120.8 fF on p and 122.7 fF on n, 11.2 fF of it between them. The cell grew from 30957 to 31849 µm², 100.2 × 317.9 µm.

## The core with the drawing's resistances

The extraction that signoff runs is capacitance only, so the path resistances reach no bench by themselves. To see what they do, the check's figures were added by hand to the merged extracted netlist as lumped resistors, and the core bench was run once at each corner with that netlist (`signoff sim signoff/vco_core.toml core --corner C -D core_netlist=...`). Each lump is the path's drop at code 63 over the current that it carries, or its series resistance where it carries only AC.

| Lump | Between | Ω |
|---|---|---|
| vss of the tail mirror | the mirror's sources and vss | 0.33 |
| tail | the pair's common source and the mirror's drains | 2.70 |
| pair drain, p / n | the pair's drain and the tank node | 3.51 / 3.35 |
| varactor gates, p / n | the tank node and the varactor's gates, the four rows in parallel with a third of each strap | 1.86 / 1.86 |
| bank plate loop, bits 0 to 5 | each switch and its p plate, the loop through one row | 11.3, 10.2, 9.3, 6.1, 2.5, 2.7 |

The bit 5 lump takes the loop through one of its two switch rows, so it overstates that bit's resistance.

| Figure | typ, C only | typ, with R | slow, C only | slow, with R | fast, C only | fast, with R |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.4533 | 3.4529 | 3.3544 | 3.3506 | 3.5375 | 3.5433 |
| fmax_ghz | 4.4719 | 4.4783 | 4.4108 | 4.4137 | 4.5018 | 4.5121 |
| band_overlap | 9.92 | 10.48 | 9.44 | 10.00 | 10.55 | 10.95 |
| amplitude_spread_pct | 1.85 | 1.62 | 5.85 | 10.23 | 4.42 | 3.19 |
| amplitude_mean_v | 0.919 | 0.834 | 0.784 | 0.699 | 0.982 | 0.890 |
| core_current_ma | 5.18 | 4.99 | 5.30 | 5.13 | 5.16 | 4.95 |

These are hand runs of the core bench on this drawing's extracted core, outside CI. The tuning rows hardly move. The mean amplitude falls by 9 to 11%, about 4% of it from the tail current that the tail's drop takes and the rest from the tank's loss in the drain, varactor and plate paths. The amplitude spread at slow grows from 5.9 to 10.2%, against the 15% limit, because the highest codes lose most. A first try lumped the whole tail drop, 2.25 Ω, at the mirror's sources, where most of it does not lie, and gave a mean amplitude of 0.705 V at typical. The lumps above split that drop at the mirror.

## Figures that moved in the whole run

The wider trunks and straps add about 29 fF of wiring to each tank node, and the finger merge now splits a varactor group's junction between drain and source where it wrote a zero source area before. Both lower the tank's frequencies, so the figures that rest on the oscillator moved between the whole runs of commits 5181b8d and d3b4b92 (extracted core, typical / slow / fast). The split of the blocks bench moves no figure, because the drift runs widen their sweep from any starting code.

| Figure | Commit 5181b8d | Commit d3b4b92 |
|---|---|---|
| fmin_ghz | 3.469 / 3.369 / 3.554 | 3.453 / 3.354 / 3.537 |
| fmax_ghz | 4.523 / 4.461 / 4.553 | 4.472 / 4.411 / 4.502 |
| band_overlap | 9.68 / 9.19 / 10.30 | 9.92 / 9.44 / 10.55 |
| amplitude_spread_pct | 1.58 / 6.35 / 4.25 | 1.85 / 5.85 / 4.42 |
| drift_reach_mhz | 28.1 / 33.9 / 23.6 | 19.2 / 30.2 / 20.8 |
| ref_spur_dbc | -74.7 / -73.7 / -77.2 | -75.4 / -72.5 / -77.3 |
| pn_1mhz_dbc, typical | -115.1 | -114.9 |
| lock_time_us | 18.5 / 18.5 / 18.5 | 18.8 / 18.5 / 19.1 |
| relock_time_us | 1.43 / 1.30 / 1.53 | 1.30 / 0.99 / 1.48 |
| lock_error_ps | 8.6 / 4.1 / 14.0 | 11.2 / 2.7 / 14.2 |
| agreement_pct | 1.6 / 2.6 / 1.9 | 2.4 / 2.3 / 1.5 |
| static_phase_error_ps | 5.2 / 10.7 / 1.1 | 4.6 / 9.0 / 0.8 |
| loop_phase_margin_deg | 61.8 / 61.3 / 61.4 | 61.3 / 60.4 / 60.9 |
| loop_crossover_mhz | 2.03 / 2.00 / 2.20 | 2.03 / 2.01 / 2.22 |
| power_mw, typical | 15.5 | 15.4 |

drift_reach moved most, by 8.9 MHz at typical. The bands fell by about 50 MHz, so the searched bands at -40 and 125 °C (codes 23 and 17 at typical) are other codes than before, and the margin moves by up to half a band step with the code, as the three attempts of `doc/failures/vco_core-layout-fault.md` found. The lock and relock times move with the band that the model locks on. Every row stays met, and the jitter, the postdiv rows, the pump's mismatch and the logic and flow figures are unchanged to the printed digit.
