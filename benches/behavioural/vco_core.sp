* Behavioural oscillator

* Integrate phase on a 1 F capacitor, so v(phase) is the tank phase in radians. The
* integrator starts at t = 0 and leaks through 1 Tohm, so the operating point stays at zero phase.
.subckt vco_core p n vctrl b0 b1 b2 b3 b4 b5 ibias vdd vss bypass
+ f0=4.0e9 kvco=120e6 v0=0.6 amplitude=0.4
Bfrequency vss phase I = 6.283185307 * (f0 + kvco * (v(vctrl) - v0)) * (time > 0)
Cphase phase vss 1
Rphase phase vss 1t
Bp p_drive vss V = v(vdd) + amplitude * sin(v(phase))
Bn n_drive vss V = v(vdd) - amplitude * sin(v(phase))
Rp p_drive p 10
Rn n_drive n 10

* Sink the bias current
Rbias ibias vss 10k
Rvctrl vctrl vss 1g
Rbypass bypass vss 1g
.ends vco_core
