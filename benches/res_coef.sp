* res_coef: resonator coefficients and signs from a differential input step with fixed DAC bits

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice

* Reset and schedule move 0.4 ns after each rising CLK edge, as a flop's output would. t0
* holds that delay (period 0 starts at the 205 ns edge), so tdl is zero.
.param tper=50n t0=205.4n tr=0.2n tdl=0

* supplies, bias, clock generator and its schedule
.include $ROOT/benches/clocked_fixture.spice

* DAC bits held: path A high (d = +1), path B low (d = -1)
Vda da_s 0 {vdd}
Vdab dab_s 0 0
Vdb db_s 0 0
Vdbb dbb_s 0 {vdd}
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* input: zero, then +0.2 V differential from the middle of p2 of period 6
Vip vip_s 0 pwl(0 0.9 {t0+6*tper+30n} 0.9 {t0+6*tper+31n} 1.0)
Vin vin_s 0 pwl(0 0.9 {t0+6*tper+30n} 0.9 {t0+6*tper+31n} 0.8)
Rip vip_s vinp 50
Rin vin_s vinn 50

* resonators, the second fed straight from the first
Xr1 vdda 0 vinp vinn o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xr2 vdda 0 o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2
* comparator input
Cl2p o2p 0 20f
Cl2n o2n 0 20f

Bv1 v1d 0 v=v(o1p)-v(o1n)
Bv2 v2d 0 v=v(o2p)-v(o2n)

* Samples are read at the end of p2, where the outputs have settled, so the step is left to
* the error control.
.tran 1n 1.6u
.option klu
.control
save v1d v2d
run

* Samples at the end of each p2, then a least-squares fit of each stage's two coefficients:
* v[n] + v[n-2] = kin u[n-2] - kdac 0.8 d[n-2], with u the input (stage 1: x, stage 2: v1).
let t0 = 205.4e-9
let nn = 26
let i = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let pxx = 0
let pxd = 0
let pdd = 0
let pxr = 0
let pdr = 0
let sxx = 0
let sxd = 0
let sdd = 0
let sxr = 0
let sdr = 0
while i < nn
  let tt = t0 + (i + 1) * 50e-9 - 2e-9
  meas tran m1 find v(v1d) at=$&tt
  meas tran m2 find v(v2d) at=$&tt
  let d = 1
  if i % 2 = 0
    let d = -1
  end
  let x = 0
  if i >= 8
    let x = 0.2
  end
  echo "sample $&i v1 $&m1 v2 $&m2"
  if i >= 2
    let r1 = m1 + a2
    let r2 = m2 + b2
    let pxx = pxx + x * x
    let pxd = pxd + x * 0.8 * d
    let pdd = pdd + 0.64
    let pxr = pxr + x * r1
    let pdr = pdr + 0.8 * d * r1
    let sxx = sxx + a2 * a2
    let sxd = sxd + a2 * 0.8 * d
    let sdd = sdd + 0.64
    let sxr = sxr + a2 * r2
    let sdr = sdr + 0.8 * d * r2
  end
  let a2 = a1
  let a1 = m1
  let b2 = b1
  let b1 = m2
  let i = i + 1
end
let det1 = pxx * pdd - pxd * pxd
let k1_in = (pxr * pdd - pdr * pxd) / det1
let k1_dac = (pxd * pxr - pxx * pdr) / det1
let det2 = sxx * sdd - sxd * sxd
let k2_in = (sxr * sdd - sdr * sxd) / det2
let k2_dac = (sxd * sxr - sxx * sdr) / det2
echo "k1_in = $&k1_in"
echo "k1_dac = $&k1_dac"
echo "k2_in = $&k2_in"
echo "k2_dac = $&k2_dac"
rusage all
.endc
.end
