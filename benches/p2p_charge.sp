* p2p_charge: charge errors of the first network, input at full scale and matched by the DAC

.include $ROOT/cells/res1.spice
.include $ROOT/cells/res2.spice

* Reset and schedule move 0.4 ns after each rising CLK edge, as a flop's output would. t0
* holds that delay (period 0 starts at the 1005 ns edge), so tdl is zero.
.param tper=50n t0=1005.4n tr=0.2n tdl=0

* supplies, bias, clock generator and its schedule
.include $ROOT/benches/clocked_fixture.spice

* DAC bits held high on both paths, so that a path difference is not a DAC difference
Vda da_s 0 {vdd}
Vdab dab_s 0 0
Vdb db_s 0 {vdd}
Vdbb dbb_s 0 0
Rda da_s da 500
Rdab dab_s dab 500
Rdb db_s db 500
Rdbb dbb_s dbb 500

* Input at +0.8 V, which the high DAC bits cancel in every dump. The sample taken in period 1
* is zero, so that it cancels the reset capacitor dumped in period 0 and both paths start empty.
Vip vip_s 0 pwl(0 1.3 {t0+35n} 1.3 {t0+36n} 0.9 {t0+tper+35n} 0.9 {t0+tper+36n} 1.3)
Vin vin_s 0 pwl(0 0.5 {t0+35n} 0.5 {t0+36n} 0.9 {t0+tper+35n} 0.9 {t0+tper+36n} 0.5)
Rip vip_s vinp 50
Rin vin_s vinn 50

* resonators, the second fed straight from the first
Xr1 vdda 0 vinp vinn o1p o1n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res1
Xr2 vdda 0 o1p o1n o2p o2n vrefp vrefn vcm vbn vbnc vbpc vbp p1 p1b p2 p2b
+ p1e p1eb sa sab sb sbb ta tab tb tbb ga gab gb gbb dpa dpab dpb dpbb
+ i0e i0eb i1e i1eb i2e i2eb i0 i0b i1 i1b i2 i2b u0 u0b u1 u1b u2 u2b rs
+ da dab db dbb res2
* comparator input
Cl2p o2p 0 20f
Cl2n o2n 0 20f

Bv1 v1d 0 v=v(o1p)-v(o1n)
Bv2 v2d 0 v=v(o2p)-v(o2n)

.tran 0.1n 2.6u
.control
save v1d
run

* v[n] + v[n-2] is the charge error of each dump over Co. Its content at DC, fs/2, fs/3 and
* fs/4 is taken over 24 periods, a whole number of cycles of each.
let t0 = 1005.4e-9
let i = 0
let a1 = 0
let a2 = 0
let c1 = vector(6) * 0
while i < 28
  let tt = t0 + (i + 1) * 50e-9 - 2e-9
  meas tran m1 find v(v1d) at=$&tt
  if i >= 4
    let e1 = (m1 + a2) * 1e6
    echo "sample $&i e1_uv $&e1 v1 $&m1"
    let c1[0] = c1[0] + e1
    let c1[1] = c1[1] + e1 * cos(pi * i)
    let c1[2] = c1[2] + e1 * cos(2 * pi * i / 3)
    let c1[3] = c1[3] + e1 * sin(2 * pi * i / 3)
    let c1[4] = c1[4] + e1 * cos(pi * i / 2)
    let c1[5] = c1[5] + e1 * sin(pi * i / 2)
  end
  let a2 = a1
  let a1 = m1
  let i = i + 1
end
let err_dc_uv = c1[0] / 24
let err_fs2_uv = abs(c1[1]) / 24
let err_fs3_uv = 2 * sqrt(c1[2]^2 + c1[3]^2) / 24
let err_fs4_uv = 2 * sqrt(c1[4]^2 + c1[5]^2) / 24
let err_dc_fc = err_dc_uv * 2e-12 * 1e9
echo "err_dc_uv = $&err_dc_uv"
echo "err_fs2_uv = $&err_fs2_uv"
echo "err_fs3_uv = $&err_fs3_uv"
echo "err_fs4_uv = $&err_fs4_uv"
echo "err_dc_fc = $&err_dc_fc"
.endc
.end
