* staircase: the whole converter on transistors (flash4) with the encoder co-simulated
* (flash4_enc through d_cosim, Verilator), 250 MS/s. Reset and four warm-up cycles, then
* the 16-level mid-code staircase, VREFN + (k + 0.5) LSB for k = 0..15, four conversions
* a level: 64 conversions. VIN moves 3.5 ns after a clk rise (in cmp) through 50 ohm.
* Each code is checked at the encoder's one stated latency: sample n, taken at its aze
* fall, is registered by the next clkd rise and appears on d after the second; d is read
* half a period after that edge. The expected code is read from the source's level at
* the sampling instant: floor((VIN - VREFN) / LSB).
* code_errors = 64 minus the codes read right (R19); power_mw = mean power over the
* staircase from the supply, both references and the bias source. Schematic figures.
.include $ROOT/spice/flash4.spice
.param tclk = {1/fclk}
.param lsb = {(vrefp - vrefn)/16}
.param tw = {0.2n + 4*tclk}
.csparam vhalf = {vdd/2}
.csparam vrefnc = {vrefn}
.csparam lsbc = {lsb}
.csparam tclkc = {tclk}
.csparam twc = {tw}
.csparam tstopc = {tw + 68*tclk}
* trap with reltol 1e-3 and the 10 ps step cap of the tran line (R17): no code moved
* against gear with reltol 1e-4 (doc/ci-times.md)
.options method=trap reltol=1e-3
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
* staircase: level k from tw + (4k - 1) T + 3.5 ns, 50 ps steps
Vvin vins 0 PWL(0 {vrefn + 0.5*lsb}
+ {tw + 3*tclk + 3.5n} {vrefn + 0.5*lsb} {tw + 3*tclk + 3.55n} {vrefn + 1.5*lsb}
+ {tw + 7*tclk + 3.5n} {vrefn + 1.5*lsb} {tw + 7*tclk + 3.55n} {vrefn + 2.5*lsb}
+ {tw + 11*tclk + 3.5n} {vrefn + 2.5*lsb} {tw + 11*tclk + 3.55n} {vrefn + 3.5*lsb}
+ {tw + 15*tclk + 3.5n} {vrefn + 3.5*lsb} {tw + 15*tclk + 3.55n} {vrefn + 4.5*lsb}
+ {tw + 19*tclk + 3.5n} {vrefn + 4.5*lsb} {tw + 19*tclk + 3.55n} {vrefn + 5.5*lsb}
+ {tw + 23*tclk + 3.5n} {vrefn + 5.5*lsb} {tw + 23*tclk + 3.55n} {vrefn + 6.5*lsb}
+ {tw + 27*tclk + 3.5n} {vrefn + 6.5*lsb} {tw + 27*tclk + 3.55n} {vrefn + 7.5*lsb}
+ {tw + 31*tclk + 3.5n} {vrefn + 7.5*lsb} {tw + 31*tclk + 3.55n} {vrefn + 8.5*lsb}
+ {tw + 35*tclk + 3.5n} {vrefn + 8.5*lsb} {tw + 35*tclk + 3.55n} {vrefn + 9.5*lsb}
+ {tw + 39*tclk + 3.5n} {vrefn + 9.5*lsb} {tw + 39*tclk + 3.55n} {vrefn + 10.5*lsb}
+ {tw + 43*tclk + 3.5n} {vrefn + 10.5*lsb} {tw + 43*tclk + 3.55n} {vrefn + 11.5*lsb}
+ {tw + 47*tclk + 3.5n} {vrefn + 11.5*lsb} {tw + 47*tclk + 3.55n} {vrefn + 12.5*lsb}
+ {tw + 51*tclk + 3.5n} {vrefn + 12.5*lsb} {tw + 51*tclk + 3.55n} {vrefn + 13.5*lsb}
+ {tw + 55*tclk + 3.5n} {vrefn + 13.5*lsb} {tw + 55*tclk + 3.55n} {vrefn + 14.5*lsb}
+ {tw + 59*tclk + 3.5n} {vrefn + 14.5*lsb} {tw + 59*tclk + 3.55n} {vrefn + 15.5*lsb})
Rvin vins vin 50
* reset: low for the first two cycles
Vrst rst_n 0 PWL(0 0 8.2n 0 8.25n {vdd})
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
.save v(d0) v(d1) v(d2) v(d3) v(vins) v(clkd) v(xadc.aze) v(xadc.az) v(xadc.cmp) v(xadc.lat)
+ v(q1) v(q4) v(q8) v(q12) v(q15) v(vdd) v(vrps) v(vrns) v(bsup) i(vdd) i(vrp) i(vrn) i(vbs)
.control
set num_threads=1
tran 10p $&tstopc
write staircase.raw v(d0) v(d1) v(d2) v(d3) v(vins) v(clkd) v(xadc.aze) v(xadc.az) v(xadc.cmp) v(xadc.lat) v(q1) v(q4) v(q8) v(q12) v(q15)
let ptot = -(v(vdd)*i(vdd) + v(vrps)*i(vrp) + v(vrns)*i(vrn) + v(bsup)*i(vbs))

* check each sample at the stated latency; a code counts only when every measure
* behind it succeeded (a failed meas keeps its old value, so each is preset)
let right = 0
let n = 0
let pstart = -1
let pend = -1
while n lt 64
  let nn = n + 1
  let ts = -1
  let vsamp = -1
  let tc2 = -1
  meas tran ts when v(xadc.aze)=$&vhalf fall=$&nn from=$&twc
  meas tran vsamp find v(vins) at=$&ts
  meas tran tc2 when v(clkd)=$&vhalf rise=2 from=$&ts
  let tread = tc2 + tclkc/2
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  meas tran b0 find v(d0) at=$&tread
  meas tran b1 find v(d1) at=$&tread
  meas tran b2 find v(d2) at=$&tread
  meas tran b3 find v(d3) at=$&tread
  let code = (b0 gt vhalf) + 2*(b1 gt vhalf) + 4*(b2 gt vhalf) + 8*(b3 gt vhalf)
  let expect = floor((vsamp - vrefnc)/lsbc)
  let measured = (ts gt 0) * (vsamp gt 0) * (tc2 gt ts) * (b0 ge 0) * (b1 ge 0) * (b2 ge 0) * (b3 ge 0)
  if measured = 0
    echo "sample $&n: not measured"
  else
    if code = expect
      let right = right + 1
    else
      echo "code error: sample $&n expected $&expect read $&code"
    end
  end
  if n = 0
    let pstart = ts
  end
  let pend = ts
  let n = n + 1
end

* code_errors counts down from 64, so a run that did not simulate cannot pass
let code_errors = 64 - right
let codes_right = right
print codes_right
print code_errors
let pavg = -1
if pend gt pstart
  meas tran pavg avg ptot from=$&pstart to=$&pend
end
if pavg gt 0
  let power_mw = 1000*pavg
  print power_mw
else
  echo "power not measured"
end
.endc
.end
