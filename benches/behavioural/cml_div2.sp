* Behavioural divide-by-2

.subckt cml_div2 ip in op on ibias vdd vss
Bdifference difference vss V = v(ip) - v(in)
Aclock [difference] [clock] threshold
Ahigh one pullup
Atoggle one clock NULL NULL q qb toggle
Aout [q qb] [op_drive on_drive] levels
Rop op_drive op 100
Ron on_drive on 100
Rbias ibias vss 10k
.model threshold adc_bridge(in_low=0 in_high=0)
.model pullup d_pullup(load=1f)
.model toggle d_tff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model levels dac_bridge(out_low=0.8 out_high=1.2 t_rise=20p t_fall=20p)
.ends cml_div2
