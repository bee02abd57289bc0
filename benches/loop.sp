Tatra-Twopath whole loop: -6 dBFS tone on bin 65 of 256 from power-down release, 320 clocks

.include $ROOT/cells/tatra_top.spice
.include $ROOT/cells/seq_cosim.spice

* supplies and references
* The 0 V sources read each pin's current for the power figures.
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda_m 0.5
Vida vdda_m VDDA 0
Vddd vddd_s 0 {vdd}
Rddd vddd_s vddd_m 0.5
Vidd vddd_m VDDD 0
Vrefp refp_s 0 1.3
Rrefp refp_s refp_m 10
Virp refp_m VREFP 0
Vrefn refn_s 0 0.5
Rrefn refn_s refn_m 10
Virn refn_m VREFN 0
Vcm cm_s 0 0.9
Rcm cm_s cm_m 10
Vicm cm_m VCM 0

* clock and power-down
* PD is high while the supplies settle and falls at 205 ns, 5 ns before a rising edge.
Vclk clk_s 0 PULSE(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
Rclk clk_s CLK 50
Vpd pd_s 0 PWL(0 {vdd} 205n {vdd} 205.2n 0)
Rpd pd_s PD 1k

* input tone
* -6 dBFS is 0.2005 V peak a side. Its phase (281 degrees at the release) comes from the rule in
* model/loop_deck.py and is never retuned.
Vinp inp_s 0 SIN(0.9 0.200475 5.078125Meg 205n 0 281)
Vinn inn_s 0 SIN(0.9 -0.200475 5.078125Meg 205n 0 281)
Rinp inp_s INP 100
Rinn inn_s INN 100

Xdut VDDA 0 VDDD 0 INP INN VCM VREFP VREFN CLK PD DOUT DVALID tatra_top
Cdout DOUT 0 1p
Cdvalid DVALID 0 1p

.save v(clk) v(pd) v(dout) i(vida) i(vidd) i(virp) i(virn) i(vicm)

* KLU solves the extracted netlist's matrix in half the time of ngspice's default solver, and
* bypass skips the gates that sit still between clock edges (another 13%).
.option klu bypass=1

* The sequencer's XSPICE devices make ngspice lower trtol from 7 to 1 for the whole deck, which
* more than doubles the timepoints at each clock edge. Every other deck of the project runs at 7,
* so this one is set back to it (make loop_tolerance compares both at the three corners).
.control
set xtrtol=7
tran 1n 16.25u
wrdata loop.txt v(clk) v(pd) v(dout) i(vida) i(vidd) i(virp) i(virn) i(vicm)
rusage time tranpoints
.endc
.end
