* Loop filter

.subckt loop_filter vctrl precharge vmid vdd vss

* Zero resistor, 12 kohm
XRzero vctrl zero vss rppd w=1u l=10.7u b=3 $ 12 kohm, a 2.0 MHz crossover with 100 uA and the measured Kvco, folded three times

* Integrating capacitor, 26.4 pF in four plates
XCint1 zero vss cap_cmim w=66.3u l=66.3u $ 6.6 pF, a quarter of C1, puts the zero near 0.5 MHz
XCint2 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint3 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1
XCint4 zero vss cap_cmim w=66.3u l=66.3u $ same as XCint1

* Ripple capacitor, 1.6 pF
XCripple vctrl vss cap_cmim w=32.6u l=32.6u $ 1.6 pF, puts the pole near 9 MHz

* Precharge switch
Xprecharge_inv precharge_b precharge vdd vss sg13g2_inv_1 $ minimum size, precharge changes seldom
* Half-micron gates keep the open switch's leakage into vctrl small at 125 C
XMprecharge_n vmid precharge vctrl vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=9.4u ps=17.4u $ settles 28 pF to vmid in about 0.7 us at slow, scaled from a 17 pF run with XMprecharge_p
XMprecharge_p vmid precharge_b vctrl vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=5.44p pd=18u ps=34u $ twice the NMOS width, conducts near mid-rail

.ends loop_filter
