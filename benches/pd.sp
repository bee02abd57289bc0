* pd: power-down supply current with the clock stopped low, then high, and the references open
.include $ROOT/cells/tatra_top.spice
.include $ROOT/build/seq/seq_hd.spice

* supplies
Vdda_src vdda_src 0 pwl(0 0 100n {vdd})
Rdda vdda_src vdda_probe 0.5
Vprobe_a vdda_probe vdda 0
Vddd_src vddd_src 0 pwl(0 0 100n {vdd})
Rddd vddd_src vddd_probe 0.5
Vprobe_d vddd_probe vddd 0

* references disconnected
Rrefp vrefp 0 1G
Rrefn vrefn 0 1G
Rcm vcm 0 1G

* inputs at mid-supply
Vin_src vin_src 0 pwl(0 0 100n {vdd/2})
Rinp vin_src inp 100
Rinn vin_src inn 100

* clock and power-down
* The clock stays low for 2 us and then high for 2 us. PD is held high throughout.
Vclk_src clk_src 0 pwl(0 0 2u 0 2.0002u {vdd})
Rclk clk_src clk 50
Vpd_src pd_src 0 {vdd}
Rpd pd_src pd 1k

* The trapezoidal rule rings on the stiff supply resistance at these long steps, which biases a
* short average, so this deck integrates with Gear.
.option method=gear

* KLU halves the run against the default sparse solver.
.option klu

Xtop vdda 0 vddd 0 inp inn vcm vrefp vrefn clk pd dout dvalid tatra_top
Cl_dout dout 0 50f
Cl_dvalid dvalid 0 50f

.control
save i(vprobe_a) i(vprobe_d)
tran 10n 4u

* idle current over the last 200 ns of each clock level
meas tran ia_low avg i(vprobe_a) from=1.8u to=2u
meas tran id_low avg i(vprobe_d) from=1.8u to=2u
meas tran ia_high avg i(vprobe_a) from=3.8u to=4u
meas tran id_high avg i(vprobe_d) from=3.8u to=4u

let analog_low_ua = ia_low / 1u
let digital_low_ua = id_low / 1u
let analog_high_ua = ia_high / 1u
let digital_high_ua = id_high / 1u
let ipd_low_ua = analog_low_ua + digital_low_ua
let ipd_high_ua = analog_high_ua + digital_high_ua
let ipd_ua = (ipd_low_ua + ipd_high_ua + abs(ipd_low_ua - ipd_high_ua)) / 2

echo "ipd_ua = $&ipd_ua"
echo "ipd_low_ua = $&ipd_low_ua"
echo "ipd_high_ua = $&ipd_high_ua"
echo "analog_low_ua = $&analog_low_ua"
echo "digital_low_ua = $&digital_low_ua"
echo "analog_high_ua = $&analog_high_ua"
echo "digital_high_ua = $&digital_high_ua"

* CPU time for the post script
rusage all
.endc
.end
