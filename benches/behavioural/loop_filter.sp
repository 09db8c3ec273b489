* Behavioural loop filter

.subckt loop_filter vctrl precharge vmid vdd vss
Rzero vctrl zero 20k
Cintegral zero vss 16p
Cripple vctrl vss 1p
Bswitch vctrl vmid I = (v(vctrl) - v(vmid)) * 1m * 0.5 * (1 + tanh((v(precharge) - 0.6) / 0.05))
.ends loop_filter
