* Behavioural coil

* Leave the tank open, since the behavioural oscillator drives p and n itself
.subckt coil p n ct
Ropen p n 1meg
.ends coil
