* noise: input-referred noise of one comparator, an estimate from .noise and kT/C (devices
* are silent in a transient, so no clocked figure exists). Schematic figures.
* The preamp sits at the auto-zero operating point: its gates at the level that a
* replica with each drain on its own gate settles to, its outputs loaded by the StrongARM
* in precharge, as in cmp before lat. Its output noise from 1 MHz (auto-zero at 250 MHz
* cancels slower noise, flicker included) to 100 GHz, over its gain, is v_pre at the
* gates. Auto-zero stores one sample of that white noise and the comparison adds another,
* uncorrelated, so the gates see sqrt(2) v_pre, and VIN sqrt(2) v_pre / alpha, with alpha
* from an .ac of a preamp whose gates are driven through C+ and C-. C+ and C- each hold
* kT/C, C from an .ac of one cap_cmim and kT from the noise of a plain 10 kOhm resistor.
* Total: sqrt(2 v_pre^2 / alpha^2 + kT/C+ + kT/C-).
* rppd check: the preamp's load resistor alone in .noise against 4kTR.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree

* preamps in auto-zero on the other branches; r1's gates give the level
Xr1 a1 b1 b1 a1 ib1 ibl1 vdd vss preamp
Xr2 a2 b2 b2 a2 ib2 ibl2 vdd vss preamp
Xr3 a3 b3 b3 a3 ib3 ibl3 vdd vss preamp
Xr4 a4 b4 b4 a4 ib4 ibl4 vdd vss preamp
Xr5 a5 b5 b5 a5 ib5 ibl5 vdd vss preamp
Xr6 a6 b6 b6 a6 ib6 ibl6 vdd vss preamp
Xr7 a7 b7 b7 a7 ib7 ibl7 vdd vss preamp
Xr10 a10 b10 b10 a10 ib10 ibl10 vdd vss preamp
Xr11 a11 b11 b11 a11 ib11 ibl11 vdd vss preamp
Xr12 a12 b12 b12 a12 ib12 ibl12 vdd vss preamp
Xr13 a13 b13 b13 a13 ib13 ibl13 vdd vss preamp
Xr14 a14 b14 b14 a14 ib14 ibl14 vdd vss preamp
Xr15 a15 b15 b15 a15 ib15 ibl15 vdd vss preamp

* preamp under test, gates from the bench at the auto-zero level
Vgp inp 0 DC 0.8 AC 1
Vgn inn 0 DC 0.8
Xpa inp inn outp outn ib8 ibl8 vdd vss preamp
Xsa outn outp vss sap san vdd vss strongarm
* wire loads as the slice's estimates (R37: the second floorplan's extracted totals)
Cwop outp vss 19f
Cwon outn vss 19f

* alpha: a preamp driven through C+ and C-, gates held at the level through 1 GOhm
* (a corner near 1 kHz, read at 100 MHz)
Vxp xp 0 DC 0.6 AC 1
Vxn xn 0 DC 0.6
XCp ginp xp cap_cmim w=8.2u l=8.2u
XCn ginn xn cap_cmim w=8.2u l=8.2u
Vgb gbias 0 DC 0.8
Rgp ginp gbias 1G
Rgn ginn gbias 1G
Xpb ginp ginn goutp goutn ib9 ibl9 vdd vss preamp
Xsb goutn goutp vss sbp sbn vdd vss strongarm
Cwgp goutp vss 3f
Cwgn goutn vss 3f
Cwip ginp vss 2f
Cwin ginn vss 2f

* C of one input capacitor
Vc cnode 0 DC 0 AC 1
XCt cnode 0 cap_cmim w=8.2u l=8.2u

* kT from a plain resistor; the preamp's load rppd alone
Ik 0 rk DC 0 AC 1
Rk rk 0 10k
Ir 0 rn DC 10u AC 1
XRt rn 0 0 rppd w=0.5u l=40u m=1 b=0

.control
set num_threads=1

* auto-zero level
op
set opplot = $curplot
let vaz = 0.5*(v(a1) + v(b1))
if (vaz lt 0.2) + (vaz gt vdd) gt 0
  echo "noise: failed, no auto-zero level"
  quit 1
end
let rppd_ohm = v(rn)/10u
alter vgp dc = $&vaz
alter vgn dc = $&vaz
alter vgb dc = $&vaz

* gain and alpha, C of one input capacitor
ac lin 1 1meg 1meg
set gainplot = $curplot
let gain = abs(v(outp) - v(outn))
ac lin 1 100meg 100meg
set alphaplot = $curplot
let alpha = abs(v(ginp) - v(ginn))
ac lin 1 1meg 1meg
set cplot = $curplot
let cin_ff = 1e15*abs(i(vc))/(2*pi*1e6)

* preamp noise at its outputs, over its gain; the totals are the current plot
noise v(outp, outn) vgp dec 20 1meg 100g
set preplot = $curplot
let v_pre_uv = 1e6*onoise_total/{$gainplot}.gain

* kT from 10 kOhm, then the rppd load against 4kTR
noise v(rk) ik lin 1 100meg 100meg
set ktplot = $curplot
let kt = onoise_spectrum^2/(4*10e3)
noise v(rn) ir lin 1 100meg 100meg
let rppd_noise_ratio = onoise_spectrum^2/(4*{$ktplot}.kt*{$opplot}.rppd_ohm)

* kT/C of each input capacitor and the total at VIN
let kt = {$ktplot}.kt
let gain = {$gainplot}.gain
let alpha = {$alphaplot}.alpha
let cin_ff = {$cplot}.cin_ff
let v_pre_uv = {$preplot}.v_pre_uv
let ktc_uv = 1e6*sqrt(kt/(1e-15*cin_ff))
let vin_pre_uv = sqrt(2)*v_pre_uv/alpha
let noise_uv = sqrt(vin_pre_uv^2 + 2*ktc_uv^2)
let noise_mv = 1e-3*noise_uv
let kt_zj = 1e21*kt
let vaz_v = {$opplot}.vaz
let rppd_kohm = 1e-3*{$opplot}.rppd_ohm

let ok = (gain gt 1) * (alpha gt 0.1) * (alpha lt 1) * (cin_ff gt 10) * (kt gt 0) * (v_pre_uv gt 0)
if ok = 0
  echo "noise: failed, a step did not give a usable figure"
  quit 1
end
print vaz_v
print gain
print alpha
print cin_ff
print kt_zj
print v_pre_uv
print vin_pre_uv
print ktc_uv
print noise_mv
print rppd_kohm
print rppd_noise_ratio
.endc
.end
