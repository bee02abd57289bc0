seq kit-cell netlist: clock count from PD release to RST_INT fall and DVALID rise
.include $ROOT/build/seq/seq_hd.spice

* Supply and stimulus
Vdd vddd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
Rclk clk_src clk 200
Vpd pd_src 0 pwl(0 {vdd} 110n {vdd} 110.2n 0)
Rpd pd_src pd 200

Xseq vddd 0 clk pd rst_int dvalid s0 s1 s2 s3 s4 s5 seq

* Gate loads of the clock generator
Cl_rst rst_int 0 10f
Cl_dv  dvalid  0 10f
Cl_s0  s0      0 10f
Cl_s1  s1      0 10f
Cl_s2  s2      0 10f
Cl_s3  s3      0 10f
Cl_s4  s4      0 10f
Cl_s5  s5      0 10f

.control
save v(clk) v(pd) v(rst_int) v(dvalid) v(s0) v(s1) v(s5)
tran 0.2n 1.8u
meas tran t_rst when v(rst_int)=0.85 fall=1
meas tran t_dvalid when v(dvalid)=0.85 rise=1
meas tran t_s1 when v(s1)=0.85 rise=1
* The first rising edge after the release is at 125 ns, and edges are counted from 1.
let rst_clocks = floor((t_rst - 125n) / 50n) + 1
let dvalid_clocks = floor((t_dvalid - 125n) / 50n) + 1
let s1_clocks = floor((t_s1 - 125n) / 50n) + 1
let dvalid_delay_ns = (t_dvalid - (125n + (dvalid_clocks - 1) * 50n)) * 1e9
echo "rst_clocks = $&rst_clocks"
echo "dvalid_clocks = $&dvalid_clocks"
echo "s1_clocks = $&s1_clocks"
echo "dvalid_delay_ns = $&dvalid_delay_ns"
.endc
.end
