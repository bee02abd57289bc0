* comp_offset: comparator thresholds after a high and after a low decision, by bisection across strobes

Vdd vdd 0 {vdd}

* Each run strobes four times at 20 MHz: +50 mV, the level under test after a high decision, -50 mV,
* and the level under test after a low decision. The levels change while STRB is low.
Vafterhi afterhi 0 0
Vafterlo afterlo 0 0
Vstep step 0 pwl(0 0 35n 0 36n 1 85n 1 86n 2 135n 2 136n 3)
Bid vid 0 v=v(step)<0.5 ? 50m : v(step)<1.5 ? v(afterhi) : v(step)<2.5 ? -50m : v(afterlo)

* resonator outputs around 0.9 V, each side seen through 1 kohm and 0.4 pF (Co2 and the OTA output)
Bp inp_src 0 v=0.9+v(vid)/2
Bn inn_src 0 v=0.9-v(vid)/2
Rp inp_src inp 1k
Rn inn_src inn 1k
Cp inp 0 0.4p
Cn inn 0 0.4p

* strobe early in each period, DAC latches loading in between, reset before the first strobe
Vstrb strb_src 0 pulse(0 {vdd} 10n 100p 100p 10n 50n)
Vla la_src 0 pulse(0 {vdd} 25n 100p 100p 10n 100n)
Vlb lb_src 0 pulse(0 {vdd} 75n 100p 100p 10n 100n)
Vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rstrb strb_src strb 50
Rla la_src la 50
Rlb lb_src lb 50
Rrst rst_src rst 50

Xc vdd 0 inp inn strb la lb rst q qb da dab db dbb comp

* loads: the output buffer on Q, eight switch gates on each DAC line
Cq q 0 5f
Cqb qb 0 2f
Cda da 0 50f
Cdab dab 0 50f
Cdb db 0 50f
Cdbb dbb 0 50f

* The decision at a few microvolts depends on the time steps around the strobe edge. With these
* tolerances the thresholds came within two bisection steps of a run with 20 ps steps.
.option reltol=1e-4 trtol=1

.control
set num_threads=1
let span = 50m
let steps = 14
let half = 0.9
let lowhi = -50m
let highhi = 50m
let lowlo = -50m
let highlo = 50m
let preset_errors = 0
let unresolved = 0
let k = 0
while k < steps
  let levelhi = (lowhi + highhi) / 2
  let levello = (lowlo + highlo) / 2
  alter vafterhi dc = $&levelhi
  alter vafterlo dc = $&levello
  tran 0.5n 172n
  meas tran q1 find v(q) at=20n
  meas tran q2 find v(q) at=70n
  meas tran q3 find v(q) at=120n
  meas tran q4 find v(q) at=170n

  * the StrongARM must have resolved by the end of each strobe under test
  let latch = abs(v(xc.sn) - v(xc.sp))
  meas tran split2 find latch at=69.5n
  meas tran split4 find latch at=169.5n
  let unresolved = unresolved + (split2 lt half) + (split4 lt half)
  let preset_errors = preset_errors + (q1 lt half) + (q3 gt half)

  if q2 > half
    let highhi = levelhi
  else
    let lowhi = levelhi
  end
  if q4 > half
    let highlo = levello
  else
    let lowlo = levello
  end
  destroy
  let k = k + 1
end
let threshold_hi = (lowhi + highhi) / 2
let threshold_lo = (lowlo + highlo) / 2
let resolution = 2 * span / 2^steps
echo "comp_threshold_after_high_v = $&threshold_hi"
echo "comp_threshold_after_low_v = $&threshold_lo"
echo "comp_search_span_v = $&span"
echo "comp_resolution_v = $&resolution"
echo "comp_preset_errors = $&preset_errors"
echo "comp_unresolved = $&unresolved"
rusage all
.endc
.end
