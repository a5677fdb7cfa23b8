# Error budget

Every threshold error is referred to the input, per comparator, with 1 LSB = 31.25 mV.
The budget adds the 3-sigma terms as a root sum of squares, to 9 mV (0.29 LSB), which
costs under 0.5 dB of SNDR. Each line names the bench that fills it in. All figures are
schematic figures from the runs named in the last column; none is from an extracted
layout yet.

| item | budget | filled in by | figure now |
|---|---|---|---|
| quantisation | ideal SNDR about 25.8 dB at -0.5 dBFS (a coherent sine through 15 ideal thresholds) | model, ideal thresholds | model not built |
| residual offset after auto-zero | abs(mean) + 3 sigma <= 8 mV (row); aim 6 mV | `offset`, slice at tap 8, 30 seeds at tt, ss_cold and ff_hot | 4.6 mV at tt (mean -1.0, sigma 1.2, 29 of 30 seeds), 7.8 mV at ff_hot (mean -0.9, sigma 2.3, 30 seeds), 8.8 mV at ss_cold on the 15 seeds that finished (mean 0.9, sigma 2.6); CI at 7c9a7e0 |
| of which: preamp offset / (alpha (1 + A)) | sigma <= 1.0 mV | `offset` raw_mv with `az_op` alpha and gain | stored offset sigma 2.8 mV (tt), 2.8 mV (ss_cold), 2.7 mV (ff_hot), same seeds, with alpha 0.52, 0.45, 0.52 and gain 8.2, 9.4, 6.3 from `az_op` (CI at 7c9a7e0); the stored value is about the preamp's offset times A / (1 + A) |
| of which: latch offset / (alpha A) | sigma <= 1.2 mV | `offset` (decision point against the preamp's zero, printed per cycle) | the latch's decision point sits -0.6 to +3.4 mV from the preamp's zero over the first tt, ss_cold and ff_hot samples of `offset` (development runs of the `offset` deck, not the 30 seeds) |
| of which: switch charge injection | abs(mean) <= 0.5 mV, sigma <= 0.3 mV | no-mismatch `offset` | no-mismatch residual -1.6 mV (tt), +1.3 mV (ss_cold), -1.2 mV (ff_hot), from a ten-cycle search on the slice fixture with trap, reltol 1e-3 (gear, 1e-4 at tt: -1.56 mV); over budget, R16 open |
| preamp settling at lat | within 1 mV input-referred | `az_op` settle_mv | -1.5 mV (tt), -3.2 mV (ss_cold, time constant 495 ps), -2.3 mV (ff_hot), CI at 7c9a7e0; over the aim |
| ladder mismatch (rppd) | 3 sigma tap error <= 2 mV | `ladder` (make target, later work) | not built |
| kickback: tap and VIN error at the aze edge (R5) | <= 2 mV | `kickback` (later work); `overdrive` prints the effective overdrive meanwhile | VIN within 0.8 mV of its source at every corner on small steps (no-mismatch fixture search); after a full-scale cycle VIN is 1.5 to 2.5 mV and tap 8 up to 4 mV off at tt, and VIN 35 mV off at ss_cold (`overdrive`, CI at 7c9a7e0), over budget |
| sampling instant (R6) | <= 10 ps between slices, <= 20 ps over VIN at ss_cold | `skew` (later work) | not built |
| noise (estimate from .noise and kT/C, not a transient figure) | <= 0.7 mV rms | `noise` (later work) | kT/C of the 100 fF input capacitors is 0.2 mV rms (hand figure) |
| total, RSS of 3-sigma terms | <= 9 mV | model | not yet |
