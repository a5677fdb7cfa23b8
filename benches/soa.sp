* soa: the kit's safe-operating-area check over the converter's analog column
* The slice fixture (15 slices, bootstrap, clkgen, bias tree, ladder) with the kit's
* SWSOA check switched on after the models, VIN stepping between the range ends in
* cmp so that every conversion after the warm-up samples an end: VREFN, VREFP, VREFN,
* VREFP (clk rises at 0.2 ns + nT). The post script (tcl/soa.tcl) counts the devices
* that the kit flags after the converged operating point, each once.
.options method=trap reltol=1e-3
.param SWSOA=1
.csparam tper = {1/fclk}
.include $ROOT/benches/lib/slice_tb.inc

Vvin vins 0 PWL(0 {vrefn} 7.2n {vrefn} 7.3n {vrefp} 11.2n {vrefp} 11.3n {vrefn} 15.2n {vrefn} 15.3n {vrefp})
Rvin vins vin 50

.save v(vgate) v(vin) v(az) v(q)

.control
set num_threads=1
let tend = 0.2n + 5*tper
tran 5p $&tend 0 10p
let vgmax = -1
meas tran vgmax max v(vgate)
if vgmax lt 0
  echo "soa: failed, transient not measured"
  quit 1
end
let vgate_max_mv = 1000*vgmax
print vgate_max_mv
echo "soa: transient done"
.endc
.end
