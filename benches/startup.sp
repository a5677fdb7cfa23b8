* startup: flash4 with the encoder from a supply ramp. VDD and the bias source's supply
* rise linearly from 0 to the corner's VDD in 20 ns (five clock periods); the clock
* (full swing), VREFP, VREFN and the 50 uA bias run from t = 0. The encoder is held in
* reset until the ramp ends. VIN is a mid-code staircase, one level a conversion, moving
* 3.5 ns after a clk rise (in cmp): levels 0 to 15 up, then 14 and 13. Each
* conversion sampled after the ramp's end is checked at the encoder's stated latency,
* as in staircase; conversions are counted from the ramp's end.
* startup_cycles: the conversion from which every code is right to the end of the run
* (19 when the last is wrong); first_right: the first right code. Schematic figures.
.include $ROOT/spice/flash4.spice
.param tclk = {1/fclk}
.param lsb = {(vrefp - vrefn)/16}
.param tramp = 20n
.csparam vhalf = {vdd/2}
.csparam vrefnc = {vrefn}
.csparam lsbc = {lsb}
.csparam tclkc = {tclk}
.csparam trampc = {tramp}
.csparam tstopc = {tramp + 21*tclk}
.options method=trap reltol=1e-3
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vss vss 0 0
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 1
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 1
Vbs bsup 0 PWL(0 0 {tramp} {vdd})
Ibias bsup ibias {ibias}
Vck clks 0 PULSE(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
Rck clks clk 50

* staircase: conversion m after the ramp holds level k(m) from 3.5 ns after its clk rise
.param t0 = {tramp + 0.2n + 3.5n - tclk}
Vvin vins 0 PWL(0 {vrefn + 0.5*lsb}
+ {t0 + 1*tclk} {vrefn + 0.5*lsb} {t0 + 1*tclk + 50p} {vrefn + 1.5*lsb}
+ {t0 + 2*tclk} {vrefn + 1.5*lsb} {t0 + 2*tclk + 50p} {vrefn + 2.5*lsb}
+ {t0 + 3*tclk} {vrefn + 2.5*lsb} {t0 + 3*tclk + 50p} {vrefn + 3.5*lsb}
+ {t0 + 4*tclk} {vrefn + 3.5*lsb} {t0 + 4*tclk + 50p} {vrefn + 4.5*lsb}
+ {t0 + 5*tclk} {vrefn + 4.5*lsb} {t0 + 5*tclk + 50p} {vrefn + 5.5*lsb}
+ {t0 + 6*tclk} {vrefn + 5.5*lsb} {t0 + 6*tclk + 50p} {vrefn + 6.5*lsb}
+ {t0 + 7*tclk} {vrefn + 6.5*lsb} {t0 + 7*tclk + 50p} {vrefn + 7.5*lsb}
+ {t0 + 8*tclk} {vrefn + 7.5*lsb} {t0 + 8*tclk + 50p} {vrefn + 8.5*lsb}
+ {t0 + 9*tclk} {vrefn + 8.5*lsb} {t0 + 9*tclk + 50p} {vrefn + 9.5*lsb}
+ {t0 + 10*tclk} {vrefn + 9.5*lsb} {t0 + 10*tclk + 50p} {vrefn + 10.5*lsb}
+ {t0 + 11*tclk} {vrefn + 10.5*lsb} {t0 + 11*tclk + 50p} {vrefn + 11.5*lsb}
+ {t0 + 12*tclk} {vrefn + 11.5*lsb} {t0 + 12*tclk + 50p} {vrefn + 12.5*lsb}
+ {t0 + 13*tclk} {vrefn + 12.5*lsb} {t0 + 13*tclk + 50p} {vrefn + 13.5*lsb}
+ {t0 + 14*tclk} {vrefn + 13.5*lsb} {t0 + 14*tclk + 50p} {vrefn + 14.5*lsb}
+ {t0 + 15*tclk} {vrefn + 14.5*lsb} {t0 + 15*tclk + 50p} {vrefn + 15.5*lsb}
+ {t0 + 16*tclk} {vrefn + 15.5*lsb} {t0 + 16*tclk + 50p} {vrefn + 14.5*lsb}
+ {t0 + 17*tclk} {vrefn + 14.5*lsb} {t0 + 17*tclk + 50p} {vrefn + 13.5*lsb})
Rvin vins vin 50
Vrst rst_n 0 PWL(0 0 {tramp} 0 {tramp + 50p} {vdd})
Xadc vin vrefp vrefn ibias clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clkd vdd vss flash4
* encoder: analog q and clkd into d_cosim through bridges (thresholds at VDD/2), d out
aenc_in [rst_n clkd q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [enc_rst_n enc_clk enc_t15 enc_t14 enc_t13 enc_t12 enc_t11 enc_t10 enc_t9
+  enc_t8 enc_t7 enc_t6 enc_t5 enc_t4 enc_t3 enc_t2 enc_t1] enc_adc
aenc [enc_rst_n enc_clk enc_t15 enc_t14 enc_t13 enc_t12 enc_t11 enc_t10 enc_t9
+  enc_t8 enc_t7 enc_t6 enc_t5 enc_t4 enc_t3 enc_t2 enc_t1]
+ [enc_d3 enc_d2 enc_d1 enc_d0] enc_cosim
aenc_out [enc_d3 enc_d2 enc_d1 enc_d0] [d3 d2 d1 d0] enc_dac
.model enc_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model enc_cosim d_cosim (simulation="$ROOT/build/cosim/flash4_enc_cosim.so" delay=10p)
.model enc_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p)
Cd0 d0 vss 5f
Cd1 d1 vss 5f
Cd2 d2 vss 5f
Cd3 d3 vss 5f
.save v(d0) v(d1) v(d2) v(d3) v(vins) v(vdd) v(clkd) v(xadc.aze) v(q1) v(q8) v(q15)
.control
set num_threads=1
tran 10p $&tstopc

* conversions sampled after the ramp; a code counts only when every measure behind it
* succeeded (a failed meas keeps its old value, so each is preset)
let nconv = 18
let ok = vector(18)*0
let n = 0
while n lt nconv
  let nn = n + 1
  let ts = -1
  let vsamp = -1
  let tc2 = -1
  meas tran ts when v(xadc.aze)=$&vhalf fall=$&nn from=$&trampc
  meas tran vsamp find v(vins) at=$&ts
  meas tran tc2 when v(clkd)=$&vhalf rise=2 from=$&ts
  let tread = tc2 + tclkc/2
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  if (tc2 gt ts) * (tread lt tstopc) gt 0
    meas tran b0 find v(d0) at=$&tread
    meas tran b1 find v(d1) at=$&tread
    meas tran b2 find v(d2) at=$&tread
    meas tran b3 find v(d3) at=$&tread
  end
  let code = (b0 gt vhalf) + 2*(b1 gt vhalf) + 4*(b2 gt vhalf) + 8*(b3 gt vhalf)
  let expect = floor((vsamp - vrefnc)/lsbc)
  let measured = (ts gt trampc) * (vsamp gt 0) * (tc2 gt ts) * (b0 ge 0) * (b1 ge 0) * (b2 ge 0) * (b3 ge 0)
  if measured = 0
    echo "startup: conversion $&nn not measured"
  else
    let ok[n] = code eq expect
    let tsns = 1e9*(ts - trampc)
    echo "startup: conversion $&nn at $&tsns ns after the ramp: expected $&expect read $&code"
  end
  let n = n + 1
end

* first right code, and the conversion from which every code is right
let first_right = nconv + 1
let startup_cycles = 1
let codes_right = 0
let n = 0
while n lt nconv
  let codes_right = codes_right + ok[n]
  if ok[n] eq 0
    let startup_cycles = n + 2
  else
    if first_right gt nconv
      let first_right = n + 1
    end
  end
  let n = n + 1
end
print codes_right
print first_right
print startup_cycles
.endc
.end
