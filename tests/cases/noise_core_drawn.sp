* Oscillator core as the extractor numbers it, cut down
.subckt vco_core p n vctrl b0 b1 b2 b3 b4 b5 ibias vdd vss bypass
X3 tail gate vss vss sg13_lv_nmos w=1260u ng=630 l=0.5u pre_layout=0
X7 vss gate leg0 vss sg13_lv_nmos w=14u ng=7 l=0.5u pre_layout=0
X8 leg0 b0 tail vss sg13_lv_nmos w=8u ng=2 l=0.13u pre_layout=0
X9 stack ibias ibias vss sg13_lv_nmos w=44u ng=22 l=0.5u pre_layout=0
X14 stack ibias vss vss sg13_lv_nmos w=44u ng=22 l=0.5u pre_layout=0
X10 gate ibias vss rhigh l=29u w=0.5u b=19
X11 ibias bypass gate vss sg13_lv_nmos w=2u ng=1 l=0.13u pre_layout=0
X15 gate bypass_b ibias ibias sg13_lv_pmos w=4u ng=1 l=0.13u pre_layout=0
X16 gate bypass_b gate vss sg13_lv_nmos w=1u ng=1 l=0.13u pre_layout=0
X17 gate bypass gate ibias sg13_lv_pmos w=2u ng=1 l=0.13u pre_layout=0
X12 p n tail vss sg13_lv_nmos w=4u ng=1 m=20 l=0.26u pre_layout=0 rfmode=1
X13 n p tail vss sg13_lv_nmos w=4u ng=1 m=20 l=0.26u pre_layout=0 rfmode=1
X20 tune p tune vss sg13_lv_nmos w=2u ng=1 m=80 l=0.26u pre_layout=0 rfmode=1
X21 tune n tune vss sg13_lv_nmos w=2u ng=1 m=80
+ l=0.26u pre_layout=0 rfmode=1
X30 tune vctrl vss rppd l=2.7u w=4u b=0
X31 tune vss cap_cmim l=28.3u w=28.3u
X40 p plate_p0 cap_cmim l=4.29u w=4.29u
X41 plate_n0 b0 plate_p0 vss sg13_lv_nmos w=6u ng=2 l=0.13u pre_layout=0
X42 off0 plate_p0 vss rppd l=80u w=0.5u b=1
X43 off0 b0 vdd vdd sg13_lv_pmos w=1.12u ng=1 l=0.13u pre_layout=0
X44 bypass_b bypass vss vss sg13_lv_nmos w=0.74u ng=1 l=0.13u pre_layout=0
X45 bypass_b bypass vdd vdd sg13_lv_pmos w=1.12u ng=1 l=0.13u pre_layout=0
Cw1 net_a vctrl 1.5e-16
Cw2 tune vctrl 5e-17
Cw3 vctrl vss 6e-16
Cw4 gate vss 2e-16
Rfloat0 net_a 0 1e15
.ends vco_core
