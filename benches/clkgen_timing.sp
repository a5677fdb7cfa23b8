* clkgen_timing: phase edges of the slice fixture at its third conversion, VIN at tap 8
* trap with a 10 ps step cap, as the offset bench
.options method=trap reltol=1e-3
.csparam vhalf = {vdd/2}
.csparam tper = {1/fclk}
.include $ROOT/benches/lib/slice_tb.inc

Vvin vins 0 {vrefn + 8*(vrefp - vrefn)/16}
Rvin vins vin 50

.save v(clk) v(az) v(aze) v(cmp) v(lat) v(clkd) v(vin) v(t8) v(q)

.control
set num_threads=1
let tend = 0.2n + 4*tper
tran 5p $&tend 0 10p

* conversion 3: from its az rise to the next az rise
let taz = -1
let taz2 = -1
let taze = -1
let tazf = -1
let tcmp = -1
let tlr = -1
let tlf = -1
let tclkd = -1
let taze_r = -1
let tcmp_f = -1
meas tran taz when v(az)=$&vhalf rise=3
meas tran taz2 when v(az)=$&vhalf rise=4
meas tran taze when v(aze)=$&vhalf fall=1 from=$&taz
meas tran tazf when v(az)=$&vhalf fall=1 from=$&taz
meas tran tcmp when v(cmp)=$&vhalf rise=1 from=$&tazf
meas tran tlr when v(lat)=$&vhalf rise=1 from=$&tcmp
meas tran tlf when v(lat)=$&vhalf fall=1 from=$&tlr
let tfrom = taz - 0.5n
meas tran tclkd when v(clkd)=$&vhalf rise=1 from=$&tfrom
meas tran taze_r when v(aze)=$&vhalf rise=1 from=$&tfrom
meas tran tcmp_f when v(cmp)=$&vhalf fall=1 from=$&tcmp
let ordered = (taz gt 0)*(taze gt taz)*(tazf gt taze)*(tcmp gt tazf)*(tlr gt tcmp)
if ordered*(tlf gt tlr)*(taz2 gt tlf)*(tclkd gt 0)*(taze_r gt 0)*(tcmp_f gt tcmp) eq 0
  echo "clkgen_timing: failed, phase edges of conversion 3 missing or out of order"
  quit 1
end

* each in ps: sampling lead, non-overlap gap, cmp to lat, lat width, lat to the next az,
* clkd against az, aze's rise against az's, lat's fall ahead of cmp's
let aze_lead_ps = 1e12*(tazf - taze)
let gap_ps = 1e12*(tcmp - tazf)
let cmp_to_lat_ps = 1e12*(tlr - tcmp)
let lat_width_ps = 1e12*(tlf - tlr)
let lat_to_az_ps = 1e12*(taz2 - tlf)
let clkd_skew_ps = 1e12*(tclkd - taz)
let aze_rise_skew_ps = 1e12*(taze_r - taz)
let lat_to_cmp_end_ps = 1e12*(tcmp_f - tlf)
print aze_lead_ps
print gap_ps
print cmp_to_lat_ps
print lat_width_ps
print lat_to_az_ps
print clkd_skew_ps
print aze_rise_skew_ps
print lat_to_cmp_end_ps
.endc
.end
