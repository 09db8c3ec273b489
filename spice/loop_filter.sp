* Loop filter

.subckt loop_filter vctrl precharge vmid vdd vss

* Zero resistor, 9.4 kohm
XRzero vctrl zero vss rppd w=1u l=8.1u b=3 $ 9.4 kohm, a 2.0 MHz crossover with the pump's 107 uA and the 440 MHz/V measured at typical, folded three times

* Integrating capacitor, 52.8 pF in eight plates
* C1 is about 17 times the C2 that the loop has, so the margin stays above 60 degrees at typical
* even where the varactor feed is largest, at vctrl 0.35 V.
XCint1 zero vss cap_cmim w=66.3u l=66.3u $ 6.6 pF, an eighth of C1, puts the zero near 0.32 MHz
XCint2 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint3 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint4 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint5 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint6 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint7 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint8 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1

* The filter has no ripple capacitor of its own. The oscillator's varactor feed, about 2.8 pF, and
* the pump's output, about 0.25 pF, form C2 and put the pole near 6 MHz.

* Precharge switch
Xprecharge_inv precharge_b precharge vdd vss sg13g2_inv_1 $ minimum size, precharge changes seldom
* Half-micron gates keep the open switch's leakage into vctrl small at 125 C
XMprecharge_n vmid precharge vctrl vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=18.8u ps=26.8u $ with the mid-rail divider and the bypass below, brings vctrl within 1% of vmid in about 0.75 us at slow
XMprecharge_p vmid precharge_b vctrl vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=8.16p pd=36u ps=52u $ twice the NMOS width, conducts near mid-rail

* Zero resistor bypass
* Close it with the precharge, so that C1 charges beside C2 from the mid-rail divider rather than
* through the zero resistor. Minimum length keeps the channel charge small for the resistance. With
* the pair in place, releasing the precharge leaves vctrl about 0.05 mV above where it was held,
* where the switch alone left it 0.5 mV low at typical and 2 mV low at slow. Its channel leakage
* when open flows only beside the zero resistor, so it needs no half-micron gates.
XMbypass_n vctrl precharge zero vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ about 300 ohm with the PMOS at typical and 470 ohm at slow, small against the switch and divider
XMbypass_p vctrl precharge_b zero vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ the NMOS width, since a PMOS of twice the width put about twice the step on vctrl at release

.ends loop_filter
