* CML to CMOS clock buffer

.subckt cml2cmos ip in out vdd vss

* Couple the inputs
xcouple_p ip gate_p cap_cmim w=5u l=5u $ 38 fF, about three times the input gate load
xcouple_n in gate_n cap_cmim w=5u l=5u $ same as xcouple_p

* Bias each input inverter at its own threshold
xfeedback_p first_p gate_p vss rppd w=0.5u l=40u b=0 $ about 21 kohm, large against the coupling capacitor's reactance at 2.0 GHz
xfeedback_n first_n gate_n vss rppd w=0.5u l=40u b=0 $ same as xfeedback_p
xfirst_pn first_p gate_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ gain at 4.6 GHz with 0.3 V peak input at slow
xfirst_pp first_p gate_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice the NMOS for a threshold near mid-rail
xfirst_nn first_n gate_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as xfirst_pn
xfirst_np first_n gate_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ same as xfirst_pp

* Load both first stages equally
* Only the stage on the ip side continues. Its copy on the in side keeps the two tank nodes loaded alike.
xsecond_pn second_p first_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fanout of one keeps the gain up at 4.6 GHz
xsecond_pp second_p first_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice the NMOS
xsecond_nn second_n first_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy, same as xsecond_pn
xsecond_np second_n first_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ dummy, same as xsecond_pp

* Square up the edges
xthird_n third second_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ another fanout-of-one stage, needed at slow
xthird_p third second_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice the NMOS
xfourth_n fourth third vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ taper by two
xfourth_p fourth third vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ twice the NMOS
xfifth_n fifth fourth vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ fanout of two into the driver
xfifth_p fifth fourth vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ twice the NMOS

* Drive the output
xdriver_n out fifth vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ full swing into about 30 fF at 4.6 GHz, slow
xdriver_p out fifth vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ twice the NMOS

* Add wire loads
xwire_gate_p gate_p vss cparasitic c=2f
xwire_gate_n gate_n vss cparasitic c=2f
xwire_out out vss cparasitic c=3f

.ends cml2cmos
