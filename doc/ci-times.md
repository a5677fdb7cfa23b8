# CI times

The whole `.ci/run` took 2428 s (40.5 min of wall time, 292 CPU minutes) on a clean
clone with an empty HOME, on 8 cores, at commit bb71217 (the final run of this round,
whose table this is). At 7ec5e04, with the same circuit and benches and the same
figures, it took 2181 s (270 CPU minutes) and failed only on a pending row that signoff
does not keep (the stretch row sndr_nyquist). The project's budget is 30 minutes, never
above 60; CI stops at 120. The run is over the 30-minute aim: the offset samples take 20
to 45 s more each than at 7c9a7e0 under the same load (the fixture now holds 14 full
slices and the stop of the search is a crossing), and overdrive grew from four to seven
conversions. Eight offset cycles instead of ten are the obvious place to save time.

Each bench's time below is one ngspice run under that load, read from its run folder
(the log's last write less the command file's). The offset bench runs once a sample.

| bench | tt | ss_cold | ff_hot | runs | CPU share |
|---|---|---|---|---|---|
| staircase (68 conversions of flash4) | 1223 s | 1167 s | 1213 s | 3 | 60.1 min, 20 % |
| offset (one ten-cycle transient a sample) | 157 s mean, 192 s max | 170 s, 201 s | 138 s, 153 s | 90 | 232.4 min, 77 % |
| overdrive (seven conversions) | 87 s | 90 s | 87 s | 3 | 4.4 min |
| az_op | 73 s | 97 s | 73 s | 3 | 4.0 min |
| az_loop | 13 s | 13 s | 14 s | 3 | 0.7 min |
| fault preamp_load_half (az_op at three corners) | | | | 3 | 106 s of wall time |

The rest (netlists, the co-simulation library, the d_cosim vector deck and the
known-answer cases) takes under a minute. The budget benches (`make budget-dev`,
`make offset-open`, `make kickback`) are not part of CI.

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

The offset comparison is repeated on the repaired slice; the staircase, az_op and
overdrive comparisons were run on the first-cut slice and are not repeated.
