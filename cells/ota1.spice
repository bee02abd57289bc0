* ota1: the first resonator's folded cascode, with an output load switched in for the sampling phase

.subckt ota1 VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B
Xcore VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B cmfb ota1_core
Xcmfb VDDA VSSA OUTP OUTN cmfb VCM VBN P1 P1B P2 P2B ota1_cmfb
.ends ota1

* The CMFB network is a subcircuit of its own so that the stability testbench can break the
* common-mode loop at the CMFB line.
.subckt ota1_core VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B CMFB

* tail and input pair
XM0 tail VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=136.8 l=0.5 nf=38 ad=19.836 as=20.88 pd=147.82 ps=155.6 $ 760 uA, 38 fingers of the VBN unit
XM1 foldn INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ gm/ID 13 as in ota at 1.5 times its current, lvt keeps the tail in saturation at ss
XM2 foldp INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ matches XM1

* top sources
XM3 foldn VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 $ pair's half-tail plus 300 uA, 50 fingers of the VBP unit
XM4 foldp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 $ matches XM3

* cascodes
XM5 OUTN VBPC foldn foldn sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=34.8 pd=205.8 ps=246.96 $ 300 uA as in ota, own n-well on its source
XM6 OUTP VBPC foldp foldp sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=34.8 pd=205.8 ps=246.96 $ matches XM5
XM7 OUTN VBNC sinkn VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ 300 uA, wide for 0.6 V out at fast and hot
XM8 OUTP VBNC sinkp VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ matches XM7

* sinks on the CMFB line
XM9 sinkn CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=15 ad=9.396 as=9.396 pd=70.02 ps=70.02 $ 300 uA, 15 fingers of the VBN unit so the CMFB line rests near VBN
XM10 sinkp CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=15 ad=9.396 as=9.396 pd=70.02 ps=70.02 $ matches XM9

* Output compensation, in the sampling phase only. The pair's gm is 1.5 times ota's for the
* integration phase, and this load holds the crossover of the sampling phase, where the margin
* binds, near where it was. It is taken to VCM in P2, so each P1 starts it from the same charge.
XCxp loadp VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ sampling phase only, sets its crossover
XCxn loadn VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches XCxp
XMxpn OUTP p1n loadp VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ series resistance adds a zero above the sampling-phase crossover
XMxpp OUTP p1p loadp VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ passes the upper swing at ss
XMxnn OUTN p1n loadn VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XMxpn
XMxnp OUTN p1p loadn VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches XMxpp
XMrpn VCM p2n loadp VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCM reset, 1 pF within the integration phase
XMrpp VCM p2p loadp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VCM reset, on at ss where the NMOS is weak
XMrnn VCM p2n loadn VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMrpn
XMrnp VCM p2p loadn VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMrpp

* Load switch timing. The load joins the output when P1 rises and leaves it when P2 rises, so
* its switches open inside the integration phase, where a charge on the output does not reach
* the state, and never while the feedback capacitors are switching at the end of P1. The NOR
* latch holds the state through the dead times and loads each phase line with one small gate,
* because the clock generator's phase drivers are sized for the CMFB switches.
XMl1na held P1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NOR(P1, on)
XMl1nb held on VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMl1pa l1m P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ logic PMOS 0.18 um long for leakage
XMl1pb held on l1m VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMl2na on P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NOR(P2, held)
XMl2nb on held VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMl2pa l2m P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMl2pb on held l2m VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* switch drivers
XMb1n p1a on VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMb1p p1a on VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMb2n p1n p1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the NMOS gates
XMb2p p1n p1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the NMOS gates
XMb3n p1p p1n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the PMOS gates
XMb3p p1p p1n VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the PMOS gates
XMc1n p2p P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMc1p p2p P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc2n p2n p2p VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset gates are small
XMc2p p2n p2p VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reset gates are small
.ends ota1_core

* Same network as ota_cmfb, kept in this file so that ota1 stands alone.
.subckt ota1_cmfb VDDA VSSA OUTP OUTN CMFB VCM VBN P1 P1B P2 P2B

* sense capacitors
XCcp CMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, twice the sink gates' share
XCcn CMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCcp

* switched capacitors, refreshed to VCM and VBN in P2, shared in P1
XCsp sharep common sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, half of Cc for a three-period CM time constant
XCsn sharen common sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches XCsp
XS1 OUTP P1 sharep VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum charge, 50 fF settles in 1 ns
XS2 OUTP P1B sharep VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 1.2 V at ss
XS3 OUTN P1 sharen VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XS1
XS4 OUTN P1B sharen VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XS2
XS5 VCM P2 sharep VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VCM refresh
XS6 VCM P2B sharep VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VCM refresh, on at ss where the NMOS is weak
XS7 VCM P2 sharen VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XS5
XS8 VCM P2B sharen VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XS6
XS9 common P1 CMFB VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CMFB line sits near 0.8 V, NMOS alone passes it
XS10 common P2 VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBN reference
.ends ota1_cmfb
