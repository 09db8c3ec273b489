* Block with a known device area

.subckt known a b c vdd vss

* Transistors, three copies of 2 + 3 um2, then 2 um2 of gate and 1.36 um2 of estimated diffusion
XM1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1p as=2p pd=5u ps=5u m=3
XM2 a b vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* Capacitor split over a continuation line, 50 um2
XC1 a c
+ cap_cmim w=10u l=5u $ 10 by 5 um

* Resistor in two folds of 20 um with two heads, 0.5 x (40 + 1.22) um2
XR1 a c vss rppd w=0.5u l=20u b=1

* Kit cells, 1.44 x 3.78 and 1.92 x 3.78 um2
Xinv c b vdd vss sg13g2_inv_1
Xnand a b c vdd vss sg13g2_nand2_1

* Wire load, no area
Xwire c vss cparasitic c=5f

.ends known
