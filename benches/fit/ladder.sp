* fit ladder: the converter's ladder taps at DC (flash4 with the clock held high)
* With the clock high every slice sits in auto-zero with its StrongARM in precharge, so
* the operating point has one solution; held low, fifteen StrongARMs regenerate and the
* operating point does not converge at tt and ss_cold.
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
