* skew: sampling instant of the 15 slices of flash4 and its spread over VIN (R6), for
* ss_cold. When aze opens each slice holds C+ (inp - xp) - C- (inn - xn); in cmp both
* bottom plates go to the tap, so the slice has sampled VIN_held = xp - xn + tap -
* (inp - inn), up to a constant. xp, C+'s bottom plate, lags VIN through the VIN switch;
* xn, inp and inn move with the ramp too (the C- dummy's gate follows VIN, the loop's gain
* is finite). In conversions 4 to 13 VIN ramps at 0.15 V/ns from 2.1 to 3.1 ns into the
* conversion, through 0.4, 0.5, 0.6, 0.7 and 0.8 V at 2.72 ns (the sampling instant at
* ss_cold), rising and then falling at each level, and holds in cmp. At the aze fall the
* lag VIN - VIN_held is s tau + e0 on a rising ramp and -s tau + e0 on a falling one, e0
* being the static error (kickback) that both share: tau = (lag_up - lag_down) / 2s, s read
* from the source. tau is the sum of tau_plate (VIN - xp: the switch and C+), tau_xn
* (xn - tap) and tau_gates (inp - inn), each from the same difference.
* at_tap_ps is the spread of tau over the slices 2, 5, 8, 11 and 14 at the level nearest
* their taps, where each decides.
* aze is one net in the schematic, so the spread between slices is that of the
* VIN-to-held-charge path alone until the column is extracted. Schematic figures.
.options method=trap reltol=1e-3
.include $ROOT/spice/flash4.spice
.param tclk = {1/fclk}
.csparam vhalf = {vdd/2}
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

* VIN: three warm-up conversions at 0.6 V, then a rising and a falling ramp a level
Vvin vins 0 PWL(0 0.6 11.2n 0.6
+ 11.3n 0.307 14.1n 0.307 15.1n 0.457 15.2n 0.457 15.3n 0.493 18.1n 0.493 19.1n 0.343
+ 19.2n 0.343 19.3n 0.407 22.1n 0.407 23.1n 0.557 23.2n 0.557 23.3n 0.593 26.1n 0.593 27.1n 0.443
+ 27.2n 0.443 27.3n 0.507 30.1n 0.507 31.1n 0.657 31.2n 0.657 31.3n 0.693 34.1n 0.693 35.1n 0.543
+ 35.2n 0.543 35.3n 0.607 38.1n 0.607 39.1n 0.757 39.2n 0.757 39.3n 0.793 42.1n 0.793 43.1n 0.643
+ 43.2n 0.643 43.3n 0.707 46.1n 0.707 47.1n 0.857 47.2n 0.857 47.3n 0.893 50.1n 0.893 51.1n 0.743)
Rvin vins vin 50

Xadc vin vrefp vrefn ibias clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clkd vdd vss flash4
Cclkd clkd vss 20f

.save v(vins) v(vin) v(xadc.aze) v(xadc.az)
+ v(xadc.xs1.xp) v(xadc.xs1.xn) v(xadc.xs1.inp) v(xadc.xs1.inn) v(xadc.tap1)
+ v(xadc.xs2.xp) v(xadc.xs2.xn) v(xadc.xs2.inp) v(xadc.xs2.inn) v(xadc.tap2)
+ v(xadc.xs3.xp) v(xadc.xs3.xn) v(xadc.xs3.inp) v(xadc.xs3.inn) v(xadc.tap3)
+ v(xadc.xs4.xp) v(xadc.xs4.xn) v(xadc.xs4.inp) v(xadc.xs4.inn) v(xadc.tap4)
+ v(xadc.xs5.xp) v(xadc.xs5.xn) v(xadc.xs5.inp) v(xadc.xs5.inn) v(xadc.tap5)
+ v(xadc.xs6.xp) v(xadc.xs6.xn) v(xadc.xs6.inp) v(xadc.xs6.inn) v(xadc.tap6)
+ v(xadc.xs7.xp) v(xadc.xs7.xn) v(xadc.xs7.inp) v(xadc.xs7.inn) v(xadc.tap7)
+ v(xadc.xs8.xp) v(xadc.xs8.xn) v(xadc.xs8.inp) v(xadc.xs8.inn) v(xadc.tap8)
+ v(xadc.xs9.xp) v(xadc.xs9.xn) v(xadc.xs9.inp) v(xadc.xs9.inn) v(xadc.tap9)
+ v(xadc.xs10.xp) v(xadc.xs10.xn) v(xadc.xs10.inp) v(xadc.xs10.inn) v(xadc.tap10)
+ v(xadc.xs11.xp) v(xadc.xs11.xn) v(xadc.xs11.inp) v(xadc.xs11.inn) v(xadc.tap11)
+ v(xadc.xs12.xp) v(xadc.xs12.xn) v(xadc.xs12.inp) v(xadc.xs12.inn) v(xadc.tap12)
+ v(xadc.xs13.xp) v(xadc.xs13.xn) v(xadc.xs13.inp) v(xadc.xs13.inn) v(xadc.tap13)
+ v(xadc.xs14.xp) v(xadc.xs14.xn) v(xadc.xs14.inp) v(xadc.xs14.inn) v(xadc.tap14)
+ v(xadc.xs15.xp) v(xadc.xs15.xn) v(xadc.xs15.inp) v(xadc.xs15.inn) v(xadc.tap15)

.control
set num_threads=1
tran 5p 51.2n 0 10p

* lag of each slice at each sampling instant, conversions 4 to 13 by aze falls
let lag = vector(150)*0
let lagp = vector(150)*0
let lagn = vector(150)*0
let lagg = vector(150)*0
let slope = vector(10)*0
let level = vector(10)*0
let tsamp = vector(10)*0
let n = 0
while n lt 10
  let nf = n + 4
  let ts = -1
  meas tran ts when v(xadc.aze)=$&vhalf fall=$&nf
  let tlo = ts - 0.1n
  let thi = ts + 0.1n
  let va = -9
  let vb = -9
  let vs = -9
  meas tran va find v(vins) at=$&tlo
  meas tran vb find v(vins) at=$&thi
  meas tran vs find v(vins) at=$&ts
  if (ts lt (nf - 1)*tper + 2.3n) + (ts gt (nf - 1)*tper + 3.0n) + (va lt 0) + (vb lt 0) + (vs lt 0) gt 0
    echo "skew: failed, no sampling instant on the ramp of conversion $&nf"
    quit 1
  end
  let slope[n] = (vb - va)/0.2n
  let level[n] = vs
  let tsamp[n] = ts
  let k = 1
  while k le 15
    set slice = xadc.xs$&k
    let vx = -9
    let vxn = -9
    let vgp = -9
    let vgn = -9
    let vt = -9
    meas tran vx find v($slice[0].xp) at=$&ts
    meas tran vxn find v($slice[0].xn) at=$&ts
    meas tran vgp find v($slice[0].inp) at=$&ts
    meas tran vgn find v($slice[0].inn) at=$&ts
    meas tran vt find v(xadc.tap$&k) at=$&ts
    if (vx lt 0) + (vxn lt 0) + (vgp lt 0) + (vgn lt 0) + (vt lt 0) gt 0
      echo "skew: failed, a plate of slice $&k not read in conversion $&nf"
      quit 1
    end
    let lag[15*n + k - 1] = vs - (vx - vxn + vt - (vgp - vgn))
    let lagp[15*n + k - 1] = vs - vx
    let lagn[15*n + k - 1] = vxn - vt
    let lagg[15*n + k - 1] = vgp - vgn
    let k = k + 1
  end
  let n = n + 1
end

* tau of each slice at each level from its rising and falling conversions
let tau = vector(75)*0
let taup = vector(75)*0
let taun = vector(75)*0
let taug = vector(75)*0
let j = 0
while j lt 5
  let su = slope[2*j]
  let sd = slope[2*j + 1]
  if (su lt 0.1e9) + (sd gt -0.1e9) gt 0
    echo "skew: failed, the ramps at level $&j are not 0.15 V/ns up and down"
    quit 1
  end
  let k = 0
  while k lt 15
    let tau[15*j + k] = (lag[15*2*j + k] - lag[15*(2*j + 1) + k])/(su - sd)
    let taup[15*j + k] = (lagp[15*2*j + k] - lagp[15*(2*j + 1) + k])/(su - sd)
    let taun[15*j + k] = (lagn[15*2*j + k] - lagn[15*(2*j + 1) + k])/(su - sd)
    let taug[15*j + k] = (lagg[15*2*j + k] - lagg[15*(2*j + 1) + k])/(su - sd)
    let k = k + 1
  end
  let lvmv = 1000*0.5*(level[2*j] + level[2*j + 1])
  let t1 = 1e12*tau[15*j]
  let t8 = 1e12*tau[15*j + 7]
  let t15 = 1e12*tau[15*j + 14]
  let p1 = 1e12*taup[15*j]
  let p8 = 1e12*taup[15*j + 7]
  let p15 = 1e12*taup[15*j + 14]
  let e0 = 500*(lag[15*2*j + 7] + lag[15*(2*j + 1) + 7])
  echo "skew: level $&lvmv mV tau_ps slice 1 $&t1 slice 8 $&t8 slice 15 $&t15 static lag slice 8 $&e0 mV"
  echo "skew: level $&lvmv mV tau_plate_ps slice 1 $&p1 slice 8 $&p8 slice 15 $&p15"
  let n1 = 1e12*taun[15*j]
  let n8 = 1e12*taun[15*j + 7]
  let n15 = 1e12*taun[15*j + 14]
  let g1 = 1e12*taug[15*j]
  let g8 = 1e12*taug[15*j + 7]
  let g15 = 1e12*taug[15*j + 14]
  echo "skew: level $&lvmv mV tau_xn_ps slice 1 $&n1 slice 8 $&n8 slice 15 $&n15"
  echo "skew: level $&lvmv mV tau_gates_ps slice 1 $&g1 slice 8 $&g8 slice 15 $&g15"
  let j = j + 1
end

* spread between slices at each level, and over the levels for each slice
let between_ps = 0
let j = 0
while j lt 5
  let row = tau[15*j, 15*j + 14]
  let d = 1e12*(vecmax(row) - vecmin(row))
  if d gt between_ps
    let between_ps = d
  end
  let j = j + 1
end
let over_vin_ps = 0
let k = 0
while k lt 15
  let col = vector(5)*0
  let j = 0
  while j lt 5
    let col[j] = tau[15*j + k]
    let j = j + 1
  end
  let d = 1e12*(vecmax(col) - vecmin(col))
  if d gt over_vin_ps
    let over_vin_ps = d
  end
  let k = k + 1
end
* near the threshold: the slice whose tap lies nearest each level (2, 5, 8, 11, 14)
let neartap = vector(5)*0
let j = 0
while j lt 5
  let neartap[j] = tau[15*j + 3*j + 1]
  let j = j + 1
end
let at_tap_ps = 1e12*(vecmax(neartap) - vecmin(neartap))

let tau_min_ps = 1e12*vecmin(tau)
let tau_max_ps = 1e12*vecmax(tau)
let tau_plate_min_ps = 1e12*vecmin(taup)
let tau_plate_max_ps = 1e12*vecmax(taup)
print between_ps
print over_vin_ps
print at_tap_ps
print tau_min_ps
print tau_max_ps
print tau_plate_min_ps
print tau_plate_max_ps
.endc
.end
