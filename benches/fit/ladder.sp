* fit ladder: the converter's ladder taps at DC (flash4 with the clock held high)
* With the clock high every slice sits in auto-zero with its StrongARM in precharge, so
* the operating point has one solution; held low, fifteen StrongARMs regenerate and the
* operating point does not converge at tt and ss_cold.
* The operating point comes from ngspice's transient op alone (1 ns steps for 1 us, the
* sources at their values from the start): at ss_cold gmin and source stepping fail on
* this circuit, and the default transient op (100 ns steps) fails on a ladder with one
* segment three times too long. The taps agree with a plain op to 2 uV where that converges.
.include $ROOT/spice/flash4.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 1
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 1
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Vck clk 0 {vdd}
Vvin vins 0 {(vrefp + vrefn)/2}
Rvin vins vin 50
Xadc vin vrefp vrefn ibias clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clkd vdd vss flash4
.control
set num_threads=1
optran 0 0 0 1n 1u 0
op
let k = 1
while k le 15
  let tapv = v(xadc.tap$&k)
  echo "tap $&k $&tapv"
  let k = k + 1
end
let vrefp_v = v(vrefp)
let vrefn_v = v(vrefn)
echo "ends $&vrefn_v $&vrefp_v"
.endc
.end
