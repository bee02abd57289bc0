* feedback_factor: capacitive divider from each resonator's outputs to its virtual grounds while integrating

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp vrefp 0 1.3
Vrefn vrefn 0 0.5
Vin vin 0 0.9
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* RS slightly on gives the virtual grounds their DC level near VCM. Its conductance stays far below
* the capacitors' admittance at 1 MHz and only enters the imaginary part of 1/H below.
Vrs rs 0 1.1

* outputs driven differentially; the OTA's own output current goes into these sources
Vo1p o1p 0 dc 0.9 ac 0.5
Vo1n o1n 0 dc 0.9 ac -0.5
Vo2p o2p 0 dc 0.9 ac 0.5
Vo2n o2n 0 dc 0.9 ac -0.5

* p2 of period 1: K1 integrates, K2 is dumped, path A is dumped with its DAC bit high
* P1 P1B P2 P2B P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS DA DAB DB DBB
Xr1 vdd 0 vin vin o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp
+ lo hi hi lo lo hi lo hi lo hi lo hi lo hi hi lo lo hi
+ hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi lo hi hi lo rs hi lo hi lo res1
Xr2 vdd 0 vin vin o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp
+ lo hi hi lo lo hi lo hi lo hi lo hi lo hi hi lo lo hi
+ hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi lo hi hi lo rs hi lo hi lo res2

* MIM constants of the corner, for the capacitor values that go with the divider
Bmimca mim_ca 0 v={sw_cap_mim_ca*1e15}
Bmimdw mim_dw 0 v={sw_cap_mim_dw*1e6}

.nodeset v(vbn)=0.75

.control
set num_threads=1
option itl1=1000
op
let ca = v(mim_ca)
let dw = v(mim_dw)
echo "mim_ca_ff_per_um2 = $&ca"
echo "mim_dw_um = $&dw"
destroy

* With Yf the feedback capacitor's admittance and Y the rest of the node's, 1/H = 1 + Y/Yf, so the
* real part of 1/H is Ctotal/Cf whatever conductance the node has. Three frequencies check it.
ac dec 2 3e5 3e6
let h1 = (v(xr1.vgp) - v(xr1.vgn)) / (v(o1p) - v(o1n))
let h2 = (v(xr2.vgp) - v(xr2.vgn)) / (v(o2p) - v(o2n))
let beta1 = 1 / real(1 / h1)
let beta2 = 1 / real(1 / h2)
let k = 0
while k < 3
  set index = "$&k"
  let b1 = beta1[k]
  let b2 = beta2[k]
  echo "r1_beta_$index = $&b1"
  echo "r2_beta_$index = $&b2"
  let k = k + 1
end
rusage all
.endc
.end
