# Error budget

Every threshold error is referred to the input, per comparator, with 1 LSB = 31.25 mV.
The budget adds the 3-sigma terms as a root sum of squares, to 9 mV (0.29 LSB), which
costs under 0.5 dB of SNDR. Each line names the bench that fills it in. All figures are
schematic figures from the runs named in the last column; none is from an extracted
layout yet.

| item | budget | filled in by | figure now |
|---|---|---|---|
| quantisation | ideal SNDR about 25.8 dB at -0.5 dBFS (a coherent sine through 15 ideal thresholds) | the tcltest case of the sine fit (an ideally quantised coherent sine) and the model | 25.84 dB computed from the quantised record itself, 25.89 dB from the four-parameter fit (`make test`); the model with each corner's fitted thresholds and offsets of sigma 8 mV / 3 reads 25.65, 25.48, 25.71 dB near fs/10 at tt, ss_cold, ff_hot, worst of five seeds (the model bench in CI at 24e9f32, parameters fitted on the schematic) |
| residual offset after auto-zero | abs(mean) + 3 sigma <= 8 mV (row); aim 6 mV | `offset`, slice at tap 8, 30 seeds at tt, ss_cold and ff_hot | 5.71 mV at tt (mean -1.30, sigma 1.47), 9.48 mV at ss_cold (mean -0.20, sigma 3.09), 10.03 mV at ff_hot (mean -1.77, sigma 2.75), all 90 seeds valid; CI at 7ec5e04 (the same figures as `signoff sim offset --samples 30` at 297175a) |
| of which: preamp offset / (alpha (1 + A)) | sigma <= 1.0 mV | `offset` raw_mv with `az_op` alpha and gain; `make offset-open` | stored offset (preamp offset times A / (1 + A), read 0.2 ns before aze falls) sigma 1.80 mV (tt), 1.86 mV (ss_cold), 1.74 mV (ff_hot), same runs as above; referred through alpha (1 + A) = 4.9, 4.5, 4.0 (alpha and gain from `az_op`): 0.37, 0.41, 0.43 mV. Preamp plus latch without auto-zero at the preamp gates (`make offset-open`, seeds 1 to 30 on its own netlist, circuit of 2c02826 before the common-mode feedback): mean 0.64, sigma 2.67 mV (tt); 0.68, 2.58 mV (ss_cold); 0.53, 3.01 mV (ff_hot) |
| of which: latch offset / (alpha A) | sigma <= 1.2 mV | `make latch-offset` (StrongARM and SR latch driven by a real preamp, 30 seeds) | at the StrongARM input, the threshold farther from zero of the two after q = 0 and q = 1: sigma 4.53 mV (tt), 4.53 mV (ss_cold), 6.92 mV (ff_hot); through alpha A settled (4.4, 4.1, 3.5): 1.03, 1.11, 2.0 mV, and more at lat where the preamp has not settled (about 3 mV per mV of input at ss_cold, `offset` logs); the threshold moves 0.6 to 2.3 mV with the previous decision. Run on the working tree during this round, before 7ec5e04 |
| of which: switch charge injection | abs(mean) <= 0.5 mV, sigma <= 0.3 mV | no-mismatch `offset` | no-mismatch residual -1.40 mV (tt), -0.08 mV with a 1.6 mV bracket (ss_cold), -1.54 mV (ff_hot), signoff sim at b3c8237 and 297175a; over budget, three attempts in Design failures, item 21 |
| preamp settling at lat | within 1 mV input-referred | `az_op` settle_mv | -1.48 mV (tt), -3.67 mV (ss_cold, time constant 536 ps), -2.17 mV (ff_hot), signoff sim at b3c8237; over the aim |
| ladder mismatch (rppd) | 3 sigma tap error <= 2 mV | `make ladder` (`ladder`: DC of the sixteen segments between the references through 5 ohm, each tap against the straight line between the ladder's ends; 100 mismatch samples a corner) | worst tap is tap 8: 3 sigma 0.93 mV at tt, ss_cold and ff_hot alike (sigma 0.31 mV, mean -0.03 mV, abs(mean) + 3 sigma 0.96 mV); within budget. Without mismatch the taps bow by 0.1 uV. `make budget` of 06:15 UTC, 23 December 2026. Ladder settling (`make ladder-settling`, flash4 with VIN alternating VREFN and VREFP every conversion): tap 8 off by 4.60 mV (tt), 2.64 mV (ss_cold), 5.13 mV (ff_hot) at the sampling instants of conversions 5 to 10, still growing, so a lower bound; run on the working tree during this round, before 7ec5e04 |
| kickback: tap and VIN error at the aze edge (R5) | <= 2 mV | `make kickback` (fixture, VIN through VREFN, tap + 4 mV, VREFP, tap - 4 mV after three warm-up conversions, read where aze falls through VDD/2) | worst over the four conversions, tt / ss_cold / ff_hot: VIN 1.53 / 2.34 / 1.12 mV, C+ bottom plate 4.62 / 6.54 / 3.80 mV, tap 8 5.83 / 4.53 / 5.30 mV; over budget. The same figures from `make budget` of 06:15 UTC, 23 December 2026, and from the run on bb71217 after the CI run. Before the common-mode feedback (circuit of 2c02826): VIN 2.08 / 2.71 / 1.67 mV, plate 5.95 / 7.11 / 5.17 mV, tap 2.80 / 5.05 / 2.70 mV. Part of the plate and tap error is common to C+ and C-; the differential sample error is not yet formed. At taps 1 and 15 the same memory turns -4 mV and +4 mV decisions wrong at ss_cold and at five crossings (`make crossings`, the crossings record) |
| sampling instant (R6) | <= 10 ps between slices, <= 20 ps over VIN at ss_cold | `make skew` (`skew`: flash4 at ss_cold, VIN ramping at 0.15 V/ns up and then down through 0.4 to 0.8 V across each sampling instant; tau of the held charge C+ (inp - xp) - C- (inn - xn) from the rising and falling lags) | VIN-to-held-charge delay 271 to 312 ps over the 15 slices and five levels; spread between slices at one VIN 32.7 ps (over budget), over VIN for one slice 20.0 ps (at the limit), over the slices 2, 5, 8, 11, 14 at the levels nearest their taps 23.6 ps. Of the delay, VIN to C+'s plate (switch and C+) is 105 to 126 ps over the 15 slices, rising with VIN at slices 1 and 8; at slices 1, 8 and 15 the preamp gates (inp - inn, the auto-zero loop absorbing C+'s ramp current) add 130 to 187 ps, least at slice 8, and C-'s plate (xn - tap) 35 to 49 ps at slice 8 against 8 to 12 ps at slices 1 and 15, where the tap switches conduct better (R1). aze is one net in the schematic: no aze skew. `make budget` of 06:15 UTC, 23 December 2026. Phase timing (`make clkgen-timing`, fixture, third conversion): aze leads az by 119, 150, 98 ps; gap 218, 285, 176 ps; cmp to lat 770, 1044, 596 ps; lat 1016, 668, 1244 ps (tt, ss_cold, ff_hot) |
| noise (estimate from .noise and kT/C, not a transient figure) | <= 0.7 mV rms | `make noise` (`noise`: the preamp at its auto-zero level, loaded by the StrongARM in precharge, output noise 1 MHz to 100 GHz over its gain, counted twice (auto-zero stores one sample, the comparison adds another) and referred to VIN through alpha from an .ac; plus kT/C of C+ and C-, C from an .ac of one cap_cmim) | estimate at VIN 0.60 mV rms (tt), 0.48 mV (ss_cold), 0.75 mV (ff_hot, over budget); at the gates the preamp gives 210, 166, 267 uV rms, kT/C 201, 169, 238 uV each capacitor (C 102, 112, 92 fF), alpha 0.57. The crossings read 0.72 mV (ss_hot_bcs), 0.75 mV (ff_hot_low), 0.54 to 0.68 mV elsewhere (`signoff sim` of the crossings configuration). rppd makes noise: the preamp's load alone gives 0.999 of 4kTR at 100 MHz at each corner. `make budget` of 06:15 UTC, 23 December 2026 |
| total, RSS of 3-sigma terms | <= 9 mV | model | the model carries the residual offset at the row's limit (sigma 8 mV / 3) on top of each corner's fitted ladder and slice thresholds, and reads at least 25.48 dB near fs/10 (above). The lines above at ff_hot, the worst corner of the residual offset: residual 10.03 mV (abs(mean) + 3 sigma), ladder 0.93 mV, kickback at VIN 1.12 mV, 3 x noise 2.25 mV give 10.4 mV by RSS (ss_cold: 9.9 mV), over budget; the residual alone is over. The model has no memory from one conversion to the next, so kickback is not in its figure |

## Start-up

`make startup` (`startup`: flash4 with the encoder co-simulated; VDD and the bias
source's supply ramp linearly from 0 to the corner's VDD in 20 ns, five clock periods;
clock at full swing, VREFP, VREFN and 50 uA from t = 0; encoder reset until the ramp
ends; VIN a mid-code staircase, one level a conversion, 0 to 15 and back to 13; each
code checked at the encoder's latency, conversions counted from the ramp's end).
`make budget` of 06:15 UTC, 23 December 2026, schematic:

| corner | first right code | every code right from | codes right |
|---|---|---|---|
| tt | conversion 1 | conversion 1 | 18 of 18 |
| ss_cold | conversion 2 | conversion 2 | 17 of 18 |
| ff_hot | conversion 1 | conversion 1 | 18 of 18 |

The stated count: every code is right from the second conversion after the supply
reaches its value, at all three corners. At ss_cold the first conversion, sampled 2.7 ns
after the ramp, reads 15 for level 0: all fifteen comparators decide 1. A scratch rerun
of the same deck to 34 ns with more nodes saved points to the cause: the preamp's tail
gate, behind the common-mode feedback's 106 kOhm and 100 fF, is at 0.40 V then, against
0.44 V and 0.46 V one and two conversions later, so the tails carry less than their
later current and both outputs of slice 8's preamp sit near VDD (1.07 and 1.13 V in
cmp).

The budget benches ran on the circuit of e3c88be, committed during the run: the slice as
committed, with its estimated wire loads, and an .ic on each SR latch in flash4 and the
fixture, the levels that the slice's own .ic sets. CPU time: `make budget
BUDGET_JOBS=3`, 13 min 56 s on at most three ngspice processes, 26.6 CPU minutes (ladder
300 samples, kickback three runs, skew one, noise three, start-up three).
