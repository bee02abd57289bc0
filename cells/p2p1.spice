* p2p1: pseudo-2-path input, DAC and rotating feedback network of the first resonator

* One path on one side: Ci1 with its input, top-plate, virtual-ground, dump and DAC gates. The
* plates are ports so that they keep their names in every netlist. BIT is the DAC latch output
* that puts VREFN on this plate when high.
.subckt p2p1_path VDDA VSSA VIN X VG VREFP VREFN VCM S SB T TB G GB DP DPB BIT RS top bottom
XCi0 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Ci1 unit 1 of 2, one instance a unit so that units mismatch apart
XCi1 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Ci1 unit 2 of 2
XMsn bottom S VIN VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ input gate, 166 ohm at 0.9 V at ss -40 C, limit 250
XMsp bottom SB VIN VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ input gate, 166 ohm at 0.9 V at ss -40 C, limit 250
XMtn top T X VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ top plate to the sampling node, constant lag at VCM
XMtp top TB X VDDA sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ top plate to the sampling node, constant lag at VCM
XMgn top G VG VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the virtual ground, small junction on it
XMgp top GB VG VDDA sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=2 ad=7.25 as=3.625 pd=51.16 ps=25.58 $ top plate to the virtual ground, small junction on it
XMr0 bottom DPB rp VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ dump gate next to the plate, 1.3 V needs PMOS
XMr1 rp BIT VREFP VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ DAC bit gate, static during the dump
XMr2 bottom DP rn VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dump gate next to the plate, 0.5 V passes NMOS
XMr3 rn BIT VREFN VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ DAC bit gate, static during the dump
XMzt top RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, slow is fine over many clocks
XMzb bottom RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
.ends p2p1_path

* One rotating feedback capacitor Kk, both sides: its units, the integrate gates (IE on the
* virtual ground, I on the output), the dump into the other side, the join of the output plates
* and the common-mode reset on PREV, the I line of the capacitor that integrates before it.
.subckt p2p1_feedback VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E IE IEB I IB U UB PREV gp op gn on
XCp0 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 1 of 8
XCp1 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 2 of 8
XCp2 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 3 of 8
XCp3 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 4 of 8
XCp4 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 5 of 8
XCp5 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 6 of 8
XCp6 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 7 of 8
XCp7 gp op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 8 of 8
XCn0 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 1 of 8
XCn1 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 2 of 8
XCn2 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 3 of 8
XCn3 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 4 of 8
XCn4 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 5 of 8
XCn5 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 6 of 8
XCn6 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 7 of 8
XCn7 gn on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit 8 of 8

* integrate
XMgpn gp IE VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16 $ 460 ohm at ss -40 C against its junctions on the virtual ground
XMgpp gp IEB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=17.4 as=14.5 pd=123.48 ps=102.9 $ 460 ohm at ss -40 C against its junctions on the virtual ground
XMopn op I VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMopp op IB VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMgnn gn IE VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16 $ 460 ohm at ss -40 C against its junctions on the virtual ground
XMgnp gn IEB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=17.4 as=14.5 pd=123.48 ps=102.9 $ 460 ohm at ss -40 C against its junctions on the virtual ground
XMonn on I VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMonp on IB VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide enough that its resistance leaves the sampling-phase margin above 60 deg

* dump into the other side
XMdpn gp U VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 $ sized as the integrate gate
XMdpp gp UB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ sized as the integrate gate
XMdnn gn U VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 $ sized as the integrate gate
XMdnp gn UB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ sized as the integrate gate

* output plates joined
* Joining the two sides' output plates returns them to the output common mode, which the
* CMFB holds at VCM. One gate between the sides does the work of two to VCM.
XMsn op U on VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the resistance of a side switch
XMsp op UB on VDDA sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ half the resistance of a side switch

* common-mode reset
* The join empties a dumped capacitor of its differential charge only. Its common-mode charge
* would otherwise stay, and the virtual grounds drift 0.2 to 0.3 V below VCM and starve the
* OTA tail. In the p1 after its dump (P1E with PREV) all four plates go to VCM.
XMzgpa gp PREV zgp VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle in the p1 before Kk integrates
XMzgpb zgp P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p1 only
XMzopa op PREV zop VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle in the p1 before Kk integrates
XMzopb zop P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p1 only
XMzgna gn PREV zgn VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle in the p1 before Kk integrates
XMzgnb zgn P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p1 only
XMzona on PREV zon VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle in the p1 before Kk integrates
XMzonb zon P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p1 only
.ends p2p1_feedback

.subckt p2p1 VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB

* path A (even n)
Xap VDDA VSSA VINP xp VGP VREFP VREFN VCM SA SAB TA TAB GA GAB DPA DPAB DAB RS ap_t ap_b p2p1_path
Xan VDDA VSSA VINN xn VGN VREFP VREFN VCM SA SAB TA TAB GA GAB DPA DPAB DA RS an_t an_b p2p1_path

* path B (odd n)
Xbp VDDA VSSA VINP xp VGP VREFP VREFN VCM SB SBB TB TBB GB GBB DPB DPBB DBB RS bp_t bp_b p2p1_path
Xbn VDDA VSSA VINN xn VGN VREFP VREFN VCM SB SBB TB TBB GB GBB DPB DPBB DB RS bn_t bn_b p2p1_path

* common sampling switches
XMepn xp P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one edge ends sampling for both paths
XMepp xp P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ one edge ends sampling for both paths
XMenn xn P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one edge ends sampling for both paths
XMenp xn P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ one edge ends sampling for both paths

* rotating feedback capacitors
Xk0 VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E I0E I0EB I0 I0B U0 U0B I2 k0p_g k0p_o k0n_g k0n_o p2p1_feedback
Xk1 VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E I1E I1EB I1 I1B U1 U1B I0 k1p_g k1p_o k1n_g k1n_o p2p1_feedback
Xk2 VDDA VSSA VGP VGN VOUTP VOUTN VCM P1E I2E I2EB I2 I2B U2 U2B I1 k2p_g k2p_o k2n_g k2n_o p2p1_feedback

* virtual-ground reset
XMzpg VGP RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the input common mode at VCM in reset
XMzng VGN RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the input common mode at VCM in reset
.ends p2p1
