* Bias generator

.subckt bias_gen en ibias_vco ibias_div ibias_cp vmid vdd vss

* Enable complement
Xen_inv enb en vdd vss sg13g2_inv_1 $ minimum size, en changes seldom

* Constant-gm core
XM1 n1 n1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ long for matching, 25 uA
XM2 pg n1 s2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u m=4 $ four times XM1, sets the constant-gm ratio
XRs s2 vss vss rppd w=1u l=19.5u b=0 $ about 5.1 kohm, sets 25 uA in the core at typical
XM3 n1 pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u $ long for matching and low flicker
XM4 pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u $ same as XM3

* Start-up leg
* The long pull-up is weak, so the core's own current holds the sense node low once running
XMsense_up sense enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u $ weak, long pull-up
XMsense_dn sense n1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ holds sense low once the core runs
XMsense_off sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u $ minimum size
XMkick pg sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ a few microamps of start-up current, off once running

* Shutdown
XMoff_p pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ minimum size, pulls the PMOS gates to vdd
XMoff_n n1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ minimum size, pulls the NMOS gates to vss

* Outputs, 50 uA each
XMout_vco ibias_vco pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=2 $ twice XM4, 50 uA
XMout_div ibias_div pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=2 $ same as XMout_vco
XMout_cp ibias_cp pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=2 $ same as XMout_vco

* Mid-rail divider
XMmid_p mid_top enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ on resistance small against the divider
XRmid_top mid_top vmid vss rppd w=1u l=11u b=0 $ about 2.9 kohm, so the precharge with the zero resistor bypassed reaches 1% of vmid in 0.4 to 0.75 us
XRmid_bottom vmid mid_bottom vss rppd w=1u l=11u b=0 $ same as XRmid_top
XMmid_n mid_bottom en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ on resistance small against the divider

.ends bias_gen
