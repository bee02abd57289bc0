* clkgen: non-overlapping phases and the pseudo-2-path switch phases

* Gates of the generator. Every PMOS is 0.18 um long: at 0.15 um they leak 45 nA/um at the fast,
* hot corner, and in power-down, with the clock stopped, this leakage is the macro's largest
* supply current. The widths are given at each instance.

.subckt clkgen_inv in out vdd vss wn=1 wp=2.6 nlength=0.15 plength=0.18
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlength} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plength} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

.subckt clkgen_nand2 a b out vdd vss wn=1 wp=1.3
XMna out a stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand2

.subckt clkgen_nand3 a b c out vdd vss wn=2 wp=2.6
XMna out a stack1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb stack1 b stack2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMnc stack2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand3

.subckt clkgen_nor2 a b out vdd vss wn=0.5 wp=1.3
XMna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb out b stack vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor2

.subckt clkgen_nor3 a b c out vdd vss wn=0.5 wp=1.95
XMna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMnc out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa stack1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb stack2 b stack1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMpc out c stack2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor3

* Pass-gate latch, open while clock is high. held is the node that the keeper holds, driven
* its inverted copy. The keeper is long and weak, so the pass gate overdrives it at ss.
.subckt clkgen_latch data clock clock_n held driven vdd vss
XMtn held clock data vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp held clock_n data vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMin driven held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip driven held vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMkn held driven vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp held driven vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clkgen_latch

* Phase bus, in port order after S5:
*   P1 P1B P2 P2B STRB LA LB P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
*   I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
.subckt clkgen VDDD VSSD CLK RST S0 S1 S2 S3 S4 S5 P1 P1B P2 P2B STRB LA LB
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS

* The line drivers are sized for edges of 0.1 to 0.4 ns into the switch loads, not faster. In the
* whole-loop deck, where the XSPICE sequencer makes ngspice run with trtol = 1, every faster edge
* costs timepoints and buys nothing at 50 ns a period.

* clock input
Xclock_in CLK clock_n VDDD VSSD clkgen_inv wn=1 wp=2.6
Xclock clock_n clock VDDD VSSD clkgen_inv wn=1 wp=2.6

* non-overlap core
* Each side waits for the other's lines through a slow chain, which sets the dead time seen after
* the drivers. The p1 chain has the longer middle stage because the last p1 lines (SAB, SBB, IkB)
* switch two stages after P1B, where it starts.
Xp1_core clock_n p2_done p1_core VDDD VSSD clkgen_nor2 wn=1 wp=2.6
Xp2_core clock p1_done p2_core VDDD VSSD clkgen_nor2 wn=1 wp=2.6
Xp1_wait1 P1B p1_wait1 VDDD VSSD clkgen_inv wn=0.42 wp=0.84 nlength=0.5 plength=0.5
Xp1_wait2 p1_wait1 p1_wait2 VDDD VSSD clkgen_inv wn=0.42 wp=0.84 nlength=1.15 plength=1.15
Xp1_wait3 p1_wait2 p1_done VDDD VSSD clkgen_inv wn=0.42 wp=0.84 nlength=0.5 plength=0.5
Xp2_wait1 P2B p2_wait1 VDDD VSSD clkgen_inv wn=0.42 wp=0.84 nlength=0.5 plength=0.5
Xp2_wait2 p2_wait1 p2_wait2 VDDD VSSD clkgen_inv wn=0.42 wp=0.84 nlength=0.35 plength=0.35
Xp2_wait3 p2_wait2 p2_done VDDD VSSD clkgen_inv wn=0.42 wp=0.84 nlength=0.5 plength=0.5

* schedule decode
Xodd S0 S2 S4 odd VDDD VSSD clkgen_nor3 wn=0.5 wp=1.95
Xmod0 S0 S3 mod0_n VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
Xmod1 S1 S4 mod1_n VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3

* state held through p2
* The schedule moves on the rising CLK edge, just before p1. This rank passes it in p1 and holds
* it through p2, so the p2 gates never see it change.
Xodd_p2 odd P1 P1B odd_p2 even_p2 VDDD VSSD clkgen_latch
Xmod0_p2 mod0_n P1 P1B mod0_n_p2 mod0_p2 VDDD VSSD clkgen_latch
Xmod1_p2 mod1_n P1 P1B mod1_n_p2 mod1_p2 VDDD VSSD clkgen_latch
Xreset_p2 RST P1 P1B reset_p2 run_p2 VDDD VSSD clkgen_latch
Xmod2_p2 mod0_p2 mod1_p2 mod2_p2 VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
Xmod2_n_p2 mod2_p2 mod2_n_p2 VDDD VSSD clkgen_inv wn=0.5 wp=1.3

* state held through p1
* A second rank passes the held state in p2 and keeps it through the next p1, where it stands for
* the period after it. In reset it stands for n = 0. Each rank takes the previous rank's driven
* output, never a node held only by a keeper.
Xnext_a even_p2 run_p2 next_a VDDD VSSD clkgen_nand2 wn=0.5 wp=0.65
Xmod0_p1 mod0_p2 P2 P2B mod0_p1 mod0_n_p1 VDDD VSSD clkgen_latch
Xmod1_p1 mod1_p2 P2 P2B mod1_p1 mod1_n_p1 VDDD VSSD clkgen_latch
Xpath_p1 next_a P2 P2B path_a_p1 path_b_p1 VDDD VSSD clkgen_latch
Xreset_p1 run_p2 P2 P2B run_p1 reset_p1 VDDD VSSD clkgen_latch
Xmod2_p1 mod0_p1 mod1_p1 mod2_p1 VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
Xmod2_n_p1 mod2_p1 mod2_n_p1 VDDD VSSD clkgen_inv wn=0.5 wp=1.3

* P1 P1B
Xp1e_n p1_core p1e_n VDDD VSSD clkgen_inv wn=2 wp=5.2
XP1 P1EB P1 VDDD VSSD clkgen_inv wn=1.2 wp=3.12
XP1B P1 P1B VDDD VSSD clkgen_inv wn=0.6 wp=1.56

* P2 P2B
Xp2_n p2_core p2_n VDDD VSSD clkgen_inv wn=1 wp=2.6
XP2 p2_n P2 VDDD VSSD clkgen_inv wn=1.8 wp=4.68
XP2B P2 P2B VDDD VSSD clkgen_inv wn=0.6 wp=1.56

* STRB, off in the first p1 after reset
XSTRB p1e_n reset_p1 STRB VDDD VSSD clkgen_nor2 wn=1 wp=6.24

* LA LB DPA DPAB DPB DPBB
* A DAC latch loads with the other path's dump.
Xdump_a_n P2 odd_p2 run_p2 dump_a_n VDDD VSSD clkgen_nand3 wn=2 wp=1.95
XDPA dump_a_n DPA VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XDPAB DPA DPAB VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XLB dump_a_n LB VDDD VSSD clkgen_inv wn=0.42 wp=0.78
Xdump_b_n P2 even_p2 run_p2 dump_b_n VDDD VSSD clkgen_nand3 wn=2 wp=1.95
XDPB dump_b_n DPB VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XDPBB DPB DPBB VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XLA dump_b_n LA VDDD VSSD clkgen_inv wn=0.42 wp=0.78

* P1E P1EB
XP1E p1e_n P1E VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XP1EB P1E P1EB VDDD VSSD clkgen_inv wn=2.4 wp=6.24

* TA TAB TB TBB
* The top plates leave the sampling node one stage after p1e opens and before the input gates
* open, so the input gates' charge cannot move charge between a top plate and that node.
XTA P1EB path_b_p1 TA VDDD VSSD clkgen_nor2 wn=1.2 wp=6.24
XTAB TA TAB VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XTB P1EB path_a_p1 TB VDDD VSSD clkgen_nor2 wn=1.2 wp=6.24
XTBB TB TBB VDDD VSSD clkgen_inv wn=2.4 wp=6.24

* SA SAB SB SBB
* Driven from the top-plate PMOS lines, so the input gates always open after both halves of the
* top-plate gates, whatever the corner.
XSA TAB SA VDDD VSSD clkgen_inv wn=3.6 wp=9.36
XSAB SA SAB VDDD VSSD clkgen_inv wn=3.6 wp=9.36
XSB TBB SB VDDD VSSD clkgen_inv wn=3.6 wp=9.36
XSBB SB SBB VDDD VSSD clkgen_inv wn=3.6 wp=9.36

* GA GAB GB GBB
* The top plates' gates to the virtual ground open at the end of p2 before the dump and DAC gates,
* so a dumped top plate leaves the virtual ground before its bottom plate moves. GAB takes the
* end of p2 from p2_core, two stages ahead of P2's predriver, and GA falls with P2. Both close only
* after P2 has risen, which keeps the dead time after p1.
Xdump_a_off odd_p2 run_p2 dump_a_off VDDD VSSD clkgen_nand2 wn=0.5 wp=0.65
Xdump_a_on dump_a_off dump_a_on VDDD VSSD clkgen_inv wn=0.5 wp=1.3
XGA p2_n dump_a_off GA VDDD VSSD clkgen_nor2 wn=3 wp=4.68
XGAB p2_core P2 dump_a_on GAB VDDD VSSD clkgen_nand3 wn=3.6 wp=6.24
Xdump_b_off even_p2 run_p2 dump_b_off VDDD VSSD clkgen_nand2 wn=0.5 wp=0.65
Xdump_b_on dump_b_off dump_b_on VDDD VSSD clkgen_inv wn=0.5 wp=1.3
XGB p2_n dump_b_off GB VDDD VSSD clkgen_nor2 wn=3 wp=4.68
XGBB p2_core P2 dump_b_on GBB VDDD VSSD clkgen_nand3 wn=3.6 wp=6.24

* I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B
* Ik rises in p2 of n = k (mod 3) and falls at the end of p1 of n + 1. The held state of the
* second rank bridges the gap between p2 and p1, so Kk never leaves the loop in between.
* The virtual-ground lines IkE take the end of p1 from p1e_n and the output lines Ik from P1,
* four stages apart, so the virtual-ground side of Kk is off before the output side starts to
* open, and it opens only after the next stage has sampled. Ik takes P1 itself, not P1B, because
* P1 rises before the first rank can change at the start of p1.
Xhold0_early mod0_n_p2 p1e_n hold0_early VDDD VSSD clkgen_nand2 wn=1 wp=1.3
Xkeep0_early mod0_p1 hold0_early keep0_early_n VDDD VSSD clkgen_nand2 wn=1 wp=1.3
XI0E keep0_early_n reset_n I0E VDDD VSSD clkgen_nand2 wn=3.6 wp=4.68
XI0EB I0E I0EB VDDD VSSD clkgen_inv wn=5.4 wp=14.04
Xhold0 mod0_p2 P1 hold0_n VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
Xkeep0 mod0_n_p1 hold0_n keep0 VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
XI0_n keep0 RS I0_n VDDD VSSD clkgen_nor2 wn=1 wp=2.6
XI0 I0_n I0 VDDD VSSD clkgen_inv wn=1.2 wp=3.12
XI0B I0 I0B VDDD VSSD clkgen_inv wn=1.8 wp=4.68
Xhold1_early mod1_n_p2 p1e_n hold1_early VDDD VSSD clkgen_nand2 wn=1 wp=1.3
Xkeep1_early mod1_p1 hold1_early keep1_early_n VDDD VSSD clkgen_nand2 wn=1 wp=1.3
XI1E keep1_early_n reset_n I1E VDDD VSSD clkgen_nand2 wn=3.6 wp=4.68
XI1EB I1E I1EB VDDD VSSD clkgen_inv wn=5.4 wp=14.04
Xhold1 mod1_p2 P1 hold1_n VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
Xkeep1 mod1_n_p1 hold1_n keep1 VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
XI1_n keep1 RS I1_n VDDD VSSD clkgen_nor2 wn=1 wp=2.6
XI1 I1_n I1 VDDD VSSD clkgen_inv wn=1.2 wp=3.12
XI1B I1 I1B VDDD VSSD clkgen_inv wn=1.8 wp=4.68
Xhold2_early mod2_n_p2 p1e_n hold2_early VDDD VSSD clkgen_nand2 wn=1 wp=1.3
Xkeep2_early mod2_p1 hold2_early keep2_early_n VDDD VSSD clkgen_nand2 wn=1 wp=1.3
XI2E keep2_early_n reset_n I2E VDDD VSSD clkgen_nand2 wn=3.6 wp=4.68
XI2EB I2E I2EB VDDD VSSD clkgen_inv wn=5.4 wp=14.04
Xhold2 mod2_p2 P1 hold2_n VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
Xkeep2 mod2_n_p1 hold2_n keep2 VDDD VSSD clkgen_nor2 wn=0.5 wp=1.3
XI2_n keep2 RS I2_n VDDD VSSD clkgen_nor2 wn=1 wp=2.6
XI2 I2_n I2 VDDD VSSD clkgen_inv wn=1.2 wp=3.12
XI2B I2 I2B VDDD VSSD clkgen_inv wn=1.8 wp=4.68

* U0 U0B U1 U1B U2 U2B
Xdump0_n P2 mod2_p2 dump0_n VDDD VSSD clkgen_nand2 wn=2 wp=2.6
XU0 dump0_n U0 VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XU0B U0 U0B VDDD VSSD clkgen_inv wn=3.6 wp=9.36
Xdump1_n P2 mod0_p2 dump1_n VDDD VSSD clkgen_nand2 wn=2 wp=2.6
XU1 dump1_n U1 VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XU1B U1 U1B VDDD VSSD clkgen_inv wn=3.6 wp=9.36
Xdump2_n P2 mod1_p2 dump2_n VDDD VSSD clkgen_nand2 wn=2 wp=2.6
XU2 dump2_n U2 VDDD VSSD clkgen_inv wn=2.4 wp=6.24
XU2B U2 U2B VDDD VSSD clkgen_inv wn=3.6 wp=9.36

* RS
Xreset_n P2 reset_p2 reset_n VDDD VSSD clkgen_nand2 wn=1 wp=1.3
XRS reset_n RS VDDD VSSD clkgen_inv wn=1.2 wp=3.12

* estimated wire loads of the phase lines
Cw_p1 P1 VSSD 40f
Cw_p1b P1B VSSD 40f
Cw_p2 P2 VSSD 40f
Cw_p2b P2B VSSD 40f
Cw_strb STRB VSSD 10f
Cw_la LA VSSD 10f
Cw_lb LB VSSD 10f
Cw_p1e P1E VSSD 40f
Cw_p1eb P1EB VSSD 40f
Cw_sa SA VSSD 40f
Cw_sab SAB VSSD 40f
Cw_sb SB VSSD 40f
Cw_sbb SBB VSSD 40f
Cw_ta TA VSSD 40f
Cw_tab TAB VSSD 40f
Cw_tb TB VSSD 40f
Cw_tbb TBB VSSD 40f
Cw_ga GA VSSD 40f
Cw_gab GAB VSSD 40f
Cw_gb GB VSSD 40f
Cw_gbb GBB VSSD 40f
Cw_dpa DPA VSSD 40f
Cw_dpab DPAB VSSD 40f
Cw_dpb DPB VSSD 40f
Cw_dpbb DPBB VSSD 40f
Cw_i0e I0E VSSD 40f
Cw_i0eb I0EB VSSD 40f
Cw_i1e I1E VSSD 40f
Cw_i1eb I1EB VSSD 40f
Cw_i2e I2E VSSD 40f
Cw_i2eb I2EB VSSD 40f
Cw_i0 I0 VSSD 40f
Cw_i0b I0B VSSD 40f
Cw_i1 I1 VSSD 40f
Cw_i1b I1B VSSD 40f
Cw_i2 I2 VSSD 40f
Cw_i2b I2B VSSD 40f
Cw_u0 U0 VSSD 40f
Cw_u0b U0B VSSD 40f
Cw_u1 U1 VSSD 40f
Cw_u1b U1B VSSD 40f
Cw_u2 U2 VSSD 40f
Cw_u2b U2B VSSD 40f
Cw_rs RS VSSD 40f
.ends clkgen
