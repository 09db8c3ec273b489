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
* Every stage carries the taper, since the first stage's output c1 drives about 90 fF of post-divider
* gates, next stage and wire, where a 1 um output inverter gave 250 ps edges at slow. The later
* stages keep the same netlist, which costs little at 500 MHz and below.
xqn divided s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the taper's first inverter only
xqp divided s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for equal edges
xqbn qb divided vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fan-out near two from the output inverter
xqbp qb divided vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ twice the NMOS
xdriven q qb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ taper of three, fan-out near four into 90 fF
xdrivep q qb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ twice the NMOS

* Add the wire loads
xwire_q q vss cparasitic c=3f
xwire_qb qb vss cparasitic c=2f

.ends tspc_div2

