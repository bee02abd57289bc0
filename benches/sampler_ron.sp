* sampler_ron: resistance of the first network's input gate and top-plate path, switches held on

.param vin=0.9

* Path A's input gate and its VREFP DAC pair are held on together, so a 10 mV difference drives a
* DC current through the input gate, whose drop is read across it. The same is done for the
* top-plate path: sampling node gate, top-plate gate and dump gate into the virtual ground.
Vdda vdda 0 {vdd}
Vinp vinp 0 {vin}
Vinn vinn 0 0.9
Vrp vrefp vinp 10m
Vrn vrefn 0 0.5
Vcm vcm 0 0.9
Vgp vgp 0 0.91
Vgn vgn 0 0.9
Von voutp 0 0.9
Vop voutn 0 0.9
Vhi hi 0 {vdd}
Vlo lo 0 0
* P1E P1EB SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS
Xnet vdda 0 vinp vinn vgp vgn voutp voutn vrefp vrefn vcm
+ hi lo hi lo lo hi hi lo lo hi hi lo lo hi
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi p2p1

.control
save all
dc vinp 0.5 1.3 0.05
let ron = abs(v(vinp) - v(xnet.ap_b)) / abs(i(vrp))
let ron_in_max_ohm = vecmax(ron)
meas dc ron_in_ohm find ron at=0.9
let rt = abs(v(xnet.ap_t) - v(vcm)) / abs(i(vcm))
meas dc rtop_ohm find rt at=0.9
let lag_ps = ron_in_ohm * 0.5e-12 * 1e12
echo "ron_in_ohm = $&ron_in_ohm"
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "lag_ps = $&lag_ps"
echo "rtop_ohm = $&rtop_ohm"
.endc
.end
