* Post-divider change bench

* Supplies, the block's own apart from the divider chain's
Vdd vdd 0 {vdd}
Vchain chain 0 {vdd}
Vss vss 0 0

* Tank at 4.0 GHz, driven by a current through the real coil
* The drive current stands in for the oscillator core, so the clocks keep an exact 1.0 ns period
* and the change instants below walk through it as planned. The coil's own loss sets the source
* impedance and the amplitude, which is 0.8 V peak differential at typical.
.param tank_drive=2.45m
Xcoil p n chain coil
Ctank p n 1.26p
Idrive n p SIN(0 {tank_drive} 4e9 0 0 0)
Xwire_p p vss cparasitic c=5f
Xwire_n n vss cparasitic c=5f

* Bias for the divider, the oscillator's and the pump's shares sunk in diodes
Xbias chain ibias_vco ibias_div ibias_cp vmid chain vss bias_gen
Xsink_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsink_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Divider chain as the analog top wires it, on its own supply
Xbuffer4 p n c4 chain vss cml2cmos
Xprescaler p n d2p d2n ibias_div chain vss cml_div2
Xbuffer2 d2p d2n c2 chain vss cml2cmos
Xstage1 c2 c1 c1b chain vss tspc_div2
Xstage2 c1 q2 q2b chain vss tspc_div2
Xstage3 q2 q3 q3b chain vss tspc_div2
Xstage4 q3 div_clk div_clkb chain vss tspc_div2
Xwire_c4 c4 vss cparasitic c=20f
Xwire_c2 c2 vss cparasitic c=15f
Xwire_c1 c1 vss cparasitic c=15f
Xwire_div div_clk vss cparasitic c=10f

* Hold the buffered clocks low through the operating point
* The self-biased buffers sit at mid-rail there, which leaves the TSPC stages without a stable state.
.ic v(c4)=0 v(c2)=0

* Controls, through the output resistance of a logic gate
Vrst_n rst_n_source 0 PWL(0 0 5.3n 0 5.34n {vdd})

* Select changes 4.0 to 2.0, 1.0, 4.0, 1.0, 2.0 and back to 4.0 GHz, twice, then out_en off and on
* Changes are 9 ns apart plus a phase that walks through the 1.0 GHz period, 14 phases in all. sel_req toggles first, and the two bits follow it 10 ps later, 20 or 50 ps apart in either order.
Vsel0 sel0_source 0 PWL(0.0000n 0 14.0100n 0 14.0500n {vdd} 23.1767n {vdd} 23.2167n 0 50.6767n 0 50.7167n {vdd} 59.8433n {vdd} 59.8833n 0 68.3725n 0 68.4125n {vdd} 77.5392n {vdd} 77.5792n 0 105.0392n 0 105.0792n {vdd} 113.2058n {vdd} 113.2458n 0)
Vsel1 sel1_source 0 PWL(0.0000n 0 23.1967n 0 23.2367n {vdd} 32.3633n {vdd} 32.4033n 0 41.5300n 0 41.5700n {vdd} 50.6967n {vdd} 50.7367n 0 77.4892n 0 77.5292n {vdd} 86.6558n {vdd} 86.6958n 0 95.8225n 0 95.8625n {vdd} 104.9892n {vdd} 105.0292n 0)
Vsel_req sel_req_source 0 PWL(0.0000n 0 14.0000n 0 14.0400n {vdd} 23.1667n {vdd} 23.2067n 0 32.3333n 0 32.3733n {vdd} 41.5000n {vdd} 41.5400n 0 50.6667n 0 50.7067n {vdd} 59.8333n {vdd} 59.8733n 0 68.3125n 0 68.3525n {vdd} 77.4792n {vdd} 77.5192n 0 86.6458n 0 86.6858n {vdd} 95.8125n {vdd} 95.8525n 0 104.9792n 0 105.0192n {vdd} 113.1458n {vdd} 113.1858n 0)
Vout_en out_en_source 0 PWL(0.0000n {vdd} 122.5625n {vdd} 122.6025n 0 131.8125n 0 131.8525n {vdd})
Rsel0 sel0_source sel0 1k
Rsel1 sel1_source sel1 1k
Rsel_req sel_req_source sel_req 1k
Rout_en out_en_source out_en 1k
Rrst_n rst_n_source rst_n 1k

* Block and the converter's clock pin
Xdut c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss postdiv
Cpin clk_out vss 100f

* Tie every node to ground through 10 Gohm
* At ss and -40 C the operating point fails without it, because nodes between off devices then have
* almost no conductance to anything. The shunt is far above any node's own resistance.
.options method=trap rshunt=1e10
.tran 5p 141.5n 0 5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata postdiv.dat v(clk_out) v(sel0) v(sel1) v(sel_req) v(out_en) v(c4) v(c2) v(c1) v(vdd) i(vdd) v(xdut.gate4_n) v(xdut.c4_drive) v(xdut.gate2) v(xdut.gate1) v(xdut.bridge4)
.endc

.end
