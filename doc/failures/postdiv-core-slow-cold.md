# Post-divider lost the 4.0 GHz clock on the oscillator's own swing at slow and cold

The change bench drives the tank with a 4.0 GHz current through the coil, which swings 0.865 V peak differential at ss, wcs, -40 °C and 1.14 V. The core's own swing there is smaller. A change bench driven by the extracted core (`benches/postdiv_core.sp`) ran the core at band 20, the code that the search kept at that crossing on the constant-gm bias, with vctrl held at 0.575 V for 4.0 GHz, the tail filter bypassed and the bias from bias_gen. The real chain, the post-divider and 100 fF on clk_out follow, and minimum kit inverters drive the controls. out_en rises at 100 ns with select 0, and six changes follow 30 ns apart through select 0, 1, 2, 0, 2, 1 and 0.

With the oscillator on the constant-gm bias, the tank swung 0.714 V and c4 reached the post-divider with 69.6% duty and a low level of 0.17 V. The post-divider's c4 inverter rose only to 0.72 V, c4_drive stayed between 0.89 and 1.22 V, and clk_out gave no pulse after out_en rose or after either change back to select 0. The changes to 2.0 and 1.0 GHz worked (`signoff sim signoff/shalor.toml postdiv_core --corner slow --at temp=-40`, run `core_cold_before`, extracted core).

The cause is the oscillator's current. The constant-gm core gives 31.6 µA there against 50.5 µA at typical, because its current goes inversely with mobility and with the square of its resistor. At that swing the self-biased 4.0 GHz buffer has a gain near one a stage, as the note on the CML-to-CMOS buffer at slow and cold describes, and the duty error of its inverters builds up along the chain.

## Fix

The oscillator's output of the bias generator now mirrors the pump's reference leg, which holds two fifths of the supply across a cell of the zero resistor, so its current moves only with the supply and the resistor. It is five of the leg's 4 µm fingers, a quarter wider than the leg's own pass device, so the current at slow and cold is above the 45 µA where the clock pin's duty came near the row. With the new bias the search keeps band 18 there, and vctrl 0.582 V gives 4.0 GHz (hand sweep of codes 16 to 21 at 0.5 to 0.65 V, extracted core), so the bench now runs that band. It meets the row with min_pulse_ratio 0.4610, c4 duty 53.9% at the post-divider's input and a 1.016 V tank, and every change ends at the selected clock, including the two changes each to 2.0 and 1.0 GHz (run `core_cold_band18`, extracted core). At band 20 and 0.575 V the new bias gave 3.967 GHz, min_pulse_ratio 0.4647, 53.7% and 1.015 V (run `core_cold_after`).

The change bench, whose oscillator output is sunk in a diode, gives 0.4787, 0.4599 and 0.4797 at typical, slow and fast after the change, as before (`signoff sim signoff/shalor.toml postdiv --corner typ`, `slow` and `fast`, schematic).

The new gate adds about a tenth to the 2 pF on the leg's gate node, and the leg is slower to start than the constant-gm core. After en rises, the oscillator's current reaches 99% of its final value in 85 ns at typical and 127 ns at slow and cold, against 20 ns before, and the pump's in 85 and 127 ns, against 75 and 111 ns. Both are well inside the 1.12 µs before the band search's first count. The leg's loop gain was not measured again.

Hand runs of the bias generator alone (schematic), with the oscillator's output sunk in a copy of the core's diode, give these currents.

| Crossing | Constant-gm core | Pump's leg, five fingers |
|---|---|---|
| typical | 50.5 µA | 64.8 µA |
| slow | 57.2 µA | 54.6 µA |
| fast | 46.3 µA | 76.8 µA |
| slow and cold | 31.6 µA | 55.9 µA |
| fast and hot at low supply | 78.0 µA | 67.3 µA |
| slow transistors, fast passives | 66.0 µA | 66.4 µA |
| fast transistors, slow passives | 34.8 µA | 63.1 µA |

## Attempts

Hand-run chain decks at slow and cold (20 ns, extracted core, schematic blocks) fed the core's diode from an ideal source in place of the bias generator's output, with the post-divider at select 0. The duties are read over the last 6 ns at half the supply.

| Current into the core's diode | Tank, peak differential | c4 duty | clk_out duty |
|---|---|---|---|
| 31.6 µA, from bias_gen as before | 0.747 V | 62.4% | no full pulse, peak 0.73 V |
| 38 µA | 0.839 V | 55.5% | 43.1% |
| 41 µA | 0.876 V | 54.8% | 44.7% |
| 45 µA | 0.922 V | 54.3% | 45.8% |
| 55 µA | 1.023 V | 53.6% | 47.2% |

The buffer's own duty error settles near 53.5% once the tank passes about 0.9 V, and the clock pin's high phase then sets min_pulse_ratio. A copy of the pump's leg at its own width would give about 44 µA there, and 45 µA gave the clock pin only 45.8% duty in the deck above, little above the row's 0.45. The leg was therefore widened to five fingers rather than kept at the old typical current.

Fed from the pump's leg alone, the oscillator loses current at slow, where the constant-gm core gave it more. The same chain deck at slow with band 20 gave c4 duties of 50.6%, 51.1% and 51.4% with 42, 48 and 57 µA and tanks of 0.624, 0.701 and 0.799 V, so the buffer keeps the clock there with less swing. At fast and hot at low supply, where the oscillator's current falls from 78.0 to 67.3 µA, the chain deck at band 23 and vctrl 0.565 V, the locked point there, gave a 0.913 V tank against 0.999 V, with c4 at 50.1% duty both times, the bias generator in place.

## Oscillator range and amplitude

A reduced hand run of the blocks bench's sweep (extracted core, schematic bias generator and loads) stepped codes 0, 9, 18, 27, 36, 45, 54 and 63 at vctrl 0.35, 0.6 and 0.85 V, before and after the change. The spread is over those eight codes at 0.6 V, not over all 64.

| Corner | Mean amplitude | Spread | Lowest and highest frequency |
|---|---|---|---|
| typical, before | 0.927 V | 2.42% | 3.453 and 4.472 GHz |
| typical, after | 1.063 V | 3.01% | 3.443 and 4.437 GHz |
| slow, before | 0.793 V | 4.51% | 3.354 and 4.411 GHz |
| slow, after | 0.766 V | 5.02% | 3.355 and 4.417 GHz |
| fast, before | 0.988 V | 5.22% | 3.536 and 4.502 GHz |
| fast, after | 1.276 V | 6.53% | 3.507 and 4.425 GHz |

The same eight codes were also run at the other end of the temperature range of each corner, -40 and 125 °C at typical. Between -40 and 125 °C the tank at vctrl 0.6 V moved 54 to 81 MHz at typical, 61 to 87 MHz at slow and 40 to 68 MHz at fast before the change, and 17 to 31, 33 to 39 and 3 to 18 MHz after it, because the swing no longer grows with temperature. Read from those eight codes with straight lines between them, the least margin of the band kept at vmid beyond 4.0 GHz at the other end rose from 4.1, 21.4 and 5.2 MHz to 47.3, 44.8 and 47.3 MHz. That is a rough estimate with the tail filter bypassed, not the bank bench's drift_reach.

The core draws 4.95 to 7.77 mA at typical over those codes after the change, against 3.88 to 6.65 mA before, about 1.3 mW more. The tank at fast reaches 1.352 V at code 63. The whole run below has every bench on the new bias.

## The whole run

The whole `.ci/run` of commit 49936b7, made in a clean clone on eight cores with an empty HOME, ran every bench with the oscillator on the pump's leg. Its spec check passed 26 of 28 items, and the two that failed were the start-up rows that `signoff/pending` lists. The figures below are typical / slow / fast, extracted core and schematic blocks, against those of the whole run of commit 556ddcb on the constant-gm bias.

| Figure | Constant-gm bias, 556ddcb | Pump's leg, 49936b7 |
|---|---|---|
| Lowest frequency | 3.453 / 3.354 / 3.537 GHz | 3.443 / 3.355 / 3.507 GHz |
| Highest frequency | 4.472 / 4.411 / 4.502 GHz | 4.437 / 4.417 / 4.425 GHz |
| Band overlap | 9.94 / 9.44 / 10.54 | 9.05 / 9.61 / 8.93 |
| Amplitude spread | 1.83 / 5.78 / 4.41% | 2.49 / 6.38 / 6.16% |
| Jitter at slow | 0.70 ps | 0.72 ps |
| Phase noise at 1 MHz, typical | -115.7 dBc/Hz | -114.7 dBc/Hz |
| Drift reach | 22.8 / 33.6 / 17.5 MHz | 49.6 / 46.1 / 71.3 MHz |
| Power, typical | 16.0 mW | 17.2 mW |
| Lock error | 12.7 / 4.1 / 14.9 ps | 11.8 / 3.5 / 16.6 ps |
| postdiv_core min_pulse_ratio at slow and cold | no 4.0 GHz clock | 0.461 |
| Closed run of the loop bench | 19.8 / 16.0 / 25.7 CPU-minutes | 28.0 / 21.4 / 33.0 CPU-minutes |

The closed runs took 28 to 41% more CPU than in the run of commit 556ddcb, and the loop bench at fast took 44.5 of its 45 minutes. That growth is not the bias's. A hand run of the loop bench at fast on the constant-gm bias, made afterwards with nothing else running (`signoff sim`, extracted core), took over 33 CPU-minutes in its closed run too.
