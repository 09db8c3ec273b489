* Block with nested subcircuits

* Unit of 1.5 x wn um2
.subckt unit in out vdd vss wn=1u
XN out in vss vss sg13_lv_nmos w={wn} l=0.5u ng=1 ad={wn*0.5e-6} as={wn*0.5e-6}
.ends unit

* Pair of 4.5 um2
.subckt pair in out vdd vss
Xwide in mid vdd vss unit wn=2u
Xnarrow mid out vdd vss unit
.ends pair

* Two pairs and a unit of 6 um2
.subckt nested in out vdd vss
Xfirst in mid vdd vss pair
Xsecond mid next vdd vss pair
Xlast next out vdd vss unit wn={2*2u}
.ends nested
