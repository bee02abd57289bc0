* ota_ac: OTA open-loop gain over the output swing and closed-loop settling of a full-scale step

Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* open loop: differential input swept around 0.9 V, CMFB line held by a DC servo through 1 GH
Vid vid 0 0
Bip ip 0 v=0.9+v(vid)/2
Bin in 0 v=0.9-v(vid)/2
Xopen vdd 0 ip in op on vcm vbn vbnc vbpc vbp lo hi hi lo ota
Bservo1 servo1 0 v=v(vbn)+(v(op)+v(on))/2-v(vcm)
Lservo1 servo1 xopen.cmfb 1e9

* closed loop in the integrating phase: Co = 2 pF, 3 pF at the virtual ground (beta 0.4), 0.6 pF
* load, so that the effective load is 1.8 pF; a 0.408 V per side input step gives 0.51 V per side out
Vstep step 0 pwl(0 0 5n 0 5.2n 0.408)
Bsp sp 0 v=0.9+v(step)
Bsn sn 0 v=0.9-v(step)
Rsp sp spr 100
Rsn sn snr 100
Xclosed vdd 0 gp gn cp cn vcm vbn vbnc vbpc vbp lo hi hi lo ota
XCfp cp gn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCfn cn gp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsp spr gp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCsn snr gn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Cw_gp gp 0 0.5p
Cw_gn gn 0 0.5p
XClp cp 0 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCln cn 0 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
Ldcp cp gn 1e9
Ldcn cn gp 1e9
Bservo2 servo2 0 v=v(vbn)+(v(cp)+v(cn))/2-v(vcm)
Lservo2 servo2 xclosed.cmfb 1e9

.control
* gain over the swing
dc vid -30m 30m 40u
let vod = v(op) - v(on)
let gain = deriv(vod)
let gain_db = db(abs(gain))
let n = length(vod)
let k = 0
let a0 = 0
let a0_min = 1e9
let best = 1e9
while k < n
  if abs(vod[k]) lt best
    let best = abs(vod[k])
    let a0 = gain_db[k]
  end
  if abs(vod[k]) le 0.6
    if gain_db[k] lt a0_min
      let a0_min = gain_db[k]
    end
  end
  let k = k + 1
end
echo "a0_db = $&a0"
echo "a0_swing_db = $&a0_min"

* settling
tran 10p 50n
let vout = v(cp) - v(cn)
let final = vout[length(vout)-1]
meas tran vstart find v(cp) at=5n
let vstart = v(cp)[0]
let tol = 0.001*abs(final - (vout[0]))
let k = 0
let n = length(time)
let last = 5n
while k < n
  if abs(vout[k] - final) gt tol
    let last = time[k]
  end
  let k = k + 1
end
let settle_ns = (last - 5n)*1e9
let step_v = (final - vout[0])/2
let supply = abs(i(vdd)[0])*1e3
echo "settle_ns = $&settle_ns"
echo "step_per_side_v = $&step_v"
echo "supply_ma = $&supply"
.endc
.end
