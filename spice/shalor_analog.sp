* Shalor analog top

.subckt shalor_analog ref_clk b0 b1 b2 b3 b4 b5 bias_en precharge pump_en out_en
+ sel0 sel1 sel_req rst_n div_clk up_wide dn_wide clk_out vctrl vdd vss

* Bias and mid-rail
Xbias bias_en ibias_vco ibias_div ibias_cp vmid vdd vss bias_gen

* Oscillator, with its tail filter bypassed while the loop filter is precharged
Xcoil p n vdd coil
Xvco p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd vss precharge vco_core

* Output buffer at 4.0 GHz
Xbuffer4 p n c4 vdd vss cml2cmos

* Feedback divider, 2 x 16
Xprescaler p n d2p d2n ibias_div vdd vss cml_div2
Xbuffer2 d2p d2n c2 vdd vss cml2cmos
Xstage1 c2 c1 c1b vdd vss tspc_div2
Xstage2 c1 q2 q2b vdd vss tspc_div2
Xstage3 q2 q3 q3b vdd vss tspc_div2
Xstage4 q3 div_clk div_clkb vdd vss tspc_div2

* Detector, pump and filter
Xpfd ref_clk div_clk up upb dn dnb up_wide dn_wide vdd vss pfd
Xpump up upb dn dnb pump_en vctrl ibias_cp vdd vss charge_pump
Xfilter vctrl precharge vmid vdd vss loop_filter

* Post-divider and output driver
Xpostdiv c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss postdiv

* Wire loads between blocks
Xwire_p p vss cparasitic c=5f
Xwire_n n vss cparasitic c=5f
Xwire_c4 c4 vss cparasitic c=20f
Xwire_c2 c2 vss cparasitic c=15f
Xwire_c1 c1 vss cparasitic c=15f
Xwire_div div_clk vss cparasitic c=10f
Xwire_vctrl vctrl vss cparasitic c=15f
Xwire_up up vss cparasitic c=5f
Xwire_upb upb vss cparasitic c=5f
Xwire_dn dn vss cparasitic c=5f
Xwire_dnb dnb vss cparasitic c=5f
Xwire_up_wide up_wide vss cparasitic c=10f
Xwire_dn_wide dn_wide vss cparasitic c=10f
.ends shalor_analog
