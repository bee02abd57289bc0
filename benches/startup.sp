* startup: bias generator start-up after supply ramps and power-down releases

* supply: 100 us ramp, then off and a 100 ns ramp
Vdd vdd_src 0 dc {vdd} pwl(0 0 100u {vdd} 120u {vdd} 120.1u 0 130u 0 130.1u {vdd})
Rdd vdd_src vdd 1
Cdd vdd 0 100p

* power-down: a 5 us pulse and a 200 ns pulse after start-up
Vpd pd_src 0 pwl(0 0 145u 0 145.1u {vdd} 150u {vdd} 150.1u 0 160u 0 160.1u {vdd} 160.3u {vdd} 160.4u 0)
Rpd pd_src pd 1k

Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50

Xbias vdd 0 pd vbn vbnc vbpc vbp bias

* both OTAs as load, clocks stopped with P2 high
Xota1 vdd 0 vcm vcm o1p o1n vcm vbn vbnc vbpc vbp 0 vdd vdd 0 ota
Xota2 vdd 0 vcm vcm o2p o2n vcm vbn vbnc vbpc vbp 0 vdd vdd 0 ota

.nodeset v(vbn)=0.8 v(vbp)=0.6

.control
* operating value: the DC solution at full supply, started near the working point because the
* zero-current state is a DC solution too

op
let ref = v(xbias.degen)
set refval = $&ref
echo "ref_degen_v = $&ref"
tran 10n 175u
let ref = $refval
meas tran after_slow find v(xbias.degen) at=115u
meas tran after_fast find v(xbias.degen) at=140u
meas tran after_pd find v(xbias.degen) at=158u
meas tran after_short find v(xbias.degen) at=170u
meas tran at_wake find v(xbias.degen) at=151.3u
meas tran ipd avg i(vdd) from=148u to=150u
let r_slow = after_slow/ref
let r_fast = after_fast/ref
let r_pd = after_pd/ref
let r_short = after_short/ref
let r_wake = at_wake/ref
let worst = r_slow
if abs(r_fast - 1) gt abs(worst - 1)
  let worst = r_fast
end
if abs(r_pd - 1) gt abs(worst - 1)
  let worst = r_pd
end
if abs(r_short - 1) gt abs(worst - 1)
  let worst = r_short
end
let pd_ua = abs(ipd)*1e6

* wake: last time the reference is more than 1% from its operating value after the PD release at 150 us
let band = abs(v(xbias.degen)/ref - 1)
let n = length(time)
let k = 0
let wake_end = 150.1u
while k < n
  if time[k] gt 150.1u
    if time[k] lt 158u
      if band[k] gt 0.01
        let wake_end = time[k]
      end
    end
  end
  let k = k + 1
end
let wake_us = wake_end*1e6 - 150.1

echo "start_ratio = $&worst"
echo "ratio_slow_ramp = $&r_slow"
echo "ratio_fast_ramp = $&r_fast"
echo "ratio_pd_release = $&r_pd"
echo "ratio_pd_short = $&r_short"
echo "ratio_at_1u2 = $&r_wake"
echo "wake_us = $&wake_us"
echo "pd_ua = $&pd_ua"
.endc
.end
