* Block with an instance of a cell that does not exist

.subckt unknown a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xother a b vdd vss no_such_cell
.ends unknown
