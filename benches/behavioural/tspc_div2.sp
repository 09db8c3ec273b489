* Behavioural TSPC divide-by-2

.subckt tspc_div2 clk q qb vdd vss
Aclock [clk] [clock] threshold
Ahigh one pullup
Atoggle one clock NULL NULL state stateb toggle
Aout [state stateb] [q_drive qb_drive] levels
Rq q_drive q 100
Rqb qb_drive qb 100
.model threshold adc_bridge(in_low=0.6 in_high=0.6)
.model pullup d_pullup(load=1f)
.model toggle d_tff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p)
.model levels dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends tspc_div2
