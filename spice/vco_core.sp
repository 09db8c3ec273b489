* Oscillator core

.subckt vco_core p n vctrl b0 b1 b2 b3 b4 b5 ibias vdd vss bypass

* Cross-coupled pair
Xpair_p p n tail vss sg13_lv_nmos w=80u l=0.26u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u $ wide for start-up at slow with code 0, twice the minimum length for lower flicker
Xpair_n n p tail vss sg13_lv_nmos w=80u l=0.26u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u $ same as xpair_p

* Varactor feed
* The varactor pair draws a large common-mode current at twice the tank frequency. Take it from a local
* capacitor behind a resistor, so that it stays off the loop filter.
Xfeed vctrl tune vss rppd w=4u l=2.7u b=0 $ about 195 ohm, a pole near 300 MHz with xfeed_cap and the varactor's 1.5 pF
Xfeed_cap tune vss cap_cmim w=28.3u l=28.3u $ about 1.2 pF, holds the 8 GHz ripple at the varactor, and with the varactor forms most of the loop's C2

* Varactor pair
* Each finger is its own instance, because rfmode=1 adds a fixed gate resistance of 40 ohm to every instance.
Xvaractor_p tune p tune vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=80 rfmode=1 $ reaches a band step plus the drift from -40 to 125 C either side of vctrl 0.6 V
Xvaractor_n tune n tune vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=80 rfmode=1 $ same as xvaractor_p

* Fixed tank capacitance
Xtank p n cap_cmim w=18u l=18u $ about 490 fF, puts code 0 near 4.33 GHz at vctrl 0.6 V at typical

* Bank bit 0
* An off bit's plates are pulled to vdd through the resistors, so the switch stays off on the negative swing.
* The resistors load the tank through the off bank, so they are long, which keeps their loss below 4% of
* the tank's own at code 0. A released bit then settles with a time constant near 10 ns, inside the band
* search's 64 ns wait. Bits 0 and 1 keep shorter resistors, because a long resistor's own capacitance
* would take much of their step, and their loss is small.
Xbank_p0 p plate_p0 cap_cmim w=4.29u l=4.29u $ 27.6 fF, more than a binary unit to make up for the plate's parasitic capacitance
Xbank_n0 n plate_n0 cap_cmim w=4.29u l=4.29u $ same as xbank_p0
Xswitch0 plate_p0 b0 plate_n0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ on resistance about 110 ohm at typical, bank Q near 26 at 4 GHz
Xclamp_p0 plate_p0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls the plates to vss when the bit turns on
Xclamp_n0 plate_n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as xclamp_p0
Xinvert0 off0 b0 vdd vss sg13g2_inv_1
Xbias_p0 plate_p0 off0 vss rppd w=0.5u l=80u b=1 $ about 82 kohm in 2 folds
Xbias_n0 plate_n0 off0 vss rppd w=0.5u l=80u b=1 $ same as xbias_p0

* Bank bit 1
Xbank_p1 p plate_p1 cap_cmim w=3.85u l=8.73u $ 50 fF, 2 units made up for the plate's parasitic like xbank_p0
Xbank_n1 n plate_n1 cap_cmim w=3.85u l=8.73u $ same as xbank_p1
Xswitch1 plate_p1 b1 plate_n1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u $ 2 units
Xclamp_p1 plate_p1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 units
Xclamp_n1 plate_n1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xclamp_p1
Xinvert1 off1 b1 vdd vss sg13g2_inv_1
Xbias_p1 plate_p1 off1 vss rppd w=0.5u l=80u b=1 $ same as xbias_p0
Xbias_n1 plate_n1 off1 vss rppd w=0.5u l=80u b=1 $ same as xbias_p0

* Bank bit 2
Xbank_p2 p plate_p2 cap_cmim w=7.7u l=8.29u $ 96 fF, 4 units made up for the plate's parasitic like xbank_p0
Xbank_n2 n plate_n2 cap_cmim w=7.7u l=8.29u $ same as xbank_p2
Xswitch2 plate_p2 b2 plate_n2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u $ 4 units
Xclamp_p2 plate_p2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 4 units
Xclamp_n2 plate_n2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as xclamp_p2
Xinvert2 off2 b2 vdd vss sg13g2_inv_1
Xbias_p2 plate_p2 off2 vss rppd w=0.5u l=80u b=1 $ about 82 kohm, and the larger bits scale as the inverse of their weight so that they settle alike
Xbias_n2 plate_n2 off2 vss rppd w=0.5u l=80u b=1 $ same as xbias_p2

* Bank bit 3
Xbank_p3 p plate_p3 cap_cmim w=7.7u l=15.73u $ 182 fF, 8 units made up for the plate's parasitic like xbank_p0
Xbank_n3 n plate_n3 cap_cmim w=7.7u l=15.73u $ same as xbank_p3
Xswitch3 plate_p3 b3 plate_n3 vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u $ 8 units
Xclamp_p3 plate_p3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 8 units
Xclamp_n3 plate_n3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ same as xclamp_p3
Xinvert3 off3 b3 vdd vss sg13g2_inv_1
Xbias_p3 plate_p3 off3 vss rppd w=0.5u l=80u b=0 $ half of xbias_p2
Xbias_n3 plate_n3 off3 vss rppd w=0.5u l=80u b=0 $ same as xbias_p3

* Bank bit 4
Xbank_p4 p plate_p4 cap_cmim w=15.4u l=15.4u $ 16 units
Xbank_n4 n plate_n4 cap_cmim w=15.4u l=15.4u $ same as xbank_p4
Xswitch4 plate_p4 b4 plate_n4 vss sg13_lv_nmos w=96u l=0.13u ng=32 ad=18.24p as=19.14p pd=108.2u ps=114.8u $ 16 units
Xclamp_p4 plate_p4 b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 16 units
Xclamp_n4 plate_n4 b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ same as xclamp_p4
Xinvert4 off4 b4 vdd vss sg13g2_inv_2 $ stronger, so its own resistance stays small beside xbias_p4 and xbias_n4
Xbias_p4 plate_p4 off4 vss rppd w=0.5u l=40u b=0 $ a quarter of xbias_p2
Xbias_n4 plate_n4 off4 vss rppd w=0.5u l=40u b=0 $ same as xbias_p4

* Bank bit 5
Xbank_p5 p plate_p5 cap_cmim w=15.4u l=30.8u $ 32 units
Xbank_n5 n plate_n5 cap_cmim w=15.4u l=30.8u $ same as xbank_p5
Xswitch5 plate_p5 b5 plate_n5 vss sg13_lv_nmos w=192u l=0.13u ng=64 ad=36.48p as=37.38p pd=216.3u ps=222.9u $ 32 units
Xclamp_p5 plate_p5 b5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ 32 units
Xclamp_n5 plate_n5 b5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as xclamp_p5
Xinvert5 off5 b5 vdd vss sg13g2_inv_4 $ stronger, so its own resistance stays small beside xbias_p5 and xbias_n5
Xbias_p5 plate_p5 off5 vss rppd w=0.5u l=20u b=0 $ an eighth of xbias_p2
Xbias_n5 plate_n5 off5 vss rppd w=0.5u l=20u b=0 $ same as xbias_p5

* Tail mirror
* The tail gates take the diode's voltage through a low-pass, so the flicker of the bias generator and
* the diode stays out of the tank. The low-pass needs about 140 us to settle to 1%, so a transmission
* gate shorts it while the loop filter is precharged, which covers the bias wait and the band search.
* Once it opens, the gates' leakage moves them -0.9 to +0.7 mV from ibias across xfilter, so the
* locked tail runs within 1.2% of the current of the search.
Xdiode ibias ibias stack vss sg13_lv_nmos w=44u l=0.5u ng=22 ad=8.36p as=8.96p pd=52.36u ps=56.96u $ two 0.5 um devices in series, 1 um of channel for lower flicker, each with the tail's own length so that it tracks the tail over corners
Xdiode_foot stack ibias vss vss sg13_lv_nmos w=44u l=0.5u ng=22 ad=8.36p as=8.96p pd=52.36u ps=56.96u $ 22 fingers each, which keep the tail current within 0.7% of a 10-finger 0.5 um diode at typ and fast and 2.0% low at slow
Xfilter ibias tail_gate vss rhigh w=0.5u l=29u b=19 $ about 1.9 Mohm for a pole near 5 kHz with the tail gates' 15 pF, high because its own noise on the gates falls as 1/R above the pole
Xtail_fixed tail tail_gate vss vss sg13_lv_nmos w=1260u l=0.5u ng=630 ad=239.4p as=240p pd=1499u ps=1504u $ 630 fingers, sets the current at code 0
Xtail0 leg0 tail_gate vss vss sg13_lv_nmos w=14u l=0.5u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u $ 7 fingers, a step that holds the amplitude flat over the bank
Xenable0 tail b0 leg0 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ wide, so it drops only a few mV
Xtail1 leg1 tail_gate vss vss sg13_lv_nmos w=28u l=0.5u ng=14 ad=5.32p as=5.92p pd=33.32u ps=37.92u $ 14 fingers, 2 steps
Xenable1 tail b1 leg1 vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ 1.5 times xenable0
Xtail2 leg2 tail_gate vss vss sg13_lv_nmos w=56u l=0.5u ng=28 ad=10.64p as=11.24p pd=66.64u ps=71.24u $ 28 fingers, 4 steps
Xenable2 tail b2 leg2 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ 3 times xenable0
Xtail3 leg3 tail_gate vss vss sg13_lv_nmos w=112u l=0.5u ng=56 ad=21.28p as=21.88p pd=133.3u ps=137.9u $ 56 fingers, 8 steps
Xenable3 tail b3 leg3 vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ 6 times xenable0
Xtail4 leg4 tail_gate vss vss sg13_lv_nmos w=224u l=0.5u ng=112 ad=42.56p as=43.16p pd=266.6u ps=271.2u $ 112 fingers, 16 steps
Xenable4 tail b4 leg4 vss sg13_lv_nmos w=92u l=0.13u ng=23 ad=18.08p as=18.08p pd=105u ps=105u $ 11.5 times xenable0
Xtail5 leg5 tail_gate vss vss sg13_lv_nmos w=448u l=0.5u ng=224 ad=85.12p as=85.72p pd=533.1u ps=537.7u $ 224 fingers, 32 steps
Xenable5 tail b5 leg5 vss sg13_lv_nmos w=180u l=0.13u ng=45 ad=34.8p as=34.8p pd=201.4u ps=201.4u $ 22.5 times xenable0

* Tail filter bypass
* A minimum-length NMOS alone passing mid-rail sits near its threshold at ss, -40 C and 1.14 V, so the
* bypass is a transmission gate of half-micron devices, sized to pass 0.55 to 0.62 V although the diode
* sits at 0.27 to 0.44 V over the corners and crossings. The PMOS's well is on vdd, so its junctions on
* the tail gates add no path around xfilter. The dummies take back the channel charge on the tail
* gates' side when the gate opens.
Xinvert_bypass bypass_b bypass vdd vss sg13g2_inv_1 $ minimum size, the bypass changes only at the end of the search
Xbypass_n tail_gate bypass ibias vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ half-micron, where ss at -40 C leaves more overdrive than at minimum length, and at most 0.6 kohm with xbypass_p passing 0.55 to 0.62 V at the crossings
Xbypass_p tail_gate bypass_b ibias vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ small, because the gate passes the diode's 0.27 to 0.44 V, where the PMOS barely conducts, and its junctions leak onto the tail gates at 125 C
Xdummy_n tail_gate bypass_b tail_gate vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ half of xbypass_n, takes back its channel charge on the tail gates
Xdummy_p tail_gate bypass tail_gate vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half of xbypass_p, as xdummy_n

.ends vco_core
