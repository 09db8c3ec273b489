* Glitch-free post-divider

* Inverter, junctions shared between fingers
* Minimum length everywhere for speed, and wp twice wn to balance the edges
.subckt postdiv_inv in out vdd vss wn=0.4u wp=0.8u ng=1
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={wn/ng*0.34e-6*(floor(ng/2)+1)} as={wn/ng*0.34e-6*(floor(ng/2)+1)} pd={(wn/ng+0.68e-6)*(floor(ng/2)+1)} ps={(wn/ng+0.68e-6)*(floor(ng/2)+1)}
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={wp/ng*0.34e-6*(floor(ng/2)+1)} as={wp/ng*0.34e-6*(floor(ng/2)+1)} pd={(wp/ng+0.68e-6)*(floor(ng/2)+1)} ps={(wp/ng+0.68e-6)*(floor(ng/2)+1)}
.ends postdiv_inv

* Two-input NAND, first input next to the output
* Equal widths, since the two-high NMOS stack roughly matches one PMOS
.subckt postdiv_nand2 clk en out vdd vss wn=1.2u wp=1.2u ng=1
XNC out clk mid vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={wn/ng*0.34e-6*(floor(ng/2)+1)} as={wn/ng*0.34e-6*(floor(ng/2)+1)} pd={(wn/ng+0.68e-6)*(floor(ng/2)+1)} ps={(wn/ng+0.68e-6)*(floor(ng/2)+1)}
XNE mid en vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={wn/ng*0.34e-6*(floor(ng/2)+1)} as={wn/ng*0.34e-6*(floor(ng/2)+1)} pd={(wn/ng+0.68e-6)*(floor(ng/2)+1)} ps={(wn/ng+0.68e-6)*(floor(ng/2)+1)}
XPC out clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={wp/ng*0.34e-6*(floor(ng/2)+1)} as={wp/ng*0.34e-6*(floor(ng/2)+1)} pd={(wp/ng+0.68e-6)*(floor(ng/2)+1)} ps={(wp/ng+0.68e-6)*(floor(ng/2)+1)}
XPE out en vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={wp/ng*0.34e-6*(floor(ng/2)+1)} as={wp/ng*0.34e-6*(floor(ng/2)+1)} pd={(wp/ng+0.68e-6)*(floor(ng/2)+1)} ps={(wp/ng+0.68e-6)*(floor(ng/2)+1)}
.ends postdiv_nand2

* Clocked inverter, driving only while clk is low
* Clock devices sit next to the output, so a changing input cannot share charge onto it
.subckt postdiv_clocked_inv in out clk clkb vdd vss wn=0.5u wp=1u
XPD pdrain in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPC out clk pdrain vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XNC out clkb ndrain vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XND ndrain in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
.ends postdiv_clocked_inv

* Static latch, transparent while clk is low
.subckt postdiv_latch d q clk clkb vdd vss

* Input stage
Xinput d store clk clkb vdd vss postdiv_clocked_inv wn=1u wp=2u

* Output
Xoutput store q vdd vss postdiv_inv wn=0.6u wp=1.2u

* Keeper at minimum width, so the input stage always wins
Xkeeper q store clkb clk vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u
.ends postdiv_latch

* Static master-slave flip-flop on the rising edge of clk
.subckt postdiv_flop d q qb clk clkb vdd vss

* Master, open while clk is low, half the width of a 1 GHz logic gate input
Xmaster d master clk clkb vdd vss postdiv_clocked_inv wn=0.5u wp=1u
Xmaster_copy master master_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xmaster_keeper master_bar master clkb clk vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Feed the slave from the master's own node, so a clock overlap cannot race through
Xslave master slave clkb clk vdd vss postdiv_clocked_inv wn=0.5u wp=1u
Xslave_copy slave qb vdd vss postdiv_inv wn=0.3u wp=0.6u
Xslave_keeper qb slave clk clkb vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Output
Xoutput qb q vdd vss postdiv_inv wn=0.4u wp=0.8u
.ends postdiv_flop

* Dynamic flip-flop for clocks that never stop
.subckt postdiv_dynamic_flop d q qb clk clkb vdd vss

* Stages of 1 um, so each drives a kit gate input in about one gate delay
Xmaster d master clk clkb vdd vss postdiv_clocked_inv wn=1u wp=2u
Xslave master slave clkb clk vdd vss postdiv_clocked_inv wn=1u wp=2u
Xslave_copy slave qb vdd vss postdiv_inv wn=0.6u wp=1.2u
Xoutput qb q vdd vss postdiv_inv wn=1u wp=2u
.ends postdiv_dynamic_flop

* True single-phase clock gate latch, open while clk is low
* A rising enable reaches q one stage after the fall of clk and a falling one two stages after, which gives the gate NAND setup and hold margin on the same clock.
.subckt postdiv_gate_latch d q clk vdd vss

* Input stage, pulled down by d at any time, wide enough to clear x within the high phase
XP1 p1 d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XP2 x clk p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN1 x d vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Output stage into the 10 um gate NAND
* It is wide so that the enable is at the rail when the first pulse arrives. With 3 um devices the enable had reached only 0.9 V by then at the slow corner, and the first pulse came out short.
XP3 p3 clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=4.68u ps=7.02u
XP4 q x p3 vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=4.68u ps=7.02u
XN3 q x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends postdiv_gate_latch

* True single-phase flip-flop for the fast enables
* Its output can dip just after the clock rises when d is low. Only latches that are closed while the clock is high, or flip-flops that sample a whole cycle later, may follow it.
.subckt postdiv_tspc_flop d q clk vdd vss

* Input stage, open while clk is low, at the width of one kit gate input
XP1 p1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2 a clk p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN1 a d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Precharged stage, twice the input stage so a falling output starts early in the high phase
XP3 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN2 b a n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Output stage, evaluating while clk is high
* The pull-up is wide because a falling q must settle before the gate latch opens on the fall of clk.
XP4 qb b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN4 qb clk n4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN5 n4 b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Output
Xoutput qb q vdd vss postdiv_inv wn=1u wp=2u
.ends postdiv_tspc_flop

* Flip-flop with asynchronous clear, for the sequencer
.subckt postdiv_flop_clear d q qb clk clkb rst_n vdd vss

* Master, open while clk is low, small because the 1 GHz path has time to spare
Xmaster d master clk clkb vdd vss postdiv_clocked_inv wn=0.3u wp=0.6u
Xmaster_copy master master_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xmaster_keeper master_bar master clkb clk vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Slave, cleared through its NAND
Xslave master slave clkb clk vdd vss postdiv_clocked_inv wn=0.3u wp=0.6u
Xslave_copy slave rst_n qb vdd vss postdiv_nand2 wn=0.4u wp=0.4u
Xslave_keeper qb slave clk clkb vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Output
Xoutput qb q vdd vss postdiv_inv wn=0.3u wp=0.6u
.ends postdiv_flop_clear

.subckt postdiv c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss

* Inverse of c1 for the sequencer clocks and the handover latches, sized for about 10 fF
Xc1_invert c1 c1b vdd vss postdiv_inv wn=1.5u wp=3u

* Logic clock pair for the eleven sequencer flip-flops, about 15 fF each
Xc1_logic c1b c1_logic vdd vss postdiv_inv wn=1.5u wp=3u
Xc1_logic_invert c1_logic c1_logic_b vdd vss postdiv_inv wn=1.5u wp=3u
Xwire_c1_logic c1_logic vss cparasitic c=5f
Xwire_c1_logic_b c1_logic_b vss cparasitic c=5f

* Synchronise the request toggle and the output enable
* The first stage of each pair is static, because it may sample a changing input and take a while to resolve.
Xrequest1 sel_req request1 request1_n c1_logic c1_logic_b vdd vss postdiv_flop
Xrequest2 request1 request2 request2_n c1_logic c1_logic_b vdd vss postdiv_dynamic_flop
Xrequest3 request2 request3 request3_n c1_logic c1_logic_b vdd vss postdiv_dynamic_flop
Xenable1 out_en enable1 enable1_n c1_logic c1_logic_b vdd vss postdiv_flop
Xenable2 enable1 enable2 enable2_n c1_logic c1_logic_b vdd vss postdiv_dynamic_flop

* Load both select bits at once, after the toggle is synchronised
* The register follows the bits throughout reset, so it starts from the code that the logic holds.
Xsame same request2 request3 vdd vss sg13g2_xnor2_1
Xload load rst_n same vdd vss sg13g2_nand2_1
Xpick0 pick0 select0 sel0 load vdd vss sg13g2_mux2_1
Xpick1 pick1 select1 sel1 load vdd vss sg13g2_mux2_1
Xselect0 pick0 select0 select0_n c1_logic c1_logic_b vdd vss postdiv_dynamic_flop
Xselect1 pick1 select1 select1_n c1_logic c1_logic_b vdd vss postdiv_dynamic_flop

* Decode the wanted path, code 3 wants none
Xwant4 want4_n enable2 select1_n select0_n vdd vss sg13g2_nand3_1
Xwant2 want2_n enable2 select1_n select0 vdd vss sg13g2_nand3_1
Xwant1 want1_n enable2 select1 select0_n vdd vss sg13g2_nand3_1

* Break before make
* A path turns on only after every path has been off for one whole cycle (quiet), and any mismatch turns the running path off.
Xidle idle on4_n on2_n on1_n vdd vss sg13g2_and3_1
Xquiet idle quiet quiet_n c1_logic c1_logic_b rst_n vdd vss postdiv_flop_clear
Xready ready_n quiet on4_n on2_n on1_n vdd vss sg13g2_nand4_1
Xnext4 next4 on4_n ready_n want4_n vdd vss sg13g2_a21oi_1
Xnext2 next2 on2_n ready_n want2_n vdd vss sg13g2_a21oi_1
Xnext1 next1 on1_n ready_n want1_n vdd vss sg13g2_a21oi_1
Xon4 next4 on4 on4_n c1_logic c1_logic_b rst_n vdd vss postdiv_flop_clear
Xon2 next2 on2 on2_n c1_logic c1_logic_b rst_n vdd vss postdiv_flop_clear
Xon1 next1 on1 on1_n c1_logic c1_logic_b rst_n vdd vss postdiv_flop_clear

* Hand the fast enables over while c1 is low
* The enables leave the latch only at the fall of c1, which follows a rise of c2 by one divider delay, so the 2.0 GHz flip-flops sample them about 300 ps after they settle.
Xhold4 on4 held4 c1 c1b vdd vss postdiv_latch
Xhold2 on2 held2 c1 c1b vdd vss postdiv_latch

* Retime each enable on its own clock, 4.0 GHz by way of 2.0 GHz
Xbridge4 held4 bridge4 c2 vdd vss postdiv_tspc_flop
Xretime4 bridge4 retimed4 c4 vdd vss postdiv_tspc_flop
Xretime2 held2 retimed2 c2 vdd vss postdiv_tspc_flop
Xretime1 on1 retimed1 c1 vdd vss postdiv_tspc_flop

* Clock gate latches, open while their clock is low
Xgate4 retimed4 gate4 c4 vdd vss postdiv_gate_latch
Xgate2 retimed2 gate2 c2 vdd vss postdiv_gate_latch
Xgate1 retimed1 gate1 c1 vdd vss postdiv_gate_latch

* Gate each clock, clock input next to the output
* The 4.0 GHz NAND drives the merge NAND at a fan-out near two. The slower ones are small, since they have 250 ps or more per phase.
Xgated4 c4 gate4 gated4_n vdd vss postdiv_nand2 wn=5u wp=5u ng=2
Xgated2 c2 gate2 gated2_n vdd vss postdiv_nand2 wn=1.5u wp=1.5u
Xgated1 c1 gate1 gated1_n vdd vss postdiv_nand2 wn=1.5u wp=1.5u

* Merge the slower clocks first, so the 4.0 GHz path sees two-high stacks only
* The merge NAND is sized for a fan-out near two into the first driver.
Xslower gated2_n gated1_n slower vdd vss postdiv_nand2 wn=2u wp=2u
Xslower_invert slower slower_n vdd vss postdiv_inv wn=2.5u wp=5u
Xmerge gated4_n slower_n merged vdd vss postdiv_nand2 wn=7u wp=8u ng=2
Xwire_merged merged vss cparasitic c=3f

* Drive the 100 fF clock pin
* Sizes were set at the slow corner, where a fan-out above about two per stage leaves 4.0 GHz short of full swing and skews the duty cycle.
Xdrive1 merged drive_n vdd vss postdiv_inv wn=6u wp=14u ng=2
Xdrive2 drive_n clk_out vdd vss postdiv_inv wn=14u wp=28u ng=8
Xwire_out clk_out vss cparasitic c=10f
.ends postdiv
