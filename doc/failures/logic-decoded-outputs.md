# Logic: precharge and pump_en were decoded from the state

## Failure

The sequencer gave precharge, pump_en and the lock detector's enable as gates on its four state bits. The change from SELECT (0111) to LOCKED (1000) flips all four bits on one ref_clk edge, so for a gate delay the decode can pass through a state such as 0000 or 1111, and precharge or pump_en can glitch on their way to the filter's switches and the pump. out_en had a hazard of the same kind. It was the AND of the sequencer's output enable and the lock detector's locked flag, two flops on ref_clk, and the output enable could rise on the same edge where locked fell.

`shalor/registered_outputs.py` shows it on the synthesised netlist. It takes each control that the analog blocks read (band, bias_en, precharge, pump_en, out_en, postdiv_sel and sel_req), walks back through the gates to the flip-flops and input ports that reach it, and fails when two flops on the same clock edge, or any input port, reach one bit. Flops on different clocks may meet in a gate, because that is how a lost reference or a disable forces pump_en and out_en low at once. On the RTL before the change (`yosys` with `read_slang` and `synth -flatten`, then `python3 -m shalor.registered_outputs`), it failed on three controls.

| Control | Flip-flops on the rise of ref_clk that meet in gates |
|---|---|
| precharge | the four state bits |
| pump_en | the four state bits |
| out_en | the sequencer's output enable and the lock detector's locked flag |

## Change

The sequencer now registers precharge, the pump enable and the lock detector's enable, each loaded from the state on every ref_clk edge and reset to its value in OFF. Each follows the state one reference cycle later than the decode did, so the pump turns on and the precharge lets go one cycle after the final count is accepted. pump_en is still the AND of that flop with ref_lost, which comes from the div_clk domain, so a lost reference still turns the pump off at once.

The lock detector now gives its flag's next value as well, and the sequencer's output enable takes it on the same edge, so the output enable is never high while the flag is low. out_en is then the AND of the output enable with CTRL.enable from pclk and ref_lost from div_clk, three flops on three clocks, and falls on the same edge as before.

## Result

With the change, `python3 -m shalor.registered_outputs` passes on every control. Each bit of band, postdiv_sel, bias_en, precharge and sel_req comes from one flop, pump_en from two on two clocks and out_en from three on three clocks. The check runs in `make rtl` and in the logic bench.

The logic bench at commit 71dd301 (`signoff sim signoff/shalor.toml logic`) gave 0 failures in 40 cases with 0 unknown outputs and 0 combinational outputs. In the case of a late loss of lock after warm-up, the recalibration started 1028 cycles after out_en fell, inside the case's 1024 to 1030, with the precharge now one reference cycle after the state. The blocks bench at typical at the same commit (`signoff sim signoff/shalor.toml blocks --corner typ`, extracted core, model around the logic) gave a cold start of 18.560 µs against 18.552 µs on the tree before the change, and a worst relock of 1.448 µs against 1.440 µs. Each is one reference cycle longer, against limits of 25 and 5 µs.
