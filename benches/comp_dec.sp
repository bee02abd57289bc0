* comp_dec: comparator decision time at 1 mV, DAC latches and reset

Vdd vdd 0 {vdd}

* resonator outputs: 1 mV differential around 0.9 V, the sign flipping while STRB is low, each
* side seen through 1 kohm and 0.4 pF (Co2 and the OTA output)
Vid vid 0 pwl(0 0.5m 55n 0.5m 56n -0.5m 105n -0.5m 106n 0.5m)
Bp inp_src 0 v=0.9+v(vid)
Bn inn_src 0 v=0.9-v(vid)
Rp inp_src inp 1k
Rn inn_src inn 1k
Cp inp 0 0.4p
Cn inn 0 0.4p

* strobe early in phase 1, latch loads in phase 2, reset at start and end
Vstrb strb_src 0 pulse(0 {vdd} 20n 100p 100p 10n 50n)
Vla la_src 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
Vlb lb_src 0 pwl(0 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0)
Vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 160n 0 160.1n {vdd})
Rstrb strb_src strb 50
Rla la_src la 50
Rlb lb_src lb 50
Rrst rst_src rst 50

Xc vdd 0 inp inn strb la lb rst q qb da dab db dbb comp

* loads: the output buffer on Q, eight switch gates on each DAC line
Cq q 0 5f
Cqb qb 0 2f
Cda da 0 50f
Cdab dab 0 50f
Cdb db 0 50f
Cdbb dbb 0 50f

.option klu
.control
tran 20p 180n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran t_rise trig v(strb) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_fall trig v(strb) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran t_rise2 trig v(strb) val=$&half rise=3 targ v(q) val=$&half rise=2
meas tran q1 find v(q) at=30n
meas tran q2 find v(q) at=80n
meas tran q3 find v(q) at=130n
meas tran da1 find v(da) at=50n
meas tran da2 find v(da) at=100n
meas tran db2 find v(db) at=100n
meas tran db3 find v(db) at=150n
meas tran dab1 find v(dab) at=50n
meas tran q4 find v(q) at=175n
meas tran da4 find v(da) at=175n
meas tran db4 find v(db) at=175n
let vdiff = v(inp) - v(inn)
meas tran kick_cm_hi max v(inp) from=20n to=30n
meas tran kick_cm_lo min v(inp) from=20n to=30n
meas tran kick_dm_hi max vdiff from=20n to=30n
meas tran kick_dm_lo min vdiff from=20n to=30n
meas tran idle avg i(vdd) from=150n to=159n

let worst = max(max(t_rise, t_fall), t_rise2)*1e9
let errors = (q1 lt half) + (q2 gt half) + (q3 lt half) + (da1 lt half) + (dab1 gt half) + (da2 lt half)
let errors = errors + (db2 gt half) + (db3 lt half) + (q4 gt half) + (da4 gt half) + (db4 gt half)
let kick_cm = (kick_cm_hi - kick_cm_lo)*1e3
let kick_dm = max(abs(kick_dm_hi - 1m), abs(kick_dm_lo - 1m))*1e3
let idle_ua = abs(idle)*1e6
echo "delay_ns = $&worst"
let rise_ns = t_rise*1e9
echo "delay_rise_ns = $&rise_ns"
let fall_ns = t_fall*1e9
echo "delay_fall_ns = $&fall_ns"
echo "logic_errors = $&errors"
echo "kickback_cm_mv = $&kick_cm"
echo "kickback_dm_mv = $&kick_dm"
echo "idle_ua = $&idle_ua"
.endc
.end
