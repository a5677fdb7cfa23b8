*ng_script
* Knee of a device between the sourcing deck's Vkd (drain) and Vkg (gate), source
* and bulk at ground: the Vds at which gds falls to twice its value at Vds = 0.6 V.
* For a square-law device with channel-length modulation lambda that is
* Vdsat - lambda Vdsat^2 / (2 (1 + lambda Vdsat)), a few mV under Vdsat. Leaves
* knee_v in the sweep's plot, -1 when the sweep has no knee.
dc vkd 0 0.7 0.002
let knee_v = -1
let knee_id = -i(vkd)
let knee_gds = deriv(knee_id)
let knee_g06 = -1
meas dc knee_g06 find knee_gds at=0.6

* 0.6 V must be in saturation, or a device still in triode there gives a false knee
if (knee_g06 gt 0) * (knee_g06 lt 0.1*knee_gds[0]) = 1
  let knee_g2 = 2*knee_g06
  meas dc knee_v when knee_gds=$&knee_g2 fall=1
else
  echo "knee: gds at 0.6 V is not under a tenth of gds at 0 V: no knee in the sweep"
end
