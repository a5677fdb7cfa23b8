# Crossings

The three locked corners (tt, ss_cold, ff_hot) leave out points where a block can be at
its worst: the lowest preamp gain (R3), skewed devices at the lowest supply (R11), fast
devices cold, the passives crossed against the devices, and the slices at the ends of
the ladder (R1). `make crossings` runs the blocks' short benches there once, outside CI,
through `signoff sim` on the configuration signoff/crossings/crossings.toml, which holds
these corners and no rows. Every figure below is a schematic figure from the run named
with it; none is from an extracted layout. The figures are judged here against the rows
of signoff/flash.toml and the aims of the architecture; nothing was mended.

## Corners

| corner | devices | VDD | temperature | rppd, cap_cmim | why |
|---|---|---|---|---|---|
| ss_hot_bcs | ss | 1.14 V | 105 C | bcs | lowest preamp gain (R3) |
| ff_hot_low | ff | 1.14 V | 105 C | bcs | fast and hot at the lowest supply |
| ff_cold | ff | 1.26 V | -40 C | bcs | most auto-zero loop bandwidth |
| sf_low | sf | 1.14 V | 27 C | typical | aze lead and gaps (R11) |
| fs_low | fs | 1.14 V | 27 C | typical | aze lead and gaps (R11) |
| ff_hot_wcs | ff | 1.26 V | 105 C | wcs | ff_hot with the passives crossed |
| ss_cold_bcs | ss | 1.14 V | -40 C | bcs | ss_cold with the passives crossed |

The configuration also holds copies of the locked corners tt, ss_cold and ff_hot, for
the slice at taps 1 and 15. Every corner carries VREFP 0.85 V, VREFN 0.35 V, 50 uA bias
and 250 MHz, and the parameter tap (8 unless `--at tap=` moves it). Which cases a
`signoff sim --at` on a locked corner of signoff/flash.toml reaches: ff_hot_low is
ff_hot at vdd = 1.14, and ff_cold is ff_hot at temp = -40; the other five need their own
process or passives.

## Benches

| block | bench | figures |
|---|---|---|
| preamp at its auto-zero point | `az_op` | gain (preamp_gain), tail_margin_mv (tail_saturation), alpha, settle_mv, latch_cm_v |
| auto-zero loop | `az_loop` | pm_deg (az_phase_margin), loop gain, crossover |
| clock generator | `clkgen_timing` | aze lead over az (R11), non-overlap gap, cmp to lat, lat width |
| bootstrap | `bootstrap_level` | VIN switch Vgs at the sampling instant, its largest terminal-pair voltage (R26, R30) |
| safe operating area | `soa` with tcl/soa.tcl | devices the kit's check flags after the operating point (soa_devices), the bootstrap's gate |
| ladder in the converter | `ladder_settling` (flash4) | tap 8 error at the sampling instant, VIN full scale every conversion |
| slice | `overdrive`, `offset` at taps 1, 8 and 15 | wrong_decisions (overdrive_4mv), residual_mv without mismatch |
| preamp, small signal | `noise` (not in `make crossings`; one `signoff sim` of the same configuration) | open-loop gain at the auto-zero level, load rppd, noise estimate |

## Slice under test at any tap

The slice fixture holds the slice under test, xs8 at tap 8, among fourteen full load
slices xd1 to xd15 on their own ladder segments, so the slice at tap k is already there
as xdk with output qdk and tap node tk. The overdrive and offset benches take the slice
under test from the parameter tap, 8 in the deck unless the run gives its own (a corner
of the crossings configuration, or `--at tap=`): the deck passes tap to the control
language with .csparam, sets the slice's name (xs8 and q at tap 8, xdk and qdk
otherwise) in variables, and saves and measures `v($dut[0].sa_n)` and the like; VIN's
levels follow the tap. The fixture did not change, so CI sees the same devices and the
same mismatch draws. At tap 8 the tap-taking decks printed what the earlier fixed-tap
decks print, to the last digit (`signoff sim` at tt on the circuit of 4a50880:
wrong_decisions 0, t_dec_ps 313.4, slack_ps 806.79, od_pos_mv 6.0586, od_neg_mv
-8.3065; without mismatch residual_mv -1.3465, raw_mv -0.0255, bracket_mv 0.0726). They
were first written as separate decks (overdrive_tap, offset_tap) and then became the
CI decks themselves, so that one deck serves every tap.

## Runs and circuit

One `make crossings CROSS_JOBS=3`, 00:53 to 01:42 UTC on 24 December 2026, on commit
a955683 (the slice with its tap switches doubled, C+'s dummy of C-'s az switches and
21.4 fF plate estimates; clean tree): 48 min 26 s beside the error budget's runs, 130.6
CPU minutes (`time`, user). Both of its `signoff sim` runs copied the committed netlists.
The target printed every figure it needs but one and exited with an error: az_op at
ss_cold_bcs printed no tail_margin_mv (below). `noise` ran once more at the seven
crossings (`signoff sim signoff/crossings/crossings.toml noise`, 01:33, same commit).
The record before this one (05:28 UTC on 23 December, e39a18b, one tgate a tap switch
and the bootstrapped VIN switch) is in the project's history.

## Blocks at the crossings

`make crossings`, build/crossings/blocks. The slice's benches at tap 8; alpha A is
az_op's gain from VIN to the latch at the start of lat; noise gain is the preamp's
open-loop gain at 1 MHz from its auto-zero level, loaded by the StrongARM; SOA flagged is
the kit's check after the operating point (row soa_devices, max 0); gate stress is the
VIN switch's largest terminal-pair voltage (R30: 1.6 V).

| corner | gain | noise gain | tail margin mV | alpha | alpha A | settle mV | PM deg | aze lead ps | gap ps | cmp to lat ps | lat ps | VIN switch Vgs mV | gate stress mV | SOA flagged | tap 8 error mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 5.74 | 6.95 | 79 | 0.558 | 3.20 | -0.41 | 87.4 | 168 | 376 | 905 | 614 | 497 to 980 | 1348 | 0 | 5.46 |
| ff_hot_low | 6.36 | 6.98 | 154 | 0.540 | 3.44 | 0.08 | 87.7 | 123 | 254 | 973 | 736 | 489 to 973 | 1342 | 0 | 7.16 |
| ff_cold | 9.67 | 9.87 | 198 | 0.483 | 4.67 | 0.07 | 84.0 | 107 | 199 | 1050 | 731 | 596 to 1079 | 1451 | 0 | 8.83 |
| sf_low | 7.73 | 8.74 | 105 | 0.550 | 4.26 | -0.22 | 86.7 | 143 | 288 | 1012 | 653 | 508 to 992 | 1361 | 0 | 7.98 |
| fs_low | 7.44 | 8.65 | 148 | 0.549 | 4.08 | 0.14 | 83.8 | 145 | 318 | 943 | 670 | 507 to 991 | 1359 | 0 | 5.68 |
| ff_hot_wcs | 7.29 | 7.87 | 163 | 0.562 | 4.09 | 0.13 | 88.2 | 122 | 214 | 1022 | 772 | 618 to 1103 | 1471 | 0 | 9.12 |
| ss_cold_bcs | 6.93 | 9.64 | n/a | 0.437 | 3.03 | -1.07 | 79.4 | 162 | 357 | 993 | 551 | 498 to 982 | 1351 | 0 | 4.88 |

Met everywhere: az_phase_margin (79.4 deg at least), soa_devices (0 devices; the gate at
most 1.471 V at ff_hot_wcs), tail_saturation where measured (79 mV at least), a positive
aze lead (107 ps at least, at ff_cold), gaps of 80 ps or more (199 ps at least), lat
551 ps or more (ss_cold_bcs). Missed: preamp_gain at ss_hot_bcs (5.74, row 6); the 2 mV
of R5 for tap 8 with VIN stepping full scale every conversion, at every crossing (4.88
to 9.12 mV). Not measured: the tail margin at ss_cold_bcs, where the knee's DC sweep of
the whole fixture found no operating point ("trouble with node vrefp"); a scratch copy
of the run with gmin 1e-10 found none either. The settling aim of 1 mV is met at every
crossing but ss_cold_bcs (-1.07 mV). Noise at VIN (`noise`): 0.49 to 0.67 mV, within the
budget's 0.7 mV (0.663 at ss_hot_bcs, 0.673 at ff_hot_low).

## Slice at taps 1, 8 and 15

`make crossings`, build/crossings/slice. Overdrive: wrong decisions out of two (row
overdrive_4mv at tap 8, overdrive_ends at taps 1 and 15: 0), the worse decision time
and slack, and the overdrive that VIN's node and C+'s bottom plate carry at the sampling
instant against the tap. Offset: the threshold without mismatch (R16 aim: within 1 mV);
the row residual_offset needs 30 mismatch samples, which were not run here.

| corner | tap | wrong | t_dec ps | slack ps | VIN - tap, +4 / -4 mV case | plate - tap, +4 / -4 mV case | residual mV | bracket mV | late |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 1 | 0 | 600 | 81 | 5.13 / -3.63 | 5.77 / -2.05 | -3.44 | 0.108 | 0 |
| ss_hot_bcs | 8 | 0 | 406 | 293 | 9.02 / -9.96 | 8.75 / -8.43 | -0.65 | 0.064 | 1 |
| ss_hot_bcs | 15 | **1** | - | - | 3.80 / -4.93 | 2.68 / -4.73 | 3.41 | 0.063 | 3 |
| ff_hot_low | 1 | 0 | 295 | 472 | 4.21 / -5.48 | 4.80 / -4.50 | -0.83 | 0.071 | 0 |
| ff_hot_low | 8 | 0 | 267 | 499 | 8.89 / -10.99 | 9.27 / -10.20 | -0.45 | 0.066 | 0 |
| ff_hot_low | 15 | 0 | 287 | 470 | 5.44 / -4.40 | 5.58 / -3.93 | 1.74 | 0.061 | 0 |
| ff_cold | 1 | 0 | 204 | 561 | 3.78 / -6.58 | 4.25 / -6.05 | -0.11 | 0.062 | 0 |
| ff_cold | 8 | 0 | 190 | 578 | 8.43 / -12.28 | 8.89 / -11.71 | 0.63 | 0.064 | 0 |
| ff_cold | 15 | 0 | 206 | 565 | 5.98 / -4.48 | 6.33 / -4.01 | 1.11 | 0.066 | 0 |
| sf_low | 1 | 0 | 357 | 361 | 5.42 / -4.43 | 6.13 / -3.11 | -2.33 | 0.084 | 0 |
| sf_low | 8 | 0 | 303 | 425 | 11.16 / -11.76 | 11.41 / -10.48 | -0.77 | 0.075 | 0 |
| sf_low | 15 | 0 | 322 | 363 | 5.16 / -4.91 | 4.97 / -4.41 | 2.12 | 0.063 | 0 |
| fs_low | 1 | 0 | 346 | 390 | 4.95 / -4.76 | 5.36 / -3.76 | -1.42 | 0.084 | 0 |
| fs_low | 8 | 0 | 290 | 454 | 10.27 / -12.48 | 10.13 / -11.56 | -0.27 | 0.085 | 0 |
| fs_low | 15 | 0 | 309 | 372 | 4.40 / -5.46 | 3.57 / -5.32 | 2.57 | 0.068 | 0 |
| ff_hot_wcs | 1 | 0 | 255 | 536 | 5.40 / -4.82 | 5.97 / -3.73 | -1.20 | 0.082 | 0 |
| ff_hot_wcs | 8 | 0 | 220 | 575 | 11.76 / -13.58 | 12.04 / -12.77 | 0.20 | 0.096 | 0 |
| ff_hot_wcs | 15 | 0 | 235 | 533 | 5.24 / -5.47 | 5.20 / -5.04 | 2.25 | 0.067 | 0 |
| ss_cold_bcs | 1 | 0 | 437 | 215 | 4.80 / -4.48 | 5.34 / -3.32 | -1.97 | 0.163 | 1 |
| ss_cold_bcs | 8 | 0 | 358 | 303 | 9.14 / -10.24 | 8.35 / -8.32 | 0.47 | 0.113 | 0 |
| ss_cold_bcs | 15 | 0 | 430 | 127 | 3.91 / -5.03 | 2.62 / -4.96 | 2.67 | 0.066 | 3 |
| tt | 1 | 0 | 301 | 439 | 4.92 / -5.21 | 5.42 / -4.29 | -1.19 | 0.076 | 0 |
| tt | 8 | 0 | 263 | 481 | 10.53 / -12.70 | 10.73 / -11.82 | -0.34 | 0.076 | 0 |
| tt | 15 | 0 | 283 | 430 | 5.07 / -5.20 | 4.78 / -4.84 | 2.08 | 0.067 | 0 |
| ss_cold | 1 | **1** | - | - | 6.48 / -2.22 | 7.08 / -0.48 | -4.30 | 0.126 | 1 |
| ss_cold | 8 | 0 | 361 | 319 | 12.14 / -10.73 | 10.74 / -8.15 | 0.95 | 0.092 | 2 |
| ss_cold | 15 | **1** | - | - | 2.31 / -6.21 | -0.47 / -6.30 | 4.00 | 0.060 | 3 |
| ff_hot | 1 | 0 | 245 | 545 | 4.04 / -5.88 | 4.62 / -5.06 | -0.37 | 0.065 | 0 |
| ff_hot | 8 | 0 | 225 | 563 | 8.50 / -11.51 | 8.97 / -10.80 | -0.36 | 0.066 | 0 |
| ff_hot | 15 | 0 | 244 | 544 | 5.66 / -4.37 | 5.95 / -3.85 | 1.57 | 0.066 | 0 |

Late counts decisions set by the end of lat that resolved after it; one offset run,
ss_cold_bcs at tap 1, had one decision still unset when lat fell (unresolved 1).

## Cases that fail or miss a row

None was mended in this run.

1. preamp_gain (min 6) at ss_hot_bcs: 5.74 (5.58 in the record before). The preamp's
   open-loop gain there is 6.95 (`noise` .ac), its bcs rppd load lowest; az_op's gain at
   the start of lat is 83 % of it, 905 ps after cmp. Not reachable by `at`: ss with bcs
   passives is no locked corner, so it is a case for signoff/pending under a key with no
   colon (crossings).
2. overdrive_ends at tap 1 and at tap 15 at ss_cold, and at tap 15 at ss_hot_bcs. At
   ss_cold tap 1's -4 mV step, after VREFP, holds -0.48 mV on C+'s plate and tap 15's
   +4 mV step, after VREFN, -0.47 mV; at ss_hot_bcs tap 15's +4 mV step holds +2.68 mV
   and resolves late. The no-mismatch threshold at the ends is the cause: -4.30 mV at
   tap 1 and +4.00 mV at tap 15 at ss_cold (-2.97 and +0.61 mV in the record before),
   +3.41 mV at tap 15 at ss_hot_bcs, against +0.95 and -0.65 mV at tap 8. The doubled
   tap switches and C+'s dummy were balanced at mid-rail (tap 8, the dummy's size set by
   the no-mismatch residual there); at the ends of the ladder one half of each tgate
   conducts and their charge reaches the two plates unevenly. The five crossings where
   tap 1 decided wrong in the record before now decide right. The ss_cold case is the
   row overdrive_ends on a locked corner (signoff/pending); ss_hot_bcs is not reachable
   by `at`. See Design failures, item 34.
3. The tail margin at ss_cold_bcs, not measured (above): the check did not run, so it
   counts as failed, not as met.

Aims that are no row, missed at the crossings as at the locked corners: the no-mismatch
residual within 1 mV at taps 1 and 15 at every corner but ff_cold (up to -4.30 and
+4.00 mV), and at tap 8 everywhere within it; tap 8 within R5's 2 mV when VIN steps full
scale every conversion (4.88 to 9.12 mV); alpha A at lat of 7 (3.03 to 4.67).

## Not run

The staircase (68 conversions, about 10 CPU minutes a corner), latch_offset and every
mismatch bench at the crossings; the slice's extraction at any crossing; `at` rows in
signoff/flash.toml for the crossings beyond the two kept as rows.
