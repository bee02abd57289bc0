* settle: first resonator settling after a 0.51 V per side output step, real clocks, next stage as load

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice

* Twenty reset clocks, then periods 0 to 3, with p2 of period 3 held for 200 ns.
* Path B dumps d = +1 in period 0 and d = -1 with x = +0.44 V in period 2; path A dumps
* x = +0.44 V with d = -1 in period 1 and x = 0 with d = +1 in period 3. The first resonator
* then steps from +0.51 V to -0.51 V differential, 0.51 V on each side.
.param tper=50n tr=0.2n nrst=20 t0={5n+nrst*tper} tdl=0.4n tlong=200n
.param t3={t0+3*tper} tend={t3+tper/2+tlong}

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

* clock with the long p2
Vclk clk_s 0 pulse(0 {vdd} 5n {tr} {tr} {tper/2-tr} {tper} {nrst+3})
Vclk2 clk_s2 clk_s pwl(0 0 {t3} 0 {t3+tr} {vdd} {t3+tper/2} {vdd} {t3+tper/2+tr} 0 {tend} 0)
Rclk clk_s2 clk 50

* reset and schedule, each 0.4 ns after its clock edge
Vrst rst_s 0 pwl(0 {vdd} {t0+tdl} {vdd} {t0+tdl+tr} 0)
Vs0 s0_s 0 pwl(0 {vdd} {t0+tper+tdl} {vdd} {t0+tper+tdl+tr} 0)
Vs1 s1_s 0 pwl(0 0 {t0+tper+tdl} 0 {t0+tper+tdl+tr} {vdd} {t0+2*tper+tdl} {vdd} {t0+2*tper+tdl+tr} 0)
Vs2 s2_s 0 pwl(0 0 {t0+2*tper+tdl} 0 {t0+2*tper+tdl+tr} {vdd} {t3+tdl} {vdd} {t3+tdl+tr} 0)
Vs3 s3_s 0 pwl(0 0 {t3+tdl} 0 {t3+tdl+tr} {vdd})
Vs4 s4_s 0 0
Vs5 s5_s 0 0
Rrst rst_s rst 500
Rs0 s0_s s0 500
Rs1 s1_s s1 500
Rs2 s2_s s2 500
Rs3 s3_s s3 500
Rs4 s4_s s4 500
Rs5 s5_s s5 500
Xclk vddd 0 clk rst s0 s1 s2 s3 s4 s5 p1 p1b p2 p2b strb la lb
+ p1e p1eb sa sab sb sbb ta tab tb tbb dpa dpab dpb dpbb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs clkgen

* DAC bits, changed only in p1 phases where their path is idle
Vda da_s 0 pwl(0 0 {t0+2*tper+10n} 0 {t0+2*tper+10n+tr} {vdd})
Vdab dab_s 0 pwl(0 {vdd} {t0+2*tper+10n} {vdd} {t0+2*tper+10n+tr} 0)
Vdb db_s 0 pwl(0 {vdd} {t0+tper+10n} {vdd} {t0+tper+10n+tr} 0)
Vdbb dbb_s 0 pwl(0 0 {t0+tper+10n} 0 {t0+tper+10n+tr} {vdd})
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* input +0.44 V differential, back to zero in p2 of period 1
Vip vip_s 0 pwl(0 1.12 {t0+tper+35n} 1.12 {t0+tper+36n} 0.9)
Vin vin_s 0 pwl(0 0.68 {t0+tper+35n} 0.68 {t0+tper+36n} 0.9)
Rip vip_s vinp 50
Rin vin_s vinn 50

* first resonator and its load, the second resonator
Xr1 vdda 0 vinp vinn o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb dpa dpab dpb dpbb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xr2 vdda 0 o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb dpa dpab dpb dpbb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2
Cl2p o2p 0 20f
Cl2n o2n 0 20f

Bv1 v1d 0 v=v(o1p)-v(o1n)

.tran 0.1n {tend}
.option maxstep=0.05n
.control
save v1d o1p o1n p2
run
let t3 = 5e-9 + 23 * 50e-9
meas tran tstart when v(p2)=0.9 rise=1 from=$&t3
let tfin = tstart + 190e-9
meas tran vfinal find v(v1d) at=$&tfin
let tpre = tstart - 1e-9
meas tran vstart find v(v1d) at=$&tpre
meas tran cmfinal find v(o1p) at=$&tfin
let step = vfinal - vstart
let tol = 1e-3 * abs(step)
let err = abs(v(v1d) - vfinal)
let late = (err gt tol) * (time gt tstart) * (time lt tfin)
let tlast = vecmax(time * late)
let settle_ns = (tlast - tstart) * 1e9
let step_v = abs(step)
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
.endc
.end
