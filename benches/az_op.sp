* az_op: the preamplifier at the operating point that auto-zero sets, slice at tap 8
.param vtap = {vrefn + 8*(vrefp - vrefn)/16}
.param vstep = 2m
.csparam vtapc = {vtap}
.csparam vstepc = {vstep}
.csparam vhalf = {vdd/2}
.csparam vstart = {0.1*vdd}
.csparam tper = {1/fclk}

* trap at reltol 1e-3, step capped at 20 ps in tran, over the configuration's gear at
* 1e-4: a tt run took 73 s against 415 s (at 1e-4 the knee sweep steps gmin at most
* points), gain moved 0.02%, latch_cm_v 4.6 mV and tail_margin_mv 3 mV down.
.options method=trap reltol=1e-3
.include $ROOT/benches/lib/slice_tb.inc
Vvin vins 0 DC {vtap + vstep}
Rvin vins vin 50

* replica of the preamp's tail device (M3 in the preamp schematic: same device, size
* and junctions), gate and drain from the knee sweep's sources
XMknee kd kg 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Vkg kg 0 0
Vkd kd 0 0

.save v(lat) v(aze) v(xs8.inp) v(xs8.inn) v(xs8.outp) v(xs8.outn) v(xs8.xpa.tail) v(xs8.xpa.g3) i(vkd)
.control
set num_threads=1

* one transient: after the warm-up, VIN at tap + 2 mV, - 2 mV and + 2 mV, a conversion each
* The fixture drifts over its first conversions (the load slices' top plates start
* about 0.2 V off their level and close on it by 0.4 a cycle): five conversions warm up,
* and the minus conversion sits between two plus ones so that linear drift cancels.
* VIN moves 1.4 ns into a cycle, in az, after the previous read and before sampling.
let warm = 5
let vplus = vtapc + vstepc
let vminus = vtapc - vstepc
let talt_minus = (warm + 1)*tper + 1.4e-9
let talt_plus = (warm + 2)*tper + 1.4e-9
let tstop = (warm + 3)*tper + 0.6e-9
stop when time = $&talt_minus
stop when time = $&talt_plus
tran 10p $&tstop 0 20p
alter vvin dc = $&vminus
resume
alter vvin dc = $&vplus
resume
* clear the stop points, which the knee sweep would test against a time it lacks
delete all

* reads of the three conversions (1 plus, 2 minus, 3 plus): sampling instant (aze
* falls), start of lat (10%), and for settling the output 100 and 200 ps before it
let ts = vector(4)*0 - 1
let tl = vector(4)*0 - 1
let din = vector(4)*0
let dout = vector(4)*0
let dout100 = vector(4)*0
let dout200 = vector(4)*0
let read = vector(4)*0
let k = 1
while k le 3
  let n = warm + k
  let m_ts = -1
  let m_tl = -1
  meas tran m_ts when v(aze)=$&vhalf fall=$&n
  meas tran m_tl when v(lat)=$&vstart rise=1 from=$&m_ts
  let ts[k] = m_ts
  let tl[k] = m_tl
  let m_inp = -1
  let m_inn = -1
  let m_outp = -1
  let m_outn = -1
  meas tran m_inp find v(xs8.inp) at=$&m_tl
  meas tran m_inn find v(xs8.inn) at=$&m_tl
  meas tran m_outp find v(xs8.outp) at=$&m_tl
  meas tran m_outn find v(xs8.outn) at=$&m_tl
  let read[k] = (m_ts gt 0) * (m_tl gt m_ts + 650e-12) * (m_inp gt 0) * (m_inn gt 0) * (m_outp gt 0) * (m_outn gt 0)
  let din[k] = m_inp - m_inn
  let dout[k] = m_outp - m_outn
  let m_t100 = m_tl - 100e-12
  let m_t200 = m_tl - 200e-12
  let m_outp = -1
  let m_outn = -1
  meas tran m_outp find v(xs8.outp) at=$&m_t100
  meas tran m_outn find v(xs8.outn) at=$&m_t100
  let read[k] = read[k] * (m_outp gt 0) * (m_outn gt 0)
  let dout100[k] = m_outp - m_outn
  let m_outp = -1
  let m_outn = -1
  meas tran m_outp find v(xs8.outp) at=$&m_t200
  meas tran m_outn find v(xs8.outn) at=$&m_t200
  let read[k] = read[k] * (m_outp gt 0) * (m_outn gt 0)
  let dout200[k] = m_outp - m_outn
  let k = k + 1
end

* the operating point at the last sampling instant
let vtail = -1
let vib = -1
let vcmp = -1
let vcmn = -1
let tsamp = ts[3]
meas tran vtail find v(xs8.xpa.tail) at=$&tsamp
meas tran vib find v(xs8.xpa.g3) at=$&tsamp
meas tran vcmp find v(xs8.outp) at=$&tsamp
meas tran vcmn find v(xs8.outn) at=$&tsamp

* VIN may only have moved between a conversion's reads and the next sampling instant
let order = (tl[1] lt talt_minus) * (talt_minus lt ts[2]) * (tl[2] lt talt_plus) * (talt_plus lt ts[3])
let all_read = read[1] * read[2] * read[3] * order
if all_read = 0
  echo "az_op: a read of the three conversions failed, or VIN moved outside its window"
end

* gain and alpha from the minus conversion against the mean of the plus ones
let din_step = din[2] - 0.5*(din[1] + din[3])
let dout_step = dout[2] - 0.5*(dout[1] + dout[3])
if all_read * (abs(din_step) gt 1e-4) = 1
  let gain = dout_step/din_step
  let alpha = din_step/(vplus - vminus)
  let gain_vin = alpha*gain
  print gain
  print alpha
  print gain_vin

* settle_mv: what the preamp still had to move at lat, referred to its gates: the
* output at the start of lat less its final value, over the gain, the larger of the
* plus and minus conversions. The final value is extrapolated from the output at lat
* and 100 and 200 ps before it as one time constant (settle_tau_ps), since the output
* read late in cmp still moves at ss_cold and carries the latch's kickback.
  let step1 = dout100 - dout200
  let step2 = dout - dout100
  let ratio = step2/(step1 + 1e-12*(step1 eq 0))
  let settled = (ratio[1] gt 0) * (ratio[1] lt 0.97) * (ratio[2] gt 0) * (ratio[2] lt 0.97)
  if settled = 1
    let remain = step2*ratio/(1 - ratio)
    let settle_mv = -1000*remain[1]/gain
    let settle_tau_ps = -100/ln(ratio[1])
    if abs(remain[2]) gt abs(remain[1])
      let settle_mv = -1000*remain[2]/gain
      let settle_tau_ps = -100/ln(ratio[2])
    end
    print settle_mv
    print settle_tau_ps
  else
    echo "az_op: the output before lat does not approach a final value: settling not measured"
  end
end

if (vcmp gt 0) * (vcmn gt 0) * read[3] = 1
  let latch_cm_v = 0.5*(vcmp + vcmn)
  print latch_cm_v
end

* tail margin: Vds of the tail at sampling less the replica's knee at the same Vgs
let knee_read = 0
if (vtail gt 0) * (vib gt 0) * read[3] = 1
  alter vkg dc = $&vib
  set tranplot = $curplot
  source benches/lib/knee.inc
  let knee_read = knee_v gt 0
end
if knee_read = 1
  let tail_vds_v = {$tranplot}.vtail
  let tail_vgs_v = {$tranplot}.vib
  let tail_margin_mv = 1000*(tail_vds_v - knee_v)
  print tail_margin_mv
  print tail_vds_v
  print tail_vgs_v
  print knee_v
else
  echo "az_op: tail margin not measured"
end
.endc
.end
