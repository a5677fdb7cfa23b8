* offset_open: threshold of the tap 8 slice's preamp and latch without auto-zero
* The preamp gates are driven from bench sources at the auto-zero level plus and minus
* half the input difference d = v(inp) - v(inn); q = 1 below the threshold. Referred
* to VIN the threshold is -open_mv / alpha. Schematic figures.
.param tclk = {1/fclk}
.param swing = {(vrefp - vrefn)/2}
.csparam vhalf = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam vddc = {vdd}
.csparam tper = {1/fclk}
.csparam swingc = {swing}
* trap with the step capped at 20 ps: seed 1 at tt reads the same bracket as with a
* 10 ps cap, in 0.6 of the time
.options method=trap reltol=1e-3

* supply, bias current and clock as in the slice fixture
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Vck clks 0 PULSE(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
Rck clks clk 50

* phases: lat from clkgen with the column's lat load, 15 StrongARM clocks and the line
Xclk clk az az_b aze aze_b cmp cmp_b lat clkd vdd vss clkgen
* clkgen's held ramp level starts at its reset level, so that lat starts high
.ic v(xclk.vh)={vdd}
Cclkd clkd vss 20f
Cwaz az vss 45f
Cwazb az_b vss 45f
Cwaze aze vss 45f
Cwazeb aze_b vss 45f
Cwcmp cmp vss 45f
Cwcmpb cmp_b vss 45f
Cwlat lat vss 45f

* bias tree: the slice on branch 8, the auto-zero replica on branch 9
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree

* comparator of the slice, wired as in the slice
Xpa inp inn outp outn ib8 ibl8 vdd vss preamp
Xsa outn outp lat sa_p sa_n vdd vss strongarm
Xsr sa_n sa_p q qb vdd vss srlatch
* feedback switches held open: their junctions load the preamp outputs as in cmp
Xfp outn inp vss vdd vdd vss tgate_fb
Xfn outp inn vss vdd vdd vss tgate_fb
Cwinp inp vss 7.3f
Cwinn inn vss 7.3f
* wire loads as the slice's estimates (R37: the second floorplan's extracted totals)
Cwop outp vss 19f
Cwon outn vss 19f
Cwq q vss 10f
.ic v(q)=0 v(qb)={vdd}

* auto-zero level: a second preamp with each drain on its own gate, as in az
* Its own mismatch moves the common level by a few mV, which the pair rejects.
Xaz azp azn azn azp ib9 ibl9 vdd vss preamp

* the other 14 slices' StrongARMs on lat, inputs 20 mV apart so that each resolves
Vlp lp 0 {vdd - 0.35}
Vln ln 0 {vdd - 0.37}
Xl1 lp ln lat l1p l1n vdd vss strongarm
Xl2 lp ln lat l2p l2n vdd vss strongarm
Xl3 lp ln lat l3p l3n vdd vss strongarm
Xl4 lp ln lat l4p l4n vdd vss strongarm
Xl5 lp ln lat l5p l5n vdd vss strongarm
Xl6 lp ln lat l6p l6n vdd vss strongarm
Xl7 lp ln lat l7p l7n vdd vss strongarm
Xl9 lp ln lat l9p l9n vdd vss strongarm
Xl10 lp ln lat l10p l10n vdd vss strongarm
Xl11 lp ln lat l11p l11n vdd vss strongarm
Xl12 lp ln lat l12p l12n vdd vss strongarm
Xl13 lp ln lat l13p l13n vdd vss strongarm
Xl14 lp ln lat l14p l14n vdd vss strongarm
Xl15 lp ln lat l15p l15n vdd vss strongarm

* preamp gates, at 0.8 V until the auto-zero level is read
Vip inp 0 PWL(0 0.8 1n 0.8)
Vin inn 0 PWL(0 0.8 1n 0.8)

.save v(inp) v(inn) v(outp) v(outn) v(sa_p) v(sa_n) v(q) v(lat) v(azp) v(azn)
.control
set num_threads=1

* search settings
let cycles = 20
let window = 32m
let resolution = 0.1m
let edge = 100p
let tend = cycles*tper + 2n
set bench = offset_open
set source_p = vip
set source_n = vin
set sa_p = sa_p
set sa_n = sa_n
let stop_after = 0
let lo = -1
let hi = 1
let gap = 2*window
let done = 0
let unresolved = 0
let dk = vector(20)*0
let rk = vector(20)*0
let mk = vector(20)*0

* auto-zero level from the replica at the operating point; the first lat pulse
stop when time = 1.6n
tran 10p $&tend 0 20p
let vazp = -9
let vazn = -9
let tlf0 = -1
meas tran vazp find v(azp) at=0
meas tran vazn find v(azn) at=0
meas tran tlf0 when v(lat)=$&vhalf fall=1
if (vazp gt 0)*(vazn gt 0) eq 0
  echo "offset_open: failed, no auto-zero level from the replica"
  quit 1
end
if tlf0 lt 0
  echo "offset_open: failed, lat did not start high"
  quit 1
end
if tlf0 gt 1.6n - 20p - edge
  echo "offset_open: failed, no room for the input step before the first conversion"
  quit 1
end
let vaz = 0.5*(vazp + vazn)
let common = vaz

* Cycle 1 is the memory cycle: the whole half range, unattenuated, above any sample
* a slice can take. Cycles 2 and 3 sit at the window's ends, then bisection.
let input_now = swingc
let tnow = time[length(time) - 1]
let ramp1 = tnow + 10p
let rampend = ramp1 + edge
let vpn = vaz + 0.5*input_now
let vnn = vaz - 0.5*input_now
alter @vip[pwl] = [ 0 0.8 $&ramp1 0.8 $&rampend $&vpn ]
alter @vin[pwl] = [ 0 0.8 $&ramp1 0.8 $&rampend $&vnn ]

let k = 1
while k le cycles
  let tstop = tlf0 + k*tper + 10p
  * lat pulse well after the last input step
  let from = tlf0 + (k - 1)*tper + 0.5n
.include $ROOT/benches/lib/search.inc
  if tlr lt rampend + 0.5n
    echo "offset_open: failed, no lat rise clear of the input step in cycle $&k"
    quit 1
  end
  let vop = -9
  let von = -9
  meas tran vop find v(outp) at=$&tlr
  meas tran von find v(outn) at=$&tlr
  if (vop gt -1)*(von gt -1) eq 0
    echo "offset_open: failed, a level in cycle $&k was not measured"
    quit 1
  end

  * the previous decision held through precharge to this lat
  if k gt 1
    let kp = k - 2
    if rk[kp] gt 0
      let tq = tlr - 10p
      let qv = -9
      meas tran qv find v(q) at=$&tq
      let qlast = dk[kp]
      if abs(qv - qlast*vddc) gt vlow
        if mk[kp] gt 50p
          echo "offset_open: failed, q did not hold the decision of the cycle before $&k"
          quit 1
        end
        let unresolved = unresolved + 1
        echo "offset_open: the cycle before $&k resolved too late for q, decision from the StrongARM"
      end
    end
  end

  * decision: the StrongARM output that fell, below 0.1 VDD before lat falls
  let ki = k - 1
  let dk[ki] = decision
  * An input within microvolts of the threshold can leave the StrongARM short of
  * 0.1 VDD when lat falls, or reach it too late to set q: the lower output still
  * gives the sign and the cycle is counted as unresolved. A decision made more than
  * 50 ps before lat falls must reach q.
  let rk[ki] = 1
  let mk[ki] = tlf - tres
  if tres lt tlr
    let rk[ki] = 0
    let unresolved = unresolved + 1
    echo "offset_open: cycle $&k unresolved when lat fell, decision from the lower output"
  end

  * bracket: q = 1 below the threshold, q = 0 above it
  let qk = dk[ki]
  if k ge 2
    if qk gt 0
      if input_now gt lo
        let lo = input_now
      end
    else
      if input_now lt hi
        let hi = input_now
      end
    end
  end
  if lo ge hi
    echo "offset_open: failed, decisions not monotonic in the input by cycle $&k"
    quit 1
  end
  let dmv = 1000*input_now
  let pmv = 1000*(vop - von)
  echo "offset_open: cycle $&k input_mv $&dmv preamp_mv $&pmv decision $&qk"
  if k ge 3
    if (lo gt -1)*(hi lt 1)*(hi - lo le resolution) gt 0
      let done = 1
      break
    end
  end

  * next input: window ends, then the midpoint; a side with no decision yet steps
  * out by a gap that doubles at each use
  let input_next = -window
  if k eq 2
    let input_next = window
  end
  if k ge 3
    let input_next = 0.5*(lo + hi)
    if lo le -1
      let input_next = hi - gap
      let gap = 2*gap
    end
    if hi ge 1
      let input_next = lo + gap
      let gap = 2*gap
    end
  end
  let k = k + 1
end

if done eq 0
  echo "offset_open: failed, bracket not within the resolution after $&cycles cycles"
  quit 1
end

* the last decision held through precharge
if rk[ki] gt 0
  let tq = tlf + 1n
  stop when time = $&tq
  resume
  let qv = -9
  meas tran qv find v(q) at=$&tq
  if abs(qv - dk[ki]*vddc) gt vlow
    if mk[ki] gt 50p
      echo "offset_open: failed, q did not hold the last decision"
      quit 1
    end
    let unresolved = unresolved + 1
    echo "offset_open: the last cycle resolved too late for q, decision from the StrongARM"
  end
end

* open_mv: midpoint of the last bracket between a q = 1 and a q = 0 cycle
let open_mv = 500*(lo + hi)
let bracket_lo_mv = 1000*lo
let bracket_hi_mv = 1000*hi
let az_level_v = vaz
let lat_width_ps = 1e12*(tlf - tlr)
print open_mv
print bracket_lo_mv
print bracket_hi_mv
print az_level_v
print lat_width_ps
print unresolved
.endc
.end
