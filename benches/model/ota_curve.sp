* ota_curve: OTA incremental gain over the differential output swing

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Cw_vcm vcm 0 10p
Vpd pd 0 0
Xbias vdd 0 pd vbn vbnc vbpc vbp bias
Vhi hi 0 {vdd}
Vlo lo 0 0

* amplifier, CMFB phases frozen in the share state
Xamp vdd 0 ip in op on vcm vbn vbnc vbpc vbp lo hi hi lo ota

* DC feedback through 1 GH holds the differential output at v(set), open above 1 Hz
Vset set 0 0
Bfp fbp 0 v=v(op)-v(set)/2
Bfn fbn 0 v=v(on)+v(set)/2
Lfp fbp in 1e9
Lfn fbn ip 1e9

* AC drive through 1 F
Vac drive 0 dc 0 ac 1
Bdn driven 0 v=-v(drive)
Cdp drive ip 1
Cdn driven in 1

* CMFB line: the servo gives it the level that the switched capacitors settle to
Bservo servo 0 v=v(vbn)+(v(op)+v(on))/2-v(vcm)
Lservo servo xamp.cmfb 1e9

* The beta multiplier also has a zero-current solution, which a plain operating point can find.
.nodeset v(vbn)=0.75

.control
set num_threads=1
* Each set point starts its operating point from scratch. Plain Newton gets there with more
* iterations, where the default limit hands over to gmin stepping.
option itl1=1000

* set points from -1.6 to +1.6 V differential; near the rails the output falls short of them
let count = 65
let setpoints = vector(65)*0.05 - 1.6
let k = 0
while k < count
  let level = setpoints[k]
  alter vset dc = $&level
  set index = "$&k"

  * output reached, from the operating point that the AC analysis starts from
  op
  let out = v(op) - v(on)
  echo "ota_vod_$index = $&out"
  destroy

  * incremental gain at 10 Hz
  ac lin 1 10 10
  let gain = real(db(abs(v(op) - v(on)) / abs(v(ip) - v(in))))
  echo "ota_gain_db_$index = $&gain"
  destroy
  let k = k + 1
end
rusage all
.endc
.end
