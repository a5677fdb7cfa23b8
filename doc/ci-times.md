# CI times

The whole `.ci/run` took 2372 s (39.5 min of wall time, 279 CPU minutes) on a clean
clone with an empty HOME, on 8 cores, at commit 2ca102b (the final run of this round,
whose table this is). A second clean-clone run at 0d1be06 (documents only since 2ca102b),
with CI=true and an empty HOME, took 2125 s with the same verdicts. It now also builds the slice's layout and runs `signoff run
signoff/slice.toml` (DRC, LVS, extraction, the overdrive row on the extracted slice, the
layout fault) after `signoff/flash.toml`. The project's budget is 30 minutes, never above
60; CI stops at 120. The run is over the 30-minute aim: the offset samples are 64% of the
CPU time; eight offset cycles instead of ten remain the obvious place to save time.

Each bench's time below is one ngspice run under that load, read from its run folder
(the log's last write less the command file's). The offset bench runs once a sample.

| bench | tt | ss_cold | ff_hot | runs | CPU share |
|---|---|---|---|---|---|
| staircase (68 conversions of flash4) | 1018 s | 975 s | 984 s | 3 | 49.6 min, 18 % |
| offset (one ten-cycle transient a sample) | 132 s mean, 158 s max | 141 s, 189 s | 118 s, 133 s | 90 | 195.6 min, 70 % |
| overdrive at tap 8 (seven conversions) | 88 s | 82 s | 90 s | 3 | 4.3 min |
| overdrive at taps 1 and 15 (row overdrive_ends) | 99, 90 s | 96, 94 s | 92, 83 s | 6 | 5.5 min |
| az_op | 65 s | 108 s | 78 s; 73 s at 1.14 V (row preamp_gain_low_supply) | 4 | 5.4 min |
| az_loop | 12 s | 11 s | 8 s | 3 | 0.5 min |
| fault preamp_load_half (az_op at three corners) | | | | 3 | 94 s of wall time |
| slice: DRC, LVS, extraction | | | | 1 | 11 s, 2 s, 2 s |
| slice: overdrive on the extracted slice | 225 s | 234 s | 218 s | 3 | 11.3 min |
| slice: layout fault (make layout, LVS) | | | | 1 | 5 s of wall time |

The extracted slice's overdrive runs 2.5 times as long as the schematic one (each of its 15
slices carries 267 extracted capacitors). The converter's benches still
simulate the schematic slice, so the time that extraction adds to them is not yet
measured. The rest (netlists, the co-simulation library, the layout, the d_cosim vector
deck and the known-answer cases) takes under two minutes. The budget benches and the
crossings (`make budget`, `make budget-dev`, `make offset-open`, `make kickback`, `make
crossings`) are not part of CI.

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
