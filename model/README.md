# Loop model

The loop model follows the PLL from the reference pin to the divider output, one event at a time. It holds the oscillator's phase as an accumulator, the two flip-flop states of the detector, the voltages of the filter's two capacitors, the divider's count and the post-divider's synchronisers. Between events the filter is solved exactly. Over each stretch of vctrl where the pump current and the tuning curve are straight, the two node equations are linear, so the model uses their closed-form solution and stops where vctrl crosses into the next stretch. The oscillator's phase is the integral of that solution, and a divider edge is placed where the phase reaches its next count.

The model advances to whichever event comes next, a reference edge from you or an event of its own, so it keeps running with no reference at all. With the bias off the oscillator stops and no divider edge comes.

## Using the loop

You build a `Loop` from a set of `Parameters`, drive its controls as the logic would, and give it each rising reference edge.

```python
from model import DESIGN, Loop

loop = Loop(DESIGN)
loop.set_controls(bias_en=True, precharge=True)
while loop.time < 2e-6:
    for time, name, level in loop.advance(loop.next_event()):
        print(time, name, level)
```

| Member | Meaning |
|---|---|
| `Loop(parameters)` | A loop at time 0 with the bias off, band 32, vctrl at 0 V and the oscillator stopped |
| `set_controls(**controls)` | Sets any of `band`, `bias_en`, `precharge`, `pump_en`, `select`, `sel_req` and `out_en` at the present time |
| `next_event()` | Time of the next event of the model's own, or `math.inf` when none is due |
| `advance(t)` | Integrates to `t`, applies every event due by then, and returns the divider output edges made as `(time, "div_clk", level)` |
| `reference_edge()` | A rising reference edge at the present time |
| `time`, `vctrl`, `frequency` | Present time in s, control voltage in V and oscillator frequency in Hz |
| `div_clk` | Divider output level |
| `up_wide`, `dn_wide` | Lock-window flags, as held since their latest sample |
| `loaded_select`, `output_active` | Select loaded by the post-divider, and whether `out_en` has reached it while a clock runs |
| `shift_tuning(hz)` | Moves every band by `hz` from the parameters' curves, for drift with temperature |
| `preset(vctrl)` | Holds both filter capacitors at `vctrl`, as a settled filter |

The model's own events are the oscillator reaching a divider count, the divider output edge one divider delay later, the detector's reset, the window samples, the bias becoming ready, and the post-divider clock while a change is passing through its synchronisers. You may advance past several of them at once, and they are applied in time order.

## Parameters

`Parameters` holds every figure in SI units and checks each one when it is built. A missing field, a value that is not a finite number, a negative capacitance, a tuning curve that does not rise with vctrl or a bank that does not fall with the code raises an error.

| Field | Meaning | Design value |
|---|---|---|
| `tuning_vctrl`, `tuning_codes`, `tuning_hz` | Frequency of a few codes at several vctrl points | Every code at nine points from 0.35 to 0.85 V, with the locked band's measured gain of 240 to 465 MHz/V |
| `bank_vctrl`, `bank_hz` | Frequency of every code at one vctrl | Bank from 3.469 to 4.524 GHz, at 0.6 V |
| `pump_vctrl`, `pump_up_a`, `pump_dn_a`, `pump_leakage_a` | Pump currents and leakage against vctrl | 107.7 µA from 0.3 to 0.9 V, falling to zero at the far rail, no leakage |
| `reset_pulse_s` | Time for which both pump switches conduct | 564 ps |
| `detector_skew_s`, `reset_charge_c` | Extra delay of the down path, and the charge the switches inject in each cycle | 0 |
| `up_sample_delay_s`, `dn_sample_delay_s` | Delay of each window sampler's clock | 1 ns |
| `divider_delay_s` | Oscillator edge to divider output edge | 0 |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | Zero resistor, integrating capacitor, and the capacitance on vctrl | 9.37 kΩ, 52.86 pF, 3.03 pF |
| `vmid_v`, `precharge_ohm`, `precharge_bypass_ohm` | Precharge level, the resistance of the switch and the mid-rail divider, and that of the switch across the zero resistor while the precharge is on | 0.6 V, 1.91 kΩ, 297 Ω |
| `bias_settle_s` | Bias enable to a running oscillator and pump | 1 µs |

`DESIGN` takes these values from the measured figures at typical (the blocks bench's fit in the whole run of commit c512cac on the extracted core, and hand runs of the fit's filter deck on the resized filter and on the filter with its zero resistor bypassed during the precharge), and `model/design.py` names the source of each. The filter has no ripple capacitor of its own, so `filter_c2_f` is the oscillator's varactor feed and the pump's output. A code that is not in `tuning_codes` takes its frequency at `bank_vctrl` from `bank_hz` and its varactor's share of 1/f² from the nearest listed code. Beyond the measured vctrl range the frequency holds its end value, so the model gives the loop no gain there rather than an invented one.

`p.without_offsets()` returns the same loop with the up and down currents set to their mean and no leakage, skew or injected charge. The difference between a run with `p` and one with `p.without_offsets()` is the static offset.

## Fitting a corner

`shalor.fit.measure(header, netlist, folder, vdd)` measures every parameter from short decks at the corner that signoff gives a command bench, and returns the `Parameters` with a dict of figures. It measures the bands near 4.0 GHz at nine vctrl points, the pump currents and leakage against vctrl and the reset pulse (through the pump bench's deck), the filter's admittance and its bias and precharge settling, with the bypass of the zero resistor read from C1's charging current, the divider chain's delay on the analog top, and the window and offsets through the detector bench's decks. A bench that already holds every code's frequency at 0.6 V, the pump deck's results, the search band's nine-point curves or the detector figures from the same run passes them in, which saves those decks. Without them the fit takes the band search's quick choice, which measures every eighth code and the codes around 4.0 GHz and fills in the rest in 1/f². Nothing is read from a file that another bench wrote.

| Figure | How it is found |
|---|---|
| R, C1, C2 | Admittance at 20 kHz, 500 kHz and 100 MHz, solved for R in series with C1 and C2 in parallel, and checked at all three points |
| Bias settling | Enable edge to the pump's bias current within 1% of its final value |
| Precharge resistance | The switch resistance for which the model settles from 0 V to within 1% of vmid in the measured time |
| Divider delay | Sum of each stage's delay from the input edge that moves it, from the tank to div_clk |
| Down current | Up current less the net current with both switches on, which sets the static offset |
| Sampler delays | Window edge plus the reset pulse, on each side |

`python3 -m shalor.fit` runs the fit as a command bench and prints each parameter as `model_NAME = number`.

### Fits at the corners

The blocks and loop benches print every fitted parameter as `model_NAME = number` at each corner, with the loop's crossover, phase margin, peaking and C2 from the fitted open loop. The README gives the figures of the last whole run. An earlier table of fits here was made on the schematic core before the fit loaded vctrl with the oscillator's varactor feed, and it is gone because its C2 was the filter's own capacitor alone.

## Near lock

`model.transfer` reduces the same loop to a sampled linear system at the locked band and vctrl. The pump's charge arrives at each reference edge, and the filter's one-period transition matrix carries it to the next. `open_loop(p, f)` is the gain from the detector's error back to itself at offset frequency `f`, and `from_oscillator`, `from_divider`, `from_pump_current` and `from_resistor` give the output phase for each noise source. With the design values the crossover is 1.92 MHz with 62.4° of phase margin (model), and `tests/test_model.py` holds them to at least 60° and to 1.4 to 2.8 MHz.

`model.step_response(p, step_s, cycles, offset_hz=0.0)` runs the event-driven loop from a settled state with the reference advanced by `step_s`, and returns the divider edge less the reference edge at the step's edge and at each of the `cycles` edges after it. `transfer.linear_step_response` gives the same from the sampled linear system, and the two agree within 1% of a 20 ps step.

## Reference loss

When the reference stops, the next divider edge sets DN and nothing resets it, so the pump keeps pulling vctrl down until the logic lowers `pump_en`. After that the pump only leaks, and the charge on the two capacitors stays as it was while it shares itself between them through R. The divider runs on throughout.

## Tests

`tests/test_model.py` holds the model to known answers: the phase-step response of a second-order loop against its closed form, the static offset of a pump mismatch as the mismatch times the reset pulse in both signs, the droop of a stopped reference against the filter's response to a constant current, and a missing or garbled parameter. `tests/test_fit.py` tests each fitting step on waveforms with known answers.
