* CML divide-by-2

.subckt cml_div2 ip in op on ibias vdd vss

* Couple the clock from the tank
* The tank sits at vdd, which would leave the stacked clock pair no headroom, so the clock is AC-coupled and rebiased.
xcouple_p ip clock_p cap_cmim w=7u l=7u $ 74 fF against about 50 fF at the clock gate
xcouple_n in clock_n cap_cmim w=7u l=7u $ same as xcouple_p

* Bias the clock gates
xbias_p bias clock_p vss rppd w=0.5u l=20u b=0 $ about 10 kohm, high-pass corner near 130 MHz
xbias_n bias clock_n vss rppd w=0.5u l=20u b=0 $ same as xbias_p

* Divide vdd for the clock bias
xdivider_top vdd bias vss rppd w=0.5u l=20u b=0 $ with the lower leg, bias at three quarters of vdd and about 30 uA
xdivider_bottom bias vss vss rppd w=0.5u l=60u b=0 $ three times the upper leg
xbias_bypass bias vss cap_cmim w=10u l=10u $ 150 fF, keeps the two clock phases apart at the bias node

* Mirror the tail current
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ takes the bias generator's divider leg, 72 uA at typical
xtail_master tail_m ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u $ 16 diodes, about 0.8 mA at typical
xtail_slave tail_s ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u $ same as xtail_master

* Track in the master while clock_p is high
xclock_mt track_m clock_p tail_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ wide to steer the tail current with little gate drive
xclock_mh hold_m clock_n tail_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as xclock_mt
xtrack_mp master_n on track_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ wide for a low gate-source voltage, which leaves headroom for the tail
xtrack_mn master_p op track_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as xtrack_mp
xhold_mp master_n master_p hold_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ loop gain well above one with the 1.1 kohm load, also at ff and 125 C
xhold_mn master_p master_n hold_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as xhold_mp
xload_mp vdd master_p vss rppd w=1u l=4u b=0 $ about 1.1 kohm, the cell that the bias generator's divider leg copies, so each output swings 0.54 to 0.75 V over the crossings
xload_mn vdd master_n vss rppd w=1u l=4u b=0 $ same as xload_mp

* Track in the slave while clock_n is high
xclock_st track_s clock_n tail_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as the master
xclock_sh hold_s clock_p tail_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as the master
xtrack_sp on master_p track_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as the master
xtrack_sn op master_n track_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as the master
xhold_sp on op hold_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as the master
xhold_sn op on hold_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ same as the master
xload_sp vdd op vss rppd w=1u l=4u b=0 $ same as the master
xload_sn vdd on vss rppd w=1u l=4u b=0 $ same as the master

* Add wire loads
xwire_clock_p clock_p vss cparasitic c=3f
xwire_clock_n clock_n vss cparasitic c=3f
xwire_op op vss cparasitic c=5f
xwire_on on vss cparasitic c=5f

.ends cml_div2
