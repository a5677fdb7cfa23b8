* offset: threshold of the slice at tap {tap} after auto-zero, searched within one
* transient (8 unless a run moves it: xs8 and q at tap 8, the load slice xd{tap} and
* qd{tap} elsewhere; a run's own tap parameter overrides this one)
* trap with a 10 ps step cap: on five tt seeds its mean residual is 0.09 mV from gear at
* reltol 1e-4 in 0.6 of its time; a 20 ps cap read 0.36 mV low
.param tap = 8
.options method=trap reltol=1e-3
* 1 GOhm from each node to ground (the configuration's 1 TOhm left two of 30 mismatch
* seeds at ss_cold with no operating point, 5 and 6, every node NaN): 1 nA at 1 V, which
* moves a 100 fF plate by 10 uV in 1 ns
.options rshunt=1e9
* gmin 1e-11 S (default 1e-12) across each junction: with the tap switches doubled,
* seeds 4, 23 and 25 at ss_cold again had no operating point (gmin and source stepping
* failed); 1e-11 S is a hundredth of the shunt above, and all three converge
.options gmin=1e-11
.csparam vhalf = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam vddc = {vdd}
.csparam vtapc = {vrefn + tap*(vrefp - vrefn)/16}
.csparam tapc = {tap}
.csparam tper = {1/fclk}
.csparam vtop = {vrefp}
.include $ROOT/benches/lib/slice_tb.inc

* input, top of the range in the first conversion
Vvin vins 0 PWL(0 {vrefp} 1n {vrefp})
Rvin vins vin 50

.control
set num_threads=1

* slice under test
if (tapc lt 1) + (tapc gt 15) + (tapc ne floor(tapc)) gt 0
  echo "offset: failed, tap $&tapc is not one of 1 to 15"
  quit 1
end
if tapc eq 8
  set dut = xs8
  set qout = q
else
  set dut = xd$&tapc
  set qout = qd$&tapc
end
set tapnode = t$&tapc
set inp = $dut[0].inp
set inn = $dut[0].inn
set outp = $dut[0].outp
set outn = $dut[0].outn
set sa_p = $dut[0].sa_p
set sa_n = $dut[0].sa_n
echo "offset: slice $dut output $qout tap node $tapnode"
save v(vins) v($tapnode) v(az) v(aze) v(lat) v($qout) v($inp) v($inn) v($outp) v($outn)
save v($sa_p) v($sa_n)

* search settings
let cycles = 10
let amp = 8m
let window = 4m
let gap = 1m
let edge = 100p
let tend = cycles*tper + 1.1n
set bench = offset
set source_p = vvin
let stop_after = 1
let input_now = vtop
let lo = -1
let hi = 1
let los = -1
let his = 1
let unresolved = 0
let cleank = vector(10)*0
let resolvedk = vector(10)*0
let late = 0
let odk = vector(10)*0
let est = 0
let odlast = 0
let dlast = 0
let dk = vector(10)*0
let tlrk = vector(10)*0

* phase offsets from the first conversion
* The operating point at t = 0 (lat high, fifteen StrongARMs regenerating from their
* initial conditions) is ill-conditioned at ss_cold with mismatch, and which seeds fail
* moves with gmin: of seeds 1 to 30, 24 with 1e-11 S; 2, 3, 4, 6, 8, 10 and 28 with
* 1e-10 S; 4, 23 and 25 with 1e-12 S; 29 with both 1e-11 and 1e-10 S (25 ohm ladder
* segments). A failed operating point leaves no az edge (meas reads 0), and the
* transient is then run once more from the start with gmin 1e-10, and again with
* 1e-12; a seed that fails all three fails the bench below.
stop when time = 1.6n
tran 5p $&tend 0 10p
let taz1 = -1
meas tran taz1 when v(az)=$&vhalf rise=1
if taz1 le 0
  echo "offset: no operating point with gmin 1e-11, run again with gmin 1e-10"
  delete all
  option gmin=1e-10
  stop when time = 1.6n
  tran 5p $&tend 0 10p
  let taz1 = -1
  meas tran taz1 when v(az)=$&vhalf rise=1
end
if taz1 le 0
  echo "offset: no operating point with gmin 1e-10, run again with gmin 1e-12"
  delete all
  option gmin=1e-12
  stop when time = 1.6n
  tran 5p $&tend 0 10p
  let taz1 = -1
  meas tran taz1 when v(az)=$&vhalf rise=1
end
let tlf0 = -1
meas tran tlf0 when v(lat)=$&vhalf fall=1
if taz1 le 0
  echo "offset: failed, no az edge in the first conversion"
  quit 1
end
if tlf0 lt 0
  echo "offset: failed, lat did not start high"
  quit 1
end
if tlf0 gt taz1 - 20p - edge
  echo "offset: failed, no room for the input step between lat and az"
  quit 1
end
if tlf0 + cycles*tper + 60p gt tend
  echo "offset: failed, the transient ends before the last lat falls"
  quit 1
end

* The search reads each decision 60 ps after its lat falls: the first lat of the run,
* from the fixture's start, falls earlier in its period than the later ones, and at
* ss_cold a 10 ps margin read some decisions before lat had fallen. It then ramps VIN to the next
* value before az starts tracking again (after the sampling instant, so the held
* sample is untouched). The last cycle runs on to the end of the transient.
let rampend = 0
let k = 1
while k le cycles
  let tstop = tlf0 + k*tper + 60p
  if k eq cycles
    let tstop = tend
  end
  let from = taz1 + (k - 1)*tper - 0.3n
.include $ROOT/benches/lib/search.inc

  * phase edges of this conversion
  let taz = -1
  meas tran taz when v(az)=$&vhalf rise=1 from=$&from
  if taz lt rampend
    echo "offset: failed, VIN still moving when az rose in cycle $&k"
    quit 1
  end
  let tsamp = -1
  meas tran tsamp when v(aze)=$&vhalf fall=1 from=$&taz
  if tsamp lt taz
    echo "offset: failed, no sampling instant in cycle $&k"
    quit 1
  end
  if tlr lt tsamp
    echo "offset: failed, no lat rise in cycle $&k"
    quit 1
  end

  * levels: sample, preamp at lat, stored offset
  * The stored offset is read 0.2 ns before the aze crossing, ahead of the edge and
  * its switch charge.
  let traw = tsamp - 0.2n
  let vsrc = -9
  let vtk = -9
  let vop = -9
  let von = -9
  let vinp = -9
  let vinn = -9
  meas tran vsrc find v(vins) at=$&tsamp
  meas tran vtk find v($tapnode) at=$&tsamp
  meas tran vop find v($outp) at=$&tlr
  meas tran von find v($outn) at=$&tlr
  meas tran vinp find v($inp) at=$&traw
  meas tran vinn find v($inn) at=$&traw
  let measured = (vsrc gt -1)*(vtk gt -1)*(vop gt -1)*(von gt -1)
  if measured*(vinp gt -1)*(vinn gt -1) eq 0
    echo "offset: failed, a level in cycle $&k was not measured"
    quit 1
  end

  * decision: the StrongARM output that is lower as lat falls. It is set when the two
  * outputs are more than 0.1 VDD apart by then, and resolved when the lower one is
  * below 0.1 VDD and q holds it. Near the threshold, which the bisection's last inputs
  * reach by design, the latch may end lat still apart by less: such a decision steers
  * the search, stays out of the bracket and must lie close to the threshold (checked at
  * the end). A set decision that resolves only after lat is counted as late.
  let ki = k - 1
  let dk[ki] = decision
  let qnow = v($qout)[length(time) - 1]
  let resolved = (tres gt tlr) * (abs(qnow - dk[ki]*vddc) lt vlow)
  let clean = abs(vsn - vsp) gt vlow
  let cleank[ki] = clean
  let resolvedk[ki] = resolved
  if (clean gt 0) * (resolved eq 0) * (k ge 3) gt 0
    let late = late + 1
  end
  let tlrk[ki] = tlr
  * The 8 mV step of cycle 2 may stay unresolved at ss_cold, where the auto-zero loop
  * carries the full-scale conversion before it into the threshold; it stays out of the
  * bracket either way, and only the full-scale cycle must resolve.
  if (k lt 2) * (resolved eq 0) gt 0
    echo "offset: failed, the latch did not resolve cycle $&k, a full-scale input"
    quit 1
  end

  * Input is VIN's source less the tap at this cycle's sampling instant. The two
  * cycles after the full-scale one stay out of the bracket: they carry its memory
  * (tap 8 about 7 mV low at the next sampling instant at tt).
  let od = vsrc - vtk
  let odk[ki] = od
  let dpre = vop - von
  let qk = dk[ki]
  if k ge 3
    if clean gt 0
      if qk gt 0
        if od lt hi
          let hi = od
        end
      else
        if od gt lo
          let lo = od
        end
      end
    else
      let unresolved = unresolved + 1
    end
    if qk gt 0
      if (od lt his) * (od gt los) gt 0
        let his = od
      end
    else
      if (od gt los) * (od lt his) gt 0
        let los = od
      end
    end
  end
  if lo ge hi
    echo "offset: failed, decisions not monotonic in the input by cycle $&k"
    quit 1
  end
  let odmv = 1000*od
  let dmv = 1000*dpre
  echo "offset: cycle $&k input_mv $&odmv preamp_mv $&dmv decision $&qk set $&clean resolved $&resolved"

  * preamp zero by a secant through cycles 2 and 3, then 3 and 4: the preamp is far
  * from linear tens of mV away. The estimate only centres the window; the figure
  * comes from the decisions, so a secant that reads no gain leaves the window on the tap.
  if k ge 3
    if k le 4
      let slope = 0
      if abs(od - odlast) gt 0.2m
        let slope = (dpre - dlast)/(od - odlast)
      end
      if slope lt -1
        let est = od - dpre/slope
      else
        if k eq 3
          echo "offset: secant unusable (preamp still settling at lat), window stays on the tap"
        end
      end
    end
  end
  let odlast = od
  let dlast = dpre

  * next input: tap -/+ amp, then bisection of a window about the zero, on the search
  * bracket (every decision, resolved or not)
  * A window end with no decision behind it is kept at least gap beyond the bound
  * that has one, gap doubling at each use: a threshold outside the window is still
  * bracketed, more coarsely.
  let input_next = vtapc - amp
  if k eq 2
    let input_next = vtapc + amp
  end
  if k ge 3
    let slo = est - window
    let shi = est + window
    let extended = 0
    if his lt 1
      if his - gap lt slo
        let slo = his - gap
        let extended = 1
      end
    end
    if los gt -1
      if los + gap gt shi
        let shi = los + gap
        let extended = 1
      end
    end
    if los gt slo
      let slo = los
    end
    if his lt shi
      let shi = his
    end
    if extended gt 0
      let gap = 2*gap
    end
    let input_next = vtk + 0.5*(slo + shi)
  end
  let k = k + 1
end

* q holds each resolved decision up to the next lat
let k = 0
while k lt cycles
  if resolvedk[k] gt 0
    let tq = tlrk[k] + tper - 10p
    if k eq cycles - 1
      let tq = tend
    end
    let qv = -9
    meas tran qv find v($qout) at=$&tq
    if abs(qv - dk[k]*vddc) gt vlow
      echo "offset: failed, q does not hold the decision of cycle $&k"
      quit 1
    end
  end
  let k = k + 1
end

if (lo gt -1)*(hi lt 1) eq 0
  echo "offset: failed, no resolved decision of one sign in cycles 3 to 10"
  quit 1
end

* a decision not set, more than 1 mV outside the bracket, is a latch that failed
let k = 2
while k lt cycles
  if cleank[k] eq 0
    if (odk[k] lt lo - 1m) + (odk[k] gt hi + 1m) gt 0
      let kc = k + 1
      echo "offset: failed, cycle $&kc not set away from the threshold"
      quit 1
    end
  end
  let k = k + 1
end

* residual_mv: the midpoint of the last bracket between a q = 0 and a q = 1 cycle;
* its resolution is half of bracket_mv: 0.0625 mV or finer when the threshold lies
* within 4 mV of the preamp's zero, coarser beyond
* raw_mv: inp - inn that auto-zero holds before the last sampling instant, the
* preamp's offset times A/(1 + A); not the offset before auto-zero, and without the
* aze edge's charge or the latch's offset
let bracket_mv = 1000*(hi - lo)
let residual_mv = 500*(lo + hi)
let raw_mv = 1000*(vinp - vinn)
let tap = tapc
print tap
print residual_mv
print raw_mv
print bracket_mv
print unresolved
print late
.endc
.end
