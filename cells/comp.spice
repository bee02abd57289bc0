* comp: StrongARM comparator, SR latch and the two DAC latches

.subckt comp VDDD VSSD INP INN STRB LA LB RST Q QB DA DAB DB DBB

* strobed tail, held off while RST is high
XM1 tail STRB stack VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ strobe switch, 4 um for a 5 ns decision at 1 mV at ss
XM2 stack rstb VSSD VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ keeps the latch quiet during reset

* input pair and cross-coupled latch
XM3 sx INP tail VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ input, small for kickback under 1 mV on 0.4 pF
XM4 sy INN tail VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches XM3
XM5 sn sp sx VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch NMOS
XM6 sp sn sy VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM5
XM7 sn sp VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch PMOS
XM8 sp sn VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM7

* precharge while STRB is low
XM9 sn STRB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XM10 sp STRB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XM11 sx STRB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, clears the memory of the last decision
XM12 sy STRB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge

* Logic PMOS from here on are 0.18 um long, against leakage in power-down. The latch and
* precharge PMOS above stay at 0.15 um for the decision time. They cannot leak there, because
* STRB is low in power-down, which holds sn, sp, sx and sy at VDDD.

* buffers, so that the SR latch state never loads the StrongARM outputs unequally
XM13 set sn VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ set when sn falls, long for leakage
XM14 set sn VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ set when sn falls
XM15 clr sp VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clear when sp falls, long for leakage
XM16 clr sp VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clear when sp falls

* SR latch of NOR gates, RST clears Q
XM17 q1 clr VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ NOR3, wide for the series stack, long for leakage
XM18 q2 QB q1 VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ NOR3, long for leakage
XM19 Q RST q2 VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ NOR3, long for leakage
XM20 Q clr VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR3
XM21 Q QB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR3
XM22 Q RST VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR3
XM22a qb1 set VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ NOR2, long for leakage
XM22b QB Q qb1 VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ NOR2, long for leakage
XM22c QB set VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR2
XM22d QB Q VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR2

* control inverters
XM23 rstb RST VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ inverter, long for leakage
XM24 rstb RST VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XM25 lab LA VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ inverter, long for leakage
XM26 lab LA VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XM27 lbb LB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ inverter, long for leakage
XM28 lbb LB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* DAC latch A: clocked inverter from Q, weak keeper, reset pull-up
XM29 ta1 lab VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clocked inverter, long for leakage
XM30 ha Q ta1 VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clocked inverter, long for leakage
XM31 ha Q ta2 VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clocked inverter
XM32 ta2 LA VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clocked inverter
XM33 ha DA VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, overridden by the clocked inverter
XM34 ha DA VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XM35 ha rstb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ reset clears DA, long for leakage
XM36 DA ha VDDD VDDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56 $ drives 8 switch gates, 50 fF in under 0.5 ns, long for leakage
XM37 DA ha VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 switch gates
XM38 DAB DA VDDD VDDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56 $ drives 8 switch gates, long for leakage
XM39 DAB DA VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 switch gates

* DAC latch B
XM40 tb1 lbb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clocked inverter, long for leakage
XM41 hb Q tb1 VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clocked inverter, long for leakage
XM42 hb Q tb2 VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clocked inverter
XM43 tb2 LB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clocked inverter
XM44 hb DB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XM45 hb DB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XM46 hb rstb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ reset clears DB, long for leakage
XM47 DB hb VDDD VDDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56 $ drives 8 switch gates, long for leakage
XM48 DB hb VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 switch gates
XM49 DBB DB VDDD VDDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56 $ drives 8 switch gates, long for leakage
XM50 DBB DB VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 switch gates

* estimated wire loads
Cw_sn sn VSSD 2f
Cw_sp sp VSSD 2f
Cw_q Q VSSD 3f
Cw_qb QB VSSD 3f
.ends comp
