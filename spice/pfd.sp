* Phase-frequency detector

.subckt pfd ref div up upb dn dnb up_wide dn_wide vdd vss

* Up and down flip-flops
Xflop_up q_up q_up_b ref vdd reset_b vdd vss sg13g2_dfrbp_1 $ kit flip-flop, D held high
Xflop_dn q_dn q_dn_b div vdd reset_b vdd vss sg13g2_dfrbp_1 $ kit flip-flop, D held high

* Reset gate
Xboth both q_up q_dn vdd vss sg13g2_and2_1 $ smallest kit AND

* Reset delay
* Hold the clear for one inverter after the first flop falls, so that the slower flop always clears.
* The flop's own clear time already keeps both pump switches fully on for about 280 ps at fast.
Xdelay reset_b both vdd vss sg13g2_inv_1 $ minimum size, drives both clear pins, the only delay stage

* Up outputs
* The complement passes an always-on transmission gate in place of the first inverter, so both leave the same flip-flop edge.
* The final drivers are skewed on purpose. The switch to out closes before its dummy switch opens and opens after it closes, so the pump's source node never floats and no charge is shared at each edge.
Xup_a up_a q_up vdd vss sg13g2_inv_1 $ minimum size, light load on the flip-flop
XMup_drive_p up up_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ weak pull-up, slow rise
XMup_drive_n up up_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ strong pull-down, fast fall
XMup_pass_n upb_a vdd q_up vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u $ sized with XMup_pass_p to match the delay of Xup_a
XMup_pass_p upb_a vss q_up vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ twice the NMOS width for a symmetric gate
XMupb_drive_p upb upb_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ weak pull-up, slow rise
XMupb_drive_n upb upb_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ strong pull-down, fast fall

* Down outputs
Xdn_a dn_a q_dn vdd vss sg13g2_inv_1 $ minimum size, light load on the flip-flop
XMdn_drive_p dn dn_a vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ strong pull-up, fast rise
XMdn_drive_n dn dn_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak pull-down, slow fall
XMdn_pass_n dnb_a vdd q_dn vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u $ same as XMup_pass_n
XMdn_pass_p dnb_a vss q_dn vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ same as XMup_pass_p
XMdnb_drive_p dnb dnb_a vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ strong pull-up, fast rise
XMdnb_drive_n dnb dnb_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak pull-down, slow fall

* Lock-window clocks
* The window is the clock's delay less the reset pulse and the flip-flop's clock-to-output time, so four gates of about 0.35 ns give a window of about 0.65 ns at typical.
Xref_delay1 ref_late1 ref vdd vss sg13g2_dlygate4sd3_1 $ longest kit delay gate, light input load on ref
Xref_delay2 ref_late2 ref_late1 vdd vss sg13g2_dlygate4sd3_1 $ same as Xref_delay1
Xref_delay3 ref_late3 ref_late2 vdd vss sg13g2_dlygate4sd3_1 $ same as Xref_delay1
Xref_delay4 ref_late ref_late3 vdd vss sg13g2_dlygate4sd3_1 $ three gates left the window at 0.32 ns
Xdiv_delay1 div_late1 div vdd vss sg13g2_dlygate4sd3_1 $ same as Xref_delay1, equal load on div
Xdiv_delay2 div_late2 div_late1 vdd vss sg13g2_dlygate4sd3_1 $ same as Xref_delay1
Xdiv_delay3 div_late3 div_late2 vdd vss sg13g2_dlygate4sd3_1 $ same as Xref_delay1
Xdiv_delay4 div_late div_late3 vdd vss sg13g2_dlygate4sd3_1 $ same as Xref_delay4

* Lock-window samplers
* Sample the flop outputs, not the drivers, so the pump's switch edges keep their skew. The samplers need no reset, since each edge overwrites them.
Xsample_up up_wide up_wide_b ref_late q_up vdd vdd vss sg13g2_dfrbp_1 $ kit flip-flop, high when UP outlasts the delayed ref
Xsample_dn dn_wide dn_wide_b div_late q_dn vdd vdd vss sg13g2_dfrbp_1 $ same as Xsample_up, for DN and the delayed div

.ends pfd
