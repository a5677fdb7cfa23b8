# CI times
## Clean-clone runs of this round

- At 3974389 (the row overdrive_4mv_ss_hot added to slice.toml, the circuit unchanged; 25
  December 2026, 01:22 to 02:07 UTC): 2734 s (45.6 min) of wall time, 254 CPU minutes
  (`time`: real 45m34.3s, user 253m49.0s), on 8 cores with no other work, empty HOME;
  exit 0. flash.toml SIGNOFF OPEN (spec 2059 s, 16 of 17; overdrive_ends at ss_cold, on
  signoff/pending; faults 320 s, 3 of 3 caught), its figures the same as at 639f604;
  slice.toml SIGNOFF OPEN (DRC, LVS, extraction pass; spec 335 s: overdrive_4mv wrong once
  at ss_cold, overdrive_4mv_ss_hot wrong once, residual_offset without a bench on the
  extraction, all on signoff/pending; the layout fault caught); tcltest 95 passed.

- At 01e776f (documents and the reasons in signoff/pending changed since 639f604; 24
  December 2026, 19:41 to 20:27 UTC): 2708 s (45.1 min) of wall time, 243 CPU minutes
  (`time`: real 2707.6 s, user 14551.6 s), on 8 cores with no other work, empty HOME;
  exit 0. The same verdicts as at 639f604: flash.toml SIGNOFF OPEN (spec 1890 s, 16 of
  17; faults 378 s, 3 of 3 caught), slice.toml SIGNOFF OPEN (spec 417 s).

- At 639f604 (the fit's ladder deck on ngspice's transient op; 24 December 2026, 18:14 to
  18:59 UTC): 2641 s (44.0 min) of wall time, 244 CPU minutes (`time`: real 2640.8 s,
  user 14617.5 s), on 8 cores with no other work, empty HOME; exit 0. flash.toml SIGNOFF
  OPEN (spec 1931 s, 16 of 17 items; overdrive_ends at ss_cold, on signoff/pending;
  faults 316 s, 3 of 3 caught); slice.toml SIGNOFF OPEN (DRC, LVS, extraction pass; the
  extracted slice's overdrive wrong once at ss_cold and residual_offset without a bench
  on the extraction, both on signoff/pending; spec 374 s; the layout fault caught).
  Within CI's 120 minutes, over the 30-minute aim.

- At 3506f68 (the 25 ohm ladder and four-decision overdrive; 24 December 2026, from 15:08
  UTC): 3104 s (51.7 min) of wall time, 259 CPU minutes (`time`: real 51m43.9s, user 258m59s), empty HOME, with `make agree-fine` at ss_cold (three ngspice runs)
  and, for its first 17 minutes, two more agree-fine corners sharing the machine. flash.toml
  SIGNOFF OPEN (spec 2629 s under that load, 16 of 17 items; overdrive_ends at ss_cold, on
  signoff/pending), then faults FAIL (2 of 3 caught: the ladder fault's fit gave no value at ss_cold, now listed in signoff/pending), so `make check` stopped and slice.toml did not run. A first clean-clone run at 0f63775 was stopped once its
  model and agree benches had failed at ss_cold (the fit's offset deck at tap 1, mended in
  3506f68).

- At 961c64c (the slice with its tap switches doubled; 24 December 2026, 01:46 to 02:21
  UTC): 2091 s (34.8 min) of wall time, 193 CPU minutes (`time`: real 34m50.5s, user
  192m46s), on 8 cores with no other work, empty HOME; exit 0. flash.toml SIGNOFF OPEN
  (spec 1554 s, 16 of 17 items; overdrive_ends at ss_cold, on signoff/pending; faults
  290 s, 3 of 3 caught); slice.toml SIGNOFF OPEN (DRC, LVS, extraction pass; the
  extracted slice's overdrive met at three corners; residual_offset pending; the layout
  fault caught). Within the 60-minute ceiling, over the 30-minute aim. The commits after
  it change documents, plots and the reasons in signoff/pending, no bench, circuit or key.

- At ae4487f: 29.2 min of wall time, 166 CPU minutes; flash.toml failed on az_phase_margin
  (the az_loop operating point at ss_cold with the new clkgen; fixed in d71cd99), so
  slice.toml did not run.
- At d71cd99: 35.3 min of wall time, 194 CPU minutes (three short clkgen_timing runs shared
  the machine for about a minute); flash.toml SIGNOFF PASS; slice.toml failed only because
  signoff/pending still listed overdrive_4mv, which the extraction now meets. The next
  commit removes that row and nothing else that CI reads; `signoff run signoff/slice.toml
  --only spec,faults` on it ends OPEN (residual_offset pending). A whole clean-clone run
  of that commit was not made in this round.


The whole `.ci/run` took 1377 s (23.0 min of wall time, 126 CPU minutes) on a clean
clone with an empty HOME, on 8 cores with no other work running, at commit 24e9f32.
`make check` builds the netlists, the co-simulation library and the slice's layout,
runs the project's own tests (73 tcltest cases, the d_cosim vector deck and the
known-answer cases, together under a minute), and then `signoff run` on flash.toml (spec
1051 s, faults 195 s) and on slice.toml (DRC, LVS, extraction, the extracted slice's
overdrive 116 s, the layout fault). The residual offset moved to the drawn slice's
configuration, which has no offset bench yet, so its 90 samples (70 % of the earlier CI's
CPU time) no longer run in CI; `make offset` runs them outside CI.

Each bench's time below is one run, read from its run folder (the log's last write less
the command file's). The model and agree commands run their fit's six ngspice decks side
by side (the ladder, the input lag and phases, the preamp, and the slice at taps 1, 8
and 15), and the model runs its five seeds' Icarus runs side by side, so their CPU time
is larger than their wall time.

| bench | tt | ss_cold | ff_hot | runs | CPU share |
|---|---|---|---|---|---|
| agree (fit, 128 cycles of flash4, the model's ramp) | 903 s | 855 s | 727 s | 3 | about 55 min |
| staircase (68 conversions of flash4) | 644 s | 630 s | 646 s | 3 | 32.0 min |
| model (fit, ten 4096-sample model runs, a model ramp) | 288 s | 295 s | 286 s | 3 | about 18 min |
| overdrive at taps 8, 1 and 15 | 36, 43, 40 s | 44, 40, 39 s | 37, 36, 36 s | 9 | 5.9 min |
| az_op | 27 s | 80 s | 104 s; 52 s at 1.14 V | 4 | 4.4 min |
| az_loop | 6 s | 5 s | 5 s | 3 | 0.3 min |
| flow (stock OpenROAD flow, two cores) | 74 s | | | 1 | 2.5 min |
| logic | 6 s | | | 1 | 0.1 min |
| faults: ladder segment (model at three corners), encoder vote, preamp load (az_op at three corners) | | | | | 195 s of wall time |
| slice: DRC, LVS, extraction | | | | 1 | 5 s, 1 s, 1 s |
| slice: overdrive on the extracted slice | | | | 3 | 116 s of wall time |

The agree bench is the longest single run, 15 min at tt; its transistor ramp is one
ngspice thread, and the fit runs beside it. Outside CI, `make offset` (30 samples a
corner, about 130 s a sample), `make sndr-sweep` (about 3 min a corner), `make agree-tt`,
the budget benches and the crossings run through `signoff sim`.

## Simulator options

Each bench sets its own method and tolerance in a `.options` line, which overrides the
configuration's gear with reltol 1e-4. The choice and what it moves:

| bench | options | against gear, reltol 1e-4 |
|---|---|---|
| staircase | trap, reltol 1e-3, 10 ps step cap | tt: the same 64 codes, all right; power 5.2395 against 5.2396 mW; 16 min against 36 min alone (first-cut slice, commit edf4632) |
| offset | trap, reltol 1e-3, 10 ps step cap | repaired slice (common-mode feedback, fixture of 14 full slices), seeds 1 to 5 at tt: mean -2.797 against -2.791 mV, sigma 1.094 against 1.082 mV, largest difference of one seed 0.04 mV (CI run at bb71217 against `signoff sim offset --samples 5` with the deck's options set to gear, 1e-4; 230 to 266 s a sample with five runs side by side). On the first-cut slice: difference of means 0.09 mV, seed 3 alone 0.28 mV. A 20 ps cap read 0.36 mV low there, so the cap is 10 ps |
| az_op | trap, reltol 1e-3, 20 ps step cap | tt: gain 7.825 against 7.827, tail margin 168.7 against 171.7 mV; 73 s against 415 s (first-cut slice) |
| overdrive | trap, reltol 1e-3, 10 ps step cap | not compared |
| az_loop | trap for its short transient; the loop gain is an .ac analysis | not compared |
| agree's transistor ramp | trap, reltol 1e-3, 10 ps step cap, as staircase | not compared |
| the fit's decks | the offset and az_op decks keep their own options; the track deck trap, reltol 1e-3, 10 ps step cap; the ladder an operating point | not compared |

The offset comparison is repeated on the repaired slice; the staircase, az_op and
overdrive comparisons were run on the first-cut slice and are not repeated.
