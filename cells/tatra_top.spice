* tatra_top: the macro

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice

.subckt tatra_top VDDA VSSA VDDD VSSD INP INN VCM VREFP VREFN CLK PD DOUT DVALID

* bias
Xbias VDDA VSSA PD vbn vbnc vbpc vbp bias

* wake-up sequencer and schedule
Xseq VDDD VSSD CLK PD rst dvalid_i s0 s1 s2 s3 s4 s5 seq

* phases
Xclk VDDD VSSD CLK rst s0 s1 s2 s3 s4 s5 p1 p1b p2 p2b strb la lb
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs clkgen

* resonators
* Each network integrates without inversion (v[n] = -v[n-2] + k (in - dac), k > 0), so the loop
* takes its negative signs from crossing stage 2's inputs and the comparator's inputs.
Xres1 VDDA VSSA INP INN v1p v1n VREFP VREFN VCM vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xres2 VDDA VSSA v1n v1p v2p v2n VREFP VREFN VCM vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2

* quantizer and DAC latches
Xcomp VDDD VSSD v2n v2p strb la lb rst q qb da dab db dbb comp

* output drivers
* PMOS at 0.18 um: at 0.15 um they leak 45 nA/um at the fast, hot corner in power-down.
XMo1n doutb q VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on Q
XMo1p doutb q VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ light load on Q, long for leakage
XMo2n DOUT doutb VSSD VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF off the macro in under 2 ns
XMo2p DOUT doutb VDDD VDDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.18 ad=3.02 as=3.02 pd=21.38 ps=21.38 $ 1 pF off the macro in under 2 ns
XMo3n dvalidb dvalid_i VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the sequencer
XMo3p dvalidb dvalid_i VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ light load on the sequencer
XMo4n DVALID dvalidb VSSD VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF off the macro
XMo4p DVALID dvalidb VDDD VDDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.18 ad=3.02 as=3.02 pd=21.38 ps=21.38 $ 1 pF off the macro

* estimated wire loads
Cw_v1p v1p VSSA 30f
Cw_v1n v1n VSSA 30f
Cw_v2p v2p VSSA 20f
Cw_v2n v2n VSSA 20f
Cw_dout DOUT VSSD 20f
.ends tatra_top
