* bias: beta multiplier with cascode lines, start-up and power-down

.subckt bias VDDA VSSA PD VBN VBNC VBPC VBP

* beta multiplier
XN1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 20 uA at gm/id 9, the OTA's NMOS unit
XN2 VBP VBN degen VSSA sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ K = 4
XR1 degen VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=23 $ sets 20 uA, gm of XN1 near 1/R
XP1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA at gm/id 8, the OTA's PMOS unit
XP2 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XP1

* cascode lines
XP3 VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA
XN3 VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow diode puts VBNC near 1.1 V, 0.25 V on the OTA sinks
XN4 VBPC VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 20 uA
XP4 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ lvt like the OTA cascode, narrow for 0.35 V on the top sources

* start-up
XS0 kick PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA once running
XS1 kick VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the kick once VBN is up
XS2 VBP kick VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBP down from the zero-current state

* power-down
XI1 pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI2 pdb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XD0 kick PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start-up off
XD1 VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBN to VSSA
XD2 VBNC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBNC to VSSA
XD3 VBP pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBP to VDDA, drains the 8 pF of two OTAs in 20 ns
XD4 VBPC pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBPC to VDDA

* estimated wire loads
Cw_vbn VBN VSSA 20f
Cw_vbp VBP VSSA 20f
Cw_vbnc VBNC VSSA 20f
Cw_vbpc VBPC VSSA 20f
.ends bias
