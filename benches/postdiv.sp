* Post-divider change bench

* Supplies, the block's own apart from the bench's buffers
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Vss vss 0 0

* Clocks as the divider chain gives them, each divided edge 65 ps after the rise of its input
* Each clock is buffered by two equal kit inverters, because a sg13g2_buf_4 cuts the 4.0 GHz high phase to 86 ps at the slow corner.
Vc4 c4_source 0 PULSE(0 {vdd} 0.1n 20p 20p 105p 250p)
Vc2 c2_source 0 PULSE(0 {vdd} 0.165n 20p 20p 230p 500p)
Vc1 c1_source 0 PULSE(0 {vdd} 0.23n 20p 20p 480p 1n)
Xc4_first c4_middle c4_source bench vss sg13g2_inv_8
Xc4_second c4 c4_middle bench vss sg13g2_inv_8
Xc2_first c2_middle c2_source bench vss sg13g2_inv_8
Xc2_second c2 c2_middle bench vss sg13g2_inv_8
Xc1_first c1_middle c1_source bench vss sg13g2_inv_8
Xc1_second c1 c1_middle bench vss sg13g2_inv_8
Xwire_c4 c4 vss cparasitic c=20f
Xwire_c2 c2 vss cparasitic c=15f
Xwire_c1 c1 vss cparasitic c=15f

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

.options method=trap
.tran 5p 141.5n 0 5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata postdiv.dat v(clk_out) v(sel0) v(sel1) v(sel_req) v(out_en) v(c4) v(c2) v(c1) v(vdd) i(vdd) v(xdut.gate4) v(xdut.gate2) v(xdut.gate1) v(xdut.bridge4) v(xdut.retimed4)
.endc

.end
