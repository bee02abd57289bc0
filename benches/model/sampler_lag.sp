* sampler_lag: resistance of each input gate of the extracted first resonator over the input level

* The gates under test are held on by DC levels together with both paths' dump and DAC gates. The
* side's reference sits 2 mV off the input, so a DC current flows through the input gate and its
* drop is read across it. The P side draws from VREFP, the N side from VREFN. Only one path's input
* gate is on at a time; the other path's bottom plates rest at the references without current.
Vdd vdd 0 {vdd}
Vin vin 0 0.9
Vrp vrefp vin 2m
Vrn vin vrefn 2m
Vcm vcm 0 0.9
Vop outp 0 0.9
Von outn 0 0.9
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* The dump and DAC gates are driven 1 V beyond the rails so that they stay far stronger than the
* input gate over the whole sweep. The drop across the input gate then stays near 1 mV, where a
* gate close to its threshold at the slow corner is still linear.
Vdh dachi 0 2.8
Vdl daclo 0 -1

* path A's input gates with vpath at 0, path B's with vpath at 1
Vpath path 0 0
Bsa sa 0 v=v(vdd)*(1-v(path))
Bsab sab 0 v=v(vdd)*v(path)
Bsb sb 0 v=v(vdd)*v(path)
Bsbb sbb 0 v=v(vdd)*(1-v(path))

* Every node gets a DC path: top plates through the sampling node to VCM, feedback capacitors
* between the virtual grounds and the held outputs, CMFB line on VBN.
* P1 P1B P2 P2B P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS DA DAB DB DBB
Xr vdd 0 vin vin outp outn vrefp vrefn vcm vbn vbnc vbpc vbp
+ hi lo hi lo hi lo sa sab sb sbb hi lo hi lo dachi daclo dachi daclo
+ dachi daclo dachi daclo hi lo hi lo hi lo hi lo hi lo hi lo lo hi lo hi lo hi lo dachi daclo dachi daclo res1

* MIM constants of the corner, for Ci1
Bmimca mim_ca 0 v={sw_cap_mim_ca*1e15}
Bmimdw mim_dw 0 v={sw_cap_mim_dw*1e6}

* drops near 1 mV on nodes near 1 V
.option reltol=1e-6 vntol=1e-9
.nodeset v(vbn)=0.75

.control
set num_threads=1
op
let ca = v(mim_ca)
let dw = v(mim_dw)
echo "mim_ca_ff_per_um2 = $&ca"
echo "mim_dw_um = $&dw"
destroy

dc vin 0.5 1.3 0.05
let count = length(v(vin))
let rap = (v(xr.xnet_ap_b) - v(vin)) / (-i(vrp))
let ran = (v(vin) - v(xr.xnet_an_b)) / (-i(vrn))
let k = 0
while k < count
  set index = "$&k"
  let level = v(vin)[k]
  let rp = rap[k]
  let rn = ran[k]
  echo "sampler_level_$index = $&level"
  echo "ron_ap_$index = $&rp"
  echo "ron_an_$index = $&rn"
  let k = k + 1
end
destroy

alter vpath dc = 1
dc vin 0.5 1.3 0.05
let count = length(v(vin))
let rbp = (v(xr.xnet_bp_b) - v(vin)) / (-i(vrp))
let rbn = (v(vin) - v(xr.xnet_bn_b)) / (-i(vrn))
let k = 0
while k < count
  set index = "$&k"
  let rp = rbp[k]
  let rn = rbn[k]
  echo "ron_bp_$index = $&rp"
  echo "ron_bn_$index = $&rn"
  let k = k + 1
end
rusage all
.endc
.end
