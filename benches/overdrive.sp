* overdrive: the slice at tap {tap} (8 unless a run moves it: xs8 and q at tap 8, the load
* slice xd{tap} and qd{tap} elsewhere) decides a 4 mV overdrive of either sign after
* auto-zero, each after a full-scale conversion on the opposite side and on the same side
* (R10: q = 1 above the tap).
* Cycles (T = 4 ns, clk rises at 0.2 ns + nT): three warm-up conversions at VREFN, then
* VREFN, tap + 4 mV (q = 1), VREFP, tap - 4 mV (q = 0), VREFP, tap + 4 mV (q = 1), VREFN,
* tap - 4 mV (q = 0): the first two steps follow a full-scale conversion on the opposite
* side, the last two one on their own side, where the taps' memory of the last conversion
* narrows the step.
* VIN ramps from 3.2 to 3.3 ns into a cycle, in cmp at every corner: after the VIN switch
* has opened and before the next az, so that each sample sees a settled source.
* A decision is right when q holds the expected value when lat falls and the losing
* StrongARM output has fallen below 0.1 VDD before then. Edges are counted from the
* sampling instants (aze falls), never from t = 0, where lat is already high (R20).
* Prints wrong_decisions (0..4), t_dec_ps (lat rise to q at 50%, worst of the four),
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
+ 23.2n {vrefp} 23.3n {vtap - od} 27.2n {vtap - od} 27.3n {vrefp} 31.2n {vrefp} 31.3n {vtap + od}
+ 35.2n {vtap + od} 35.3n {vrefn} 39.2n {vrefn} 39.3n {vtap - od})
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
tran 10p 45.4n

* the four judged conversions: sampling instant (aze fall 5, 7, 9, 11), the lat pulse that
* decides it, the decision inside it and the overdrive at the sampling instant
let expect = vector(4)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let ok = vector(4)
let tdec = vector(4)
let slack = vector(4)
let odin = vector(4)
let odplate = vector(4)
let measured = 1
let i = 0
while i lt 4
  let fall = 5 + 2*i
  let ts = -1
  let tlr = -1
  let tlf = -1
  let tq = -1
  let tres = -1
  let qv = -1
  let vinv = -1
  let vtp = -1
  let vxp = -1
  meas tran ts when v(aze)=$&vhalf fall=$&fall
  meas tran tlr when v(lat)=$&vhalf rise=1 from=$&ts
  meas tran tlf when v(lat)=$&vhalf fall=1 from=$&tlr
  if expect[i] gt 0
    meas tran tq when v($qout)=$&vhalf rise=1 from=$&tlr
    meas tran tres when v($sa_n)=$&vlow fall=1 from=$&tlr
  else
    meas tran tq when v($qout)=$&vhalf fall=1 from=$&tlr
    meas tran tres when v($sa_p)=$&vlow fall=1 from=$&tlr
  end
  meas tran qv find v($qout) at=$&tlf
  meas tran vinv find v(vin) at=$&ts
  meas tran vtp find v($tapnode) at=$&ts
  meas tran vxp find v($plate) at=$&ts
  let qright = (qv gt vhalf)
  if expect[i] eq 0
    let qright = (qv gt -0.5) * (qv lt vhalf)
  end
  let ok[i] = (ts gt 0) * (tlf gt tlr) * (tlr gt ts) * qright * (tres gt tlr) * (tres lt tlf)
  let tdec[i] = 1e12*(tq - tlr)
  let slack[i] = 1e12*(tlf - tres)
  let odin[i] = 1000*(vinv - vtp)
  let odplate[i] = 1000*(vxp - vtp)
  let measured = measured * (vinv gt 0) * (vtp gt 0) * (vxp gt 0)
  let i = i + 1
end

* a decision is right only if q is right and the StrongARM resolved inside lat
let wrong_decisions = 4 - 4*mean(ok)
let tap = tapc
print tap
print wrong_decisions
if mean(ok) eq 1
  let t_dec_ps = vecmax(tdec)
  let slack_ps = vecmin(slack)
  print t_dec_ps
  print slack_ps
end
if measured eq 1
  let od_pos_mv = odin[0]
  let od_neg_mv = odin[1]
  let od_pos_same_mv = odin[2]
  let od_neg_same_mv = odin[3]
  let od_pos_plate_mv = odplate[0]
  let od_neg_plate_mv = odplate[1]
  let od_pos_same_plate_mv = odplate[2]
  let od_neg_same_plate_mv = odplate[3]
  print od_pos_mv od_neg_mv od_pos_same_mv od_neg_same_mv
  print od_pos_plate_mv od_neg_plate_mv od_pos_same_plate_mv od_neg_same_plate_mv
end
.endc
.end
