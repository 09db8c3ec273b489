# Shalor

Shalor is a 4.0 GHz sampling-clock PLL for the IHP SG13G2 process at 1.2 V. It multiplies a 125 MHz reference by 32 with an integer-N charge-pump loop, and drives a data converter's clock pin through a CML-to-CMOS buffer and a glitch-free post-divider that selects 4.0, 2.0 or 1.0 GHz. The oscillator is an NMOS cross-coupled LC pair tuned by a 6-bit cap_cmim bank and a MOS varactor, and the same 6-bit code steps its tail current so that the tank amplitude stays flat across the bands. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and its figures come from ngspice. The oscillator core is also drawn, by a short klayout.db script, and every bench simulates it from its extracted netlist. The control logic `shalor_ctrl` is synthesisable SystemVerilog: it searches the band by counting, closes the loop, reports lock, rides through a lost reference and holds the APB registers. An event-driven loop model in Python, fitted at each corner to block simulations of that corner, runs start-up and relock around the logic.

```
ref_clk ─► pfd ─► charge_pump ─► loop_filter ─ vctrl ─► vco_core + coil ─┬─► cml2cmos ── 4.0 GHz ─► postdiv ─► clk_out
             ▲ └─ up_wide, dn_wide ─► shalor_ctrl ◄─ APB   ▲ band[5:0]   │                             ▲   ▲
             │                                                           ▼                             │   │
          div_clk ◄── tspc_div2 x4 ◄── cml2cmos ◄── cml_div2 ◄───────────┘                             │   │
                        │                  └──────────── 2.0 GHz ──────────────────────────────────────┘   │
                        └─ 1.0 GHz from the first stage ───────────────────────────────────────────────────┘
bias_gen feeds the oscillator, the CML divider and the pump, and gives the filter its mid-rail precharge.
```

## Results

Every figure below comes from the spec check of the whole `.ci/run` made in a clean clone of commit 556ddcb on eight cores, with an empty HOME and nothing beside the clone, which ran `signoff run signoff/shalor.toml` (benches `blocks`, `bank`, `loop`, `logic`, `flow`, `postdiv` and `pump`). The oscillator core is simulated from its extracted netlist (capacitance only) in every bench, and every other block from its schematic. Where a row holds at several corners, the figures are given as typical / slow / fast. Since the run of commit 001e6c1 the tail filter's bypass and the loop filter's precharge and bypass are transmission gates with dummies (`doc/failures/switches-cold-slow.md`), and the CML divider takes its current from a bias leg of its own (`doc/failures/cml_div2-bias-swing.md`). The open filter's dummies add about 0.3 pF to the loop's C2, so the phase margin fell by about a degree at each corner, and the divider's leg adds about 0.6 mW. The oscillator's range and the postdiv bench's figures are unchanged to the printed digit, and the overlap and the amplitude spread moved in their last digit. The pump bench's eight mismatch samples give 0.21 to 1.90%, against 0.75 to 1.61%, with the bias generator's new leg in its deck.

That spec check passed all 25 items, the five flow rows among them. Its fault check stopped on a planted patch that no longer applied, which commit f44d794 rebased, and a whole run of commit f44d794 caught all three planted faults (the logic's select re-toggle, the pump's replica sink length and the filter resistor's length). Since then the benches share no deck and take no priority or slot from the machine's load. Each runs its own decks on a fixed number of workers, and the 64-code sweep runs in a bench `tuning` of its own, apart from the fitted model's bench `blocks` (`doc/cpu.rst`). Run alone at typical (`signoff sim`), the bench `tuning` gives the table's tuning figures to the printed digit, and the bench `blocks`, whose model now takes every code's frequency from its band choice, gives a cold start of 18.5 µs against 18.6 and every other figure of the typical column to the printed digit (`doc/failures/blocks-model-bank.md`). The oscillator now takes its current from the pump's leg, which brings back the 4.0 GHz clock at ss, wcs, -40 °C and 1.14 V. The whole run of commit 49936b7 ran the benches as they are now with that bias, and its spec check passed every row but the two start-up rows that `signoff/pending` lists. The table keeps the figures of the run of commit 556ddcb on the constant-gm bias, and `doc/failures/postdiv-core-slow-cold.md` gives those of 49936b7 beside them (typical power 17.2 mW, drift reach 49.6 / 46.1 / 71.3 MHz, amplitude spread 2.49 / 6.38 / 6.16%). The commits after 49936b7 change only the post-divider benches' post scripts, which gave the same figures on that run's records, a test helper and documents. The drawn core's configuration now holds one row, the highest frequency of code 0 at the top of vctrl, from one short deck a corner. Its figure comes from a `signoff run signoff/vco_core.toml` of the drawing that `doc/failures/switches-cold-slow.md` records, made in a worktree of this change beside other simulations, which ended SIGNOFF PASS with DRC clean, LVS matched, the row met and its layout fault caught, in 28 s of wall time. Its layout fault lands the tail's spine on its trunk through one via, and the project's check of the drawn current paths (`make paths`) fails on it (`doc/failures/vco_core-layout-fault.md`). `doc/cpu.rst` gives each bench's time. The parts not met or not built yet are listed in `signoff/pending`.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| tuning_low (fmin_ghz) | at most 3.90 GHz | 3.453 / 3.354 / 3.537 GHz | extracted core, 64-code sweep (bench blocks in that run, now bench tuning) | met |
| tuning_high (fmax_ghz) | at least 4.10 GHz | 4.472 / 4.411 / 4.502 GHz | extracted core, 64-code sweep (bench blocks in that run, now bench tuning) | met |
| band_overlap | at least 0.333 mean steps | 9.94 / 9.44 / 10.54 | extracted core, 64-code sweep (bench blocks in that run, now bench tuning) | met |
| tuning_high of the drawn core (fmax_ghz) | at least 4.10 GHz | 4.471 / 4.411 / 4.500 GHz | extracted core, code 0 at vctrl 0.85 V, bench core of `vco_core.toml` | met |
| amplitude_flatness (amplitude_spread_pct) | at most 15% | 1.83 / 5.78 / 4.41% | extracted core, 64-code sweep (bench blocks in that run, now bench tuning) | met |
| jitter (jitter_rms_ps, slow) | at most 1.5 ps | 0.70 ps | estimate from .noise and the kicked ISF of the extracted core through the fitted model, bench blocks | met |
| reference_spur (ref_spur_dbc) | at most -40 dBc | -75.8 / -73.5 / -78.4 dBc | schematic detector, pump and filter with the extracted core's vctrl input and Kvco, bench blocks | met |
| phase_noise (pn_1mhz_dbc, typical, stretch) | at most -110 dBc/Hz | -115.7 dBc/Hz | estimate on the extracted core, bench blocks | met |
| cold_start (lock_time_us) | at most 25 µs | 18.6 / 18.4 / 19.1 µs | model fitted at the corner to the extracted core and schematic blocks, around the RTL, bench blocks | met |
| relock (relock_time_us) | at most 5 µs | 1.50 / 1.30 / 1.50 µs | the same model, worst of 8 phases, bench blocks | met |
| postdiv_pulse (min_pulse_ratio) | at least 0.45 | 0.479 / 0.460 / 0.480 | schematic, bench postdiv, driven by the real divider chain | met |
| pump_mismatch (mismatch_pct, 8 samples at typical) | at most 5% | 0.21 to 1.90% | schematic, bench pump | met |
| lock_typical (lock_error_ps) | at most 50 ps | 12.7 ps | extracted core and schematic blocks, bench loop | met |
| lock (lock_error_ps) | at most 50 ps | 12.7 / 4.1 / 14.9 ps | extracted core and schematic blocks, bench loop | met |
| power (power_mw, typical) | at most 36 mW | 16.0 mW | extracted core and schematic blocks, bench loop, run at the preset with the whole post-divider and 4.0 GHz out | met |
| model_agreement (agreement_pct) | at most 20% | 2.9 / 2.8 / 1.1% | model against the transistor loop, bench loop | met |
| static_phase_error (stretch) | at most 15 ps | 3.9 / 8.7 / 1.2 ps | transistor loop less model, bench loop | met |
| logic_bench, logic_cases, reset_unknowns | 0 failures, at least 5 cases, 0 unknowns | 0 failures, 40 cases, 0 unknowns | RTL around the model's design values, bench logic | met |
| logic_setup_slack, logic_hold_slack, logic_routing, logic_period, logic_derate | slack at least 0, no violation, period at most 8 ns, derate at least 5% | 0.787 / 0.102 ns, 0 violations, 8.0 ns (pclk, the slowest clock), 5% | routed logic, kit's stock OpenROAD flow at its slow and fast corners, bench flow | met |
| postdiv_core_pulse (project row, ss, wcs, -40 °C, 1.14 V) | at least 0.45 | 0.461 | extracted core driving the schematic chain and post-divider, bench postdiv_core, whole run of commit 49936b7 | met |
| postdiv_start_quiet (project row, ss, wcs, -40 °C, 1.14 V) | clk_out at most 0.1 of the supply before out_en | 1.011 | extracted core, schematic chain and post-divider, bench postdiv_start, whole run of commit 49936b7 | open |
| postdiv_open_quiet (project row, typical, 4.0 GHz path powered up open) | clk_out at most 0.1 of the supply before out_en | 1.039 | the same, bench postdiv_open, whole run of commit 49936b7 | open |
| drift_reach (project row) | at least 0 MHz | 22.8 / 33.6 / 17.5 MHz | extracted core, bench bank | met |
| loop_phase_margin (project row) | at least 55° | 60.2 / 60.2 / 59.9° | model fitted at the corner, open loop at the locked band, bench blocks | met |
| loop_crossover (project row) | 1.4 to 2.8 MHz | 1.96 / 1.82 / 2.11 MHz | the same model, bench blocks | met |

The loop filter is sized against the capacitance that the loop has on vctrl. The oscillator's varactor feed, the pump's output and the open filter's switches put 3.43 / 3.48 / 3.38 pF there at the locked vctrl, and 3.47 / 3.58 / 3.36 pF at 0.35 V (fit of the blocks bench), so the filter has no ripple capacitor of its own. C1 is 52.9 pF and the zero resistor 9.4 kΩ at typical. The pump takes its current from a leg of the bias generator that holds two fifths of the supply across a cell of the zero resistor, so the pump current times the zero resistor holds over process and temperature. The table gives the loop's design point and noise at each corner from the same run (blocks bench, model fitted to the extracted core and schematic blocks, noise figures estimates with the reference taken as noiseless).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Crossover | 1.96 MHz | 1.82 MHz | 2.11 MHz |
| Phase margin | 60.2° | 60.2° | 59.9° |
| Closed-loop peaking | 1.18 dB | 1.06 dB | 1.33 dB |
| Pump current at the locked vctrl | 109.0 µA | 89.4 µA | 134.4 µA |
| Jitter, 10 kHz to 62.5 MHz | 0.49 ps | 0.70 ps | 0.37 ps |
| Phase noise at 1 MHz | -115.7 dBc/Hz | -117.4 dBc/Hz | -113.1 dBc/Hz |
| Free-running noise at 1 MHz from the tank's own devices | -122.0 dBc/Hz | -119.5 dBc/Hz | -123.3 dBc/Hz |
| Free-running noise at 1 MHz from the bias path | -117.5 dBc/Hz | -126.2 dBc/Hz | -113.7 dBc/Hz |
| Free-running noise at 1 MHz from the varactor feed's resistor, vctrl held by an ideal source | -125.3 dBc/Hz | -123.4 dBc/Hz | -127.0 dBc/Hz |
| Normalised in-band floor at 100 kHz | -215.3 dBc/Hz | -212.1 dBc/Hz | -217.7 dBc/Hz |
| Normalised in-band floor where the pump's noise is flat (426 / 426 / 530 kHz) | -216.9 dBc/Hz | -213.8 dBc/Hz | -219.6 dBc/Hz |
| Detector reset pulse | 474 ps | 671 ps | 345 ps |
| Precharge to 1% of vmid | 0.47 µs | 0.65 µs | 0.35 µs |
| vctrl at the search's first count, from vmid | -0.01 mV | -0.21 mV | -0.00 mV |

The tail mirror's gates take the diode's voltage through an rhigh low-pass near 5 kHz, which a transmission gate bypasses while the loop filter is precharged. The bias path gives -117.5 dBc/Hz of the phase noise at 1 MHz at typical, and its largest single part is the filter resistor's own thermal noise. The jitter estimate is 60 / 56 / 59% pump, 14 / 21 / 9% detector, 13 / 10 / 14% filter resistor and 9 / 11 / 7% divider. The plan's aim of -220 dBc/Hz is held to the normalised floor where the pump's shaped noise is flat, which the noise estimate finds below the crossover and prints as `pll_floor_flat_aim_dbc_hz`, because normalising by the division and the reference frequency describes a white floor. The floor at 100 kHz, printed as `pll_floor_100khz_dbc_hz` and given in the table, adds the pump's and the detector's flicker. The table gives both, with the post-divider on the noise decks' divider clocks. Both stay short of the aim, which stands in `signoff/pending` as `inband_floor`. The zero resistor is bypassed while the precharge is on, so the filter settles before the search's first count, 1.12 µs after enable.

The extracted core is slower than its schematic was. At slow the highest frequency fell from 4.546 to 4.411 GHz. The drawn wiring adds about 121 fF to p and 123 fF to n, and signoff's extraction simulates the pair with the kit's RF gate model. The coverage rows keep at least 310 MHz of margin at every corner. The drift row's margin is least at fast, 17.5 MHz, where the band that the search may keep at -40 °C (code 25 or 26) reaches 4.0 GHz at 125 °C. The loop bench settles to -12.0 / -3.4 / -14.2 ps over the last 8 cycles, and the model fitted at the same corner to -12.3 / -4.7 / -13.9 ps. The detector and pump decks put the skew of zero net charge at +3.1 / +6.6 / +1.3 ps. The oscillator leaves a 5.7 / 4.2 / 6.4 mV line at twice its frequency on vctrl, which the feed's 300 MHz low-pass divides by about 27 before the varactor.

In that run the blocks bench took 31.9 / 28.9 / 31.6 minutes and the loop bench 32.2 / 19.2 / 28.3 minutes against their 45-minute limits, the bank bench 8.3 / 18.2 / 16.2 minutes against 25, the postdiv bench 7.8 / 7.3 / 8.5 minutes against 30, the flow 5.5 minutes against 30 and the logic bench 1.9 against 15, each within three quarters of its limit. In the run of commit f44d794 on the slower machine the blocks bench took 39.3 / 39.7 / 38.8 minutes and the bank bench at typical reached its limit, so the bench time stays open in `signoff/pending`. Those runs shared decks between benches and ran the decks off the loop bench's closed run at a lower priority. Each bench now runs only its own decks, on the number of workers that its command line in `signoff/shalor.toml` gives, and `make check` runs six bench runs at a time. In the whole run of commit 49936b7 the loop bench took 38.2 / 29.2 / 44.5 minutes, the blocks bench 25.8 / 23.1 / 29.0, the tuning bench 14.7 / 10.2 / 17.4 and the bank bench 13.4 / 11.8 / 15.4 (`doc/cpu.rst`). In a 6 ns hand run of the loop's preset deck at typical, the extracted core took 26.3 s of CPU against 17.6 s for the schematic core, and 19.3 s with the pair's RF gate model taken out, so most of the core's cost comes from that model.

## Getting started

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and `signoff`. cocotb comes from PyPI with the other Python packages.

| Command | What it does |
|---|---|
| `make check` | The test. Installs the packages, parses every block, lints and synthesises the logic, runs its reset test and the unit tests, draws and extracts the oscillator core, checks its drawn current paths, prints `signoff/pending`, then runs `signoff run` whole on each configuration in `signoff/` and prints each bench's time at each corner from its run folder |
| `make rtl` | Verilator lint and Yosys synthesis of `shalor_ctrl`, failing on a warning, a latch or an unknown cell |
| `make reset` | The Icarus reset test, which prints the output bits left unknown after reset |
| `make loop` | Runs the whole transistor loop at the typical corner, with the model's step beside it |
| `make layout` | Draws the oscillator core with the kit's PCells into `build/gds/vco_core.gds` |
| `make extract` | Extracts the drawn core (capacitance only) and merges its parallel fingers into `build/extracted/vco_core_merged.spice`, the netlist that both configurations simulate |
| `make paths` | Reads the drawn core and prints each critical current path's resistance, drop and current against the kit's current rule at 125 °C, failing above a limit |

`signoff` is the project's sign-off command, and the project needs it to judge its figures. It runs the benches at the typical, slow and fast corners and holds each figure to the locked limits. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason.

Other targets are `make swaps STAGE=N` for one stage of the block swaps in the development loop (see `doc/swaps.rst`) and `make plots` for the datasheet plots in `doc/plots/`, drawn from the last whole `signoff run`. The datasheet is `doc/datasheet.rst`, and the model's own guide is `model/README.md`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `shalor_analog.sp`, which wires them |
| `layout/` | The script that draws the oscillator core, whose extracted netlist replaces its schematic in every bench |
| `rtl/` | The control logic, one module a file, with its lint waivers and synthesis script |
| `flow/` | The script, settings and constraints that take the control logic through the kit's stock OpenROAD flow |
| `model/` | The event-driven loop model, its design values, its z-domain reduction and its fit |
| `benches/` | The postdiv and pump decks, and the behavioural models of the development loop |
| `shalor/` | The command benches (`loop`, `blocks`, `tuning`, `bank`, `logic`, `flow`, and `core` of `vco_core.toml`), the measurements and the post scripts |
| `signoff/` | The configurations `shalor.toml` (the whole IP, kind models) and `vco_core.toml` (the drawn core, kind analog), the locked limits and the pending list |
| `tests/` | Unit tests of every measurement, the logic bench and its reset test in `tests/logic/`, the planted faults in `tests/faults/`, and inputs in `tests/cases/` |
| `doc/` | The datasheet, the design review, the crossings, the swap record, the CPU timing and a note on each design failure |
