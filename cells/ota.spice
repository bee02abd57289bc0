* ota: folded cascode with switched-capacitor CMFB

.subckt ota VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B
Xcore VDDA VSSA INP INN OUTP OUTN VBN VBNC VBPC VBP cmfb ota_core
Xcmfb VDDA VSSA OUTP OUTN cmfb VCM VBN P1 P1B P2 P2B ota_cmfb
.ends ota

* The CMFB network is a subcircuit of its own so that the stability testbench can break the
* common-mode loop at the CMFB line.
.subckt ota_core VDDA VSSA INP INN OUTP OUTN VBN VBNC VBPC VBP CMFB

* tail and input pair
XM0 tail VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=4 ad=6.525 as=9.787 pd=46.16 ps=69.24 $ 500 uA, VBN unit x25, slews 1.8 pF at 140 V/us
XM1 foldn INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 3.2 mS at gm/id 13, lvt keeps the tail node above 0.2 V at ss
XM2 foldp INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM1

* top sources
XM3 foldn VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=270 l=1 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 $ 540 uA, VBP unit x27, l=1 for gm/gds near 290
XM4 foldp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=270 l=1 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 $ matches XM3

* cascodes
XM5 OUTN VBPC foldn VDDA sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 nf=10 ad=30.45 as=36.54 pd=212.9 ps=255.48 $ 290 uA at gm/id 10, lvt for 1.2 V out at ss
XM6 OUTP VBPC foldp VDDA sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 nf=10 ad=30.45 as=36.54 pd=212.9 ps=255.48 $ matches XM5
XM7 OUTN VBNC sinkn VSSA sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74 $ 290 uA at gm/id 10
XM8 OUTP VBNC sinkp VSSA sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74 $ matches XM7

* sinks on the CMFB line
XM9 sinkn CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=4 ad=3.915 as=5.872 pd=28.16 ps=42.24 $ 300 uA, VBN unit x15 so the CMFB line rests near VBN
XM10 sinkp CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=4 ad=3.915 as=5.872 pd=28.16 ps=42.24 $ matches XM9

* output compensation
XCop OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF keeps 60 deg with only the comparator as load, beta 0.8
XCon OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ matches XCop

Cw_outp OUTP VSSA 15f
Cw_outn OUTN VSSA 15f
Cw_foldp foldp VSSA 5f
Cw_foldn foldn VSSA 5f
.ends ota_core

.subckt ota_cmfb VDDA VSSA OUTP OUTN CMFB VCM VBN P1 P1B P2 P2B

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

* estimated wire and bottom-plate loads
Cw_cmfb CMFB VSSA 5f
Cw_sharep sharep VSSA 3f
Cw_sharen sharen VSSA 3f
Cw_common common VSSA 6f
.ends ota_cmfb
