* ota_loop: differential and common-mode loop gain of both resonators' OTAs in each phase

.param vinj=1 iinj=0 pol=1

* The ota cell is ota_core and ota_cmfb joined at its outputs. Here the probes sit between the
* core's outputs and everything they drive, the CMFB sense included, so that both the differential
* and the common-mode loop pass through them.
* One resonator phase with its switches frozen: Co in feedback, the dumped capacitor and Ci joined
* to the virtual ground through a switch that P2 closes, far plates on VCM (AC ground), parasitic
* cpar at the virtual ground, and a MIM load cload at each output.
* Inductors of 1 GH close the DC paths that the switches provide in operation and are open above 1 kHz.
.subckt loop_case VDD VSS VCM VBN VBNC VBPC VBP P1 P1B P2 P2B
+ co=2p cdump=2p ci=0.5p cpar=0.5p cload=0.2p
Xcore VDD VSS vgp vgn xp xn VBN VBNC VBPC VBP cmfb ota_core
Xcmfb VDD VSS yp yn cmfb VCM VBN P1 P1B P2 P2B ota_cmfb

* probes
Vpp yp xp dc 0 ac {vinj}
Vpn yn xn dc 0 ac {vinj*pol}
Iip VSS xp dc 0 ac {iinj}
Iin VSS xn dc 0 ac {iinj*pol}

* feedback and virtual-ground network
XCop yp vgn sky130_fd_pr__cap_mim_m3_1 w={sqrt(co/2e-15)-0.15} l={sqrt(co/2e-15)-0.15}
XCon yn vgp sky130_fd_pr__cap_mim_m3_1 w={sqrt(co/2e-15)-0.15} l={sqrt(co/2e-15)-0.15}
XCdp dp VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdump/2e-15)-0.15} l={sqrt(cdump/2e-15)-0.15}
XCdn dn VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdump/2e-15)-0.15} l={sqrt(cdump/2e-15)-0.15}
XCip dp VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2e-15)-0.15} l={sqrt(ci/2e-15)-0.15}
XCin dn VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2e-15)-0.15} l={sqrt(ci/2e-15)-0.15}
XSdp vgp P2 dp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSdn vgn P2 dn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Cw_vgp vgp VSS {cpar}
Cw_vgn vgn VSS {cpar}
XClp yp VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/2e-15)-0.15} l={sqrt(cload/2e-15)-0.15}
XCln yn VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/2e-15)-0.15} l={sqrt(cload/2e-15)-0.15}

* DC paths: the servo gives the CMFB line the DC level that the switched capacitors settle to
Ldcp yp vgn 1e9
Ldcn yn vgp 1e9
Bservo servo VSS v=v(VBN)+(v(yp)+v(yn))/2-v(VCM)
Lservo servo cmfb 1e9
.ends loop_case

* The whole cell, for the differential loop alone: its CMFB sense sits on the driver side here.
.subckt loop_cell VDD VSS VCM VBN VBNC VBPC VBP P1 P1B P2 P2B
+ co=2p cdump=2p ci=0.5p cpar=0.5p cload=0.2p
Xota VDD VSS vgp vgn xp xn VCM VBN VBNC VBPC VBP P1 P1B P2 P2B ota

* probes
Vpp yp xp dc 0 ac {vinj}
Vpn yn xn dc 0 ac {vinj*pol}
Iip VSS xp dc 0 ac {iinj}
Iin VSS xn dc 0 ac {iinj*pol}

* feedback and virtual-ground network
XCop yp vgn sky130_fd_pr__cap_mim_m3_1 w={sqrt(co/2e-15)-0.15} l={sqrt(co/2e-15)-0.15}
XCon yn vgp sky130_fd_pr__cap_mim_m3_1 w={sqrt(co/2e-15)-0.15} l={sqrt(co/2e-15)-0.15}
XCdp dp VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdump/2e-15)-0.15} l={sqrt(cdump/2e-15)-0.15}
XCdn dn VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdump/2e-15)-0.15} l={sqrt(cdump/2e-15)-0.15}
XCip dp VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2e-15)-0.15} l={sqrt(ci/2e-15)-0.15}
XCin dn VCM sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2e-15)-0.15} l={sqrt(ci/2e-15)-0.15}
XSdp vgp P2 dp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSdn vgn P2 dn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Cw_vgp vgp VSS {cpar}
Cw_vgn vgn VSS {cpar}
XClp yp VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/2e-15)-0.15} l={sqrt(cload/2e-15)-0.15}
XCln yn VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/2e-15)-0.15} l={sqrt(cload/2e-15)-0.15}

* DC paths: the servo gives the CMFB line the DC level that the switched capacitors settle to
Ldcp yp vgn 1e9
Ldcn yn vgp 1e9
Bservo servo VSS v=v(VBN)+(v(yp)+v(yn))/2-v(VCM)
Lservo servo xota.cmfb 1e9
.ends loop_cell

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vpd pd 0 0
Xbias1 vdd 0 pd vbn1 vbnc1 vbpc1 vbp1 bias
Xbias2 vdd 0 pd vbn2 vbnc2 vbpc2 vbp2 bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* first resonator: integrating phase (beta 0.4) and sampling phase (beta 0.8)
Xr1int vdd 0 vcm vbn1 vbnc1 vbpc1 vbp1 lo hi hi lo loop_case co=2p cdump=2p ci=0.5p cpar=0.5p cload=0.6p
Xr1smp vdd 0 vcm vbn1 vbnc1 vbpc1 vbp1 hi lo lo hi loop_case co=2p cdump=2p ci=0.5p cpar=0.5p cload=0.2p

* second resonator: integrating phase and sampling phase into the comparator
Xr2int vdd 0 vcm vbn2 vbnc2 vbpc2 vbp2 lo hi hi lo loop_case co=0.4p cdump=0.4p ci=0.2p cpar=0.1p cload=0.03p
Xr2smp vdd 0 vcm vbn2 vbnc2 vbpc2 vbp2 hi lo lo hi loop_case co=0.4p cdump=0.4p ci=0.2p cpar=0.1p cload=0.03p
Xr2cell vdd 0 vcm vbn2 vbnc2 vbpc2 vbp2 hi lo lo hi loop_cell co=0.4p cdump=0.4p ci=0.2p cpar=0.1p cload=0.03p

.control
set cases = ( r1int r1smp r2int r2smp )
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
  if pol < 0
    set cases = ( r1int r1smp r2int r2smp r2cell )
  else
    set cases = ( r1int r1smp r2int r2smp )
  end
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
