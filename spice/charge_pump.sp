* Charge pump

.subckt charge_pump up upb dn dnb en out ibias vdd vss

* Enable complement
Xen_inv enb en vdd vss sg13g2_inv_1 $ minimum size, en changes seldom

* Reference from ibias
* Long NMOS unit mirrors the 50 uA that enters ibias
XMref ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u $ NMOS unit, 50 uA, long for matching and low flicker
XMref_copy vbp ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u $ same as XMref, feeds the PMOS diode
* PMOS unit diode, 50 uA
* The PMOS units are 3 um long at the width ratio of a 1 um unit, because their flicker set most of
* the pump's in-band noise, and the replica's source alone about half of it.
XMpdiode vbp vbp vdd vdd sg13_lv_pmos w=90u l=3u ng=18 ad=30.6p as=30.6p pd=186u ps=186u $ PMOS unit, 50 uA, 3 um long for low flicker

* Up source, two PMOS units
XMsource src_p vbp vdd vdd sg13_lv_pmos w=90u l=3u ng=18 ad=30.6p as=30.6p pd=186u ps=186u m=2 $ two PMOS units, about 107 uA at typical, which with the 9.4 kohm zero resistor sets a 2.0 MHz crossover at the measured 440 MHz/V, wide so 0.3 V of headroom holds at vctrl 0.8 V slow

* Up steering
XMup_out xp upb src_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u m=2 $ about 100 mV drop at vctrl 0.4 V, where headroom is ample
XMup_en out enb xp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u m=2 $ same as XMup_out
XMup_dummy xpd up src_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u m=2 $ same as XMup_out
XMup_dummy_on dummy vss xpd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u m=2 $ always on, copies the drop of XMup_en
XMup_park dummy en src_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u m=1 $ half size, carries the parked current only while en is low

* Down steering
XMdn_en out en xn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=2 $ half the PMOS width for a similar drop at vctrl 0.8 V
XMdn_out xn dn src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=2 $ same as XMdn_en
XMdn_dummy_on dummy vdd xnd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=2 $ always on, copies the drop of XMdn_en
XMdn_dummy xnd dnb src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=2 $ same as XMdn_out
XMdn_park dummy enb src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u m=1 $ half size, carries the parked current only while en is low

* Down sink, two NMOS units on the replica gate
XMsink src_n vbn vss vss sg13_lv_nmos w=10u l=3u ng=2 ad=3.4p as=3.4p pd=21u ps=21u m=2 $ two NMOS units for 100 uA, 3 um long for flicker and a vbn near 0.55 V

* Replica branch
* Half-size copy of the source, its on switches and one sink. Its amplifier sets vbn so that the replica node sits at out, which makes the sink match the source at every vctrl.
XMrep_source rep_p vbp vdd vdd sg13_lv_pmos w=90u l=3u ng=18 ad=30.6p as=30.6p pd=186u ps=186u $ one unit of XMsource
XMrep_up rep_px vss rep_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ one unit of XMup_out, held on
XMrep_upen rep vss rep_px vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ one unit of XMup_en, held on
XMrep_dnen rep vdd rep_nx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ one unit of XMdn_en, held on
XMrep_dn rep_nx vdd rep_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ one unit of XMdn_out, held on
XMrep_sink rep_n vbn vss vss sg13_lv_nmos w=10u l=3u ng=2 ad=3.4p as=3.4p pd=21u ps=21u $ one unit of XMsink

* Replica amplifier, NMOS pair
* Both pairs feed one output, so the input range spans vctrl 0.3 to 0.9 V
XMra_ntail ra_n ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ half an NMOS unit, 25 uA
XMra_n1 ra_n1 rep ra_n vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ moderate length for low offset
XMra_n2 vbn out ra_n vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as XMra_n1
XMra_n3 ra_n1 ra_n1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ mirror load at the pair current
XMra_n4 vbn ra_n1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as XMra_n3

* Replica amplifier, PMOS pair
XMra_ptail ra_p vbp vdd vdd sg13_lv_pmos w=45u l=3u ng=9 ad=15.3p as=15.3p pd=93u ps=93u $ half a PMOS unit, 25 uA
XMra_p1 ra_p1 rep ra_p vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17u ps=17u $ twice the NMOS width for similar gm
XMra_p2 vbn out ra_p vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17u ps=17u $ same as XMra_p1
XMra_p3 ra_p1 ra_p1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ mirror load at the pair current
XMra_p4 vbn ra_p1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ same as XMra_p3

* Replica loop compensation
* Miller capacitor across the replica sink splits the poles, and the series resistor of about 1/gm moves its right-half-plane zero out
XCmiller vbn miller cap_cmim w=36.5u l=36.5u $ 2 pF, keeps the replica loop well damped
XRmiller miller rep vss rppd w=1u l=10u b=0 $ about 2.6 kohm, near 1/gm of the replica sink

* Dummy follower, NMOS pair
XMfa_ntail fa_n ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u m=5 $ five NMOS units, 250 uA, so the follower can carry a whole pump current
XMfa_n1 fa_n1 out fa_n vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=4 $ wide for gm at 125 uA each side
XMfa_n2 dummy dummy fa_n vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=4 $ same as XMfa_n1
XMfa_n3 fa_n1 fa_n1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34u ps=34u m=4 $ mirror load sized for the full tail current
XMfa_n4 dummy fa_n1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34u ps=34u m=4 $ same as XMfa_n3

* Dummy follower, PMOS pair
XMfa_ptail fa_p vbp vdd vdd sg13_lv_pmos w=90u l=3u ng=18 ad=30.6p as=30.6p pd=186u ps=186u m=5 $ five PMOS units, 250 uA
XMfa_p1 fa_p1 out fa_p vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34u ps=34u m=4 $ twice the NMOS width for similar gm
XMfa_p2 dummy dummy fa_p vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34u ps=34u m=4 $ same as XMfa_p1
XMfa_p3 fa_p1 fa_p1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=4 $ mirror load sized for the full tail current
XMfa_p4 dummy fa_p1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17u ps=17u m=4 $ same as XMfa_p3

* Dummy node load
XCdummy dummy vss cap_cmim w=12u l=12u $ 216 fF, keeps the follower stable and absorbs switch kicks

.ends charge_pump
