# Error budget (input-referred, per threshold; 1 LSB = 31.25 mV)

Each line names the bench that fills it in. No line has a figure yet from a signed-off
run; the bench state is given.

| item | budget | filled in by | first tt figure |
|---|---|---|---|
| quantisation | 1/sqrt(12) LSB rms; ideal SNDR 25.34 dB at -0.5 dBFS | model, ideal thresholds | model not built |
| residual offset after auto-zero | abs(mean) + 3 sigma <= 8 mV (row); aim 6 mV | `offset`, slice at tap 8, 30 seeds, 3 corners | bench written, not yet run |
| of which: preamp offset / (alpha (1 + A)) | sigma <= 1.0 mV | `offset` raw_mv (the stored preamp offset) with `az_op` alpha and gain | not yet run |
| of which: latch offset / (alpha A) | sigma <= 1.2 mV | same | not yet run |
| of which: switch charge injection | abs(mean) <= 0.5 mV, sigma <= 0.3 mV | `offset` less the two above | not yet run |
| ladder mismatch (rppd) | 3 sigma tap error <= 2 mV | `ladder` (make target) | not built |
| kickback at the aze edge (R5) | <= 2 mV | `kickback` (make target) | not built |
| sampling instant (R6) | <= 10 ps between slices, <= 20 ps over VIN at ss_cold | `skew` (make target) | not built |
| noise (estimate from .noise and kT/C, not a transient figure) | <= 0.7 mV rms | `noise` (make target) | kT/C of 100 fF: 0.2 mV rms (hand figure) |
| total, RSS of 3-sigma terms | <= 9 mV = 0.29 LSB | model | not yet |
