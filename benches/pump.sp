* Charge pump up and down mismatch at vctrl 0.6 V

* Supply and bias
Vsupply vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Venable enable 0 {vdd}
Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen
Xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
Xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u

* Detector clocks through kit buffers
* Equal edges at 20 ns clear whatever state the flip-flops took at the operating point. The reference
* edge at 100 ns then holds UP on alone, and two divider edges reset it and hold DN on alone.
Vref_source ref_source 0 pwl(0 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 100n 0 100.05n {vdd} 104n {vdd} 104.05n 0)
Vdiv_source div_source 0 pwl(0 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 250n 0 250.05n {vdd} 254n {vdd} 254.05n 0
+ 300n 0 300.05n {vdd} 304n {vdd} 304.05n 0)
Xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_4
Xdiv_buffer div div_source vdd_bench 0 sg13g2_buf_4

* Detector with the top's wire loads
Xpfd ref div up upb dn dnb up_wide dn_wide vdd 0 pfd
Xwire_up up 0 cparasitic c=5f
Xwire_upb upb 0 cparasitic c=5f
Xwire_dn dn 0 cparasitic c=5f
Xwire_dnb dnb 0 cparasitic c=5f
Xwire_up_wide up_wide 0 cparasitic c=10f
Xwire_dn_wide dn_wide 0 cparasitic c=10f

* Pump into a held vctrl
Vctrl out 0 0.6
Xpump up upb dn dnb enable out ibias_cp vdd 0 charge_pump

.options method=trap
.tran 0.1n 400n

* Each current alone, as the detector holds it
.meas tran current_up avg i(Vctrl) from=150n to=200n
.meas tran current_dn avg i(Vctrl) from=350n to=400n
.meas tran mismatch_pct param='100*abs(current_up + current_dn)/((current_up - current_dn)/2)'

.control
set num_threads=1
.endc

.end
