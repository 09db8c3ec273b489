* Behavioural charge pump

.subckt charge_pump up upb dn dnb en out ibias vdd vss current=200u
Bpump vss out I = current * 0.5 * (1 + tanh((v(en) - 0.6) / 0.05))
+ * 0.5 * (tanh((v(up) - 0.6) / 0.05) - tanh((v(dn) - 0.6) / 0.05))
Rbias ibias vss 10k
.ends charge_pump
