* noise_tran: thermal noise of the first resonator's OTA that stays in its state

* Two copies of the first resonator run side by side on the same clock: one with a seeded random
* source in series with each OTA input, one quiet. model/block_figures.py sizes the sources
* (noise_sigma_v every noise_step_s) from the OTA's white input noise in noise.sp. The sources are
* on only from the start of p2 to 2 ns into p1, so that each copy's output settles quietly before
* it is read at the fall of p1. What remains is the noise that the capacitors took off the virtual
* ground. The copies are the schematic OTA and network with the wire loads that the extraction
* of res1 gives (181 fF on each virtual ground, 178 fF on each output).
.param tper=50n tr=0.2n t0=55.4n

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrp vrp_s 0 1.3
Rrp vrp_s vrefp 5
Crp vrefp 0 1n
Vrn vrn_s 0 0.5
Rrn vrn_s vrefn 5
Crn vrefn 0 1n
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 5
Ccm vcm 0 1n

* bias, started by the operating point
Vpd pd 0 0
Xbias vdda 0 pd vbn vbnc vbpc vbp bias

* clock, reset and schedule
* The schedule and reset move 0.4 ns after each rising CLK edge, as a flop's output would.
Vclk clk_s 0 pulse(0 {vdd} 5n {tr} {tr} {tper/2-tr} {tper})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
Vs0 s0_s 0 pulse({vdd} 0 {t0+tper} {tr} {tr} {5*tper-tr} {6*tper})
Vs1 s1_s 0 pulse(0 {vdd} {t0+tper} {tr} {tr} {tper-tr} {6*tper})
Vs2 s2_s 0 pulse(0 {vdd} {t0+2*tper} {tr} {tr} {tper-tr} {6*tper})
Vs3 s3_s 0 pulse(0 {vdd} {t0+3*tper} {tr} {tr} {tper-tr} {6*tper})
Vs4 s4_s 0 pulse(0 {vdd} {t0+4*tper} {tr} {tr} {tper-tr} {6*tper})
Vs5 s5_s 0 pulse(0 {vdd} {t0+5*tper} {tr} {tr} {tper-tr} {6*tper})
Rrst rst_s rst 500
Rs0 s0_s s0 500
Rs1 s1_s s1 500
Rs2 s2_s s2 500
Rs3 s3_s s3 500
Rs4 s4_s s4 500
Rs5 s5_s s5 500
Xclk vddd 0 clk rst s0 s1 s2 s3 s4 s5 p1 p1b p2 p2b strb la lb
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs clkgen

* idle input at full scale, matched by both DAC bits, so the states stay near zero
Vip vinp 0 1.3
Vin vinn 0 0.5
Vda da 0 {vdd}
Vdab dab 0 0
Vdb db 0 {vdd}
Vdbb dbb 0 0

* quiet copy
Xotaq vdda 0 gqn gqp oqp oqn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b ota1
Xnetq vdda 0 vinp vinn gqp gqn oqp oqn vrefp vrefn vcm
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb p2p1

* noisy copy, a source in series with each OTA input
Xotan vdda 0 gno gpo onp onn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b ota1
Xnetn vdda 0 vinp vinn gnp gnn onp onn vrefp vrefn vcm
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb p2p1
* The random steps start a third of a step late, so that none coincides with the breakpoint of
* the hold release, which stops ngspice with a time step too small.
Vrandp randp 0 dc 0 trrandom(2 {noise_step_s} {noise_step_s/3} {noise_sigma_v} 0)
Vrandn randn 0 dc 0 trrandom(2 {noise_step_s} {noise_step_s/3} {noise_sigma_v} 0)
Vwin win 0 pulse(0 1 {t0-24n} 0.1n 0.1n 27.5n {tper})
Bgatep gatep 0 v=v(randp)*v(win)
Bgaten gaten 0 v=v(randn)*v(win)
* The random steps are rounded off with a time constant of 40% of a step, so that the inputs see
* no voltage step; the white density below 1 GHz is kept.
Rsmp gatep smp 1k
Csmp smp 0 {0.4*noise_step_s/1k}
Rsmn gaten smn 1k
Csmn smn 0 {0.4*noise_step_s/1k}
Enp gpo gnp smp 0 1
Enn gno gnn smn 0 1

* wire loads from the extraction of res1
Cgqp gqp 0 181f
Cgqn gqn 0 181f
Cgnp gnp 0 181f
Cgnn gnn 0 181f
Coqp oqp 0 178f
Coqn oqn 0 178f
Conp onp 0 178f
Conn onn 0 178f

* common-mode start, as in coef.sp
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vhold hold 0 pwl(0 1 2n 1 2.2n 0)
Shqp oqp vcm hold 0 hold
Shqn oqn vcm hold 0 hold
Shqc xotaq.cmfb vbn hold 0 hold
Shnp onp vcm hold 0 hold
Shnn onn vcm hold 0 hold
Shnc xotan.cmfb vbn hold 0 hold

.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0
.option itl1=1000

.tran {noise_step_s} {tend}
.control
set num_threads=1
save oqp oqn onp onn p1 win
run
let quiet = v(oqp) - v(oqn)
let noisy = v(onp) - v(onn)
let p1 = v(p1)
let win = v(win)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noise_wave.txt quiet noisy p1 win
rusage all
.endc
.end
