* res1: resonator 1, the shared OTA with its pseudo-2-path network

.subckt res1 VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB

* The P side's feedback capacitors run from VOUTP to VGP, so VGP goes to the inverting input.
Xota VDDA VSSA VGN VGP VOUTP VOUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B ota1
Xnet VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB p2p1
.ends res1
