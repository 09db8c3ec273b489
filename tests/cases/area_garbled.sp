* Block with a width that is not a number

.subckt garbled a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2..5u l=0.13u ng=1
.ends garbled
