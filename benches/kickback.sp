* kickback: VIN and tap 8 disturbance at the sampling instant (aze falls), slice fixture
* VIN steps between VREFN, tap 8 + 4 mV, VREFP and tap 8 - 4 mV, a conversion each,
* after three warm-up conversions at VREFN; each step runs 3.2 to 3.3 ns into the
* conversion before it, in cmp at every corner. At each sampling instant: VIN against its
* source, C+'s bottom plate against the source, and tap 8 against its level at the
* operating point (clock static low, no switching). Schematic figures.
.param vtap = {vrefn + 8*(vrefp - vrefn)/16}
.param od = 4m
.csparam vhalf = {vdd/2}
.csparam tper = {1/fclk}
.csparam vtapc = {vtap}
.options method=trap reltol=1e-3
.include $ROOT/benches/lib/slice_tb.inc
Vvin vins 0 PWL(0 {vrefn} 15.2n {vrefn} 15.3n {vtap + od} 19.2n {vtap + od} 19.3n {vrefp}
+ 23.2n {vrefp} 23.3n {vtap - od})
Rvin vins vin 50
.save v(vin) v(vins) v(t8) v(xs8.xp) v(aze) v(lat)
.control
set num_threads=1
tran 10p 26.8n

* tap 8 with no clock: the operating point at t = 0
let t8dc = -9
meas tran t8dc find v(t8) at=0
if t8dc lt 0
  echo "kickback: failed, no operating point for tap 8"
  quit 1
end
let tap_level_v = t8dc
let tap_ideal_mv = 1000*(t8dc - vtapc)

* judged conversions 4 to 7: VREFN, tap + 4 mV, VREFP, tap - 4 mV
let ts4 = -1
let vin_e = vector(4)*0
let plate_e = vector(4)*0
let tap_e = vector(4)*0
let k = 0
while k lt 4
  let n = k + 4
  let ts = -1
  meas tran ts when v(aze)=$&vhalf fall=$&n
  if ts lt 0
    echo "kickback: failed, no sampling instant in conversion $&n"
    quit 1
  end
  let vs = -9
  let vi = -9
  let vp = -9
  let vt = -9
  meas tran vs find v(vins) at=$&ts
  meas tran vi find v(vin) at=$&ts
  meas tran vp find v(xs8.xp) at=$&ts
  meas tran vt find v(t8) at=$&ts
  if (vs gt -1)*(vi gt -1)*(vp gt -1)*(vt gt -1) eq 0
    echo "kickback: failed, a level in conversion $&n was not measured"
    quit 1
  end
  let vin_e[k] = 1000*(vi - vs)
  let plate_e[k] = 1000*(vp - vs)
  let tap_e[k] = 1000*(vt - t8dc)
  if k eq 0
    let ts4 = ts
  end
  let tsps = 1e12*ts
  echo "kickback: conversion $&n sampled at $&tsps ps"
  let k = k + 1
end

* lat of the first judged conversion, to compare with other benches' phases
let tlr = -1
let tlf = -1
meas tran tlr when v(lat)=$&vhalf rise=1 from=$&ts4
meas tran tlf when v(lat)=$&vhalf fall=1 from=$&tlr

let vin_mv = vecmax(abs(vin_e))
let plate_mv = vecmax(abs(plate_e))
let tap_mv = vecmax(abs(tap_e))
let vin_low_mv = vin_e[0]
let vin_above_mv = vin_e[1]
let vin_high_mv = vin_e[2]
let vin_below_mv = vin_e[3]
let plate_low_mv = plate_e[0]
let plate_above_mv = plate_e[1]
let plate_high_mv = plate_e[2]
let plate_below_mv = plate_e[3]
let tap_low_mv = tap_e[0]
let tap_above_mv = tap_e[1]
let tap_high_mv = tap_e[2]
let tap_below_mv = tap_e[3]
print vin_mv
print plate_mv
print tap_mv
print vin_low_mv
print vin_above_mv
print vin_high_mv
print vin_below_mv
print plate_low_mv
print plate_above_mv
print plate_high_mv
print plate_below_mv
print tap_low_mv
print tap_above_mv
print tap_high_mv
print tap_below_mv
print tap_level_v
print tap_ideal_mv
if tlf gt tlr
  let lat_width_ps = 1e12*(tlf - tlr)
  print lat_width_ps
end
.endc
.end
