* p2p2: pseudo-2-path input, half-weight DAC and rotating feedback network of the second resonator

.subckt p2p2 VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB

* positive side

* path A (even n)
XCiapr ap_t ap_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, DAC side
XCiapc ap_t ap_c sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, returns to VCM at the dump
Cw_ap_b ap_b VSSA 10f
Cw_ap_c ap_c VSSA 10f
XMsaprn ap_b SA VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsaprp ap_b SAB VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMsapcn ap_c SA VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsapcp ap_c SAB VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMvap ap_c DPA VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCM half at the dump, lvt passes 0.9 V
XMtapn ap_t TA xp VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the sampling node, constant lag at VCM
XMtapp ap_t TAB xp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the sampling node, constant lag at VCM
XMgapn ap_t GA VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the virtual ground, small junction on it
XMgapp ap_t GAB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the virtual ground, small junction on it
XMrap0 ap_b DPAB ap_rp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump gate next to the plate, 1.3 V needs PMOS
XMrap1 ap_rp DAB VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ DAC bit gate, static during the dump
XMrap2 ap_b DPA ap_rn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump gate next to the plate, 0.5 V passes NMOS
XMrap3 ap_rn DAB VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC bit gate, static during the dump
XMzapt ap_t RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, slow is fine over many clocks
XMzapb ap_b RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XMzapc ap_c RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset

* path B (odd n)
XCibpr bp_t bp_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, DAC side
XCibpc bp_t bp_c sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, returns to VCM at the dump
Cw_bp_b bp_b VSSA 10f
Cw_bp_c bp_c VSSA 10f
XMsbprn bp_b SB VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsbprp bp_b SBB VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMsbpcn bp_c SB VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsbpcp bp_c SBB VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMvbp bp_c DPB VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCM half at the dump, lvt passes 0.9 V
XMtbpn bp_t TB xp VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the sampling node, constant lag at VCM
XMtbpp bp_t TBB xp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the sampling node, constant lag at VCM
XMgbpn bp_t GB VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the virtual ground, small junction on it
XMgbpp bp_t GBB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the virtual ground, small junction on it
XMrbp0 bp_b DPBB bp_rp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump gate next to the plate, 1.3 V needs PMOS
XMrbp1 bp_rp DBB VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ DAC bit gate, static during the dump
XMrbp2 bp_b DPB bp_rn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump gate next to the plate, 0.5 V passes NMOS
XMrbp3 bp_rn DBB VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC bit gate, static during the dump
XMzbpt bp_t RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, slow is fine over many clocks
XMzbpb bp_b RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XMzbpc bp_c RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset

* common sampling switch
XMepn xp P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one edge ends sampling for both paths
XMepp xp P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one edge ends sampling for both paths
Cw_xp xp VSSA 10f

* rotating feedback capacitors
XCk0p0 k0p_g k0p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 1 of 4
XCk0p1 k0p_g k0p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 2 of 4
XCk0p2 k0p_g k0p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 3 of 4
XCk0p3 k0p_g k0p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 4 of 4
Cw_k0p_o k0p_o VSSA 40f
XMk0pgn k0p_g I0E VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ integrate, virtual-ground side, scaled with Co2
XMk0pgp k0p_g I0EB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ integrate, virtual-ground side, scaled with Co2
XMk0pon k0p_o I0 VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk0pop k0p_o I0B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk0pdn k0p_g U0 VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump into the other side, sized as the integrate gate
XMk0pdp k0p_g U0B VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dump into the other side, sized as the integrate gate
XCk1p0 k1p_g k1p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 1 of 4
XCk1p1 k1p_g k1p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 2 of 4
XCk1p2 k1p_g k1p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 3 of 4
XCk1p3 k1p_g k1p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 4 of 4
Cw_k1p_o k1p_o VSSA 40f
XMk1pgn k1p_g I1E VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ integrate, virtual-ground side, scaled with Co2
XMk1pgp k1p_g I1EB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ integrate, virtual-ground side, scaled with Co2
XMk1pon k1p_o I1 VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk1pop k1p_o I1B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk1pdn k1p_g U1 VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump into the other side, sized as the integrate gate
XMk1pdp k1p_g U1B VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dump into the other side, sized as the integrate gate
XCk2p0 k2p_g k2p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 1 of 4
XCk2p1 k2p_g k2p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 2 of 4
XCk2p2 k2p_g k2p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 3 of 4
XCk2p3 k2p_g k2p_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 4 of 4
Cw_k2p_o k2p_o VSSA 40f
XMk2pgn k2p_g I2E VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ integrate, virtual-ground side, scaled with Co2
XMk2pgp k2p_g I2EB VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ integrate, virtual-ground side, scaled with Co2
XMk2pon k2p_o I2 VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk2pop k2p_o I2B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk2pdn k2p_g U2 VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump into the other side, sized as the integrate gate
XMk2pdp k2p_g U2B VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dump into the other side, sized as the integrate gate

* virtual-ground reset
XMzpg VGP RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the input common mode at VCM in reset

* wire loads
Cw_vgp VGP VSSA 20f
Cw_voutp VOUTP VSSA 20f

* negative side

* path A (even n)
XCianr an_t an_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, DAC side
XCianc an_t an_c sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, returns to VCM at the dump
Cw_an_b an_b VSSA 10f
Cw_an_c an_c VSSA 10f
XMsanrn an_b SA VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsanrp an_b SAB VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMsancn an_c SA VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsancp an_c SAB VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMvan an_c DPA VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCM half at the dump, lvt passes 0.9 V
XMtann an_t TA xn VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the sampling node, constant lag at VCM
XMtanp an_t TAB xn VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the sampling node, constant lag at VCM
XMgann an_t GA VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the virtual ground, small junction on it
XMganp an_t GAB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the virtual ground, small junction on it
XMran0 an_b DPAB an_rp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump gate next to the plate, 1.3 V needs PMOS
XMran1 an_rp DA VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ DAC bit gate, static during the dump
XMran2 an_b DPA an_rn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump gate next to the plate, 0.5 V passes NMOS
XMran3 an_rn DA VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC bit gate, static during the dump
XMzant an_t RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, slow is fine over many clocks
XMzanb an_b RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XMzanc an_c RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset

* path B (odd n)
XCibnr bn_t bn_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, DAC side
XCibnc bn_t bn_c sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 half, returns to VCM at the dump
Cw_bn_b bn_b VSSA 10f
Cw_bn_c bn_c VSSA 10f
XMsbnrn bn_b SB VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsbnrp bn_b SBB VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMsbncn bn_c SB VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gate of one half
XMsbncp bn_c SBB VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input gate of one half
XMvbn bn_c DPB VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCM half at the dump, lvt passes 0.9 V
XMtbnn bn_t TB xn VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the sampling node, constant lag at VCM
XMtbnp bn_t TBB xn VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the sampling node, constant lag at VCM
XMgbnn bn_t GB VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to the virtual ground, small junction on it
XMgbnp bn_t GBB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top plate to the virtual ground, small junction on it
XMrbn0 bn_b DPBB bn_rp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump gate next to the plate, 1.3 V needs PMOS
XMrbn1 bn_rp DB VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ DAC bit gate, static during the dump
XMrbn2 bn_b DPB bn_rn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump gate next to the plate, 0.5 V passes NMOS
XMrbn3 bn_rn DB VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC bit gate, static during the dump
XMzbnt bn_t RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, slow is fine over many clocks
XMzbnb bn_b RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XMzbnc bn_c RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset

* common sampling switch
XMenn xn P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one edge ends sampling for both paths
XMenp xn P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one edge ends sampling for both paths
Cw_xn xn VSSA 10f

* rotating feedback capacitors
XCk0n0 k0n_g k0n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 1 of 4
XCk0n1 k0n_g k0n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 2 of 4
XCk0n2 k0n_g k0n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 3 of 4
XCk0n3 k0n_g k0n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K0 unit 4 of 4
Cw_k0n_o k0n_o VSSA 40f
XMk0ngn k0n_g I0E VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ integrate, virtual-ground side, scaled with Co2
XMk0ngp k0n_g I0EB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ integrate, virtual-ground side, scaled with Co2
XMk0non k0n_o I0 VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk0nop k0n_o I0B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk0ndn k0n_g U0 VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump into the other side, sized as the integrate gate
XMk0ndp k0n_g U0B VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dump into the other side, sized as the integrate gate
XCk1n0 k1n_g k1n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 1 of 4
XCk1n1 k1n_g k1n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 2 of 4
XCk1n2 k1n_g k1n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 3 of 4
XCk1n3 k1n_g k1n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K1 unit 4 of 4
Cw_k1n_o k1n_o VSSA 40f
XMk1ngn k1n_g I1E VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ integrate, virtual-ground side, scaled with Co2
XMk1ngp k1n_g I1EB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ integrate, virtual-ground side, scaled with Co2
XMk1non k1n_o I1 VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk1nop k1n_o I1B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk1ndn k1n_g U1 VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump into the other side, sized as the integrate gate
XMk1ndp k1n_g U1B VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dump into the other side, sized as the integrate gate
XCk2n0 k2n_g k2n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 1 of 4
XCk2n1 k2n_g k2n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 2 of 4
XCk2n2 k2n_g k2n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 3 of 4
XCk2n3 k2n_g k2n_o sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ K2 unit 4 of 4
Cw_k2n_o k2n_o VSSA 40f
XMk2ngn k2n_g I2E VGN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ integrate, virtual-ground side, scaled with Co2
XMk2ngp k2n_g I2EB VGN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ integrate, virtual-ground side, scaled with Co2
XMk2non k2n_o I2 VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk2nop k2n_o I2B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integrate, wide enough that its resistance leaves the sampling-phase margin above 60 deg
XMk2ndn k2n_g U2 VGP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump into the other side, sized as the integrate gate
XMk2ndp k2n_g U2B VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dump into the other side, sized as the integrate gate

* virtual-ground reset
XMzng VGN RS VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the input common mode at VCM in reset

* wire loads
Cw_vgn VGN VSSA 20f
Cw_voutn VOUTN VSSA 20f

* output plates of the dumped capacitor
* Joining the two sides' output plates returns them to the output common mode, which the
* CMFB holds at VCM. One gate between the sides does the work of two to VCM.
XMk0sn k0p_o U0 k0n_o VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the resistance of a side switch
XMk0sp k0p_o U0B k0n_o VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the resistance of a side switch
XMk1sn k1p_o U1 k1n_o VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the resistance of a side switch
XMk1sp k1p_o U1B k1n_o VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the resistance of a side switch
XMk2sn k2p_o U2 k2n_o VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the resistance of a side switch
XMk2sp k2p_o U2B k2n_o VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the resistance of a side switch
* common-mode reset of the idle feedback capacitor
* The join empties a dumped capacitor of its differential charge only. Its common-mode charge
* would otherwise stay, and the virtual grounds drift 0.2 to 0.3 V below VCM and starve the
* OTA tail. In the p1 after its dump (P1E with the previous capacitor's I line) all four plates
* of Kk go to VCM.
XMz0pga k0p_g I2 z0pg VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz0pgb z0pg P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz0poa k0p_o I2 z0po VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz0pob z0po P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz0nga k0n_g I2 z0ng VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz0ngb z0ng P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz0noa k0n_o I2 z0no VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz0nob z0no P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz1pga k1p_g I0 z1pg VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz1pgb z1pg P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz1poa k1p_o I0 z1po VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz1pob z1po P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz1nga k1n_g I0 z1ng VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz1ngb z1ng P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz1noa k1n_o I0 z1no VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz1nob z1no P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz2pga k2p_g I1 z2pg VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz2pgb z2pg P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz2poa k2p_o I1 z2po VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz2pob z2po P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz2nga k2n_g I1 z2ng VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz2ngb z2ng P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
XMz2noa k2n_o I1 z2no VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle in the p1 before Kk integrates
XMz2nob z2no P1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 only
.ends p2p2
