# Post-divider passes clocks to clk_out from power-up with out_en low

## Fault

The start-up benches power the post-divider up with rst_n low and out_en low. They drive it from the extracted core at band 20 with vctrl held at 0.575 V, the bias generator and the divider chain as the analog top wires it, with every control from a minimum kit inverter. rst_n rises at 12 ns and bias_en at 200 ns, and out_en rises once every clock runs. `postdiv_start` starts from rest, and `postdiv_open` also sets the 4.0 GHz path's hold latch, bridge flop and five c4 latches to the open state with `.ic`, as a chip may power up.

On the netlist as it was, both failed (`signoff sim`, schematic post-divider, extracted core, runs `start_cold_before` at ss, wcs, -40 °C and 1.14 V and `open_typ_before` at typical, with an ideal supply step and out_en at 260 ns):

| Case | quiet_ratio | What clk_out did before out_en |
|---|---|---|
| Slow and cold | 1.055 | High from 1 to 240 ns through the 1.0 GHz gate while c1 stood high, then 4.0 GHz from 240 ns, because gate4_n was open from power-up |
| Typical, 4.0 GHz path open | 1.042 | High from 1 to 236 ns, then 4.0 GHz as the tank started |

rst_n cleared only the flops that hold on4, on2, on1 and the quiet flag, and only their slave, so a clock that stood high passed the master's power-up state once rst_n rose. The flops that sample out_en had no clear, and neither had any stage from the sequencer to the output stage: the hold latches, the TSPC retiming flops, the clock gate latches and the five c4 latches. Each kept its power-up state until its own clock ran, and at slow and cold c4 runs tens of ns before c2 and c1.

## Attempted fix

In the attempt, every stage from the out_en flops to the output stage cleared while rst_n was low, at either level of a stopped clock. Small PMOS devices gated by rst_n pull high the node that is high when the path is off: the master of each sequencer flop, the store of each hold latch, both dynamic nodes of each TSPC flop, the input node of each gate latch, and each c4 latch or its copy. Both out_en flops are now clearing flops.

With the clears alone, the slow and cold case passed, but the typical case with the 4.0 GHz path open still gave quiet_ratio 1.038. A probe deck of the same case showed the cause. While c2 stood low for 100 ns, the 2.0 GHz TSPC flop's output node floated and drifted from 1.2 to 0.79 V. At 220 ns, before the tank started, c2's first edge from the starting CML divider took about 3 ns to rise. The TSPC flop then sent out a 1.2 V pulse, the gate latch took it, and clk_out stayed high for 6 ns while c2 was high.

Each retimed enable then passed through a kit AND gate before the gate latch or the first c4 latch, so a glitch from a TSPC flop cannot open a path that the sequencer holds off. The 4.0 and 1.0 GHz paths take their static enables, held4 and on1, and now close one cycle of their clock earlier through the same latches. Gating the 2.0 GHz path on held2 alone moved every turn-off of that path to 10.4 to 12.0 ps after a rise of c2 at typical (gate_setup_c2_ps -12.0, run `v2/postdiv_typ`), because held2 falls late in a high phase of c2. Its qualifier is now held2 or the gate's own output, so an open gate closes on retimed2 as before.

The start-up figures below are quiet_ratio, run with `signoff sim` on the decks of commit 378bbcc (supply ramped over 5 ns, out_en at 295 ns), schematic post-divider with the extracted core. The clears-only runs were made before the pin was judged from supply-up, and their records were measured again with the committed script.

| Attempt | Typical, 4.0 GHz path open | Slow and cold | Change bench | Result |
|---|---|---|---|---|
| Clears only | quiet_ratio 1.038, 2.0 GHz leak at 221 to 227 ns | 0.025 | slow 0.4599, gate_setup_c4_ps 28.8 | Left out |
| Clears and AND with held4, held2, on1 | 0.028 | 0.025 | typical gate_setup_c2_ps -12.0 | Left out |
| Clears, AND, 2.0 GHz qualifier held while open | 0.028 | not finished | slow and cold gate_setup_c4_ps -55.2 | Left out |

## Results of the last attempt

The last attempt, commit b116e28, since reverted, gave the figures below (`signoff sim`, schematic post-divider, extracted core in the start-up benches). Before the change the change bench gave min_pulse_ratio 0.4787 / 0.4599 / 0.4797 and gate_setup_c4_ps 56.4 / 30.5 / 76.3 at typical, slow and fast.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| postdiv min_pulse_ratio | 0.4784 | 0.4596 | 0.4798 |
| postdiv gate_setup_c4_ps / gate_hold_c4_ps | 56.1 / 63.5 | 34.6 / 82.3 | 76.1 / 45.5 |
| postdiv gate_setup_c2_ps / gate_hold_c2_ps | 118.6 / 28.7 | 56.6 / 47.0 | 158.1 / 20.5 |
| postdiv gate_setup_c1_ps / gate_hold_c1_ps | 353.4 / 31.2 | 131.7 / 43.5 | 396.2 / 22.0 |
| postdiv_open quiet_ratio, full pulses after out_en | 0.028, 82 | | |

Every change of the change bench still ends at the selected clock, and no clk_out peak between 0.05 V and half supply was found after the first change at any of the three corners. With the clears alone, the 2.0 GHz gate at slow gave setup 72.8 ps and hold 37.1 ps, so the AND takes about 16 ps of its setup there.

At ss, wcs, -40 °C and 1.14 V this design gave min_pulse_ratio 0.4731 but gate_setup_c4_ps -55.2 and a largest clk_out peak below half supply of 0.226 V, against -48.5 and 0.167 V from the netlist before the change in the same hour (`signoff sim`, schematic). That worsens a listed miss by more than a tenth, so the change was left out and spice/postdiv.sp is as before. The likely cause is the drain capacitance of the clear devices on the five c4 latches, which reach the rail only near the end of a phase there. The start-up rows stay in signoff/pending.

At ss and -40 °C no 4.0 GHz pulse reaches clk_out after out_en in either start-up run, because c4's low level stays near 0.2 V there. That is the 4.0 GHz buffer's swing at slow and cold, not the gate.
