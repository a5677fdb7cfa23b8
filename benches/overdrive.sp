* overdrive: the slice at tap {tap} (8 unless a run moves it: xs8 and q at tap 8, the load
* slice xd{tap} and qd{tap} elsewhere) decides a 4 mV overdrive of either sign after
* auto-zero, each after a full-scale opposite cycle (R10: q = 1 above the tap).
* Cycles (T = 4 ns, clk rises at 0.2 ns + nT): three warm-up conversions at VREFN, then
* VREFN (q = 0), tap + 4 mV (q = 1 expected), VREFP (q = 1), tap - 4 mV (q = 0 expected).
* VIN ramps from 3.2 to 3.3 ns into a cycle, in cmp at every corner: after the VIN switch
* has opened and before the next az, so that each sample sees a settled source.
* A decision is right when q holds the expected value when lat falls and the losing
* StrongARM output has fallen below 0.1 VDD before then. Edges are counted from the
* sampling instants (aze falls), never from t = 0, where lat is already high (R20).
* Prints wrong_decisions (0..2), t_dec_ps (lat rise to q at 50%, worst of the two),
* slack_ps (lat fall minus the StrongARM's resolution, worst) and the effective
* overdrive at each sampling instant, v(vin) less the tap, and at C+'s bottom plate.
* A run's own tap parameter (a row's `at`, a corner of the crossings) overrides this one.
.param tap = 8
.param vtap = {vrefn + tap*(vrefp - vrefn)/16}
.param od = 4m
.csparam vhalf = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam tper = {1/fclk}
.csparam tapc = {tap}
.options method=trap reltol=1e-3
.include $ROOT/benches/lib/slice_tb.inc
Vvin vins 0 PWL(0 {vrefn} 15.2n {vrefn} 15.3n {vtap + od} 19.2n {vtap + od} 19.3n {vrefp}
+ 23.2n {vrefp} 23.3n {vtap - od})
Rvin vins vin 50
.control
set num_threads=1

* slice under test
if (tapc lt 1) + (tapc gt 15) + (tapc ne floor(tapc)) gt 0
  echo "overdrive: failed, tap $&tapc is not one of 1 to 15"
  quit 1
end
if tapc eq 8
  set dut = xs8
  set qout = q
else
  set dut = xd$&tapc
  set qout = qd$&tapc
end
set tapnode = t$&tapc
set sa_n = $dut[0].sa_n
set sa_p = $dut[0].sa_p
set plate = $dut[0].xp
echo "overdrive: slice $dut output $qout tap node $tapnode"
save v($qout) v(lat) v(aze) v($sa_n) v($sa_p) v(vin) v($tapnode) v($plate)
tran 10p 29.4n

* sampling instants of the +4 mV and -4 mV cycles (aze falls 5 and 7)
let ts1 = -1
let ts3 = -1
meas tran ts1 when v(aze)=$&vhalf fall=5
meas tran ts3 when v(aze)=$&vhalf fall=7

* the lat pulse that decides each sample, and the decision inside it
let tlr1 = -1
let tlf1 = -1
let tlr3 = -1
let tlf3 = -1
meas tran tlr1 when v(lat)=$&vhalf rise=1 from=$&ts1
meas tran tlf1 when v(lat)=$&vhalf fall=1 from=$&tlr1
meas tran tlr3 when v(lat)=$&vhalf rise=1 from=$&ts3
meas tran tlf3 when v(lat)=$&vhalf fall=1 from=$&tlr3
let tq1 = -1
let tres1 = -1
let tq3 = -1
let tres3 = -1
meas tran tq1 when v($qout)=$&vhalf rise=1 from=$&tlr1
meas tran tres1 when v($sa_n)=$&vlow fall=1 from=$&tlr1
meas tran tq3 when v($qout)=$&vhalf fall=1 from=$&tlr3
meas tran tres3 when v($sa_p)=$&vlow fall=1 from=$&tlr3
let q1 = -1
let q3 = -1
meas tran q1 find v($qout) at=$&tlf1
meas tran q3 find v($qout) at=$&tlf3

* effective overdrive at each sampling instant
let vin1 = -1
let vtp1 = -1
let vin3 = -1
let vtp3 = -1
meas tran vin1 find v(vin) at=$&ts1
meas tran vtp1 find v($tapnode) at=$&ts1
meas tran vin3 find v(vin) at=$&ts3
meas tran vtp3 find v($tapnode) at=$&ts3
let vxp1 = -1
let vxp3 = -1
meas tran vxp1 find v($plate) at=$&ts1
meas tran vxp3 find v($plate) at=$&ts3

* a decision is right only if q is right and the StrongARM resolved inside lat
let ok1 = (ts1 gt 0) * (tlf1 gt tlr1) * (tlr1 gt ts1) * (q1 gt vhalf) * (tres1 gt tlr1) * (tres1 lt tlf1)
let ok3 = (ts3 gt 0) * (tlf3 gt tlr3) * (tlr3 gt ts3) * (q3 gt -0.5) * (q3 lt vhalf) * (tres3 gt tlr3) * (tres3 lt tlf3)
let wrong_decisions = 2 - ok1 - ok3
let tap = tapc
print tap
print wrong_decisions
if ok1 * ok3 = 1
  let t_dec_ps = 1e12*(tq1 - tlr1)
  if tq3 - tlr3 gt tq1 - tlr1
    let t_dec_ps = 1e12*(tq3 - tlr3)
  end
  let slack_ps = 1e12*(tlf1 - tres1)
  if tlf3 - tres3 lt tlf1 - tres1
    let slack_ps = 1e12*(tlf3 - tres3)
  end
  print t_dec_ps
  print slack_ps
end
if (vin1 gt 0) * (vtp1 gt 0) * (vin3 gt 0) * (vtp3 gt 0) = 1
  let od_pos_mv = 1000*(vin1 - vtp1)
  let od_neg_mv = 1000*(vin3 - vtp3)
  print od_pos_mv
  print od_neg_mv
end
if (vxp1 gt 0) * (vtp1 gt 0) * (vxp3 gt 0) * (vtp3 gt 0) = 1
  let od_pos_plate_mv = 1000*(vxp1 - vtp1)
  let od_neg_plate_mv = 1000*(vxp3 - vtp3)
  print od_pos_plate_mv
  print od_neg_plate_mv
end
.endc
.end
