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

RESULTS_TABLE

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
