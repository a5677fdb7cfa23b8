* ladder: DC tap levels of the sixteen rppd segments between the references (R5 of the
* error budget: rppd mismatch). Segment k sits in slice k, from tap k-1 to tap k (tap 0 is
* VREFN); segment 16 from tap 15 to VREFP. The taps carry no DC load in the converter.
* tap_mv_K: tap K less its place on the straight line between the ladder's two ends, so
* that the 1 ohm reference resistance and a common sheet resistance drop out; with mismatch
* samples its spread is the mismatch figure. Schematic figures.
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 1
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 1
Vss vss 0 0
X1 vrefn t1 vss ladder_seg
X2 t1 t2 vss ladder_seg
X3 t2 t3 vss ladder_seg
X4 t3 t4 vss ladder_seg
X5 t4 t5 vss ladder_seg
X6 t5 t6 vss ladder_seg
X7 t6 t7 vss ladder_seg
X8 t7 t8 vss ladder_seg
X9 t8 t9 vss ladder_seg
X10 t9 t10 vss ladder_seg
X11 t10 t11 vss ladder_seg
X12 t11 t12 vss ladder_seg
X13 t12 t13 vss ladder_seg
X14 t13 t14 vss ladder_seg
X15 t14 t15 vss ladder_seg
X16 t15 vrefp vss ladder_seg
.control
set num_threads=1
op
let lo = v(vrefn)
let hi = v(vrefp)
if (hi - lo lt 0.4) + (hi - lo gt 0.6) gt 0
  echo "ladder: failed, the ladder's ends are not at the references"
  quit 1
end

* each tap against the straight line; the worst of the fifteen
let worst_tap_mv = 0
let k = 1
while k le 15
  let e = 1000*(v(t$&k) - lo - k*(hi - lo)/16)
  echo "tap_mv_$&k = $&e"
  if abs(e) gt abs(worst_tap_mv)
    let worst_tap_mv = e
  end
  let k = k + 1
end
let span_mv = 1000*(hi - lo)
let segment_ohm = (hi - lo)/(16*abs(i(vrp)))
print worst_tap_mv
print span_mv
print segment_ohm
.endc
.end
