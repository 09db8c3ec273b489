# The mid-rail switches lost their overdrive at ss, -40 °C and 1.14 V

At ss, -40 °C and 1.14 V the bank's settle deck could not give a figure. In the blocks bench of commit 7726fd1, which then held that deck, the tank was still creeping about 0.1 MHz every 5 ns at the end of its 80 ns hold after the code step from 31 to 32, and its amplitude was still falling. The tail filter's bypass was one minimum-length NMOS of 4 µm. The switch deck of this note gives it 105 kΩ at that crossing, passing 0.62 V, so the 15 pF of tail gates settled slowly after the code step kicked them. The loop filter's zero-resistor bypass was a minimum-length pair of 4 µm devices, and gave 12.3 kΩ there. The precharge switch already had half-micron devices and gave 591 Ω.

## Cause

Near mid-rail both devices of a gate sit close to their thresholds at 1.14 V, and ss at -40 °C raises the thresholds further. At 0.13 µm the kit's NMOS has a higher threshold there than at 0.5 µm. A hand sweep of single NMOS devices of equal W/L at that crossing (not kept in the tree) gave 2.5 to 22 kΩ at 0.13 µm against 190 to 395 Ω at 0.5 µm, passing 0.55 to 0.62 V.

## Fix

You now find each of the three switches drawn as a transmission gate of half-micron devices, with half-size dummies shorted across source and drain on the side whose charge matters, driven by the opposite phase.

| Switch | NMOS | PMOS | Dummies | Side of the dummies |
|---|---|---|---|---|
| Tail filter's bypass, `spice/vco_core.sp` | 24 µm | 4 µm, well on vdd | 12 and 2 µm | tail gates |
| Precharge, `spice/loop_filter.sp` | 16 µm | 24 µm, well on vdd | 8 and 12 µm | vctrl |
| Zero-resistor bypass, `spice/loop_filter.sp` | 16 µm | 24 µm, well on vdd | 8 and 12 µm | vctrl |

The core's `bypass` port keeps its meaning, high to close, and an inverter of the kit inside the core gives the complement, so the port list is unchanged. The tail's PMOS is small, because with 50 µA into ibias the diode sits at 0.34 to 0.44 V, where the PMOS barely conducts, and its junctions leak onto the tail gates at 125 °C. An earlier try with its well on ibias put the PMOS's tail-side junctions across the filter, and the extraction gave one of its dummy's fingers 278 µm² of junction there, so the well is on vdd. `layout/vco_core.py` draws the NMOS row below the PMOS row right of the feed resistor, the inverter at the left end of the bank's inverter row, and the controls and vdd down the cell's left edge. The cell grew from 100.2 × 317.9 µm to 103.8 × 317.9 µm.

`python3 -m shalor.switches` runs `benches/switches.sp` at the four crossings and fails above 1 kΩ. `tests/test_switches.py` covers known resistances beside their resistors, the worst of a rising and a falling resistance, a span outside the sweep, swapped closed and open runs, and missing or garbled files.

## What moved

The switch deck, schematic, on the netlists of commit 6301b1d and on this tree, worst from 0.55 to 0.62 V:

| Crossing | Precharge before / now | Zero-resistor bypass before / now | Tail bypass before / now |
|---|---|---|---|
| Typical | 306 / 326 Ω | 1.52 k / 326 Ω | 3.06 k / 265 Ω |
| Slow | 529 / 585 Ω | 2.59 k / 585 Ω | 8.36 k / 540 Ω |
| Fast | 170 / 179 Ω | 765 / 179 Ω | 1.19 k / 137 Ω |
| ss, -40 °C, 1.14 V | 591 / 651 Ω | 12.3 k / 651 Ω | 105 k / 588 Ω |

The bank bench at ss, -40 °C and 1.14 V (`signoff sim signoff/shalor.toml bank --corner slow --at temp=-40 --at vdd=1.14`, extracted core, schematic elsewhere) now finishes. The search keeps code 21 at 4.0001 GHz, the code changes settle within 1 MHz in 27 ns from 31 to 32 and 28 ns from 32 to 31, and drift_reach is 32.9 MHz. Before, the settle deck stopped there with no figure (commit 7726fd1). The blocks bench at the same crossing (run `blocks_cold`, stopped by hand at the end of the session) put vctrl within 1% of vmid 0.58 µs after enable in the fit's filter deck, with the switch and divider at 1.97 kΩ and the bypass at 124 Ω as the fit reads them. Its divider deck then failed in its transient at the post-divider's sequencer, so the bench gives no fitted loop there, and `signoff/pending` keeps the row `crossing_blocks_slow_cold` for it.

The bank bench at typical (`signoff sim signoff/shalor.toml bank --corner typ`, extracted core) gives the same figures as the whole run of commit f35733b: code 20 searched, code settle 27 and 20 ns, bias network loss 2.41 and -0.0025%, drift_reach 21.7 MHz. None moved.

The drawn core's sign-off run (`signoff run -j 1 signoff/vco_core.toml`, three cores) ended SIGNOFF PASS with DRC clean and LVS matched. Its core bench gives fmin 3.4533 / 3.3544 / 3.5377 GHz, fmax 4.4724 / 4.4111 / 4.5020 GHz and overlap 9.93 / 9.44 / 10.55 at typical, slow and fast, against 3.4533 / 3.3544 / 3.5375, 4.4719 / 4.4108 / 4.5018 and 9.92 / 9.44 / 10.55 in the whole run of commit d3b4b92. A first run with all three corners side by side on three cores passed DRC and LVS but ran out of the bench's 20 minutes at typical and fast.

The open filter puts 0.27 to 0.32 pF on vctrl over the crossings, against 0.04 pF before, because the dummies conduct while the loop runs. That is about a twelfth of the loop's C2. By arithmetic on C1 over C2 the best phase margin falls from about 63.4° to 62.4°, so the fitted margin should fall by about a degree at each corner. The blocks bench was not rerun at the three corners for this. Its leakage at 125 °C is at most 9.3 nA against 3.0 nA before, about 0.8 ps of static offset against the pump's 89 µA at slow. With the bypass open, a hand operating point of the core at the locked band with 50 µA into ibias puts the tail gates -0.9 to +0.7 mV from ibias, so the locked tail runs within 1.2% of the search's current, where it ran 0.5 to 3.0% below with the NMOS alone.

The same hand AC run gives the tail filter's pole at 5.4 kHz at typical, 4.6 to 6.4 kHz over the crossings, with the kit's 1.92 MΩ rhigh and about 15 pF of tail gates. The netlist said 10 kHz and 8 pF, and its comments now give the measured figures.

## Blocks bench at the crossings

With the divider's bias leg merged as well, the blocks bench at ss, -40 °C and 1.14 V (`signoff sim signoff/shalor.toml blocks --corner slow --at temp=-40 --at vdd=1.14`, run `blocks_cold`, extracted core, schematic elsewhere) runs to its end and meets every row that it judges at the corners. It locks code 20 at 0.584 V with 89.4 µA of pump current, and the fitted loop gives 2.12 MHz and 59.4°, where the run with the NMOS-only switches and the bias leg gave 2.13 MHz and 60.8°. The loss of 1.4° is the open filter's added capacitance, as the arithmetic above foresaw. The bank bench there gives code settles of 28 and 27 ns and a drift reach of 33.6 MHz. `doc/crossings.rst` gives both benches at all four crossings.
