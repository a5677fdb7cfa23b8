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
| bootstrap | `bootstrap_level` | VIN switch Vgs at the sampling instant, its gate-to-bulk voltage (R26) |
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

One `make crossings`, started at 05:28 UTC on 23 December 2026 on e39a18b with the
working tree of that hour: 47 min on three ngspice processes, 138 CPU minutes (`time
make crossings`: real 47m11s, user 138m24s). The make target printed every figure it
needs and exited 0. Both of its `signoff sim` runs copied the same slice netlist
(build/crossings/blocks and build/crossings/slice, netlists/slice.schematic.spice): the
working tree's spice/slice.spice of that hour, which the layout work had changed from
the committed slice (unchanged from 281b166 to e3c88be) by deleting the slice's
estimated wire loads (Cwinp, Cwinn 2 fF, Cwop, Cwon 3 fF, Cwxp, Cwxn 4 fF, Cwq 10 fF).
By 06:09 the file was back as committed. So the figures below are of the schematic slice
without those seven capacitors. A first run of the same benches at tap 8 on the
committed slice, with the capacitors (05:06 to 05:28, stopped before its tap 1 and 15
part), is compared in "The same benches on the committed slice" below.

## Blocks at the crossings

`make crossings`, build/crossings/blocks. The slice's benches at tap 8; `noise` gain is
the preamp's open-loop gain at 1 MHz from its auto-zero level, loaded by the StrongARM.

| corner | gain (row >= 6, aim 6.5) | noise gain | tail margin mV (row >= 0) | alpha | settle mV | PM deg (row >= 60) | aze lead ps (> 0) | gap ps (>= 80) | cmp to lat ps | lat ps | VIN switch Vgs mV | gate to bulk mV | tap 8 error mV (R5: 2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | **5.58** | 7.16 | 81 | 0.571 | -3.64 | 96.5 | 145 | 301 | 679 | 973 | 1017 to 1042 | 1869 | 3.35 |
| ff_hot_low | **5.98** | 7.19 | 155 | 0.553 | -2.60 | 95.8 | 108 | 207 | 606 | 1195 | 1014 to 1040 | 1867 | 4.83 |
| ff_cold | 9.49 | 10.19 | 199 | 0.497 | -1.18 | 92.6 | 96 | 162 | 621 | 1234 | 1125 to 1151 | 1979 | 5.82 |
| sf_low | 7.92 | 9.04 | 107 | 0.549 | -1.71 | 97.0 | 126 | 235 | 787 | 985 | 1028 to 1051 | 1881 | 4.61 |
| fs_low | 7.90 | 8.93 | 149 | 0.547 | -1.41 | 93.7 | 130 | 251 | 800 | 937 | 1026 to 1049 | 1879 | 2.30 |
| ff_hot_wcs | 7.66 | 8.08 | 163 | 0.552 | -0.97 | 96.6 | 108 | 176 | 814 | 1059 | 1146 to 1168 | 1999 | 4.68 |
| ss_cold_bcs | 7.90 | 10.00 | 98 | 0.437 | -4.62 | 84.7 | 141 | 285 | 779 | 893 | 1017 to 1042 | 1871 | 2.29 |

Met everywhere: tail_saturation (81 mV at least), az_phase_margin (84.7 deg at least), a
positive aze lead (96 ps at least, at ff_cold), gaps of 80 ps or more (162 ps at least).
Missed: preamp_gain at ss_hot_bcs and ff_hot_low; the 1 mV settling aim and R5's 2 mV at
tap 8 at every crossing, as at the locked corners. The VIN switch's gate-to-bulk voltage
reaches 2.0 V at ff_hot_wcs (R26).

## Slice at taps 1, 8 and 15

`make crossings`, build/crossings/slice. Overdrive: wrong decisions out of two (row
overdrive_4mv: 0), the worse decision time and slack, and the overdrive that VIN's node
carries at the sampling instant against the tap. Offset: the threshold without mismatch
(R16 aim: within 1 mV); the row residual_offset needs 30 mismatch samples, which were
not run here.

| corner | tap | wrong | t_dec ps | slack ps | VIN - tap, +4 / -4 mV case | residual mV | bracket mV | late |
|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 1 | **1** | - | - | 4.33 / -2.55 | -3.14 | 0.123 | 0 |
| ss_hot_bcs | 8 | 0 | 425 | 586 | 4.64 / -6.37 | -3.17 | 0.096 | 0 |
| ss_hot_bcs | 15 | **1** | - | - | 4.08 / -3.10 | -1.10 | 0.064 | 0 |
| ff_hot_low | 1 | 0 | 317 | 872 | 3.93 / -4.06 | -2.02 | 0.108 | 0 |
| ff_hot_low | 8 | 0 | 247 | 952 | 5.08 / -7.43 | -2.05 | 0.076 | 0 |
| ff_hot_low | 15 | 0 | 271 | 924 | 5.16 / -2.95 | -1.30 | 0.065 | 0 |
| ff_cold | 1 | 0 | 181 | 1069 | 3.59 / -5.25 | -0.86 | 0.069 | 0 |
| ff_cold | 8 | 0 | 168 | 1078 | 5.19 / -8.62 | -0.93 | 0.063 | 0 |
| ff_cold | 15 | 0 | 190 | 1059 | 5.94 / -2.97 | -1.02 | 0.065 | 0 |
| sf_low | 1 | **1** | - | - | 4.82 / -2.69 | -2.36 | 0.131 | 0 |
| sf_low | 8 | 0 | 282 | 737 | 6.06 / -7.10 | -2.08 | 0.079 | 0 |
| sf_low | 15 | 0 | 354 | 563 | 4.87 / -2.94 | -0.35 | 0.065 | 0 |
| fs_low | 1 | **1** | - | - | 4.16 / -3.35 | -2.07 | 0.127 | 0 |
| fs_low | 8 | 0 | 273 | 706 | 5.43 / -7.69 | -1.33 | 0.074 | 0 |
| fs_low | 15 | 0 | 291 | 613 | 4.31 / -3.57 | 0.03 | 0.066 | 0 |
| ff_hot_wcs | 1 | **1** | - | - | 4.83 / -2.89 | -1.63 | 0.128 | 0 |
| ff_hot_wcs | 8 | 0 | 203 | 847 | 6.45 / -7.59 | -0.43 | 0.077 | 0 |
| ff_hot_wcs | 15 | 0 | 228 | 768 | 4.66 / -3.37 | 0.19 | 0.065 | 0 |
| ss_cold_bcs | 1 | **1** | - | - | 3.89 / -3.61 | -2.14 | 0.123 | 0 |
| ss_cold_bcs | 8 | 0 | 324 | 641 | 4.71 / -7.29 | -1.67 | 0.094 | 0 |
| ss_cold_bcs | 15 | 0 | 367 | 523 | 4.58 / -3.25 | -0.10 | 0.065 | 0 |
| tt | 1 | 0 | 363 | 670 | 4.46 / -3.51 | -1.78 | 0.111 | 0 |
| tt | 8 | 0 | 242 | 802 | 5.99 / -7.81 | -1.17 | 0.071 | 0 |
| tt | 15 | 0 | 261 | 765 | 5.10 / -3.14 | -0.33 | 0.065 | 0 |
| ss_cold | 1 | **1** | - | - | 5.01 / -1.00 | -2.97 | 0.115 | 0 |
| ss_cold | 8 | 0 | 325 | 407 | 5.87 / -5.70 | 0.27 | 0.112 | 0 |
| ss_cold | 15 | **1** | - | - | 3.20 / -3.67 | 0.61 | 0.065 | 1 |
| ff_hot | 1 | 0 | 228 | 1012 | 3.91 / -4.47 | -1.35 | 0.086 | 0 |
| ff_hot | 8 | 0 | 203 | 1036 | 5.16 / -7.78 | -1.41 | 0.073 | 0 |
| ff_hot | 15 | 0 | 233 | 1006 | 5.64 / -2.80 | -1.57 | 0.063 | 0 |

Every offset run resolved all its decisions (unresolved 0); at ss_cold tap 15 one
decision set before lat fell resolved only after it (late 1).

## Cases that fail or miss a row

None was mended. Reach by `at` means a [[spec]] row on a locked corner of
signoff/flash.toml with `at` reaches the case; the tap is a parameter of
`overdrive`, so `at = {tap = ...}` on the locked corners may reach taps 1 and 15
there (not tried).

1. preamp_gain (min 6) at ss_hot_bcs: 5.58 (5.35 on the committed slice). The preamp's
   open-loop gain at its auto-zero level is 7.16 there (`noise` .ac, and az_loop's DC
   loop gain 7.16), against 9.11 at tt: the bcs rppd load is 18.7 kOhm against 20.5 kOhm
   typical. az_op's transient gain, read at the start of lat, is 78 % of that (tt: 8.13
   in CI at 7ec5e04, 89 %): the preamp is still settling there, with settle_mv -3.64 mV
   and 679 ps from cmp to lat (770 ps at tt). Not reachable by `at`: ss with bcs
   passives is no locked corner, so it is a case for signoff/pending under a key with no
   colon.
2. preamp_gain at ff_hot_low: 5.98 (5.78 on the committed slice). Open-loop gain 7.19
   (7.40 at ff_hot), transient gain 83 % of it; cmp to lat is 606 ps (596 ps at ff_hot),
   and the auto-zero level falls to 0.80 V (latch_cm_v 0.798, 0.84 V at ff_hot).
   Reachable by `at`: ff_hot at vdd = 1.14.
3. overdrive_4mv at tap 1, at ss_hot_bcs, sf_low, fs_low, ff_hot_wcs, ss_cold_bcs and
   ss_cold: the -4 mV decision, which follows a VREFP conversion, reads q = 1. At its
   sampling instant VIN's node is only 1.0 to 3.6 mV below tap 1 (the source is 4 mV
   below), because VIN is 2.8 to 5.1 mV above its source and tap 1 2.1 to 2.6 mV above
   its ideal level, and C+'s bottom plate stands a further 4.5 to 7.2 mV above VIN's
   node (ss_cold: VIN 382.4 mV, tap 1 383.4 mV, plate 389.5 mV; the plate is 3.8 mV
   above VIN at tap 8 at tt). The held input is therefore above the tap and the slice
   decides on it; the +4 mV decision, after a VREFN conversion, is right. The threshold
   at tap 1, searched without a full-scale step before it, is -0.9 to -3.1 mV, within
   1.2 mV of tap 8's except at ss_cold (-2.97 against +0.27 mV), so most of the error is
   the memory of the full-scale conversion (R5 kickback), largest at the ladder's end.
   Reachable by `at` (tap = 1) at ss_cold only; the five crossings are not.
4. overdrive_4mv at tap 15, at ss_hot_bcs and ss_cold: the +4 mV decision, after a VREFN
   conversion, is unfinished. VIN's node stands 3.2 mV (ss_cold) and 4.1 mV above tap 15
   but C+'s plate is 3.0 mV (ss_cold) and 1.3 mV below VIN's node, so the held input is
   0.2 mV and 2.7 mV; the StrongARM output falls to 0.1 VDD 3.5 ns (ss_cold) and 3.2 ns
   after lat has fallen, and q rises then. Reachable by `at` (tap = 15) at ss_cold;
   ss_hot_bcs is not.

Aims that are no row, missed at the crossings as at the locked corners: settling at lat
within 1 mV (-0.97 to -4.62 mV); residual without mismatch within 1 mV at tap 8 (-3.17
mV at ss_hot_bcs, -2.08 at sf_low, -2.05 at ff_hot_low, -1.67 at ss_cold_bcs, -1.33 at
fs_low); tap 8 within R5's 2 mV when VIN steps full scale every conversion (2.29 to 5.82
mV); gain 6.5 also at ff_hot (6.42, CI at 7ec5e04).

## The same benches on the committed slice

The first run (05:06 to 05:28, its logs not kept in the project), tap 8 only, with the
slice's estimated wire loads:

| corner | gain | settle mV | overdrive wrong | residual mV |
|---|---|---|---|---|
| ss_hot_bcs | 5.35 | -3.82 | 0 | -3.66 |
| ff_hot_low | 5.78 | -2.73 | 0 | -2.19 |
| ff_cold | 9.23 | -1.34 | 0 | -1.15 |
| sf_low | 7.70 | -1.87 | 0 | -2.28 |
| fs_low | 7.70 | -1.56 | 0 | -1.49 |
| ff_hot_wcs | 7.50 | -1.10 | 0 | -0.47 |
| ss_cold_bcs | 7.50 | -5.89 | 0 | -3.22 |

Without the seven capacitors the gain rises by 0.15 to 0.4, settling improves by up to
1.3 mV (ss_cold_bcs) and the residual moves by at most 1.6 mV (ss_cold_bcs); the gain
misses and the tap-8 decisions do not change. At tt the overdrive figures move too
(t_dec_ps 242 against 313, od_neg_mv -7.81 against -8.31), so the CI figures of
overdrive and offset hold for the committed slice, with its estimated wire loads.

The eight wrong decisions at taps 1 and 15 hold on the committed slice: one `signoff
sim` of the tap-taking overdrive deck at taps 1 and 15 at ss_hot_bcs, sf_low, fs_low, ff_hot_wcs,
ss_cold_bcs and ss_cold, 06:35 UTC on e3c88be (20 CPU minutes, outside `make
crossings`), gave one wrong decision at tap 1 at all six corners and at tap 15 at
ss_hot_bcs and ss_cold, and none at tap 15 at the other four, as above.

## Not run

The staircase (68 conversions, about 10 CPU minutes a corner), latch_offset and every
mismatch bench at the crossings; the slice's extraction at any crossing; `at` rows in
signoff/flash.toml (the lead's to add).
