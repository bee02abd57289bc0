* wake: power-down release to data-valid, and the bias error at data-valid
.include $ROOT/cells/tatra_top.spice
* The sequencer stays as kit cells, because no other deck runs its transistors through power-up
* with PD held high.
.include $ROOT/build/seq/seq_hd.spice

* supplies
Vdda_src vdda_src 0 pwl(0 0 100n {vdd})
Rdda vdda_src vdda_probe 0.5
Vprobe_a vdda_probe vdda 0
Vddd_src vddd_src 0 pwl(0 0 100n {vdd})
Rddd vddd_src vddd_probe 0.5
Vprobe_d vddd_probe vddd 0

* references
* They ramp with the supplies to keep the switch junctions off during power-up.
Vrefp_src vrefp_src 0 pwl(0 0 100n 1.3)
Rrefp vrefp_src vrefp 10
Vrefn_src vrefn_src 0 pwl(0 0 100n 0.5)
Rrefn vrefn_src vrefn 10
Vcm_src vcm_src 0 pwl(0 0 100n 0.9)
Rcm vcm_src vcm 10

* inputs at VCM
Vin_src vin_src 0 pwl(0 0 100n 0.9)
Rinp vin_src inp 100
Rinn vin_src inn 100

* clock and power-down
* PD is released at 205 ns, 20 ns ahead of a rising clock edge.
Vclk_src clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
Rclk clk_src clk 50
Vpd_src pd_src 0 pwl(0 {vdd} 205n {vdd} 205.2n 0)
Rpd pd_src pd 1k

Xtop vdda 0 vddd 0 inp inn vcm vrefp vrefn clk pd dout dvalid tatra_top
Cl_dout dout 0 50f
Cl_dvalid dvalid 0 50f

* KLU halves the run against the default sparse solver. Bypass skips devices whose terminals
* have not moved and takes another fifth off.
.option klu bypass=1

.control
* DVALID rises 29 clocks after the release, at 1.68 us, and the bias lines stop moving about two
* periods later. The run ends six periods after DVALID, which leaves the final window settled.
let tstop = 2u
let period = 50n
save v(vddd_src) v(pd) v(dvalid) i(vprobe_a) v(vdda) v(xtop.vbn) v(xtop.vbp)
tran 1n $&tstop

* PD release to DVALID, at half the supply
meas tran supply find v(vddd_src) at=150n
let half = supply / 2
meas tran t_release when v(pd)=$&half fall=1
meas tran t_valid when v(dvalid)=$&half rise=1
let wake_us = (t_valid - t_release) / 1u

* averaging windows
* One clock period ending at DVALID, and the last whole period of the run at the same clock phase
let t_from = t_valid - period
let t_last = t_valid + floor((tstop - 1n - t_valid) / period) * period
let t_first = t_last - period
let settled_periods = floor((t_last - t_valid) / period + 0.5)

* bias error from the analog supply current
* The VDDA current is the two OTA tails, their CMFB and the bias generator, so its average over a
* period stands for the OTA bias. It also moves with the loop's signal swing once RST_INT falls.
meas tran ia_valid avg i(vprobe_a) from=$&t_from to=$&t_valid
meas tran ia_final avg i(vprobe_a) from=$&t_first to=$&t_last
let bias_error_pct = 100 * abs(ia_valid / ia_final - 1)
let ia_valid_ma = ia_valid / 1m
let ia_final_ma = ia_final / 1m

* bias lines
* VBN sets the OTA tails and VBP their top sources (from VDDA). Near 1.1 mV on either line is a
* 1% change in current at the OTA's gm/id of 8 to 9.
let vsgp = v(vdda) - v(xtop.vbp)
meas tran vbn_valid avg v(xtop.vbn) from=$&t_from to=$&t_valid
meas tran vbn_final avg v(xtop.vbn) from=$&t_first to=$&t_last
meas tran vsgp_valid avg vsgp from=$&t_from to=$&t_valid
meas tran vsgp_final avg vsgp from=$&t_first to=$&t_last
let vbn_error_mv = abs(vbn_valid - vbn_final) / 1m
let vbp_error_mv = abs(vsgp_valid - vsgp_final) / 1m

echo "wake_us = $&wake_us"
* A DVALID later than 1.8 us leaves fewer than four periods to settle, so the bias figure is
* left out and its row fails for want of it. Lengthen the run if the wake count grows.
if settled_periods ge 4
  echo "bias_error_pct = $&bias_error_pct"
else
  echo "wake: only $&settled_periods periods after DVALID, too few for a final bias value"
end
echo "ia_valid_ma = $&ia_valid_ma"
echo "ia_final_ma = $&ia_final_ma"
echo "vbn_error_mv = $&vbn_error_mv"
echo "vbp_error_mv = $&vbp_error_mv"

* waveform for the datasheet's plot
set wr_singlescale
wrdata wake_wave.txt v(pd) v(dvalid) i(vprobe_a) v(xtop.vbn)

* CPU time for the post script
rusage all
.endc
.end
