* path_weight: input and DAC weights of path A and path B in the first resonator

.include $ROOT/cells/res2.spice

* Reset and schedule move 0.4 ns after each rising CLK edge, as a flop's output would. t0
* holds that delay (period 0 starts at the 205 ns edge), so tdl is zero.
.param tper=50n t0=205.4n tr=0.2n tdl=0

* supplies, bias, clock generator and its schedule
.include $ROOT/benches/clocked_fixture.spice

* The resonator idles at full scale matched by the DAC (x = +0.8 V, both bits high), where each
* dump moves almost no charge. Each path then gets two short bursts: two dumps with x = -0.8 V
* (input weight) and two with its bit low (DAC weight). The second dump of a burst returns the
* state to zero. Path B's input burst starts with dump 6, A's with 13, B's DAC burst with 20
* and A's with 27, so that every measured dump follows three idle states, and the idle dumps
* on either side of it are its reference.
* Path B's first dump after reset carries no input charge and moves -0.2 V, so its second
* dump gets x = 0 to bring that state back to zero.
Vip vip_s 0 pwl(0 1.3 {t0+30n} 1.3 {t0+31n} 0.9 {t0+tper+30n} 0.9 {t0+tper+31n} 1.3
+ {t0+4*tper+30n} 1.3 {t0+4*tper+31n} 0.5 {t0+5*tper+30n} 0.5 {t0+5*tper+31n} 1.3
+ {t0+6*tper+30n} 1.3 {t0+6*tper+31n} 0.5 {t0+7*tper+30n} 0.5 {t0+7*tper+31n} 1.3
+ {t0+11*tper+30n} 1.3 {t0+11*tper+31n} 0.5 {t0+12*tper+30n} 0.5 {t0+12*tper+31n} 1.3
+ {t0+13*tper+30n} 1.3 {t0+13*tper+31n} 0.5 {t0+14*tper+30n} 0.5 {t0+14*tper+31n} 1.3)
Vin vin_s 0 pwl(0 0.5 {t0+30n} 0.5 {t0+31n} 0.9 {t0+tper+30n} 0.9 {t0+tper+31n} 0.5
+ {t0+4*tper+30n} 0.5 {t0+4*tper+31n} 1.3 {t0+5*tper+30n} 1.3 {t0+5*tper+31n} 0.5
+ {t0+6*tper+30n} 0.5 {t0+6*tper+31n} 1.3 {t0+7*tper+30n} 1.3 {t0+7*tper+31n} 0.5
+ {t0+11*tper+30n} 0.5 {t0+11*tper+31n} 1.3 {t0+12*tper+30n} 1.3 {t0+12*tper+31n} 0.5
+ {t0+13*tper+30n} 0.5 {t0+13*tper+31n} 1.3 {t0+14*tper+30n} 1.3 {t0+14*tper+31n} 0.5)
Rip vip_s vinp 50
Rin vin_s vinn 50

* The bits move in the middle of p1, while no path dumps.
Vda da_s 0 pwl(0 {vdd} {t0+27*tper+12n} {vdd} {t0+27*tper+13n} 0 {t0+30*tper+12n} 0 {t0+30*tper+13n} {vdd})
Vdab dab_s 0 pwl(0 0 {t0+27*tper+12n} 0 {t0+27*tper+13n} {vdd} {t0+30*tper+12n} {vdd} {t0+30*tper+13n} 0)
Vdb db_s 0 pwl(0 {vdd} {t0+20*tper+12n} {vdd} {t0+20*tper+13n} 0 {t0+23*tper+12n} 0 {t0+23*tper+13n} {vdd})
Vdbb dbb_s 0 pwl(0 0 {t0+20*tper+12n} 0 {t0+20*tper+13n} {vdd} {t0+23*tper+12n} {vdd} {t0+23*tper+13n} 0)
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* resonator 1 as res1 joins it, loaded by resonator 2 and the comparator input
* The network and OTA are instantiated here rather than as res1, so that the twenty mismatch
* samples simulate the schematic's transistors instead of the drawn cell's finger-by-finger
* netlist. The path weights are set by the switches' own mismatch, which both carry alike.
Xota vdda 0 vgn vgp o1p o1n vcm vbn vbnc vbpc vbp p1 p1b p2 p2b ota1
Xnet vdda 0 vinp vinn vgp vgn o1p o1n vrefp vrefn vcm
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb p2p1
Xr2 vdda 0 o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2
Cl2p o2p 0 20f
Cl2n o2n 0 20f

* Every figure is read while the outputs are held, so the step is left to the error control.
.tran 1n 1.83u
.option klu
.control
save o1p o1n
run

* v[n] is taken late in p1 of period n + 1, when Kn leaves the loop and resonator 2 has its
* sample. Each dump moves r[n] = v[n] + v[n-2] = w_in x - w_dac 0.8 d + c.
let t0 = 205.4e-9
let periods = 32
let v = vector(periods) * 0
let i = 0
while i < periods
  let tt = t0 + (i + 1) * 50e-9 + 20e-9
  meas tran mp find v(o1p) at=$&tt
  meas tran mn find v(o1n) at=$&tt
  let v[i] = mp - mn
  let i = i + 1
end

* First dump of each burst against the mean of the idle dumps two before and four after it
* (x from +0.8 to -0.8 V, or d from +1 to -1). A dump also picks up about 1.5% of the other
* path's state of the period before, which the idle neighbours keep small. On the nominal
* circuit, taking one reference alone or sampling at the end of p2 moves the ratio figure by
* up to 0.15%, so that is about what the bench resolves.
let r = vector(periods) * 0
let n = 2
while n < periods
  let r[n] = v[n] + v[n - 2]
  let n = n + 1
end
let in_b = ((r[4] + r[10]) / 2 - r[6]) / 1.6
let in_a = ((r[11] + r[17]) / 2 - r[13]) / 1.6
let dac_b = (r[20] - (r[18] + r[24]) / 2) / 1.6
let dac_a = (r[27] - (r[25] + r[31]) / 2) / 1.6
let path_in_err_pct = abs(in_a / in_b - 1) * 100
let path_dac_err_pct = abs(dac_a / dac_b - 1) * 100
let path_ratio_err_pct = abs((in_a / dac_a) / (in_b / dac_b) - 1) * 100
echo "in_a = $&in_a"
echo "dac_a = $&dac_a"
echo "in_b = $&in_b"
echo "dac_b = $&dac_b"
echo "path_in_err_pct = $&path_in_err_pct"
echo "path_dac_err_pct = $&path_dac_err_pct"
echo "path_ratio_err_pct = $&path_ratio_err_pct"
rusage all
.endc
.end
