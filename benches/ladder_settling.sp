* ladder_settling: tap 8 of flash4 at each sampling instant, VIN full scale every conversion
* VIN alternates between VREFN and VREFP, ramping from 3.2 to 3.3 ns into each cycle (in
* cmp). Four warm-up conversions, then the worst tap 8 error over conversions 5 to 10
* against the ideal tap, halfway between the references.
.options method=trap reltol=1e-3
.include $ROOT/spice/flash4.spice
.param tclk = {1/fclk}
.csparam vhalf = {vdd/2}
.csparam vtapc = {vrefn + 8*(vrefp - vrefn)/16}
.csparam tper = {tclk}

* bench: supply, references through 1 ohm, bias current, clock through 50 ohm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 1
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 1
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Vck clks 0 PULSE(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
Rck clks clk 50

Vvin vins 0 PULSE({vrefn} {vrefp} 3.2n 100p 100p {tclk - 100p} {2*tclk})
Rvin vins vin 50

Xadc vin vrefp vrefn ibias clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clkd vdd vss flash4
Cclkd clkd vss 20f

.save v(xadc.az) v(xadc.aze) v(vin) v(vins) v(xadc.tap8) v(q8) v(vrefp) v(vrefn)

.control
set num_threads=1
let tend = 0.2n + 10*tper
tran 5p $&tend 0 10p

let tap8_err_mv = -1
let k = 5
while k le 10
  let tazr = -1
  let tsamp = -1
  meas tran tazr when v(xadc.az)=$&vhalf rise=$&k
  meas tran tsamp when v(xadc.aze)=$&vhalf fall=$&k
  if (tazr lt 0) + (tsamp lt tazr) + (tsamp gt tazr + tper) gt 0
    echo "ladder_settling: failed, no sampling instant in conversion $&k"
    quit 1
  end
  let vt = -9
  let vs = -9
  meas tran vt find v(xadc.tap8) at=$&tsamp
  meas tran vs find v(vins) at=$&tsamp
  if (vt lt -1) + (vs lt -1) gt 0
    echo "ladder_settling: failed, levels of conversion $&k not measured"
    quit 1
  end
  let err = 1000*(vt - vtapc)
  let vsmv = 1000*vs
  echo "ladder_settling: conversion $&k vin_source_mv $&vsmv tap8_error_mv $&err"
  if abs(err) gt tap8_err_mv
    let tap8_err_mv = abs(err)
  end
  let k = k + 1
end
print tap8_err_mv
.endc
.end
