* p2p2: pseudo-2-path input, half-weight DAC and rotating feedback network of the second resonator

* One path on one side: both halves of Ci2 with their input, top-plate, virtual-ground, dump and
* DAC gates. The half on bottom goes to a reference at the dump, the half on half to VCM. The
* plates are ports so that they keep their names in every netlist. The network is not drawn, so
* each plate carries an estimated wire load.
.subckt p2p2_path VDDA VSSA VIN X VG VREFP VREFN VCM S SB T TB G GB DP DPB BIT RS top bottom half
XCibit top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, DAC side
XCihalf top half sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, returns to VCM at the dump
Cw_bottom bottom VSSA 10f
Cw_half half VSSA 10f
XMsbn bottom S VIN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsbp bottom SB VIN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMshn half S VIN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMshp half SB VIN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMv half DP VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCM half at the dump, lvt passes 0.9 V
XMtn top T X VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the sampling node, constant lag at VCM
XMtp top TB X VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the sampling node, constant lag at VCM
XMgn top G VG VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the virtual ground, small junction on it
XMgp top GB VG VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the virtual ground, small junction on it
XMr0 bottom DPB rp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump gate next to the plate, 1.3 V needs PMOS
XMr1 rp BIT VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ DAC bit gate, static during the dump
XMr2 bottom DP rn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump gate next to the plate, 0.5 V passes NMOS
XMr3 rn BIT VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC bit gate, static during the dump
XMzt top RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, slow is fine over many clocks
XMzb bottom RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XMzh half RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
.ends p2p2_path

* One rotating feedback capacitor Kk, both sides, as in the first network: its units, the
* integrate gates (IE on the virtual ground, I on the output), the dump into the other side, the
* join of the output plates and the common-mode reset on PREV.
.subckt p2p2_feedback VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E IE IEB I IB U UB PREV gp op gn on
XCp0 gp op sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 1 of 4
XCp1 gp op sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 2 of 4
XCp2 gp op sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 3 of 4
XCp3 gp op sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 4 of 4
XCn0 gn on sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 1 of 4
XCn1 gn on sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 2 of 4
XCn2 gn on sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 3 of 4
XCn3 gn on sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit 4 of 4
Cw_op op VSSA 40f
Cw_on on VSSA 40f

* integrate
XMgpn gp IE VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with Co2
XMgpp gp IEB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ scaled with Co2
XMopn op I VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMopp op IB VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMgnn gn IE VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with Co2
XMgnp gn IEB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ scaled with Co2
XMonn on I VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMonp on IB VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg

* dump into the other side
XMdpn gp U VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized as the integrate gate
XMdpp gp UB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ sized as the integrate gate
XMdnn gn U VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized as the integrate gate
XMdnp gn UB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ sized as the integrate gate

* output plates joined
XMsn op U on VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the resistance of a side switch
XMsp op UB on VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the resistance of a side switch

* common-mode reset
XMzgpa gp PREV zgp VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMzgpb zgp P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMzopa op PREV zop VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMzopb zop P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMzgna gn PREV zgn VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMzgnb zgn P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMzona on PREV zon VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMzonb zon P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
.ends p2p2_feedback

.subckt p2p2 VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB

* path A (even n)
Xap VDDA VSSA VINP xp VGP VREFP VREFN VCM SA SAB TA TAB GA GAB DPA DPAB DAB RS ap_t ap_b ap_c p2p2_path
Xan VDDA VSSA VINN xn VGN VREFP VREFN VCM SA SAB TA TAB GA GAB DPA DPAB DA RS an_t an_b an_c p2p2_path

* path B (odd n)
Xbp VDDA VSSA VINP xp VGP VREFP VREFN VCM SB SBB TB TBB GB GBB DPB DPBB DBB RS bp_t bp_b bp_c p2p2_path
Xbn VDDA VSSA VINN xn VGN VREFP VREFN VCM SB SBB TB TBB GB GBB DPB DPBB DB RS bn_t bn_b bn_c p2p2_path

* common sampling switches
XMepn xp P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one edge ends sampling for both paths
XMepp xp P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one edge ends sampling for both paths
XMenn xn P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one edge ends sampling for both paths
XMenp xn P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one edge ends sampling for both paths

* rotating feedback capacitors
Xk0 VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E I0E I0EB I0 I0B U0 U0B I2 k0p_g k0p_o k0n_g k0n_o p2p2_feedback
Xk1 VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E I1E I1EB I1 I1B U1 U1B I0 k1p_g k1p_o k1n_g k1n_o p2p2_feedback
Xk2 VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E I2E I2EB I2 I2B U2 U2B I1 k2p_g k2p_o k2n_g k2n_o p2p2_feedback

* virtual-ground reset
XMzpg VGP RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the input common mode at VCM in reset
XMzng VGN RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the input common mode at VCM in reset

* wire loads
Cw_xp xp VSSA 10f
Cw_xn xn VSSA 10f
Cw_vgp VGP VSSA 20f
Cw_vgn VGN VSSA 20f
Cw_voutp VOUTP VSSA 20f
Cw_voutn VOUTN VSSA 20f
.ends p2p2
