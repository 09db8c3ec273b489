* Loop filter

.subckt loop_filter vctrl precharge vmid vdd vss

* Zero resistor, 9.4 kohm
XRzero vctrl zero vss rppd w=1u l=8.1u b=3 $ 9.4 kohm, a 2.0 MHz crossover with the pump's 109 uA and the 440 MHz/V measured at typical, folded three times

* Integrating capacitor, 52.8 pF in eight plates
* C1 is about 15 times the C2 that the loop has, which allows up to about 62 degrees of margin.
XCint1 zero vss cap_cmim w=66.3u l=66.3u $ 6.6 pF, an eighth of C1, puts the zero near 0.32 MHz
XCint2 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint3 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint4 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint5 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint6 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint7 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint8 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1

* The filter has no ripple capacitor of its own. The oscillator's varactor feed, about 2.8 pF, the
* pump's output, about 0.25 pF, and this filter's open switches, about 0.3 pF, form C2 and put the
* pole near 5 MHz.

* Precharge switch
Xprecharge_inv precharge_b precharge vdd vss sg13g2_inv_1 $ minimum size, precharge changes seldom
* A minimum-length device passing vmid sits near its threshold at ss, -40 C and 1.14 V, so each switch
* is a transmission gate of half-micron devices. Its dummies sit on vctrl, whose charge at release
* moves the loop, where the far side is vmid's divider or C1. Open, the gates leak at most 9.3 nA onto
* vctrl at 125 C.
XMprecharge_n vmid precharge vctrl vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ half-micron, where ss at -40 C leaves more overdrive than at minimum length, and at most 0.65 kohm with XMprecharge_p passing 0.55 to 0.62 V at the crossings
XMprecharge_p vmid precharge_b vctrl vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ 1.5 times the NMOS, which weakens at the top of that span
XMprecharge_dummy_n vctrl precharge_b vctrl vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ half of XMprecharge_n, takes back its channel charge on vctrl
XMprecharge_dummy_p vctrl precharge vctrl vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ half of XMprecharge_p, as XMprecharge_dummy_n

* Zero resistor bypass
* Close it with the precharge, so that C1 charges beside C2 from the mid-rail divider rather than
* through the zero resistor. Its channel leakage when open flows only beside the zero resistor.
XMbypass_n vctrl precharge zero vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ the precharge switch's size, at most 0.65 kohm with XMbypass_p at the crossings, small beside the switch and divider
XMbypass_p vctrl precharge_b zero vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ same as XMprecharge_p
XMbypass_dummy_n vctrl precharge_b vctrl vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ half of XMbypass_n, as XMprecharge_dummy_n
XMbypass_dummy_p vctrl precharge vctrl vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ half of XMbypass_p, as XMprecharge_dummy_n

.ends loop_filter
