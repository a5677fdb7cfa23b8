# CI times

The whole `.ci/run` took 1846 s (30.8 min of wall time, 229 CPU minutes) on a clean
clone with an empty HOME, on 8 cores, at commit 7c9a7e0 (the circuit and benches of
this table), and 1826 s (227 CPU minutes) at dbeba7c, which changed only documents
and the Makefile's PDK_ROOT check; every figure of the two runs is the same. The
project's budget is 30 minutes, never above 60; CI stops at 120.

Each bench's time below is one ngspice run under that load, read from its run folder
(the log's last write less the command's start). The offset bench runs once a sample.

| bench | tt | ss_cold | ff_hot | runs | CPU share |
|---|---|---|---|---|---|
| staircase (68 conversions of flash4) | 1013 s | 995 s | 1005 s | 3 | 50 min, 22 % |
| offset (one ten-cycle transient a sample) | 113 s mean, 138 s max | 116 s, 144 s | 110 s, 124 s | 90 | 170 min, 74 % |
| overdrive | 55 s | 49 s | 38 s | 3 | 2.4 min |
| az_op | 69 s | 81 s | 63 s | 3 | 3.6 min |
| az_loop | 13 s | 12 s | 10 s | 3 | 0.6 min |
| fault preamp_load_half (az_op at three corners) | | | | 3 | 84 s of wall time |

The rest (netlists, the co-simulation library, the d_cosim vector deck and the
known-answer cases) takes under a minute.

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
