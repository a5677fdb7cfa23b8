* one cycle of a threshold search, included at the top of the deck's cycle loop

* ramp to the input that the last cycle chose
* source_p alone is single-ended; with source_n the pair sits about common
if k gt 1
  let ramp1 = tlast + 10p
  let rampend = ramp1 + edge
  if $?source_n
    let vpl = common + 0.5*input_now
    let vnl = common - 0.5*input_now
    let vpn = common + 0.5*input_next
    let vnn = common - 0.5*input_next
    alter $source_p pwl = [ 0 $&vpl $&ramp1 $&vpl $&rampend $&vpn ]
    alter $source_n pwl = [ 0 $&vnl $&ramp1 $&vnl $&rampend $&vnn ]
  else
    alter $source_p pwl = [ 0 $&input_now $&ramp1 $&input_now $&rampend $&input_next ]
  end
  let input_now = input_next
end

* run to this cycle's decision
* A stop on time = T sets a breakpoint at T; stop_after stops at the first time point
* past T, with no breakpoint (a stop on time = T once never fired in offset). The two
* give different time points, so each deck keeps the one its figures were taken with.
* $& writes T to six digits, so the check allows 1 ps before it. A cycle whose tstop
* is tend runs on to the end of the transient.
delete all
if tstop lt tend
  if stop_after gt 0
    stop when time gt $&tstop
  else
    stop when time = $&tstop
  end
end
* a deck that sets start_tran starts its transient here, in its first cycle
if (k eq 1) * $?start_tran gt 0
  tran $start_tran
else
  resume
end
let tnow = time[length(time) - 1]
if (tnow lt tstop - 1p) + (tnow gt tstop + 5p) gt 0
  echo "$bench: failed, cycle $&k stopped at $&tnow"
  quit 1
end
let tlast = tstop

* lat pulse of this cycle
let tlr = -1
let tlf = -1
meas tran tlr when v(lat)=$&vhalf rise=1 from=$&from
meas tran tlf when v(lat)=$&vhalf fall=1 from=$&tlr
if (tlr lt from) + (tlf lt tlr) gt 0
  echo "$bench: failed, no lat pulse in cycle $&k"
  quit 1
end

* StrongARM outputs as lat falls: the lower one is the decision, resolved at tres
* when it falls below 0.1 VDD
let vsp = -9
let vsn = -9
meas tran vsp find v($sa_p) at=$&tlf
meas tran vsn find v($sa_n) at=$&tlf
if (vsp gt -1)*(vsn gt -1) eq 0
  echo "$bench: failed, the StrongARM outputs of cycle $&k were not measured"
  quit 1
end
let tres = -1
if vsn lt vsp
  let decision = 1
  if vsn lt vlow
    meas tran tres when v($sa_n)=$&vlow fall=1 from=$&tlr
  end
else
  let decision = 0
  if vsp lt vlow
    meas tran tres when v($sa_p)=$&vlow fall=1 from=$&tlr
  end
end
