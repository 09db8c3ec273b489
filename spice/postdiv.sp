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

* Enable of the 4.0 GHz path, five static latches
* The first latch takes the enable while c4b is low, and the second passes it on at the rise of
* c4b. The 2.0 GHz flip-flop's output reaches the first latch at a phase of c4 that moves by more
* than half a period over the corners, so at some corner it lands as that latch closes. The third
* and fourth latches give such a capture a whole c4 period to settle before the fifth passes it on
* at the rise of c4, so the output stage sees it change only while c4_drive is high. The fifth runs
* on c4 and a lightly loaded copy of its inverse, two stages ahead of c4_drive, because opened by c4b
* it let the turn-off land too late.
.subckt postdiv_enable4 d enable_n clk clkb early earlyb vdd vss

* First latch, open while clk is low
* Each latch drives the next at a fan-out near one and a half, because a clocked inverter is a
* two-high stack and a 1 um one had not reached half supply within a phase at slow.
Xfirst d first clk clkb vdd vss postdiv_clocked_inv wn=1.5u wp=3u
Xfirst_copy first first_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xfirst_keeper first_bar first clkb clk vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Second latch, open while clk is high
Xsecond first second clkb clk vdd vss postdiv_clocked_inv wn=2u wp=4u
Xsecond_copy second second_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xsecond_keeper second_bar second clk clkb vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Third and fourth latches
* The fourth is twice the second, so that it drives the fifth to the rail within one phase at slow.
* With the second's size it rose only to 0.8 V there, and the fifth took a second cycle.
Xthird second third clk clkb vdd vss postdiv_clocked_inv wn=2u wp=4u
Xthird_copy third third_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xthird_keeper third_bar third clkb clk vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u
Xfourth third fourth clkb clk vdd vss postdiv_clocked_inv wn=4u wp=8u
Xfourth_copy fourth fourth_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xfourth_keeper fourth_bar fourth clk clkb vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Fifth latch, open while early is high
Xfifth fourth fifth earlyb early vdd vss postdiv_clocked_inv wn=6u wp=12u
Xfifth_copy fifth fifth_bar vdd vss postdiv_inv wn=0.15u wp=0.3u
Xfifth_keeper fifth_bar fifth early earlyb vdd vss postdiv_clocked_inv wn=0.15u wp=0.15u

* Drive the output stage
* The enable carries about 150 fF of output-stage gates and must settle within a high phase of
* c4_drive. Its turn-off edge rises through the PMOS of the fifth latch and the driver, so those are
* wide. At slow that moved it from 61 ps after the high phase to inside it.
Xbuffer fifth buffered vdd vss postdiv_inv wn=6u wp=8u ng=2
Xdrive buffered enable_n vdd vss postdiv_inv wn=14u wp=42u ng=8
.ends postdiv_enable4

* Gated output driver
* It gates the 4.0 GHz clock in the last stage, so that clock reaches the pin through nodes that
* toggle all the time. An earlier gate left each stage after it settled on a rail between pulses, and
* at the slow corner every such stage delayed the first edge after a turn-on by about 8 ps.
.subckt postdiv_output clock enable_n slower_n out vdd vss

* Pull down through the clock or the enable, then the slower clock
XNA out clock low vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=5.1p as=5.1p pd=18.4u ps=18.4u $ two-high stack, 28 um swung fully but put the duty at 39% at slow
XNB out enable_n low vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=3.57p as=3.57p pd=12.54u ps=12.54u $ pulls down for the slower clocks while the 4.0 GHz path is off, at either phase of the clock
XNC low slower_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=5.1p as=5.1p pd=18.4u ps=18.4u $ same as XNA

* Pull up through the clock and the enable, or the slower clock
* The clock device sits at the supply, so it keeps its channel while the path is off and loads
* c4_drive alike in both states. Its drain then waits at vdd, and that charge helps the first edge.
XPA high clock vdd vdd sg13_lv_pmos w=56u l=0.13u ng=16 ad=10.71p as=10.71p pd=37.62u ps=37.62u $ two-high stack, a 28 um single device's strength into the 100 fF pin
XPB out enable_n high vdd sg13_lv_pmos w=56u l=0.13u ng=16 ad=10.71p as=10.71p pd=37.62u ps=37.62u $ same as XPA
XPC out slower_n vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8 ad=5.95p as=5.95p pd=20.9u ps=20.9u $ single device, as the inverter that drove the pin
.ends postdiv_output

.subckt postdiv_sequencer c1_logic c1_logic_b sel0 sel1 sel_req out_en rst_n on4 on2 on1 vdd vss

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
.ends postdiv_sequencer

.subckt postdiv c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss

* Inverse of c1 for the sequencer clocks and the handover latches, sized for about 10 fF
Xc1_invert c1 c1b vdd vss postdiv_inv wn=1.5u wp=3u

* Logic clock pair for the eleven sequencer flip-flops, about 15 fF each
Xc1_logic c1b c1_logic vdd vss postdiv_inv wn=1.5u wp=3u
Xc1_logic_invert c1_logic c1_logic_b vdd vss postdiv_inv wn=1.5u wp=3u
Xwire_c1_logic c1_logic vss cparasitic c=5f
Xwire_c1_logic_b c1_logic_b vss cparasitic c=5f

* Sequencer on the logic clock pair
Xsequencer c1_logic c1_logic_b sel0 sel1 sel_req out_en rst_n on4 on2 on1 vdd vss postdiv_sequencer

* Hand the fast enables over while c1 is low
* The enables leave the latch only at the fall of c1, which follows a rise of c2 by one divider delay, so the 2.0 GHz flip-flops sample them about 300 ps after they settle.
Xhold4 on4 held4 c1 c1b vdd vss postdiv_latch
Xhold2 on2 held2 c1 c1b vdd vss postdiv_latch

* Invert c4 for the 4.0 GHz path
* Every c2 edge follows a fall of c4 by the CML divider's delay, so the 2.0 GHz flip-flop's output
* changes 110 to 260 ps after a fall of c4 over the corners, around a rise of c4. The 4.0 GHz path
* therefore takes its enable while c4b is low and holds it from the rise of c4b.
Xc4_invert c4 c4b vdd vss postdiv_inv wn=8u wp=16u ng=4
Xwire_c4b c4b vss cparasitic c=3f
Xc4_early_invert c4 c4_early_b vdd vss postdiv_inv wn=3u wp=6u $ at 1.5 um the turn-on reached the output stage just before the rise of c4_drive at slow

* Drive the output stage's clock, which runs whenever c4 does
Xc4_drive c4b c4_drive vdd vss postdiv_inv wn=13u wp=24u ng=8 $ NMOS just over half the PMOS, which centres the output's duty at slow
Xwire_c4_drive c4_drive vss cparasitic c=5f

* Retime each enable on its own clock, 4.0 GHz by way of 2.0 GHz
Xbridge4 held4 bridge4 c2 vdd vss postdiv_tspc_flop
Xenable4 bridge4 gate4_n c4b c4 c4 c4_early_b vdd vss postdiv_enable4
Xretime2 held2 retimed2 c2 vdd vss postdiv_tspc_flop
Xretime1 on1 retimed1 c1 vdd vss postdiv_tspc_flop

* Clock gate latches, open while their clock is low
Xgate2 retimed2 gate2 c2 vdd vss postdiv_gate_latch
Xgate1 retimed1 gate1 c1 vdd vss postdiv_gate_latch

* Gate the slower clocks, clock input next to the output
Xgated2 c2 gate2 gated2_n vdd vss postdiv_nand2 wn=1.5u wp=1.5u
Xgated1 c1 gate1 gated1_n vdd vss postdiv_nand2 wn=1.5u wp=1.5u

* Merge the slower clocks
Xslower gated2_n gated1_n slower vdd vss postdiv_nand2 wn=4u wp=4u
Xslower_invert slower slower_n vdd vss postdiv_inv wn=6u wp=12u ng=4
Xwire_slower_n slower_n vss cparasitic c=3f

* Drive the 100 fF clock pin
Xoutput c4_drive gate4_n slower_n clk_out vdd vss postdiv_output
Xwire_out clk_out vss cparasitic c=10f
.ends postdiv
