* clkgen: dead times and held charges with the schedule moving inside the gap before p1

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice

* The schedule and reset move 0.15 ns after each rising CLK edge, inside the shortest gap.
.param tper=50n tr=0.2n nrst=4 t0={5n+nrst*tper} tdl=0.15n

* supplies, bias, clock generator and its schedule
.include $ROOT/benches/clocked_fixture.spice

* DAC bits held
Vda da_s 0 {vdd}
Vdab dab_s 0 0
Vdb db_s 0 0
Vdbb dbb_s 0 {vdd}
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* input held at +0.3 V differential
Vip vip_s 0 1.05
Rip vip_s vinp 50
Vin vin_s 0 0.75
Rin vin_s vinn 50

* both resonators as the phase lines' load
Xr1 vdda 0 vinp vinn o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xr2 vdda 0 o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2
Cl2p o2p 0 20f
Cl2n o2n 0 20f

* Keep the 0.1 ns step: at 0.3 or 1 ns the dead time from p1 to p2 read 0.05 ns longer.
.tran 0.1n {t0+7*tper}
.option klu
.control
save vddd p1 p1b p2 p2b strb la lb p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs clk
save @m.xr2.xnet.xap.xmtn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xap.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xap.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xap.xmgp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xap.xmzt.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr2.xnet.xan.xmtn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xan.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xan.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xan.xmgp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xan.xmzt.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr2.xnet.xk0.xmgpn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xk0.xmgpp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xk0.xmdpn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xk0.xmdpp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xk0.xmzgpa.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr2.xnet.xk0.xmgnn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xk0.xmgnp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xk0.xmdnn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr2.xnet.xk0.xmdnp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xr2.xnet.xk0.xmzgna.msky130_fd_pr__nfet_01v8_lvt[id]
run

* every phase line, for the timepoint table of benches/edge_points.py
wrdata clkgen_edges.txt clk p1 p1b p2 p2b strb la lb p1e p1eb sa sab sb sbb ta tab tb tbb dpa dpab dpb dpbb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs

meas tran vsup find v(vddd) at=1e-9
let half = vsup / 2

* Period 4: path A samples in p1, K0 leaves the loop at its end, and in p2 path B is dumped,
* K1 integrates and K2 is dumped. Period 5 begins with the schedule change.
let tc4 = 5e-9 + 8 * 50e-9
let wa = tc4 + 20e-9
let wb = tc4 + 32e-9
meas tran f1 when v(p1)=half fall=1 from=$&wa to=$&wb
meas tran f2 when v(sa)=half fall=1 from=$&wa to=$&wb
meas tran f3 when v(sab)=half rise=1 from=$&wa to=$&wb
meas tran f4 when v(i0)=half fall=1 from=$&wa to=$&wb
meas tran f5 when v(i0b)=half rise=1 from=$&wa to=$&wb
meas tran f6 when v(i0e)=half fall=1 from=$&wa to=$&wb
meas tran f7 when v(i0eb)=half rise=1 from=$&wa to=$&wb
meas tran r1 when v(p2)=half rise=1 from=$&wa to=$&wb
meas tran r2 when v(dpb)=half rise=1 from=$&wa to=$&wb
meas tran r3 when v(dpbb)=half fall=1 from=$&wa to=$&wb
meas tran r4 when v(i1)=half rise=1 from=$&wa to=$&wb
meas tran r5 when v(i1b)=half fall=1 from=$&wa to=$&wb
meas tran r6 when v(u2)=half rise=1 from=$&wa to=$&wb
meas tran r7 when v(u2b)=half fall=1 from=$&wa to=$&wb
meas tran r8 when v(gb)=half rise=1 from=$&wa to=$&wb
meas tran r9 when v(gbb)=half fall=1 from=$&wa to=$&wb
meas tran r10 when v(i1e)=half rise=1 from=$&wa to=$&wb
meas tran r11 when v(i1eb)=half fall=1 from=$&wa to=$&wb
let first_p2 = min(min(min(r1, r2), min(r3, r4)), min(min(r5, r6), min(r7, r8)))
let first_p2 = min(first_p2, min(r9, min(r10, r11)))
let last_p1 = max(max(max(f1, f2), max(f3, f4)), max(f5, max(f6, f7)))
let dead12 = first_p2 - last_p1

let tc5 = tc4 + 50e-9
let wa = tc5 - 5e-9
let wb = tc5 + 8e-9
meas tran g1 when v(p2)=half fall=1 from=$&wa to=$&wb
meas tran g2 when v(dpb)=half fall=1 from=$&wa to=$&wb
meas tran g3 when v(dpbb)=half rise=1 from=$&wa to=$&wb
meas tran g4 when v(u2)=half fall=1 from=$&wa to=$&wb
meas tran g5 when v(u2b)=half rise=1 from=$&wa to=$&wb
meas tran g6 when v(gb)=half fall=1 from=$&wa to=$&wb
meas tran g7 when v(gbb)=half rise=1 from=$&wa to=$&wb
meas tran h1 when v(p1e)=half rise=1 from=$&wa to=$&wb
meas tran h2 when v(p1eb)=half fall=1 from=$&wa to=$&wb
meas tran h3 when v(sb)=half rise=1 from=$&wa to=$&wb
meas tran h4 when v(sbb)=half fall=1 from=$&wa to=$&wb
meas tran h5 when v(tb)=half rise=1 from=$&wa to=$&wb
meas tran h6 when v(tbb)=half fall=1 from=$&wa to=$&wb
let last_p2 = max(max(max(g1, g2), max(g3, g4)), max(g5, max(g6, g7)))
let dead21 = min(min(min(h1, h2), min(h3, h4)), min(h5, h6)) - last_p2

* p1e must end before the top plates and the input gates let go
let wa = tc4 + 20e-9
let wb = tc4 + 32e-9
meas tran e1 when v(p1e)=half fall=1 from=$&wa to=$&wb
meas tran e2 when v(ta)=half fall=1 from=$&wa to=$&wb
let lead_top_ns = (e2 - e1) * 1e9
let lead_input_ns = (f2 - e2) * 1e9
let dead12_ns = dead12 * 1e9
let dead21_ns = dead21 * 1e9

* Virtual-ground lead: the later of the two virtual-ground lines against the earlier of the two
* lines that open the output, bottom-plate or DAC side, at half supply. Kk leaves the loop at
* the end of p1 of period 4 + k, path B is dumped in p2 of period 4 and path A in p2 of period 5.
let tc6 = tc5 + 50e-9
let wa = tc4 + 20e-9
let wb = tc4 + 32e-9
meas tran k0_vg_n when v(i0e)=half fall=1 from=$&wa to=$&wb
meas tran k0_vg_p when v(i0eb)=half rise=1 from=$&wa to=$&wb
meas tran k0_out_n when v(i0)=half fall=1 from=$&wa to=$&wb
meas tran k0_out_p when v(i0b)=half rise=1 from=$&wa to=$&wb
let wa = tc5 + 20e-9
let wb = tc5 + 32e-9
meas tran k1_vg_n when v(i1e)=half fall=1 from=$&wa to=$&wb
meas tran k1_vg_p when v(i1eb)=half rise=1 from=$&wa to=$&wb
meas tran k1_out_n when v(i1)=half fall=1 from=$&wa to=$&wb
meas tran k1_out_p when v(i1b)=half rise=1 from=$&wa to=$&wb
let wa = tc6 + 20e-9
let wb = tc6 + 32e-9
meas tran k2_vg_n when v(i2e)=half fall=1 from=$&wa to=$&wb
meas tran k2_vg_p when v(i2eb)=half rise=1 from=$&wa to=$&wb
meas tran k2_out_n when v(i2)=half fall=1 from=$&wa to=$&wb
meas tran k2_out_p when v(i2b)=half rise=1 from=$&wa to=$&wb
let lead_k0 = min(k0_out_n, k0_out_p) - max(k0_vg_n, k0_vg_p)
let lead_k1 = min(k1_out_n, k1_out_p) - max(k1_vg_n, k1_vg_p)
let lead_k2 = min(k2_out_n, k2_out_p) - max(k2_vg_n, k2_vg_p)
let vg_lead_k_ns = min(lead_k0, min(lead_k1, lead_k2)) * 1e9
let wa = tc5 - 5e-9
let wb = tc5 + 8e-9
meas tran b_vg_n when v(gb)=half fall=1 from=$&wa to=$&wb
meas tran b_vg_p when v(gbb)=half rise=1 from=$&wa to=$&wb
meas tran b_dump_n when v(dpb)=half fall=1 from=$&wa to=$&wb
meas tran b_dump_p when v(dpbb)=half rise=1 from=$&wa to=$&wb
let wa = tc6 - 5e-9
let wb = tc6 + 8e-9
meas tran a_vg_n when v(ga)=half fall=1 from=$&wa to=$&wb
meas tran a_vg_p when v(gab)=half rise=1 from=$&wa to=$&wb
meas tran a_dump_n when v(dpa)=half fall=1 from=$&wa to=$&wb
meas tran a_dump_p when v(dpab)=half rise=1 from=$&wa to=$&wb
let lead_b = min(b_dump_n, b_dump_p) - max(b_vg_n, b_vg_p)
let lead_a = min(a_dump_n, a_dump_p) - max(a_vg_n, a_vg_p)
let vg_lead_top_ns = min(lead_a, lead_b) * 1e9
let vg_lead_ns = min(vg_lead_k_ns, vg_lead_top_ns)

* The same lead from edge end to edge start: the virtual-ground gate is off once its lines are
* past 20 and 80% of the supply, and the other gate starts to let go when its lines are.
let low = vsup * 0.2
let high = vsup * 0.8
let wa = tc4 + 20e-9
let wb = tc4 + 32e-9
meas tran k0_vg_n_end when v(i0e)=low fall=1 from=$&wa to=$&wb
meas tran k0_vg_p_end when v(i0eb)=high rise=1 from=$&wa to=$&wb
meas tran k0_out_n_start when v(i0)=high fall=1 from=$&wa to=$&wb
meas tran k0_out_p_start when v(i0b)=low rise=1 from=$&wa to=$&wb
let wa = tc5 - 5e-9
let wb = tc5 + 8e-9
meas tran b_vg_n_end when v(gb)=low fall=1 from=$&wa to=$&wb
meas tran b_vg_p_end when v(gbb)=high rise=1 from=$&wa to=$&wb
meas tran b_dump_n_start when v(dpb)=high fall=1 from=$&wa to=$&wb
meas tran b_dump_p_start when v(dpbb)=low rise=1 from=$&wa to=$&wb
let edge_k0 = min(k0_out_n_start, k0_out_p_start) - max(k0_vg_n_end, k0_vg_p_end)
let edge_b = min(b_dump_n_start, b_dump_p_start) - max(b_vg_n_end, b_vg_p_end)
let vg_lead_edges_ns = min(edge_k0, edge_b) * 1e9

* Held charges across the schedule change at the start of period 5: on path A's top plates from
* the end of their sampling to just before their dump, and on K0's virtual-ground plates from
* leaving the loop to just before their dump, P side minus N side. A held node gains charge only
* through the channels of its off switches, so the charge is their drain current integrated. The
* voltage across a held capacitor is no measure, because its other plate floats too and follows
* its wiring neighbours. The probes sit in the second network, which every configuration
* simulates as a schematic, because an extracted layout does not keep device names.
let t1 = tc4 + 30e-9
let t2 = tc5 + 24e-9
let top_p = @m.xr2.xnet.xap.xmtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xap.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xap.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xap.xmgp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xap.xmzt.msky130_fd_pr__nfet_01v8_lvt[id]
let top_n = @m.xr2.xnet.xan.xmtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xan.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xan.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xan.xmgp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xan.xmzt.msky130_fd_pr__nfet_01v8_lvt[id]
let k0_p = @m.xr2.xnet.xk0.xmgpn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmgpp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmdpn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmdpp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmzgpa.msky130_fd_pr__nfet_01v8_lvt[id]
let k0_n = @m.xr2.xnet.xk0.xmgnn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmgnp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmdnn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmdnp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xnet.xk0.xmzgna.msky130_fd_pr__nfet_01v8_lvt[id]
let top_diff = top_p - top_n
let k0_diff = k0_p - k0_n
meas tran q_top integ top_diff from=$&t1 to=$&t2
meas tran q_k0 integ k0_diff from=$&t1 to=$&t2
let held_ci_fc = abs(q_top) * 1e15
let held_k_fc = abs(q_k0) * 1e15
meas tran q_top_p integ top_p from=$&t1 to=$&t2
let held_ci_p_fc = q_top_p * 1e15
echo "dead12_ns = $&dead12_ns"
echo "dead21_ns = $&dead21_ns"
echo "lead_top_ns = $&lead_top_ns"
echo "lead_input_ns = $&lead_input_ns"
echo "vg_lead_ns = $&vg_lead_ns"
echo "vg_lead_k_ns = $&vg_lead_k_ns"
echo "vg_lead_top_ns = $&vg_lead_top_ns"
echo "vg_lead_edges_ns = $&vg_lead_edges_ns"
echo "held_ci_fc = $&held_ci_fc"
echo "held_k_fc = $&held_k_fc"
echo "held_ci_p_fc = $&held_ci_p_fc"
rusage all
.endc
.end
