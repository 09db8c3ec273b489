# A layout slip that LVS passes is caught by the current path check

The specification asks for a fault in the layout, a slip in the drawing of the core that a check catches. Three attempts to find a slip that a bench row catches fell short, and they are recorded below. The planted fault is now a slip of resistance, which the project's check of the drawn current paths (`make paths`, `shalor/paths.py`) catches.

## What a slip can move

LVS compares every device of the drawn core with the schematic, with its size and its connections, and signoff extracts the core with capacitance only. A slip that LVS passes therefore reaches a bench only as wiring capacitance. The rows that such capacitance could move are tuning_high, which it lowers, and drift_reach, because it narrows each band and moves the band that the search picks.

tuning_high has the least margin at slow, 4.458 GHz against 4.10 GHz on the core bench. To fall below the limit the tank would need about 18% more capacitance, which is about 380 fF on each of p and n. All the drawn wiring on those nodes is 91.6 fF on p and 94.5 fF on n.

## Attempts

| Attempt | Slip | Outcome |
|---|---|---|
| 1 | Bit 5's bias resistors drawn 2 µm long instead of 20 µm | Refused by the LVS match of `make extract`, so the build stops before any bench runs |
| 2 | The p and n trunks run side by side on Metal4, 0.7 µm apart over the pair, with a riser for every drain and gate (the core's first drawing) | The extraction gave 111.4 fF on p, 114.2 fF on n and 26.9 fF between them, about 37 fF more on each node than now once the capacitor between p and n is counted twice. That is a tenth of what tuning_high needs |
| 3 | Capacitance added to p and n by hand, beyond what any drawing of this floorplan adds, to find what drift_reach needs at fast | See the table below |

The third attempt ran the blocks bench's drift step alone at fast, on the extracted core with a capacitor from each of p and n to vss. The header was written by hand to match signoff's fast corner, so the figure without added capacitance differs from the whole run's 9.6 MHz by about 1 MHz.

| Added to each of p and n | Band searched cold / hot | drift_reach |
|---|---|---|
| none | 27 / 22 | 8.4 MHz |
| 60 fF | 23 / 19 | 15.8 MHz |
| 120 fF | 20 / 15 | 6.8 MHz |
| 240 fF | not found | the drift step stops, because the band at 125 °C lies below code 7 |

drift_reach moves with the band that the search picks, by up to half a band step either way, and not steadily with the capacitance. Even 120 fF on each node, more than the whole drawn wiring, leaves the row met. At 240 fF the step stops instead of failing the row, which signoff does not count as a catch.

## Where it stands

With a capacitance-only extraction and an LVS match on every device, a slip in this drawing reaches the rows only through wiring capacitance, and the densest wiring this floorplan has had adds a tenth of what the nearest row needs. A slip of resistance, such as a single via in a current path, moves the tank's Q and the tail's drop, but the extraction does not see resistance, so no bench row can catch it.

The core's current paths are now drawn for their currents (`doc/failures/vco_core-current-paths.md`), and `make paths` reads the drawn cell and holds each critical path to a drop or resistance limit and to the kit's current rule derated to 125 °C. The planted fault, `tests/faults/tail_single_via.patch`, lands the 5.5 µm tail spine on the tail trunk through one Via3 instead of an array, as every drop of the first drawing did. DRC and LVS pass that drawing. The check prints the line below and fails, because the tail's 5 mA at code 63 then crosses one minimum via, 25 times the derated rule, and the tail's drop rises from 10.6 mV to 55.2 mV against its 15 mV limit.

```
paths: FAIL tail to vss: 16.317 ohm, 55.21 mV against 15.0, 25.01 of the current rule at via3 at (43.05, 91.25): ...
```

`signoff/vco_core.toml` registers it as the fault `tail_single_via`, with `build = "make layout"`, `command = "make paths"` and `says = "FAIL tail to vss"`.
