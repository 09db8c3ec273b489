* Differential coil

.subckt coil p n ct

* Winding halves of 0.4 nH coupled by 0.5, so 1.2 nH differential
Lp p mp 0.4n
Ln ct mn 0.4n
Kpn Lp Ln 0.5

* Series loss for Q 11 at 4 GHz and 27 C. tc1 gives Q 10 at 125 C and 12 at -40 C.
Rp mp ct 1.371 tc1=1.1e-3
Rn mn n 1.371 tc1=1.1e-3

* Shunt capacitance of each winding to the centre tap
Cp p ct 20f
Cn n ct 20f

* Capacitance between the two windings
Cpn p n 8f

.ends coil
