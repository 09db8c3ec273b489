* Post-divider start-up bench

* Supply, ramped up over 5 ns with every node at rest
* An ideal step couples about a quarter of the supply into clk_out through the output stage's
* junctions before any device can conduct, which no real supply does.
Vdd vdd 0 PWL(0 0 5n {vdd})
Vss vss 0 0

* Oscillator at band 20, vctrl held near vmid
Xcoil p n vdd coil
Xvco p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd vss precharge vco_core
Vvctrl vctrl 0 0.575
Xwire_p p vss cparasitic c=5f
Xwire_n n vss cparasitic c=5f

* Bias, the pump's share sunk in a diode
Xbias bias_en ibias_vco ibias_div ibias_cp vmid vdd vss bias_gen
Xsink_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Divider chain as the analog top wires it
Xbuffer4 p n c4 vdd vss cml2cmos
Xprescaler p n d2p d2n ibias_div vdd vss cml_div2
Xbuffer2 d2p d2n c2 vdd vss cml2cmos
Xstage1 c2 c1 c1b vdd vss tspc_div2
Xstage2 c1 q2 q2b vdd vss tspc_div2
Xstage3 q2 q3 q3b vdd vss tspc_div2
Xstage4 q3 div_clk div_clkb vdd vss tspc_div2
Xwire_c4 c4 vss cparasitic c=20f
Xwire_c2 c2 vss cparasitic c=15f
Xwire_c1 c1 vss cparasitic c=15f
Xwire_div div_clk vss cparasitic c=10f

* Controls, each from a minimum kit inverter
* Every source gives the inverse of its pin. rst_n rises at 12 ns and bias_en at 200 ns. The
* clocks run from about 280 ns at ss and -40 C. sel_req toggles at 285 ns, as the logic's reload
* before out_en, and out_en rises at 295 ns.
Vrst_n rst_n_source 0 PWL(0 {vdd} 12n {vdd} 12.04n 0)
Vbias_en bias_en_source 0 PWL(0 {vdd} 200n {vdd} 200.04n 0)
Vsel_req sel_req_source 0 PWL(0 {vdd} 285n {vdd} 285.04n 0)
Vout_en out_en_source 0 PWL(0 {vdd} 295n {vdd} 295.04n 0)
Vlow low_source 0 {vdd}
Vhigh high_source 0 0
Xrst_n rst_n rst_n_source vdd vss sg13g2_inv_1
Xbias_en bias_en bias_en_source vdd vss sg13g2_inv_1
Xsel_req sel_req sel_req_source vdd vss sg13g2_inv_1
Xout_en out_en out_en_source vdd vss sg13g2_inv_1
Xsel0 sel0 low_source vdd vss sg13g2_inv_1
Xsel1 sel1 low_source vdd vss sg13g2_inv_1
Xprecharge precharge high_source vdd vss sg13g2_inv_1
Xb0 b0 low_source vdd vss sg13g2_inv_1
Xb1 b1 low_source vdd vss sg13g2_inv_1
Xb2 b2 high_source vdd vss sg13g2_inv_1
Xb3 b3 low_source vdd vss sg13g2_inv_1
Xb4 b4 high_source vdd vss sg13g2_inv_1
Xb5 b5 low_source vdd vss sg13g2_inv_1

* Block and the converter's clock pin
Xdut c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss postdiv
Cpin clk_out vss 100f

* Tie every node to ground through 10 Gohm, as the change bench does
.options method=trap rshunt=1e10
.tran 5p 320n 0 5p uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata postdiv_start.dat v(clk_out) v(out_en) v(rst_n) v(bias_en) v(vdd) v(c4) v(c2) v(c1) v(xdut.gate4_n) v(xdut.on4)
.endc

.end
