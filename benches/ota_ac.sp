* ota_ac: open-loop gain of ota and ota1 at the centre and at both edges of the output swing

.include $ROOT/cells/ota1.spice

.param vout=0

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* amplifiers, CMFB phases frozen in the share state
Xamp vdd 0 ip in op on vcm vbn vbnc vbpc vbp lo hi hi lo ota
Xamp1 vdd 0 ip1 in1 op1 on1 vcm vbn vbnc vbpc vbp lo hi hi lo ota1

* DC feedback through 1 GH holds the differential output at vout; open above 1 Hz
Bfp fbp 0 v=v(op)-{vout}/2
Bfn fbn 0 v=v(on)+{vout}/2
Lfp fbp in 1e9
Lfn fbn ip 1e9
Bfp1 fbp1 0 v=v(op1)-{vout}/2
Bfn1 fbn1 0 v=v(on1)+{vout}/2
Lfp1 fbp1 in1 1e9
Lfn1 fbn1 ip1 1e9

* AC drive through 1 F
Vac drive 0 dc 0 ac 1
Bdn driven 0 v=-v(drive)
Cdp drive ip 1
Cdn driven in 1
Cdp1 drive ip1 1
Cdn1 driven in1 1

* CMFB line: the servo gives it the level that the switched capacitors settle to
Bservo servo 0 v=v(vbn)+(v(op)+v(on))/2-v(vcm)
Lservo servo xamp.cmfb 1e9
Bservo1 servo1 0 v=v(vbn)+(v(op1)+v(on1))/2-v(vcm)
Lservo1 servo1 xamp1.cmfb 1e9

* The beta multiplier also has a zero-current solution, which a plain operating point can find.
* With both amplifiers in the deck Newton also needs the bias lines and the inputs started near
* their levels at slow, 1.7 V and -40 C. Node sets on the outputs sent the +0.6 V level at tt,
* 1.7 V and 85 C to a wrong solution, so the outputs are left free.
.nodeset v(vbn)=0.75 v(vbnc)=1.05 v(vbp)={vdd-0.8} v(vbpc)={vdd-1.25}
.nodeset v(ip)=0.9 v(in)=0.9 v(ip1)=0.9 v(in1)=0.9

.control
let gains = vector(3)
let gains1 = vector(3)
let levels = vector(3)
let levels[0] = -0.6
let levels[1] = 0
let levels[2] = 0.6
let k = 0
while k < 3
  let level = levels[k]
  alterparam vout = $&level
  reset
  ac lin 1 10 10
  let a = db(abs(v(op) - v(on)) / 2)
  let vodc = v(op) - v(on)
  let gains[k] = real(a)
  let a1 = db(abs(v(op1) - v(on1)) / 2)
  let gains1[k] = real(a1)
  let k = k + 1
end
let a0_db = gains[1]
let a0_neg_db = gains[0]
let a0_pos_db = gains[2]
let a0_swing_db = vecmin(gains)
echo "a0_db = $&a0_db"
echo "a0_neg_db = $&a0_neg_db"
echo "a0_pos_db = $&a0_pos_db"
echo "a0_swing_db = $&a0_swing_db"

* ota1, the first resonator's amplifier
let ota1_a0_db = gains1[1]
let ota1_a0_neg_db = gains1[0]
let ota1_a0_pos_db = gains1[2]
let ota1_a0_swing_db = vecmin(gains1)
echo "ota1_a0_db = $&ota1_a0_db"
echo "ota1_a0_neg_db = $&ota1_a0_neg_db"
echo "ota1_a0_pos_db = $&ota1_a0_pos_db"
echo "ota1_a0_swing_db = $&ota1_a0_swing_db"
.endc
.end
