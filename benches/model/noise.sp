* noise: OTA output noise of each resonator in its integrating feedback network

* Each network is one side's feedback capacitor (r1_cf, r2_cf) and everything else on the virtual
* ground (r1_cin, r2_cin, taken from the measured feedback factor), with the output load outside the
* OTA (r1_cl, r2_cl). model/block_figures.py sets these parameters. The input pair's own gate
* capacitance is part of r1_cin and r2_cin, so the control block takes it off the capacitors here.

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* drive of both networks' input capacitors
Vdrive drive 0 dc 0 ac 1
Bdriven driven 0 v=-v(drive)

* first resonator's OTA, CMFB phases frozen in the share state
Xamp1 vdd 0 ip1 in1 op1 on1 vcm vbn vbnc vbpc vbp lo hi hi lo ota
Cf1p op1 in1 {r1_cf}
Cf1n on1 ip1 {r1_cf}
Cin1p drive in1 {r1_cin}
Cin1n driven ip1 {r1_cin}
Cl1p op1 0 {r1_cl}
Cl1n on1 0 {r1_cl}

* second resonator's OTA
Xamp2 vdd 0 ip2 in2 op2 on2 vcm vbn vbnc vbpc vbp lo hi hi lo ota
Cf2p op2 in2 {r2_cf}
Cf2n on2 ip2 {r2_cf}
Cin2p drive in2 {r2_cin}
Cin2n driven ip2 {r2_cin}
Cl2p op2 0 {r2_cl}
Cl2n on2 0 {r2_cl}

* DC feedback through 1 GH sets the operating point and opens above 1 Hz
Bf1p f1p 0 v=v(op1)
Bf1n f1n 0 v=v(on1)
Lf1p f1p in1 1e9
Lf1n f1n ip1 1e9
Bf2p f2p 0 v=v(op2)
Bf2n f2n 0 v=v(on2)
Lf2p f2p in2 1e9
Lf2n f2n ip2 1e9

* CMFB lines: the servo gives them the level that the switched capacitors settle to
Bservo1 servo1 0 v=v(vbn)+(v(op1)+v(on1))/2-v(vcm)
Lservo1 servo1 xamp1.cmfb 1e9
Bservo2 servo2 0 v=v(vbn)+(v(op2)+v(on2))/2-v(vcm)
Lservo2 servo2 xamp2.cmfb 1e9

* corner temperature and the networks' input capacitors, read back by the control block
Btemp temp 0 v=temper
Bcin1 cin1 0 v={r1_cin}
Bcin2 cin2 0 v={r2_cin}

.nodeset v(vbn)=0.75

.control
set num_threads=1
option itl1=1000
op
let celsius = v(temp)
echo "temp_c = $&celsius"
let gate1 = @m.xamp1.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let gate2 = @m.xamp2.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let rest1 = v(cin1) - gate1
let rest2 = v(cin2) - gate2
echo "r1_ota_cgg_f = $&gate1"
echo "r2_ota_cgg_f = $&gate2"
alter cin1p = $&rest1
alter cin1n = $&rest1
alter cin2p = $&rest2
alter cin2n = $&rest2
destroy

* closed-loop bandwidth of each network
ac dec 20 1e5 1e10
let gain1 = abs(v(op1) - v(on1)) / 2
let gain2 = abs(v(op2) - v(on2)) / 2
meas ac dc1 find gain1 at=1e5
meas ac dc2 find gain2 at=1e5
let corner1 = dc1 / sqrt(2)
let corner2 = dc2 / sqrt(2)
meas ac bw1 when gain1=corner1 fall=1
meas ac bw2 when gain2=corner2 fall=1
echo "r1_closed_loop_gain = $&dc1"
echo "r2_closed_loop_gain = $&dc2"
echo "r1_closed_loop_bw_hz = $&bw1"
echo "r2_closed_loop_bw_hz = $&bw2"
destroy

* Output noise from 1 MHz to 10 GHz. Below 1 MHz the OTA's noise is a slow charge error that
* the loop puts near DC, outside the band at fs/4.
noise v(op1,on1) vdrive dec 20 1e6 1e10
* Output density at 20 MHz (point 26 of the sweep), inside the closed loop's band, where the
* OTA's input noise is white. The transient noise deck is sized from it.
setplot noise1
let density1 = onoise_spectrum[26]
let density1_hz = real(frequency[26])
echo "r1_onoise_density = $&density1"
echo "r1_onoise_density_hz = $&density1_hz"
setplot noise2
let total1 = onoise_total
echo "r1_ota_noise_v = $&total1"
destroy all
noise v(op2,on2) vdrive dec 20 1e6 1e10
setplot noise2
let total2 = onoise_total
echo "r2_ota_noise_v = $&total2"
rusage all
.endc
.end
