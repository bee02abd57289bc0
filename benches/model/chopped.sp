* chopped: path weights of res1 from a chopped full-scale input with matched DAC bits

* One period of reset, then the data periods of the pattern. x_k is the differential input sampled
* in p1 of period k, and d_k the DAC bit of the path dumped in p2 of period k (+1 puts VREFP on the
* P side).
.param tper=50n tr=0.2n t0=55.4n

* supplies and references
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

* bias, started by the operating point
Vpd pd 0 0
Xbias vdda 0 pd vbn vbnc vbpc vbp bias

* clock, reset and schedule
* The schedule and reset move 0.4 ns after each rising CLK edge, as a flop's output would.
Vclk clk_s 0 pulse(0 {vdd} 5n {tr} {tr} {tper/2-tr} {tper})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
Vs0 s0_s 0 pulse({vdd} 0 {t0+tper} {tr} {tr} {5*tper-tr} {6*tper})
Vs1 s1_s 0 pulse(0 {vdd} {t0+tper} {tr} {tr} {tper-tr} {6*tper})
Vs2 s2_s 0 pulse(0 {vdd} {t0+2*tper} {tr} {tr} {tper-tr} {6*tper})
Vs3 s3_s 0 pulse(0 {vdd} {t0+3*tper} {tr} {tr} {tper-tr} {6*tper})
Vs4 s4_s 0 pulse(0 {vdd} {t0+4*tper} {tr} {tr} {tper-tr} {6*tper})
Vs5 s5_s 0 pulse(0 {vdd} {t0+5*tper} {tr} {tr} {tper-tr} {6*tper})
Rrst rst_s rst 500
Rs0 s0_s s0 500
Rs1 s1_s s1 500
Rs2 s2_s s2 500
Rs3 s3_s s3 500
Rs4 s4_s s4 500
Rs5 s5_s s5 500
Xclk vddd 0 clk rst s0 s1 s2 s3 s4 s5 p1 p1b p2 p2b strb la lb
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs clkgen

* input and DAC bits
* chopped_pattern.inc is written into the run folder by model/chopped.py, with the level and bit
* timing of coef.sp.
.include chopped_pattern.inc
Rip vip_s vinp 50
Rin vin_s vinn 50
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* resonators, with res2's inputs crossed as in tatra_top
* res2 loads res1 as in the loop. The chopped bits would ramp its state into the rails, so its DAC
* gets fixed opposite bits on its two paths, which keep it within 0.2 V.
Xr1 vdda 0 vinp vinn o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xr2 vdda 0 o1n o1p o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ vddd 0 0 vddd res2

* common-mode start
* The switched-capacitor CMFB has no DC solution of its own, and from the operating point its
* outputs start near VDDA and need over ten periods to come down. The outputs are therefore held
* at VCM and the CMFB lines at VBN until 2 ns, which starts both loops near their rest point.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vhold hold 0 pwl(0 1 2n 1 2.2n 0)
Sh1p o1p vcm hold 0 hold
Sh1n o1n vcm hold 0 hold
Sh1c xr1.xota_cmfb vbn hold 0 hold
Sh2p o2p vcm hold 0 hold
Sh2n o2n vcm hold 0 hold
Sh2c xr2.xota.cmfb vbn hold 0 hold

* wire loads as in tatra_top, and the comparator's input on res2
Cw_o1p o1p 0 30f
Cw_o1n o1n 0 30f
Cw_o2p o2p 0 30f
Cw_o2n o2n 0 30f

* operating point
* spice.run takes a warning from gmin or source stepping for an error, so Newton has to converge
* on its own. CLK is low at t = 0, so p2 is high, and the clock generator's feedback loops need
* that start at the fast corner. Under mismatch the deck needs more than the default 100
* iterations.
.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0
.option itl1=1000

* KLU takes about half the time of the default solver on the same timepoints (it breaks .noise,
* so it is set here and not in signoff's options)
.option klu

.tran 2n {tend}
.control
set num_threads=1
save o1p o1n vinp vinn p1e p1 da db
run
let v1 = v(o1p) - v(o1n)
let x = v(vinp) - v(vinn)
let p1e = v(p1e)
let p1 = v(p1)
let da = v(da)
let db = v(db)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata chopped_wave.txt v1 x p1e p1 da db
rusage all
.endc
.end
