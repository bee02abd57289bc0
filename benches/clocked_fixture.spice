* Supplies, bias, clock and schedule shared by the clocked block benches

* The including deck sets tper, tr, t0 and tdl. CLK rises at 5 ns and every tper after it, t0 is
* the rising edge that starts period 0, and reset and schedule move tdl after their edge. A deck
* whose t0 already holds that delay sets tdl=0.

* supplies, references and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrp vrp_s 0 1.3
Rrp vrp_s vrefp 5
Crp vrefp 0 1n
Vrn vrn_s 0 0.5
Rrn vrn_s vrefn 5
Crn vrefn 0 1n
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 5
Ccm vcm 0 1n
Vpd pd 0 0
Xbias vdda 0 pd vbn vbnc vbpc vbp bias

* clock
Vclk clk_s 0 pulse(0 {vdd} 5n {tr} {tr} {tper/2-tr} {tper})
Rclk clk_s clk 50

* reset and schedule
Vrst rst_s 0 pwl(0 {vdd} {t0+tdl} {vdd} {t0+tdl+tr} 0)
Vs0 s0_s 0 pulse({vdd} 0 {t0+tper+tdl} {tr} {tr} {5*tper-tr} {6*tper})
Vs1 s1_s 0 pulse(0 {vdd} {t0+tper+tdl} {tr} {tr} {tper-tr} {6*tper})
Vs2 s2_s 0 pulse(0 {vdd} {t0+2*tper+tdl} {tr} {tr} {tper-tr} {6*tper})
Vs3 s3_s 0 pulse(0 {vdd} {t0+3*tper+tdl} {tr} {tr} {tper-tr} {6*tper})
Vs4 s4_s 0 pulse(0 {vdd} {t0+4*tper+tdl} {tr} {tr} {tper-tr} {6*tper})
Vs5 s5_s 0 pulse(0 {vdd} {t0+5*tper+tdl} {tr} {tr} {tper-tr} {6*tper})
Rrst rst_s rst 500
Rs0 s0_s s0 500
Rs1 s1_s s1 500
Rs2 s2_s s2 500
Rs3 s3_s s3 500
Rs4 s4_s s4 500
Rs5 s5_s s5 500

* clock generator
Xclk vddd 0 clk rst s0 s1 s2 s3 s4 s5 p1 p1b p2 p2b strb la lb
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs clkgen
