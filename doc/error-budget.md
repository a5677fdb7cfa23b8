# Error budget

Every threshold error is referred to the input, per comparator, with 1 LSB = 31.25 mV.
The budget adds the 3-sigma terms as a root sum of squares, to 9 mV (0.29 LSB), which
costs under 0.5 dB of SNDR. Each line names the bench that fills it in. All figures are
schematic figures from the runs named in the last column; none is from an extracted
layout yet.

| item | budget | filled in by | figure now |
|---|---|---|---|
| quantisation | ideal SNDR about 25.8 dB at -0.5 dBFS (a coherent sine through 15 ideal thresholds) | model, ideal thresholds | model not built |
| residual offset after auto-zero | abs(mean) + 3 sigma <= 8 mV (row); aim 6 mV | `offset`, slice at tap 8, 30 seeds at tt, ss_cold and ff_hot | 5.71 mV at tt (mean -1.30, sigma 1.47), 9.48 mV at ss_cold (mean -0.20, sigma 3.09), 10.03 mV at ff_hot (mean -1.77, sigma 2.75), all 90 seeds valid; CI at 7ec5e04 (the same figures as `signoff sim offset --samples 30` at 297175a) |
| of which: preamp offset / (alpha (1 + A)) | sigma <= 1.0 mV | `offset` raw_mv with `az_op` alpha and gain; `make offset-open` | stored offset (preamp offset times A / (1 + A), read 0.2 ns before aze falls) sigma 1.80 mV (tt), 1.86 mV (ss_cold), 1.74 mV (ff_hot), same runs as above; referred through alpha (1 + A) = 4.9, 4.5, 4.0 (alpha and gain from `az_op`): 0.37, 0.41, 0.43 mV. Preamp plus latch without auto-zero at the preamp gates (`make offset-open`, seeds 1 to 30 on its own netlist, circuit of 2c02826 before the common-mode feedback): mean 0.64, sigma 2.67 mV (tt); 0.68, 2.58 mV (ss_cold); 0.53, 3.01 mV (ff_hot) |
| of which: latch offset / (alpha A) | sigma <= 1.2 mV | `make latch-offset` (StrongARM and SR latch driven by a real preamp, 30 seeds) | at the StrongARM input, the threshold farther from zero of the two after q = 0 and q = 1: sigma 4.53 mV (tt), 4.53 mV (ss_cold), 6.92 mV (ff_hot); through alpha A settled (4.4, 4.1, 3.5): 1.03, 1.11, 2.0 mV, and more at lat where the preamp has not settled (about 3 mV per mV of input at ss_cold, `offset` logs); the threshold moves 0.6 to 2.3 mV with the previous decision. Run on the working tree during this round, before 7ec5e04 |
| of which: switch charge injection | abs(mean) <= 0.5 mV, sigma <= 0.3 mV | no-mismatch `offset` | no-mismatch residual -1.40 mV (tt), -0.08 mV with a 1.6 mV bracket (ss_cold), -1.54 mV (ff_hot), signoff sim at b3c8237 and 297175a; over budget, three attempts in doc/failures.md item 21 |
| preamp settling at lat | within 1 mV input-referred | `az_op` settle_mv | -1.48 mV (tt), -3.67 mV (ss_cold, time constant 536 ps), -2.17 mV (ff_hot), signoff sim at b3c8237; over the aim |
| ladder mismatch (rppd) | 3 sigma tap error <= 2 mV | `ladder` (make target, later work) | not built. Ladder settling (`make ladder-settling`, flash4 with VIN alternating VREFN and VREFP every conversion): tap 8 off by 4.60 mV (tt), 2.64 mV (ss_cold), 5.13 mV (ff_hot) at the sampling instants of conversions 5 to 10, still growing, so a lower bound; run on the working tree during this round, before 7ec5e04 |
| kickback: tap and VIN error at the aze edge (R5) | <= 2 mV | `make kickback` (fixture, VIN through VREFN, tap + 4 mV, VREFP, tap - 4 mV after three warm-up conversions, read where aze falls through VDD/2) | worst over the four conversions, tt / ss_cold / ff_hot: VIN 1.53 / 2.34 / 1.12 mV, C+ bottom plate 4.62 / 6.54 / 3.80 mV, tap 8 5.83 / 4.53 / 5.30 mV, run on bb71217 after the CI run; over budget. Before the common-mode feedback (circuit of 2c02826): VIN 2.08 / 2.71 / 1.67 mV, plate 5.95 / 7.11 / 5.17 mV, tap 2.80 / 5.05 / 2.70 mV. Part of the plate and tap error is common to C+ and C-; the differential sample error is not yet formed |
| sampling instant (R6) | <= 10 ps between slices, <= 20 ps over VIN at ss_cold | `skew` (later work) | not built. Phase timing (`make clkgen-timing`, fixture, third conversion): aze leads az by 119, 150, 98 ps; gap 218, 285, 176 ps; cmp to lat 770, 1044, 596 ps; lat 1016, 668, 1244 ps (tt, ss_cold, ff_hot) |
| noise (estimate from .noise and kT/C, not a transient figure) | <= 0.7 mV rms | `noise` (later work) | kT/C of the 100 fF input capacitors is 0.2 mV rms (hand figure) |
| total, RSS of 3-sigma terms | <= 9 mV | model | not yet |
