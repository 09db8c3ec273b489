# Shalor

Shalor is a 4.0 GHz sampling-clock PLL for the IHP SG13G2 process at 1.2 V. It multiplies a 125 MHz reference by 32 with an integer-N charge-pump loop, and drives a data converter's clock pin through a CML-to-CMOS buffer and a glitch-free post-divider that selects 4.0, 2.0 or 1.0 GHz. The oscillator is an NMOS cross-coupled LC pair tuned by a 6-bit cap_cmim bank and a MOS varactor, and the same 6-bit code steps its tail current so that the tank amplitude stays flat across the bands. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and its figures come from ngspice. The control logic `shalor_ctrl` is synthesisable SystemVerilog: it searches the band by counting, closes the loop, reports lock, rides through a lost reference and holds the APB registers. An event-driven loop model in Python, fitted at each corner to block simulations of that corner, runs start-up and relock around the logic.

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

Every figure below comes from the whole `signoff run signoff/shalor.toml` that `.ci/run` made in a clean clone of commit 3bc94f2 on eight cores (benches `blocks`, `loop`, `logic`, `postdiv` and `pump`). Transistor figures are schematic, and nothing is extracted yet. Where a row holds at several corners, the figures are given as typical / slow / fast. That run (51.1 minutes in all) ended SIGNOFF OPEN. The commits since then change the documents, the pending list, the printing of that list in `make check` and the layout script, and no circuit or bench. Its spec check passed 18 of 23 items in 36.8 minutes, with every other row in `signoff/pending` with its reason, and its fault check caught all three planted faults (the logic's select re-toggle, the pump's replica sink length and the filter resistor's length).

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| tuning_low (fmin_ghz) | at most 3.90 GHz | 3.453 / 3.358 / 3.533 GHz | schematic, bench blocks | met |
| tuning_high (fmax_ghz) | at least 4.10 GHz | 4.603 / 4.546 / 4.626 GHz | schematic, bench blocks | met |
| band_overlap | at least 0.333 mean steps | 9.86 / 9.25 / 10.62 | schematic, bench blocks | met |
| amplitude_flatness (amplitude_spread_pct) | at most 15% | 0.86 / 7.37 / 3.70% | schematic, bench blocks | met |
| jitter (jitter_rms_ps, slow) | at most 1.5 ps | 0.94 ps | estimate from .noise and the kicked ISF through the fitted model, bench blocks | met |
| reference_spur (ref_spur_dbc) | at most -40 dBc | -68.1 / -69.0 / -70.2 dBc | schematic detector, pump and filter with the measured Kvco, bench blocks | met |
| phase_noise (pn_1mhz_dbc, typical, stretch) | at most -110 dBc/Hz | -99.2 dBc/Hz | estimate, bench blocks | missed, listed |
| cold_start (lock_time_us) | at most 25 µs | 18.8 / 19.0 / 18.7 µs | model fitted at the corner, around the RTL, bench blocks | met |
| relock (relock_time_us) | at most 5 µs | 1.21 / 1.15 / 1.29 µs | model fitted at the corner, around the RTL, worst of 8 phases, bench blocks | met |
| postdiv_pulse (min_pulse_ratio) | at least 0.45 | 0.478 / 0.460 / 0.480 | schematic, bench postdiv, driven by the real divider chain | met |
| pump_mismatch (mismatch_pct, 8 samples at typical) | at most 5% | 0.18 to 1.58% | schematic, bench pump | met |
| lock_typical (lock_error_ps) | at most 50 ps | 24.1 ps | schematic, bench loop | met |
| lock (lock_error_ps) | at most 50 ps | 24.1 / 6.6 / 34.3 ps | schematic, bench loop | met |
| power (power_mw, typical) | at most 36 mW | 15.1 mW | schematic, bench loop, run at the preset with the whole post-divider and 4.0 GHz out | met |
| model_agreement (agreement_pct) | at most 20% | 7.7 / 5.8 / 8.1% | model against schematic, bench loop | met |
| static_phase_error (stretch) | at most 15 ps | 1.3 / 5.1 / 6.6 ps | schematic less model, bench loop | met |
| logic_bench, logic_cases, reset_unknowns | 0 failures, at least 5 cases, 0 unknowns | 0 failures, 21 cases, 0 unknowns | RTL around the model's design values, bench logic | met |
| logic_setup_slack, logic_hold_slack, logic_routing, logic_period, logic_derate | slack at least 0, no violation, period at most 8 ns, derate at least 5% | none | flow, not built | pending |
| drift_reach (project row) | at least 0 MHz | 41.4 / 40.9 / 32.0 MHz | schematic, bench blocks | met |

The loop bench settles to -17.8 / -0.7 / -29.1 ps over the last 8 cycles, and the model fitted at the same corner to -18.3 / -5.2 / -26.8 ps, both the loop's own undershoot as it recovers through the zero. The agreement row was open until the bench held vctrl at its preset while the tank starts (`doc/failures/loop-vctrl-start-up.md`). The blocks bench's detector and pump decks put the static offset at zero skew at +1.5 / -0.6 / +3.5 ps. The -40 ps that the first loop settled to at fast did not recur after the repairs, and its cause was not isolated. The oscillator leaves a 1.9 / 1.4 / 2.3 mV line at twice its frequency on vctrl. At slow the jitter estimate is 61% pump, 18% detector, 9% divider, 6% filter resistor, 5% bias and 1% oscillator, with the reference taken as noiseless.

The loop bench's preset and closed runs hold the post-divider's sequencer as the logic holds it until lock, which takes a third of the deck's transistors out of each time point, and its power comes from a run of the whole deck with 4.0 GHz out. In the run above the loop bench took 25.6 to 28.9 minutes and the blocks bench 23.8 to 26.7 minutes against their 45-minute limits, which is short of the factor of two wanted (`doc/cpu.rst`).

## Getting started

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11, Icarus Verilog, Verilator, Yosys and `signoff`. cocotb comes from PyPI with the other Python packages.

| Command | What it does |
|---|---|
| `make check` | The test. Installs the packages, parses every block, lints and synthesises the logic, runs its reset test and the unit tests, prints `signoff/pending`, then runs `signoff run` whole on each configuration in `signoff/` |
| `make rtl` | Verilator lint and Yosys synthesis of `shalor_ctrl`, failing on a warning, a latch or an unknown cell |
| `make reset` | The Icarus reset test, which prints the output bits left unknown after reset |
| `make loop` | Runs the whole transistor loop at the typical corner, with the model's step beside it |
| `make layout` | Draws the oscillator core with the kit's PCells into `build/gds/vco_core.gds` |

`signoff` is the project's sign-off command, and the project needs it to judge its figures. It runs the benches at the typical, slow and fast corners and holds each figure to the locked limits. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason.

Other targets are `make swaps STAGE=N` for one stage of the block swaps in the development loop (see `doc/swaps.rst`) and `make plots` for the datasheet plots in `doc/plots/`, drawn from the last whole `signoff run`. The datasheet is `doc/datasheet.rst`, and the model's own guide is `model/README.md`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `shalor_analog.sp`, which wires them |
| `layout/` | The script that draws the oscillator core |
| `rtl/` | The control logic, one module a file, with its lint waivers and synthesis script |
| `model/` | The event-driven loop model, its design values, its z-domain reduction and its fit |
| `benches/` | The postdiv and pump decks, and the behavioural models of the development loop |
| `shalor/` | The command benches (`blocks`, `loop`, `logic`), the measurements and the post scripts |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests of every measurement, the logic bench and its reset test in `tests/logic/`, the planted faults in `tests/faults/`, and inputs in `tests/cases/` |
| `doc/` | The datasheet, the design review, the crossings, the swap record, the CPU timing and a note on each design failure |
