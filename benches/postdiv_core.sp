* Post-divider change bench on the oscillator core

* Supplies, one for every block as the analog top has
Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias, with the pump's share sunk in a diode
Xbias vdd ibias_vco ibias_div ibias_cp vmid vdd vss bias_gen
Xsink_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Oscillator at band 18 and 4.0 GHz
* Band 18 is the code that the search keeps at ss, wcs, -40 C and 1.14 V, and vctrl 0.582 V puts
* the tank at 4.0 GHz there, in a hand sweep of codes 16 to 21. The tail filter stays bypassed, as
* while the loop filter precharges, so the tail reaches its current within the first nanoseconds.
Xcoil p n vdd coil
Xvco p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd vss precharge vco_core
Vctrl vctrl 0 0.582
Vb0 b0 0 0
Vb1 b1 0 {vdd}
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vb5 b5 0 0
Vprecharge precharge 0 {vdd}

* Start the tank with a short differential kick
Ikick p n PULSE(0 200u 0.2n 20p 20p 100p)

* Divider chain as the analog top wires it
Xbuffer4 p n c4 vdd vss cml2cmos
Xprescaler p n d2p d2n ibias_div vdd vss cml_div2
Xbuffer2 d2p d2n c2 vdd vss cml2cmos
Xstage1 c2 c1 c1b vdd vss tspc_div2
Xstage2 c1 q2 q2b vdd vss tspc_div2
Xstage3 q2 q3 q3b vdd vss tspc_div2
Xstage4 q3 div_clk div_clkb vdd vss tspc_div2

* Wire loads of the analog top
Xwire_p p vss cparasitic c=5f
Xwire_n n vss cparasitic c=5f
Xwire_c4 c4 vss cparasitic c=20f
Xwire_c2 c2 vss cparasitic c=15f
Xwire_c1 c1 vss cparasitic c=15f
Xwire_div div_clk vss cparasitic c=10f

* Hold the buffered clocks low through the operating point
* The self-biased buffers sit at mid-rail there, which leaves the TSPC stages without a stable state.
.ic v(c4)=0 v(c2)=0

* Controls from minimum kit inverters, each source the complement of its control
* rst_n is released at 12 ns and out_en rises at 100 ns with select 0. Six changes follow 30 ns
* apart, through 4.0, 2.0, 1.0, 4.0, 1.0, 2.0 and back to 4.0 GHz. sel_req toggles first, a bit that
* falls follows 10 ps later and a bit that rises 30 ps later, so no code 3 appears between them.
Vsel0 sel0_source 0 PWL(0n {vdd} 130.030n {vdd} 130.034n 0 160.010n 0 160.014n {vdd} 250.030n {vdd} 250.034n 0 280.010n 0 280.014n {vdd})
Vsel1 sel1_source 0 PWL(0n {vdd} 160.030n {vdd} 160.034n 0 190.010n 0 190.014n {vdd} 220.030n {vdd} 220.034n 0 250.010n 0 250.014n {vdd})
Vsel_req sel_req_source 0 PWL(0n {vdd} 130.000n {vdd} 130.004n 0 160.000n 0 160.004n {vdd} 190.000n {vdd} 190.004n 0 220.000n 0 220.004n {vdd} 250.000n {vdd} 250.004n 0 280.000n 0 280.004n {vdd})
Vout_en out_en_source 0 PWL(0n {vdd} 100.000n {vdd} 100.004n 0)
Vrst_n rst_n_source 0 PWL(0n {vdd} 12.000n {vdd} 12.004n 0)
Xsel0 sel0 sel0_source vdd vss sg13g2_inv_1
Xsel1 sel1 sel1_source vdd vss sg13g2_inv_1
Xsel_req sel_req sel_req_source vdd vss sg13g2_inv_1
Xout_en out_en out_en_source vdd vss sg13g2_inv_1
Xrst_n rst_n rst_n_source vdd vss sg13g2_inv_1

* Block and the converter's clock pin
Xdut c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss postdiv
Cpin clk_out vss 100f

* Tie every node to ground through 10 Gohm
* At ss and -40 C the operating point fails without it, because nodes between off devices then have
* almost no conductance to anything. The shunt is far above any node's own resistance.
.options method=trap rshunt=1e10
.tran 5p 290n 0 5p

.control
set num_threads=1
save v(clk_out) v(sel0) v(sel1) v(sel_req) v(out_en) v(c4) v(c2) v(c1) v(vdd) v(p) v(n) v(xdut.c4b) v(xdut.c4_drive)
run
set wr_singlescale
set wr_vecnames
wrdata postdiv_core.dat v(clk_out) v(sel0) v(sel1) v(sel_req) v(out_en) v(c4) v(c2) v(c1) v(vdd) v(p) v(n) v(xdut.c4b) v(xdut.c4_drive)
.endc

.end
