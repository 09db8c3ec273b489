* TSPC divide-by-2

.subckt tspc_div2 clk q qb vdd vss

* Sample the fed-back state while clk is low
xm1 n1 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked PMOS, sized to charge s1 in half a 2.5 GHz period at slow
xm2 s1 clk n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as xm1
xm3 s1 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ single pull-down, small to keep the load on s3 low

* Precharge and evaluate
xm4 s2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge has the whole low phase
xm5 s2 s1 n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide so s2 falls early and the q duty stays near 50%
xm6 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as xm5

* Drive the output node while clk is high
xm7 s3 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide to match the late rise of s3 to its fall
xm8 s3 clk n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fall of s3 is one stage after clk, so kept small
xm9 n3 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xm8

* Buffer the outputs
xqn q s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the next stage and about 25 fF of postdiv and wire
xqp q s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for equal edges
xqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ qb is lightly loaded
xqbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS

* Add the wire load
xwire_q q vss cparasitic c=3f

.ends tspc_div2
