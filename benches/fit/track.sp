* fit track: lag of the held input behind a moving VIN, and phase timing, in the converter's column
* Each level is converted twice, once held and once on a 50 mV/ns ramp that passes the level
* 2.5 ns after its clock edge, about the sampling instant; the fit reads the lag from the difference of the two held
* samples, so the settling error that is the same in both cancels.
.options method=trap reltol=1e-3
.param tclk = {1/fclk}
.param slope = 50e6
.include $ROOT/benches/lib/slice_tb.inc

* conversion k starts at 0.2n + (k - 1) tclk; VIN moves 0.5 ns before that, in cmp
* 1: 0.6 held; 2, 3: 0.4 held, on the ramp; 4, 5: 0.6; 6, 7: 0.8
Vvin vins 0 PWL(0 0.6
+ {1*tclk - 0.3n} 0.6 {1*tclk - 0.25n} 0.4
+ {2*tclk - 0.3n} 0.4 {2*tclk - 0.25n} {0.4 - slope*2.95n} {3*tclk - 0.3n} {0.4 + slope*(tclk - 3.0n)}
+ {3*tclk - 0.25n} 0.6
+ {4*tclk - 0.3n} 0.6 {4*tclk - 0.25n} {0.6 - slope*2.95n} {5*tclk - 0.3n} {0.6 + slope*(tclk - 3.0n)}
+ {5*tclk - 0.25n} 0.8
+ {6*tclk - 0.3n} 0.8 {6*tclk - 0.25n} {0.8 - slope*2.95n} {7*tclk - 0.3n} {0.8 + slope*(tclk - 3.0n)}
+ {7*tclk - 0.25n} 0.6)
Rvin vins vin 50

.save v(vins) v(clk) v(az) v(aze) v(cmp) v(lat) v(clkd) v(qd5) v(xd1.xp) v(xs8.xp) v(xd15.xp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 29n 0 10p
wrdata track.dat v(vins) v(clk) v(az) v(aze) v(cmp) v(lat) v(clkd) v(qd5) v(xd1.xp) v(xs8.xp) v(xd15.xp)
.endc
.end
