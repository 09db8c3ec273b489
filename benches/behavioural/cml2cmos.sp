* Behavioural CML-to-CMOS buffer

.subckt cml2cmos ip in out vdd vss
Bout drive vss V = v(vdd) * 0.5 * (1 + tanh((v(ip) - v(in)) / 0.02))
Rout drive out 100
Cout out vss 5f
.ends cml2cmos
