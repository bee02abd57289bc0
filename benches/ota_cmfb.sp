* ota_cmfb: switched-capacitor CMFB settling and switch charge with the clocks running

Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias

* two-phase clock at 20 MHz, 1 ns dead time, 200 ps edges, fed through 50 ohm
Vp1 p1s 0 pulse(0 {vdd} 1n 200p 200p 22.6n 50n)
Vp1b p1bs 0 pulse({vdd} 0 1n 200p 200p 22.6n 50n)
Vp2 p2s 0 pulse(0 {vdd} 26n 200p 200p 22.6n 50n)
Vp2b p2bs 0 pulse({vdd} 0 26n 200p 200p 22.6n 50n)
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* held output: Co = 2 pF in feedback, 0.5 pF at each virtual ground, next-stage load 0.2 pF
Xota vdd 0 gp gn op on vcm vbn vbnc vbpc vbp p1 p1b p2 p2b ota
XCfp op gn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCfn on gp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cw_gp gp 0 0.5p
Cw_gn gn 0 0.5p
XClp op 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCln on 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* start with the output common mode 100 mV high and both virtual grounds at VCM
.ic v(gp)=0.9 v(gn)=0.9 v(op)=1.0 v(on)=1.0 v(xota.cmfb)=0.7

.control
tran 50p 2u 0 0.2n
let cm = (v(op) + v(on))/2
let dm = v(op) - v(on)
meas tran cm_end avg cm from=1.9u to=1.95u
meas tran cm_pp_hi max cm from=1.9u to=1.95u
meas tran cm_pp_lo min cm from=1.9u to=1.95u
meas tran dm_hi max dm from=1.9u to=1.95u
meas tran dm_lo min dm from=1.9u to=1.95u
meas tran dm_a find dm at=1.945u
meas tran dm_b find dm at=1.995u
let cm_error_mv = (cm_end - 0.9)*1e3
let cm_ripple_mv = (cm_pp_hi - cm_pp_lo)*1e3
let dm_ripple_uv = (dm_hi - dm_lo)*1e6
let dm_drift_uv = (dm_b - dm_a)*1e6
* settling of the output common mode from its 100 mV start, sampled at the end of every P1
meas tran cm_final find cm at=1.9235u
let period = 0
let settled = 0
while period lt 38
  let at = 23.5n + period*50n
  meas tran sample find cm at=$&at
  if abs(sample - cm_final) gt 1m
    let settled = at + 50n
  end
  let period = period + 1
end
let cm_settle_ns = settled*1e9
echo "cm_error_mv = $&cm_error_mv"
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "cm_settle_ns = $&cm_settle_ns"
echo "dm_ripple_uv = $&dm_ripple_uv"
echo "dm_drift_per_period_uv = $&dm_drift_uv"
.endc
.end
