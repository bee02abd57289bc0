* settle: first resonator, 0.51 V per side steps in both directions, held through the next p1 with res2 sampling

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/ota1.spice
.include $ROOT/cells/p2p2.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clkgen.spice

* v[n] = -v[n-2] + (x - 0.8 d)/4 in differential volts, path B dumped in even periods and path A
* in odd ones. The input sampled in p1 of period k is dumped in p2 of k+1.
*
*   period  path  x (p1 before)  d    v[n]
*   0       B     0 (reset)      -1   +0.20
*   1       A     -0.40          +1   -0.30
*   2       B     -0.08          +1   -0.42
*   3       A     +0.40          -1   +0.60   step up, +1.02
*   4       B     +0.80          +1   +0.42
*   5       A     +0.80          +1   -0.60   step down, -1.02
*   6       B     0              -1   -0.22
* Reset and schedule move 0.4 ns after each rising CLK edge, as a flop's output would. The run
* ends about 4.5 ns after p1e falls in period 6, the last instant that is measured. Keep all
* four reset periods: with two, the settling figure at tt read 16.2 ns instead of 14.2.
.param tper=50n tr=0.2n nrst=4 t0={5n+nrst*tper} tdl=0.4n tend={t0+6*tper+30n}

* supplies, bias, clock generator and its schedule
.include $ROOT/benches/clocked_fixture.spice

* DAC bits, each changed 10 ns into a p1 of a period in which its path is not dumped
* path A: +1 in period 1, -1 in period 3, +1 in period 5; path B: -1, +1, +1, -1 in periods 0, 2, 4, 6
Vda da_s 0 pwl(0 {vdd} {t0+2*tper+10n} {vdd} {t0+2*tper+10n+tr} 0 {t0+4*tper+10n} 0 {t0+4*tper+10n+tr} {vdd})
Vdab dab_s 0 pwl(0 0 {t0+2*tper+10n} 0 {t0+2*tper+10n+tr} {vdd} {t0+4*tper+10n} {vdd} {t0+4*tper+10n+tr} 0)
Vdb db_s 0 pwl(0 0 {t0+tper+10n} 0 {t0+tper+10n+tr} {vdd} {t0+5*tper+10n} {vdd} {t0+5*tper+10n+tr} 0)
Vdbb dbb_s 0 pwl(0 {vdd} {t0+tper+10n} {vdd} {t0+tper+10n+tr} 0 {t0+5*tper+10n} 0 {t0+5*tper+10n+tr} {vdd})
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* differential input, changed 10 ns into each p2
.param x0=-0.40 x1=-0.08 x2=0.40 x3=0.80 x4=0.80 x5=0
.param tx={25n+10n}
Vip vip_s 0 pwl(0 0.9 {t0-tper+tx} 0.9 {t0-tper+tx+tr} {0.9+x0/2}
+ {t0+tx} {0.9+x0/2} {t0+tx+tr} {0.9+x1/2} {t0+tper+tx} {0.9+x1/2} {t0+tper+tx+tr} {0.9+x2/2}
+ {t0+2*tper+tx} {0.9+x2/2} {t0+2*tper+tx+tr} {0.9+x3/2} {t0+3*tper+tx} {0.9+x3/2} {t0+3*tper+tx+tr} {0.9+x4/2}
+ {t0+4*tper+tx} {0.9+x4/2} {t0+4*tper+tx+tr} {0.9+x5/2})
Vin vin_s 0 pwl(0 0.9 {t0-tper+tx} 0.9 {t0-tper+tx+tr} {0.9-x0/2}
+ {t0+tx} {0.9-x0/2} {t0+tx+tr} {0.9-x1/2} {t0+tper+tx} {0.9-x1/2} {t0+tper+tx+tr} {0.9-x2/2}
+ {t0+2*tper+tx} {0.9-x2/2} {t0+2*tper+tx+tr} {0.9-x3/2} {t0+3*tper+tx} {0.9-x3/2} {t0+3*tper+tx+tr} {0.9-x4/2}
+ {t0+4*tper+tx} {0.9-x4/2} {t0+4*tper+tx+tr} {0.9-x5/2})
Rip vip_s vinp 50
Rin vin_s vinn 50

* first resonator and its load, the second resonator
Xr1 vdda 0 vinp vinn o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xr2 vdda 0 o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2
Cl2p o2p 0 20f
Cl2n o2n 0 20f

Bv1 v1d 0 v=v(o1p)-v(o1n)

* Each phase is judged against its own end: the integration phase against the output at the end
* of p2, and the next stage's charge in p1 against the output when p1e falls. The end value is
* then held to the ideal step, so a compressed or clipped output fails there.
* A 0.1% band of a 1 V step is 1 mV, so the step is held to 0.1 ns while the output moves.
* KLU is not used here: at slow and -40 C it moved the end values by 1.5 mV and the settling
* figure from 17.8 to 18.5 ns.
.tran 0.1n {tend}
.option maxstep=0.1n
.control
save v1d p1 p2 p1e
run

let vh = vecmax(v(p2)) / 2
let tper = 50e-9
* t0 and nrst of the .param line: a control block cannot read them, so change both together
let t0 = 5e-9 + 4 * tper

* output at the end of each period, when p1e falls in the next one
let vend = vector(7)
let tend = vector(7)
foreach k 1 2 3 4 5
  let ta = t0 + ($k + 1) * tper
  meas tran te$k when v(p1e)=$&vh fall=1 from=$&ta
  let tat = te$k - 0.1e-9
  meas tran ve$k find v(v1d) at=$&tat
  let vend[$k] = ve$k
  let tend[$k] = te$k
end

* expected ends from the ideal equation and the measured ends two periods back
let xin = vector(7)
let xin[3] = 0.40
let xin[5] = 0.80
let dac = vector(7)
let dac[3] = -1
let dac[5] = 1
let settle_ns = 0
let step_error_pct = 0

foreach n 3 5
  let tfrom = t0 + $n * tper
  meas tran tp2_$n when v(p2)=$&vh rise=1 from=$&tfrom
  let tnext = t0 + ($n + 1) * tper - 2e-9
  meas tran tp1_$n when v(p1)=$&vh rise=1 from=$&tnext
  let tfall = tend[$n]
  let vfin = vend[$n]
  let vprev = vend[$n - 1]
  let expect = -vend[$n - 2] + (xin[$n] - 0.8 * dac[$n]) / 4
  let step = vfin - vprev
  let tol = 1e-3 * abs(step)

  * in the integration phase, from p2's rise, against the output just before p2 falls
  let trise = tp2_$n
  meas tran tp2f_$n when v(p2)=$&vh fall=1 from=$&trise
  let tp2end = tp2f_$n - 0.2e-9
  meas tran vp2end_$n find v(v1d) at=$&tp2end
  let err = abs(v(v1d) - vp2end_$n)
  let out = (err gt tol) * (time gt tp2_$n) * (time lt tp2end)
  let tlast = vecmax(time * out)
  let in_p2 = 0
  if tlast > tp2_$n
    let in_p2 = (tlast - tp2_$n) * 1e9
  end

  * the next stage's charge in p1, from p1's rise, against the output when p1e falls
  let err = abs(v(v1d) - vfin)
  let out = (err gt tol) * (time gt tp1_$n) * (time lt tfall)
  let tlast = vecmax(time * out)
  let in_p1 = 0
  if tlast > tp1_$n
    let in_p1 = (tlast - tp1_$n) * 1e9
  end

  let step_err = 100 * abs(vfin - expect) / abs(step)
  echo "step_{$n}_v = $&step"
  echo "end_{$n}_v = $&vfin"
  echo "expected_{$n}_v = $&expect"
  echo "settle_p2_{$n}_ns = $&in_p2"
  echo "settle_p1_{$n}_ns = $&in_p1"
  if in_p2 > settle_ns
    let settle_ns = in_p2
  end
  if in_p1 > settle_ns
    let settle_ns = in_p1
  end
  if step_err > step_error_pct
    let step_error_pct = step_err
  end
end

echo "settle_ns = $&settle_ns"
echo "step_error_pct = $&step_error_pct"

* waveform for the datasheet's plot
set wr_singlescale
wrdata settle_wave.txt v(v1d) v(p1e) v(p2)
rusage all
.endc
.end
