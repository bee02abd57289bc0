* ota_loop: differential and common-mode loop gain of both resonators as built, in each phase

.include $ROOT/cells/ota.spice
.include $ROOT/cells/ota1.spice

.param vinj=1 iinj=0 pol=1

* Each resonator is its ota_core, ota_cmfb and network as res1 and res2 join them, with the
* phase lines held at the levels of one phase. The probes sit between the core's outputs and
* everything they drive (CMFB sense, feedback and dump switches, next-stage load), so both the
* differential and the common-mode loop pass through them, and every switch is in the loop.
* Inductors of 1 GH close the DC paths that the clocked switches provide in operation.
.subckt res1_case VDD VSS VCM VREFP VREFN VBN VBNC VBPC VBP
+ P1 P1B P2 P2B P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS DA DAB DB DBB
Xcore VDD VSS vgn vgp xp xn VCM VBN VBNC VBPC VBP P1 P1B P2 P2B cmfb ota1_core
Xcmfb VDD VSS yp yn cmfb VCM VBN P1 P1B P2 P2B ota1_cmfb
Xnet VDD VSS inp inn vgp vgn yp yn VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB p2p1

* input source impedance
Rinp inp VCM 100
Rinn inn VCM 100

* next stage, sampling v1 when SA or SB is high; its own OTA holds its virtual grounds and outputs
Xnext VDD VSS yn yp VCM VCM VCM VCM VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB p2p2

* extracted wiring of res1 on its virtual grounds and outputs
Cx_vgp vgp VSS {cx_vg}
Cx_vgn vgn VSS {cx_vg}
Cx_outp yp VSS {cx_out}
Cx_outn yn VSS {cx_out}

* probes
Vpp yp xp dc 0 ac {vinj}
Vpn yn xn dc 0 ac {vinj*pol}
Iip VSS xp dc 0 ac {iinj}
Iin VSS xn dc 0 ac {iinj*pol}

* DC paths
Ldcp yp vgp 1e9
Ldcn yn vgn 1e9
Bservo servo VSS v=v(VBN)+(v(yp)+v(yn))/2-v(VCM)
Lservo servo cmfb 1e9
Rpinp yp VCM {rpin}
Rpinn yn VCM {rpin}
.ends res1_case

.subckt res2_case VDD VSS VCM VREFP VREFN VBN VBNC VBPC VBP
+ P1 P1B P2 P2B P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS DA DAB DB DBB
Xcore VDD VSS vgn vgp xp xn VBN VBNC VBPC VBP cmfb ota_core
Xcmfb VDD VSS yp yn cmfb VCM VBN P1 P1B P2 P2B ota_cmfb
Xnet VDD VSS inp inn vgp vgn yp yn VREFP VREFN VCM
+ P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB
+ I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
+ DA DAB DB DBB p2p2

* input: the first resonator's output
Rinp inp VCM 100
Rinn inn VCM 100

* comparator, strobe low
Xcomp VDD VSS yn yp VSS VSS VSS VSS q qb da dab db dbb comp

* second resonator's own output loads, as in res2
XClp yp VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCln yn VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Cw_outp yp VSS 15f
Cw_outn yn VSS 15f

* probes
Vpp yp xp dc 0 ac {vinj}
Vpn yn xn dc 0 ac {vinj*pol}
Iip VSS xp dc 0 ac {iinj}
Iin VSS xn dc 0 ac {iinj*pol}

* DC paths
Ldcp yp vgp 1e9
Ldcn yn vgn 1e9
Bservo servo VSS v=v(VBN)+(v(yp)+v(yn))/2-v(VCM)
Lservo servo cmfb 1e9
Rpinp yp VCM {rpin}
Rpinn yn VCM {rpin}
.ends res2_case

* Wiring of the drawn res1 on each virtual ground and output, all of each net's extracted
* capacitance (coupling included), read from signoff's extraction of res1 by
*   awk '$1 ~ /^Cw/ { c[$2] += $4; c[$3] += $4 } END { print c["vgp"], c["vgn"], c["VOUTP"], c["VOUTN"] }' build/extracted/res1.spice
* which gave 181.0, 180.9, 179.6 and 176.9 fF.
.param cx_vg=181f cx_out=178f

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vrp vrefp 0 1.3
Vrn vrefn 0 0.5
Vpd pd 0 0
Xbias1 vdd 0 pd vbn1 vbnc1 vbpc1 vbp1 bias
Xbias2 vdd 0 pd vbn2 vbnc2 vbpc2 vbp2 bias
Vhi hi 0 {vdd}
Vlo lo 0 0
* The operating point comes in two steps. First each resonator's outputs are pinned to VCM
* through 1 ohm, so the core, the CMFB line and the bias lines settle with every loop held;
* then the pins open and the loop's own solution starts from those levels. The node sets are
* parameters, so the control block can hand the first step's levels to the second.
.param rpin=1
.param ns_vbn1=0.75 ns_vbn2=0.75 ns_vbnc1=1.05 ns_vbnc2=1.05 ns_vbp1={vdd-0.8} ns_vbp2={vdd-0.8}
.param ns_vbpc1={vdd-1.25} ns_vbpc2={vdd-1.25} ns_r1int_vgp=0.9 ns_r1int_vgn=0.9 ns_r1int_xp=0.9 ns_r1int_xn=0.9
.param ns_r1int_yp=0.9 ns_r1int_yn=0.9 ns_r1int_cmfb=0.75 ns_r1int_tail=0.3 ns_r1int_foldn={vdd-0.3} ns_r1int_foldp={vdd-0.3}
.param ns_r1int_sinkn=0.3 ns_r1int_sinkp=0.3 ns_r1smp_vgp=0.9 ns_r1smp_vgn=0.9 ns_r1smp_xp=0.9 ns_r1smp_xn=0.9
.param ns_r1smp_yp=0.9 ns_r1smp_yn=0.9 ns_r1smp_cmfb=0.75 ns_r1smp_tail=0.3 ns_r1smp_foldn={vdd-0.3} ns_r1smp_foldp={vdd-0.3}
.param ns_r1smp_sinkn=0.3 ns_r1smp_sinkp=0.3 ns_r2int_vgp=0.9 ns_r2int_vgn=0.9 ns_r2int_xp=0.9 ns_r2int_xn=0.9
.param ns_r2int_yp=0.9 ns_r2int_yn=0.9 ns_r2int_cmfb=0.75 ns_r2int_tail=0.3 ns_r2int_foldn={vdd-0.3} ns_r2int_foldp={vdd-0.3}
.param ns_r2int_sinkn=0.3 ns_r2int_sinkp=0.3 ns_r2smp_vgp=0.9 ns_r2smp_vgn=0.9 ns_r2smp_xp=0.9 ns_r2smp_xn=0.9
.param ns_r2smp_yp=0.9 ns_r2smp_yn=0.9 ns_r2smp_cmfb=0.75 ns_r2smp_tail=0.3 ns_r2smp_foldn={vdd-0.3} ns_r2smp_foldp={vdd-0.3}
.param ns_r2smp_sinkn=0.3 ns_r2smp_sinkp=0.3
.option itl1=400 itl6=400
.nodeset v(vbn1)={ns_vbn1} v(vbn2)={ns_vbn2} v(vbnc1)={ns_vbnc1} v(vbnc2)={ns_vbnc2} v(vbp1)={ns_vbp1} v(vbp2)={ns_vbp2} v(vbpc1)={ns_vbpc1} v(vbpc2)={ns_vbpc2}
.nodeset v(xr1int.vgp)={ns_r1int_vgp} v(xr1int.vgn)={ns_r1int_vgn} v(xr1int.xp)={ns_r1int_xp} v(xr1int.xn)={ns_r1int_xn} v(xr1int.yp)={ns_r1int_yp} v(xr1int.yn)={ns_r1int_yn} v(xr1int.cmfb)={ns_r1int_cmfb} v(xr1int.xcore.tail)={ns_r1int_tail} v(xr1int.xcore.foldn)={ns_r1int_foldn} v(xr1int.xcore.foldp)={ns_r1int_foldp} v(xr1int.xcore.sinkn)={ns_r1int_sinkn} v(xr1int.xcore.sinkp)={ns_r1int_sinkp}
.nodeset v(xr1smp.vgp)={ns_r1smp_vgp} v(xr1smp.vgn)={ns_r1smp_vgn} v(xr1smp.xp)={ns_r1smp_xp} v(xr1smp.xn)={ns_r1smp_xn} v(xr1smp.yp)={ns_r1smp_yp} v(xr1smp.yn)={ns_r1smp_yn} v(xr1smp.cmfb)={ns_r1smp_cmfb} v(xr1smp.xcore.tail)={ns_r1smp_tail} v(xr1smp.xcore.foldn)={ns_r1smp_foldn} v(xr1smp.xcore.foldp)={ns_r1smp_foldp} v(xr1smp.xcore.sinkn)={ns_r1smp_sinkn} v(xr1smp.xcore.sinkp)={ns_r1smp_sinkp}
.nodeset v(xr2int.vgp)={ns_r2int_vgp} v(xr2int.vgn)={ns_r2int_vgn} v(xr2int.xp)={ns_r2int_xp} v(xr2int.xn)={ns_r2int_xn} v(xr2int.yp)={ns_r2int_yp} v(xr2int.yn)={ns_r2int_yn} v(xr2int.cmfb)={ns_r2int_cmfb} v(xr2int.xcore.tail)={ns_r2int_tail} v(xr2int.xcore.foldn)={ns_r2int_foldn} v(xr2int.xcore.foldp)={ns_r2int_foldp} v(xr2int.xcore.sinkn)={ns_r2int_sinkn} v(xr2int.xcore.sinkp)={ns_r2int_sinkp}
.nodeset v(xr2smp.vgp)={ns_r2smp_vgp} v(xr2smp.vgn)={ns_r2smp_vgn} v(xr2smp.xp)={ns_r2smp_xp} v(xr2smp.xn)={ns_r2smp_xn} v(xr2smp.yp)={ns_r2smp_yp} v(xr2smp.yn)={ns_r2smp_yn} v(xr2smp.cmfb)={ns_r2smp_cmfb} v(xr2smp.xcore.tail)={ns_r2smp_tail} v(xr2smp.xcore.foldn)={ns_r2smp_foldn} v(xr2smp.xcore.foldp)={ns_r2smp_foldp} v(xr2smp.xcore.sinkn)={ns_r2smp_sinkn} v(xr2smp.xcore.sinkp)={ns_r2smp_sinkp}

* Integration phase, p2 of period 0: K0 integrates, K1 is dumped, path B is dumped.
* Sampling phase, p1 of period 1: K0 holds the output, path B samples.
*       P1 P1B P2 P2B P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS DA DAB DB DBB
Xr1int vdd 0 vcm vrefp vrefn vbn1 vbnc1 vbpc1 vbp1
+ lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi lo lo hi res1_case
Xr1smp vdd 0 vcm vrefp vrefn vbn1 vbnc1 vbpc1 vbp1
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi
+ lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi res1_case
Xr2int vdd 0 vcm vrefp vrefn vbn2 vbnc2 vbpc2 vbp2
+ lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi lo lo hi res2_case
Xr2smp vdd 0 vcm vrefp vrefn vbn2 vbnc2 vbpc2 vbp2
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi
+ lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi res2_case

.control
set cases = ( r1int r1smp r2int r2smp )

* operating point with the outputs pinned, then its levels as the node sets of the open loop
op
foreach node vbn1 vbn2 vbnc1 vbnc2 vbp1 vbp2 vbpc1 vbpc2
  let level = v($node)
  alterparam ns_{$node} = $&level
end
foreach case $cases
  foreach node vgp vgn xp xn yp yn cmfb
    let level = v(x{$case}.{$node})
    alterparam ns_{$case}_{$node} = $&level
  end
  foreach node tail foldn foldp sinkn sinkp
    let level = v(x{$case}.xcore.{$node})
    alterparam ns_{$case}_{$node} = $&level
  end
end
alterparam rpin = 1e15
setplot const
let pm_dm = 360
let pm_cm = 360

foreach sign -1 1
  alterparam pol=$sign
  let pol = $sign
  if pol < 0
    set mode = dm
  else
    set mode = cm
  end

  * voltage injection
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 40 1e4 1e10
  set vplot = $curplot
  foreach case $cases
    let vx = v(x{$case}.xp) + pol*v(x{$case}.xn)
    let vy = v(x{$case}.yp) + pol*v(x{$case}.yn)
    let tv_{$case} = -vx/vy
  end

  * current injection
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 40 1e4 1e10

  foreach case $cases
    let iv = i(v.x{$case}.vpp) + pol*i(v.x{$case}.vpn)
    let tv = {$vplot}.tv_{$case}
    let ti = (1 + pol*pol + iv)/(-iv)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = real(db(loop))
    let loop_deg = real(cph(loop))*180/pi
    let n = length(loop_db)
    let k = 1
    let fc = 0
    let pm = -999
    while k < n
      if loop_db[k] <= 0
        if loop_db[k-1] > 0
          let w = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
          let fc = exp(ln(real(frequency[k-1])) + w*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
          let pm = 180 + loop_deg[k-1] + w*(loop_deg[k] - loop_deg[k-1])
          break
        end
      end
      let k = k + 1
    end
    let a0 = loop_db[0]
    let fc = fc/1e6
    echo "pm_{$case}_{$mode}_deg = $&pm"
    echo "fc_{$case}_{$mode}_mhz = $&fc"
    echo "t0_{$case}_{$mode}_db = $&a0"
    if pol < 0
      if pm < pm_dm
        let pm_dm = pm
      end
    else
      if pm < pm_cm
        let pm_cm = pm
      end
    end
  end
end

echo "pm_deg = $&pm_dm"
echo "cm_pm_deg = $&pm_cm"
.endc
.end
