# CML-to-CMOS buffer fails at slow and cold with a small tank swing

The divider chain bench was run at the slow-and-cold crossing (ss transistors, wcs passives, -40 °C, 1.14 V). With a 4.0 GHz, 0.8 V tank the chain divides correctly, with 52.5% duty at c4 and 45.8% at c2. With a 4.6 GHz, 0.6 V tank the tank-side buffer stops toggling and the 2.0 GHz copy gives 32.5% duty with extra edges, so the TSPC chain miscounts although the CML divider still divides. A bench of the buffer alone at this crossing gives 78% duty with a 4.0 GHz, 0.6 V tank and 56.1% with a 4.6 GHz, 0.8 V tank. The inverters sit at a threshold of about half of 1.14 V, where cold ss devices have almost no overdrive, so each stage has a gain near one at these frequencies and the stage means drift apart along the chain.

A larger first stage (3 um NMOS, 54 fF coupling) toggled with 52.8% duty in the bench of the buffer alone at 4.6 GHz and 0.6 V, but in the chain bench it still failed there, with 89% duty, and it raised the typical power of the two buffers to 2.45 mW, above the 2.4 mW budget. It was not kept, so this case is not mended and stays listed.

## With the oscillator's own amplitude

The oscillator was run at ss, -40 °C and 1.14 V with code 0, the top of the bank, in a hand-run deck of the blocks bench's sweep (schematic). It gave 4.653 GHz with 0.822 V peak differential at vctrl 0.85 V, and 4.291 GHz with 0.699 V at vctrl 0.35 V. At band 20, which the search keeps there, and 4.0 GHz, the extracted core on the constant-gm bias swung only 0.71 to 0.75 V, so the 0.6 V case above is not far below the tank's own swing. The chain deck was then driven with those amplitudes (hand runs, schematic).

| Tank | c4 duty | CML output, peak differential | c2 |
|---|---|---|---|
| 4.653 GHz, 0.822 V | 58.0% | 0.232 V | stuck low |
| 4.0 GHz, 0.862 V | 53.1% | 0.240 V | 23.2% duty |

The tank-side buffer toggles at both, but the 2.0 GHz copy fails. Its input is the CML divider's output, which swings 0.24 V peak differential at this crossing against 0.35 V at typical and slow. The divider's tail follows the constant-gm bias, which gives 31.4 uA at ss and -40 °C against 50.2 uA at typical (hand-run bias deck, schematic). Raising the CML loads from 590 ohm to 740 and 890 ohm gave c2 40.3% and 44.3% duty with the 4.0 GHz tank, that is 201 and 221 ps high against the 225 ps that the 2.0 GHz output needs, and the larger loads would also narrow the divider's headroom at slow. They were not kept. In the post-divider change bench at this crossing the output stayed low after every change to 2.0 GHz (`signoff sim --corner slow --at temp=-40`, schematic).

With the CML loads raised to about 1.1 kohm, the 2.0 GHz copy gave c2 46.5% duty with the 4.0 GHz tank and 40.3% with the 4.653 GHz one, and the change bench at this crossing met the row at 0.4674. Those loads upset the 4.0 GHz enable timing at typical, as the note on the CML divider when fast and hot describes, so they were not kept at first.

## Fix

The divider now has the 1.1 kohm loads for good, and the post-divider's enable path was rebuilt to take the later c2, as the notes on the CML divider when fast and hot and on the post-divider's retiming phase describe. The buffer itself is unchanged. In a hand-run chain deck at this crossing with a 4.0 GHz, 0.863 V tank (schematic), each divider output swings from 0.66 to 1.11 V, against 0.865 to 1.142 V with the old loads, and c2 has 46.5% duty, 232.6 ps high. In the change bench at this crossing every change now ends at the selected clock, so the 2.0 GHz copy no longer breaks the chain (`signoff sim --corner slow --at temp=-40`, schematic). The bench still misses its row there, at 0.4194, from the 4.0 GHz enable timing that the note on the post-divider's retiming phase describes.

## With the core driving the chain

The change bench driven by the extracted core at band 20 and 4.0 GHz lost every 4.0 GHz selection at this crossing. The tank swung 0.714 V and c4 reached the post-divider with 69.6% duty, as the note on the post-divider driven by the core describes. The oscillator now takes its current from the pump's reference leg, 55.9 µA at this crossing against 31.6 µA from the constant-gm core. At band 18, which the search then keeps, the tank swings 1.016 V and c4 has 53.9% duty at the post-divider's input, and the bench meets the row with 0.4610 (`signoff sim signoff/shalor.toml postdiv_core --corner slow --at temp=-40`, extracted core). The buffer itself is unchanged.
