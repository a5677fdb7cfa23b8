# CI times

The whole `.ci/run` took 2181 s (36.4 min of wall time, 270 CPU minutes) on a clean
clone with an empty HOME, on 8 cores, at commit 7ec5e04 (the circuit and benches of this
table; that run failed only on a pending row that signoff no longer keeps, see below),
and CI_FINAL at bb71217, which changed only signoff/pending and the Makefile's budget
targets. The project's budget is 30 minutes, never above 60; CI stops at 120. The run
is over the 30-minute aim: the fixture's overdrive run grew from four to seven
conversions (warm-up), and each offset sample takes about 20 s more than at 7c9a7e0 under
the same load.

Each bench's time below is one ngspice run under that load, read from its run folder
(the log's last write less the command file's). The offset bench runs once a sample.

| bench | tt | ss_cold | ff_hot | runs | CPU share |
|---|---|---|---|---|---|
| staircase (68 conversions of flash4) | 1045 s | 966 s | 1034 s | 3 | 50.7 min, 19 % |
| offset (one ten-cycle transient a sample) | 130 s mean, 154 s max | 156 s, 190 s | 134 s, 143 s | 90 | 209.9 min, 78 % |
| overdrive (seven conversions) | 97 s | 102 s | 92 s | 3 | 4.8 min |
| az_op | 84 s | 107 s | 88 s | 3 | 4.6 min |
| az_loop | 13 s | 14 s | 12 s | 3 | 0.7 min |
| fault preamp_load_half (az_op at three corners) | | | | 3 | 92 s of wall time |

The rest (netlists, the co-simulation library, the d_cosim vector deck and the
known-answer cases) takes under a minute. The budget benches (`make budget-dev`,
`make offset-open`, `make kickback`) are not part of CI.

## Simulator options

Each bench sets its own method and tolerance in a `.options` line, which overrides the
configuration's gear with reltol 1e-4. The choice and what it moves:

| bench | options | against gear, reltol 1e-4 |
|---|---|---|
| staircase | trap, reltol 1e-3, 10 ps step cap | tt: the same 64 codes, all right; power 5.2395 against 5.2396 mW; 16 min against 36 min alone (first-cut slice, commit edf4632) |
| offset | trap, reltol 1e-3, 10 ps step cap | five tt seeds: mean -10.238 against -10.150 mV, sigma 1.345 against 1.228 mV (difference of means 0.09 mV; seed 3 alone 0.28 mV); first-cut slice. A 20 ps cap read 0.36 mV low, so the cap is 10 ps |
| az_op | trap, reltol 1e-3, 20 ps step cap | tt: gain 7.825 against 7.827, tail margin 168.7 against 171.7 mV; 73 s against 415 s (first-cut slice) |
| overdrive | trap, reltol 1e-3, 10 ps step cap | not compared |
| az_loop | trap for its short transient; the loop gain is an .ac analysis | not compared |

The comparisons were run on the first-cut slice, before the R16 repair; they have not
been repeated on the repaired slice.
