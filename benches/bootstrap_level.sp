* bootstrap_level: gate drive of the VIN switches in the slice fixture
* Conversions (clk rises at 0.2 ns + nT): one warm-up at VREFN, then VREFN, tap 8 and
* VREFP. VIN ramps from 3.2 to 3.3 ns into a cycle, in cmp, after the switch has opened.
.options method=trap reltol=1e-3
.param vtap = {vrefn + 8*(vrefp - vrefn)/16}
.csparam vhalf = {vdd/2}
.csparam tper = {1/fclk}
.include $ROOT/benches/lib/slice_tb.inc

Vvin vins 0 PWL(0 {vrefn} 7.2n {vrefn} 7.3n {vtap} 11.2n {vtap} 11.3n {vrefp})
Rvin vins vin 50

.save v(az) v(aze) v(vgate) v(vin) v(vins) v(xs8.xp)

.control
set num_threads=1
let tend = 0.2n + 4*tper + 0.3n
tran 5p $&tend 0 10p

* vgate - VIN at the sampling instants of conversions 2 to 4
let boot_vgs_min_mv = 1e6
let boot_vgs_max_mv = -1e6
let k = 2
while k le 4
  let tsamp = -1
  meas tran tsamp when v(aze)=$&vhalf fall=$&k
  let tazr = -1
  meas tran tazr when v(az)=$&vhalf rise=$&k
  if (tazr lt 0) + (tsamp lt tazr) + (tsamp gt tazr + tper) gt 0
    echo "bootstrap_level: failed, no sampling instant in conversion $&k"
    quit 1
  end
  let vg = -9
  let vi = -9
  let vs = -9
  meas tran vg find v(vgate) at=$&tsamp
  meas tran vi find v(vin) at=$&tsamp
  meas tran vs find v(vins) at=$&tsamp
  if (vg lt -1) + (vi lt -1) + (vs lt -1) gt 0
    echo "bootstrap_level: failed, levels of conversion $&k not measured"
    quit 1
  end
  let vgs = 1000*(vg - vi)
  let vsmv = 1000*vs
  echo "bootstrap_level: conversion $&k vin_source_mv $&vsmv vgate_minus_vin_mv $&vgs"
  if vgs lt boot_vgs_min_mv
    let boot_vgs_min_mv = vgs
  end
  if vgs gt boot_vgs_max_mv
    let boot_vgs_max_mv = vgs
  end
  let k = k + 1
end

* oxide stress of xs8's VIN switch: gate against source (vin), drain (C+'s bottom
* plate) and bulk (vss), from the first az of the three conversions to the end
let tfrom = -1
meas tran tfrom when v(az)=$&vhalf rise=2
let gs = abs(v(vgate) - v(vin))
let gd = abs(v(vgate) - v(xs8.xp))
let gb = abs(v(vgate))
let sgs = -1
let sgd = -1
let sgb = -1
meas tran sgs max gs from=$&tfrom
meas tran sgd max gd from=$&tfrom
meas tran sgb max gb from=$&tfrom
if (sgs lt 0) + (sgd lt 0) + (sgb lt 0) gt 0
  echo "bootstrap_level: failed, switch voltages not measured"
  quit 1
end
let sgsmv = 1000*sgs
let sgdmv = 1000*sgd
let sgbmv = 1000*sgb
echo "bootstrap_level: largest gate-source $&sgsmv gate-drain $&sgdmv gate-bulk $&sgbmv mV"
let switch_gate_stress_mv = sgsmv
if sgdmv gt switch_gate_stress_mv
  let switch_gate_stress_mv = sgdmv
end
if sgbmv gt switch_gate_stress_mv
  let switch_gate_stress_mv = sgbmv
end
print boot_vgs_min_mv
print boot_vgs_max_mv
print switch_gate_stress_mv
.endc
.end
