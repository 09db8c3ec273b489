* Charge pump up and down mismatch at vctrl 0.6 V

* Supply and bias
Vsupply vdd 0 {vdd}
Venable enable 0 {vdd}
Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen
Xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
Xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u

* Steering inputs through kit buffers, both on, then up alone, then down alone
Vup_source up_source 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
Vdn_source dn_source 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd})
Xup_buffer up up_source vdd 0 sg13g2_buf_4
Xupb_inverter upb up_source vdd 0 sg13g2_inv_4
Xdn_buffer dn dn_source vdd 0 sg13g2_buf_4
Xdnb_inverter dnb dn_source vdd 0 sg13g2_inv_4

* Pump into a held vctrl
Vctrl out 0 0.6
Xpump up upb dn dnb enable out ibias_cp vdd 0 charge_pump

.options method=trap
.tran 0.1n 350n

* Difference with both on, as in lock, and each current alone
.meas tran current_both avg i(Vctrl) from=100n to=150n
.meas tran current_up avg i(Vctrl) from=200n to=250n
.meas tran current_dn avg i(Vctrl) from=300n to=350n
.meas tran mismatch_pct param='100*abs(current_both)/((current_up - current_dn)/2)'

.control
set num_threads=1
.endc

.end
