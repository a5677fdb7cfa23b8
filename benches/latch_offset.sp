* latch_offset: input offset of the StrongARM with its SR latch, driven by a real preamp
.options method=gear reltol=1e-4
.param tper = {1/fclk}
.param tlat = 0.8n
.param tl0 = 3n
.csparam vddc = {vdd}
.csparam vhalf = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam tperc = {tper}
.csparam tlatc = {tlat}
.csparam tl0c = {tl0}
.csparam ufull = {0.75*(vrefp - vrefn)/2}

* supply, bias and the lat clock
* lat 0.8 ns high: clkgen gives 0.67 ns at ss_cold and 1.0 to 1.25 ns at tt and ff_hot
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Vlat lat 0 PULSE(0 {vdd} {tl0} 50p 50p {tlat - 50p} {tper})
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree

* az level from a replica preamp with each drain on its own gate, as in az
Xaz gp gn gn gp ib1 ibl1 vdd vss preamp

* preamp gates at the az level; their difference is the search variable
Vgp inp 0 PWL(0 0.8 1n 0.8)
Vgn inn 0 PWL(0 0.8 1n 0.8)

* the comparator path of the slice, with its loads
Xpa inp inn outp outn ib8 ibl8 vdd vss preamp
Xfp outn inp vss vdd vdd vss tgate_fb
Xfn outp inn vss vdd vdd vss tgate_fb
Xsa outn outp lat sa_p sa_n vdd vss strongarm
Xsr sa_n sa_p q qb vdd vss srlatch
* wire loads as the slice's estimates (R37: the second floorplan's extracted totals)
Cwop outp vss 19f
Cwon outn vss 19f
Cwq q vss 10f
.ic v(q)=0 v(qb)={vdd}

.save v(lat) v(outp) v(outn) v(sa_p) v(sa_n) v(q) v(inp) v(inn) v(gp) v(gn)

.control
set num_threads=1

op
let vaz = -9
let vaz = (v(gp) + v(gn))/2
if vaz lt 0.3
  echo "latch_offset: failed, no az level from the replica"
  quit 1
end
set vazv = "$&vaz"
setplot const
let vaz = $vazv
let vazmv = 1000*vaz
echo "latch_offset: az level $&vazmv mV"

* Search settings. The input is x = v(outn) - v(outp) at the latch, read 10 ps before
* lat starts to rise; q = 1 means the latch read x above its threshold. Cycles 1 and 2
* calibrate the preamp's gain. Then two searches alternate, each trial after a
* full-scale cycle that leaves the SR latch and the StrongARM's nodes in one state:
* search 0 after q = 0, search 1 after q = 1. The threshold moves with that state
* (about 1 mV between the two at tt), so a single search whose memory cycle follows
* the trial's side mixes two thresholds and can read decisions out of order.
let trials = 16
let cycles = 2 + 2*trials
let tend = tl0c + (cycles - 1)*tperc + tlatc + 0.5n
let lo = vector(2)*0 - 32m
let hi = vector(2)*0 + 32m
let have_lo = vector(2)*0
let have_hi = vector(2)*0
let done = vector(2)*0
let thres = vector(2)*0
let ulast = vector(2)*0
let xlast = vector(2)*0
let ucal = 4m
let gain = 0
let x0 = 0
let u0 = 0
let late_trials = 0
set bench = latch_offset
set source_p = vgp
set source_n = vgn
set sa_p = sa_p
set sa_n = sa_n
let stop_after = 0
set start_tran = ( 5p $&tend 0 10p )
let edge = 50p
let common = vaz
let input_now = -ucal
let vpo = vaz + input_now/2
let vno = vaz - input_now/2
alter @vgp[pwl] = [ 0 $&vpo 1n $&vpo ]
alter @vgn[pwl] = [ 0 $&vno 1n $&vno ]

let k = 1
while k le cycles
  let tstop = tl0c + (k - 1)*tperc + tlatc + 235p
  let from = tl0c + (k - 1)*tperc - 0.5n
.include $ROOT/benches/lib/search.inc

  * input at the latch
  let tread = tl0c + (k - 1)*tperc - 10p
  let vop = -9
  let von = -9
  meas tran vop find v(outp) at=$&tread
  meas tran von find v(outn) at=$&tread
  if (vop lt -1) + (von lt -1) gt 0
    echo "latch_offset: failed, cycle $&k not measured"
    quit 1
  end
  let x = von - vop
  let trial = (k ge 4)*(k - 2*floor(k/2) eq 0)
  let s = floor(k/2) - 2*floor(k/4)

  * The decision is q 200 ps after lat falls, where the encoder's clkd edge reads it
  * (220 to 350 ps after lat over the corners). A StrongARM still unresolved at lat
  * fall is counted, not failed: at ss_cold small inputs resolve only then.
  let tq = tlf + 200p
  let vq = -9
  meas tran vq find v(q) at=$&tq
  if vq lt -1
    echo "latch_offset: failed, q of cycle $&k not measured"
    quit 1
  end
  if (tres lt tlr)*trial gt 0
    let late_trials = late_trials + 1
  end
  let decided = (vq lt vlow) + (vq gt vddc - vlow)
  let qv = vq gt vhalf
  let xmv = 1000*x
  let input_mv = 1000*input_now
  echo "latch_offset: cycle $&k preamp_in_mv $&input_mv latch_in_mv $&xmv q $&vq"

  * a full-scale cycle must set q to the sign of its input
  if (k ge 3)*(trial eq 0) gt 0
    if (decided eq 0) + (qv ne (x gt 0)) gt 0
      echo "latch_offset: failed, the full-scale cycle $&k did not set q"
      quit 1
    end
  end

  * gain of the preamp from the two calibration cycles
  if k eq 1
    let x0 = x
    let u0 = input_now
  end
  if k eq 2
    let gain = (x - x0)/(input_now - u0)
    if abs(gain) lt 1
      echo "latch_offset: failed, preamp gain $&gain from the calibration cycles"
      quit 1
    end
    echo "latch_offset: preamp gain $&gain"
    let ulast[0] = u0
    let ulast[1] = u0
    let xlast[0] = x0
    let xlast[1] = x0
  end

  * Bracket of the trial's search. A trial that leaves q undecided sits on the
  * threshold within the metastable window: that search ends there.
  if trial*(done[s] eq 0) gt 0
    let ulast[s] = input_now
    let xlast[s] = x
    if decided eq 0
      let done[s] = 1
      let thres[s] = x
      echo "latch_offset: search $&s ends undecided at latch_in_mv $&xmv"
    else
      if qv gt 0
        if x lt hi[s]
          let hi[s] = x
          let have_hi[s] = 1
        end
      else
        if x gt lo[s]
          let lo[s] = x
          let have_lo[s] = 1
        end
      end
      if lo[s] ge hi[s]
        echo "latch_offset: failed, decisions of search $&s not monotonic in the input by cycle $&k"
        quit 1
      end
    end
  end

  * next preamp input: calibration step; before each trial the full-scale cycle of its
  * search; the trial at its bracket's middle, from that search's last reading
  let input_next = ucal
  if k ge 2
    if k - 2*floor(k/2) eq 0
      let sn = ((k + 2)/2) - 2*floor((k + 2)/4)
      let xtarget = (lo[sn] + hi[sn])/2
      let utrial = ulast[sn] + (xtarget - xlast[sn])/gain
      let input_next = ufull
      if (2*sn - 1)*gain lt 0
        let input_next = -ufull
      end
    else
      let input_next = utrial
    end
  end
  let k = k + 1
end

let j = 0
while j lt 2
  if done[j] eq 0
    if have_lo[j]*have_hi[j] eq 0
      echo "latch_offset: failed, no trial decision of one sign in search $&j"
      quit 1
    end
    let thres[j] = (lo[j] + hi[j])/2
  end
  let j = j + 1
end

* latch_offset_mv: of the two thresholds at the StrongARM's inputs, the one farther
* from zero; each is the middle of its last bracket or its undecided trial's input
let offset_after_0_mv = 1000*thres[0]
let offset_after_1_mv = 1000*thres[1]
let latch_offset_mv = offset_after_0_mv
if abs(offset_after_1_mv) gt abs(offset_after_0_mv)
  let latch_offset_mv = offset_after_1_mv
end
let bracket_mv = 1000*vecmax(hi - lo)
let preamp_gain = abs(gain)
print latch_offset_mv
print offset_after_0_mv
print offset_after_1_mv
print bracket_mv
print preamp_gain
print late_trials
.endc
.end
