* agree_window: the whole converter (flash4, encoder through d_cosim) on short fine ramps, one a code edge
.include $ROOT/spice/flash4.spice
.param tclk = {1/fclk}
.param lsb = {(vrefp - vrefn)/16}
.param tw = {0.2n + 2*tclk}

* VIN source and conversion count of this run's windows, written beside the deck by
* tcl/agree_fine.tcl: each window holds its start level for its warm-up conversions,
* ramps by one fine step a conversion, then VIN jumps to the next window's start
.include agree_window.inc

* clock cycles: reset, windows, encoder latency
.param cycles = {2 + conversions + 2}
.csparam vhalf = {vdd/2}
.csparam tclkc = {tclk}
.csparam twc = {tw}
.csparam conversionsc = {conversions}
.csparam tstopc = {0.2n + cycles*tclk}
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
Rvin vins vin 50

* reset: low for the first two cycles
Vrst rst_n 0 PWL(0 0 8.2n 0 8.25n {vdd})

Xadc vin vrefp vrefn ibias clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clkd vdd vss flash4

* encoder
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

.save v(d0) v(d1) v(d2) v(d3) v(vins) v(clkd) v(xadc.aze)

.control
set num_threads=1
tran 10p $&tstopc
write agree_window.raw v(d0) v(d1) v(d2) v(d3) v(vins) v(clkd) v(xadc.aze)

* Every conversion after reset, warm-ups included, as in agree_ramp: sampled at its aze
* fall, read half a period after the second clkd rise, VIN found at the aze crossing
let missing = 0
let n = 0
while n lt conversionsc
  let nn = n + 1
  let ts = -1
  let vsamp = -1
  let tc2 = -1
  meas tran ts when v(xadc.aze)=$&vhalf fall=$&nn from=$&twc
  meas tran vsamp find v(vins) when v(xadc.aze)=$&vhalf fall=$&nn from=$&twc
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
  let measured = (ts gt 0) * (vsamp gt 0) * (tc2 gt ts) * (b0 ge 0) * (b1 ge 0) * (b2 ge 0) * (b3 ge 0)
  if measured = 0
    echo "ramp: $&n not measured"
    let missing = missing + 1
  else
    * VIN to seven decimals digit by digit: echo prints a vector with six significant digits
    let scaled = floor(1e7*vsamp + 0.5)
    let whole = floor(scaled/1e7)
    let fraction = scaled - 1e7*whole
    set point = "."
    set vtext = "$&whole$point"
    let place = 1e6
    while place ge 1
      let digit = floor(fraction/place) - 10*floor(fraction/(10*place))
      set vtext = "$vtext$&digit"
      let place = place/10
    end
    echo "ramp: $&n $vtext $&code"
  end
  let n = n + 1
end
echo "ramp_conversions = $&conversionsc"
if missing gt 0
  echo "agree_window: $&missing conversions not measured"
  quit 1
end
.endc
.end
