* seq as its SystemVerilog in ngspice's d_cosim (Icarus), for the long decks
* The subcircuit shares its name and ports with the kit-cell view build/seq/seq_hd.spice, so a deck
* picks the view by the file it includes. Decks .include this file through $ROOT and never list it
* as a cell, because signoff fills in $ROOT only in a deck and the files it includes. The model
* build/seq/seq.vvp comes from make seq.
* VDDD and VSSD are not used: the outputs swing from ground to the corner's vdd.

.subckt seq VDDD VSSD CLK PD RST_INT DVALID S0 S1 S2 S3 S4 S5

* Input thresholds
* One threshold and no unknown band: Verilog counts 0 to x and x to 1 as two rising edges, so a
* slow clock edge through an unknown band would step the counter twice. The bridge delay stands
* for a kit flop's clock-to-output time.
ainputs [CLK PD] [clk_d pd_d] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.4n fall_delay=0.4n)

* Logic
alogic [clk_d pd_d] [rst_d dvalid_d s0_d s1_d s2_d s3_d s4_d s5_d] seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]

* Output drivers
aoutputs [rst_d dvalid_d s0_d s1_d s2_d s3_d s4_d s5_d] [rst_o dvalid_o s0_o s1_o s2_o s3_o s4_o s5_o] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
Rrst    rst_o    RST_INT 500  $ about a kit buf_4's output resistance
Rdvalid dvalid_o DVALID  500  $ same
Rs0     s0_o     S0      500  $ same
Rs1     s1_o     S1      500  $ same
Rs2     s2_o     S2      500  $ same
Rs3     s3_o     S3      500  $ same
Rs4     s4_o     S4      500  $ same
Rs5     s5_o     S5      500  $ same

.ends seq
