* Behavioural phase-frequency detector

* Hold the reset for 500 ps, about what the kit flip-flop's clear gives
.subckt pfd ref div up upb dn dnb vdd vss
Ainputs [ref div] [ref_digital div_digital] threshold
Ahigh one pullup
Aup one ref_digital NULL reset up_digital upb_digital flop
Adn one div_digital NULL reset dn_digital dnb_digital flop
Areset [up_digital dn_digital] reset both
Aout [up_digital upb_digital dn_digital dnb_digital] [up_drive upb_drive dn_drive dnb_drive] levels
Rup up_drive up 100
Rupb upb_drive upb 100
Rdn dn_drive dn 100
Rdnb dnb_drive dnb 100
.model threshold adc_bridge(in_low=0.6 in_high=0.6)
.model pullup d_pullup(load=1f)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
.model both d_and(rise_delay=400p fall_delay=50p)
.model levels dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd
