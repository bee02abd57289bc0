* res2: resonator 2, the shared OTA with its pseudo-2-path network

.subckt res2 VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB

* The P side's feedback capacitors run from VOUTP to VGP, so VGP goes to the inverting input.
Xota VDDA VSSA VGN VGP VOUTP VOUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B ota
Xnet VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB p2p2

* output loads
* The comparator is the only load in the sampling phase, so res2 gets 0.5 pF a side of its own
* to keep 60 degrees there. The OTA's estimated wire loads stay at this level because res1 is drawn.
XClp VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ sampling-phase margin
XCln VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ matches XClp
Cw_outp VOUTP VSSA 15f
Cw_outn VOUTN VSSA 15f
.ends res2
