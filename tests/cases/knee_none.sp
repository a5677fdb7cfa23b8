* Garbled case for benches/lib/knee.inc: the square-law device of knee_square_law.sp
* with its gate at 1.1 V, so Vdsat = 0.7 V, the end of the sweep, and the device is
* still in triode at 0.6 V. The knee must not be measured: without the saturation test
* the code reads a false knee at 0.431 V.
.param vt = 0.4
.param kp = 2m
.param lambda = 0.25
Bd kd 0 I = {kp}*(max(v(kg) - {vt}, 0)*min(v(kd), max(v(kg) - {vt}, 0))
+ - 0.5*min(v(kd), max(v(kg) - {vt}, 0))**2)*(1 + {lambda}*v(kd))
Vkg kg 0 1.1
Vkd kd 0 0
.control
set num_threads=1
source ../../benches/lib/knee.inc
if knee_v gt 0
  print knee_v
end
.endc
.end
