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

* Reference voltage for the pump and divider legs, two fifths of the supply
* A ratio of matched resistors leaves only the supply's tolerance in the reference. Every resistor
* of the divider is the zero resistor's own cell, so head and bend resistance cancel as well. The
* reference, the pump's current and the CML divider's swing follow the supply, so they move 5%
* either way over 1.14 to 1.26 V.
XRref_top1 vdd ref_top1 vss rppd w=1u l=8.1u b=3 $ the zero resistor's cell, about 9.4 kohm
XRref_top2 ref_top1 ref_top2 vss rppd w=1u l=8.1u b=3 $ same as XRref_top1
XRref_top3 ref_top2 vref vss rppd w=1u l=8.1u b=3 $ same as XRref_top1
XRref_bottom1 vref ref_bottom1 vss rppd w=1u l=8.1u b=3 $ same as XRref_top1
XRref_bottom2 ref_bottom1 ref_off vss rppd w=1u l=8.1u b=3 $ same as XRref_top1
XMref_off ref_off en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ about 0.4% of the lower resistors when on, opens the divider when en is low

* Pump reference amplifier
* The PMOS pair takes the reference near 0.48 V. The sense input is on the diode side, so a low
* sense node pulls the pass gate down, and the leg starts from the tail current alone. The tail
* comes from the constant-gm core, which sets the amplifier's gain but not the leg's current.
* The tail keeps only 0.13 to 0.2 V across it at 1.14 V, so it may leave saturation at slow. That
* lowers the leg's loop gain to about 33 dB, which still holds the sense node within 2% of vref.
XMamp_tail amp_tail pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u $ same as XM4, 25 uA from the constant-gm core at typical
XMamp_ref cp_gate vref amp_tail vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ wide and long for low offset and flicker
XMamp_sense amp_diode cp_sense amp_tail vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ same as XMamp_ref
XMamp_diode amp_diode amp_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ long for low offset and flicker
XMamp_mirror cp_gate amp_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as XMamp_diode
XCamp cp_gate vdd cap_cmim w=36.5u l=36.5u $ 2 pF to vdd, put the leg's unity gain near 14 MHz with about 75 degrees of margin at typical before xmout_vco joined the node with about a tenth more gate, which was not measured again

* Pump reference leg
XMcp_pass cp_sense cp_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=2 $ twice XM4, carries the reference current through the sense resistor
XRcp_sense cp_sense vss vss rppd w=1u l=8.1u b=3 $ the zero resistor's cell, so the pump's current times the zero resistor holds
XMcp_off cp_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ minimum size, turns the leg and both its outputs off

* Pump output, 50 uA
XMout_cp ibias_cp cp_gate vdd vdd sg13_lv_pmos w=7.8u l=2u ng=2 ad=2.65p as=2.65p pd=16.6u ps=16.6u m=2 $ 2.5% narrower than XMcp_pass, so the 51.6 uA leg gives 50.5 uA into the pump at typical

* Oscillator output, 64 uA at typical
* The tank's swing follows this current. Copy the pump's leg, not the constant-gm core, whose current
* falls to 63% of typical with ss, wcs, -40 C and 1.14 V, where the 4.0 GHz buffer then loses the
* clock. The leg's current moves only with the supply and the resistor.
XMout_vco ibias_vco cp_gate vdd vdd sg13_lv_pmos w=20u l=2u ng=5 ad=4.32p as=4.32p pd=26.16u ps=26.16u $ five of XMcp_pass's 4 um fingers, 64 uA at typical and 55 uA at slow and cold, for a tank of about 1 V there

* Divider reference amplifier
* The CML divider's swing is its tail current times its load, so its tail comes from a leg that
* holds the same two fifths of the supply across a string of the divider's own load cells. The
* swing then follows only the supply, where the constant-gm current starved it when cold. The
* amplifier and the pass device copy the pump's.
XMdiv_amp_tail div_amp_tail pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u $ same as XMamp_tail
XMdiv_amp_ref div_gate vref div_amp_tail vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ same as XMamp_ref
XMdiv_amp_sense div_diode div_sense div_amp_tail vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ same as XMamp_ref
XMdiv_amp_diode div_diode div_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as XMamp_diode
XMdiv_amp_mirror div_gate div_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as XMamp_diode
XCdiv_amp div_gate vdd cap_cmim w=36.5u l=36.5u $ same as XCamp, the leg reaches 99% of its current within 140 ns of en at every crossing

* Divider reference leg
XMdiv_pass div_sense div_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=2 $ same as XMcp_pass
XRdiv_sense1 div_sense div_sense1 vss rppd w=1u l=4u b=0 $ the divider's load cell, about 1.1 kohm
XRdiv_sense2 div_sense1 div_sense2 vss rppd w=1u l=4u b=0 $ same as XRdiv_sense1
XRdiv_sense3 div_sense2 div_sense3 vss rppd w=1u l=4u b=0 $ same as XRdiv_sense1
XRdiv_sense4 div_sense3 div_sense4 vss rppd w=1u l=4u b=0 $ same as XRdiv_sense1
XRdiv_sense5 div_sense4 div_sense5 vss rppd w=1u l=4u b=0 $ same as XRdiv_sense1
XRdiv_sense6 div_sense5 vss vss rppd w=1u l=4u b=0 $ six cells, about 6.6 kohm and 72 uA at typical, since nine left c2 12 ps later at slow and the post-divider lost a change
XMdiv_off div_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ minimum size, turns the leg and its output off

* Divider output, 72 uA at typical
XMout_div ibias_div div_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=2 $ same as XMdiv_pass

* Mid-rail divider
XMmid_p mid_top enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ on resistance small against the divider
XRmid_top mid_top vmid vss rppd w=1u l=11u b=0 $ about 2.9 kohm, so the precharge with the zero resistor bypassed reaches 1% of vmid in 0.4 to 0.75 us
XRmid_bottom vmid mid_bottom vss rppd w=1u l=11u b=0 $ same as XRmid_top
XMmid_n mid_bottom en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ on resistance small against the divider

.ends bias_gen
