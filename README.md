# Shalor

Shalor is a 4.0 GHz sampling-clock PLL for the IHP SG13G2 process at 1.2 V. It multiplies a 125 MHz reference by 32 with an integer-N charge-pump loop, and drives a data converter's clock pin through a CML-to-CMOS buffer and a glitch-free post-divider that selects 4.0, 2.0 or 1.0 GHz. The oscillator is an NMOS cross-coupled LC pair tuned by a 6-bit cap_cmim bank and a MOS varactor, and the same 6-bit code steps its tail current so that the tank amplitude stays flat across the bands. Every block is a hand-written SPICE subcircuit on the kit's devices, and its figures come from ngspice.

```
ref_clk ─► pfd ─► charge_pump ─► loop_filter ─ vctrl ─► vco_core + coil ─┬─► cml2cmos ── 4.0 GHz ─► postdiv ─► clk_out
             ▲                                            ▲ band[5:0]    │                             ▲   ▲
             │                                                           ▼                             │   │
          div_clk ◄── tspc_div2 x4 ◄── cml2cmos ◄── cml_div2 ◄───────────┘                             │   │
                        │                  └──────────── 2.0 GHz ──────────────────────────────────────┘   │
                        └─ 1.0 GHz from the first stage ───────────────────────────────────────────────────┘
bias_gen feeds the oscillator, the CML divider and the pump, and gives the filter its mid-rail precharge.
```

## Results

Every figure below is schematic, from the whole `signoff run signoff/shalor.toml` that `.ci/run` makes in a clean clone of this tree (benches `blocks`, `loop`, `postdiv` and `pump`). ngspice gave the same figures in an earlier whole run on the same circuits. Where a row holds at several corners, the figures are given as typical / slow / fast. The run ended `SIGNOFF OPEN`, and every row that it could not meet or measure is in `signoff/pending` with its reason.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| tuning_low (fmin_ghz) | at most 3.90 GHz | 3.497 / 3.383 / 3.598 GHz | schematic, bench blocks | met |
| tuning_high (fmax_ghz) | at least 4.10 GHz | 4.597 / 4.507 / 4.656 GHz | schematic, bench blocks | met |
| band_overlap | at least 0.333 mean steps | 6.78 / 6.61 / 6.89 | schematic, bench blocks | met |
| amplitude_flatness (amplitude_spread_pct) | at most 15% | 1.3 / 7.7 / 4.7% | schematic, bench blocks | met |
| jitter (jitter_rms_ps, slow) | at most 1.5 ps | none | model, not built | pending |
| reference_spur (ref_spur_dbc) | at most -40 dBc | none | model, not built | pending |
| phase_noise (pn_1mhz_dbc, typical, stretch) | at most -110 dBc/Hz | none | estimate, not built | not measured |
| cold_start (lock_time_us) | at most 25 us | none | model and logic, not built | pending |
| relock (relock_time_us) | at most 5 us | none | model and logic, not built | pending |
| postdiv_pulse (min_pulse_ratio) | at least 0.45 | 0.471 / **0.410** / 0.482 | schematic, bench postdiv | unmet at slow, pending |
| pump_mismatch (mismatch_pct, 8 samples at typical) | at most 5% | 0.03 to 1.86% | schematic, bench pump | met |
| lock_typical (lock_error_ps) | at most 50 ps | 15.0 ps | schematic, bench loop | met |
| lock (lock_error_ps) | at most 50 ps | 15.0 / 8.6 / 41.0 ps | schematic, bench loop | met |
| power (power_mw, typical) | at most 36 mW | 13.2 mW | schematic, bench loop | met |
| model_agreement (agreement_pct) | at most 20% | none | model, not built | pending |
| static_phase_error (stretch) | at most 15 ps | none | needs the model | not measured |
| logic_bench, logic_cases, reset_unknowns | 0 failures, at least 5 cases, 0 unknowns | none | logic, not built | pending |
| logic_setup_slack, logic_hold_slack, logic_routing, logic_period, logic_derate | slack at least 0, no violation, period at most 8 ns, derate at least 5% | none | flow, not built | pending |

The loop bench also prints the figures behind these rows. At the typical corner the band search's code is 26, the secant preset leaves the open-loop tank 0.50 MHz below 4.0 GHz, and the mean phase error over the last 8 cycles is -14.2 ps. At the fast corner that mean is -39.8 ps and still drifting by about 0.3 ps a cycle, which leaves the lock row only 9 ps of margin. Its cause is not yet known. The blocks bench gives a reset pulse of 554 / 790 / 399 ps and a systematic pump mismatch at the locked vctrl of -0.01 / 0.10 / -0.09%.

## Getting started

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 and `signoff`. Two commands do the rest.

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages and runs the whole transistor loop at the typical corner, printing the band, the preset, the lock error and the power |
| `make check` | The test. Installs the packages, parses every block, runs the unit tests, then runs `signoff run` whole on each configuration in `signoff/` |

`signoff` is the project's sign-off command, and the project needs it to judge its figures. It runs the benches at the typical, slow and fast corners and holds each figure to the locked limits. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason.

Other targets are `make swaps STAGE=N` for one stage of the block swaps in the development loop (see `doc/swaps.rst`) and `make plots` for the datasheet plots in `doc/plots/`, drawn from the last whole `signoff run`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `shalor_analog.sp`, which wires them |
| `benches/` | The postdiv and pump decks, and the behavioural models of the development loop |
| `shalor/` | The command benches (`blocks`, `loop`), the measurements and the post scripts |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests of every measurement, with their inputs in `tests/cases/` |
| `doc/` | The design review, the swap record, the CPU timing and a note on each design failure |
