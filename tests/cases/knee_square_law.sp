* Known-answer case for benches/lib/knee.inc: a square-law NMOS with channel-length
* modulation, Vt = 0.4 V, k = 2 mA/V^2, lambda = 0.25 /V, so Vdsat = Vgs - Vt by
* construction. Gate at 0.6 V, then 0.65 V.
* Expected: knee_v = 0.19523 V (Vdsat 0.2 V less 4.77 mV), knee_shifted_v = 0.24263 V
* (Vdsat 0.25 V less 7.37 mV), a shift of 47.40 mV. Ideal elements: a test case only.
.param vt = 0.4
.param kp = 2m
.param lambda = 0.25
Bd kd 0 I = {kp}*(max(v(kg) - {vt}, 0)*min(v(kd), max(v(kg) - {vt}, 0))
+ - 0.5*min(v(kd), max(v(kg) - {vt}, 0))**2)*(1 + {lambda}*v(kd))
Vkg kg 0 0.6
Vkd kd 0 0
.control
set num_threads=1
source ../../benches/lib/knee.inc
if knee_v gt 0
  print knee_v
end

alter vkg dc = 0.65
source ../../benches/lib/knee.inc
if knee_v gt 0
  let knee_shifted_v = knee_v
  print knee_shifted_v
end
.endc
.end
