# hadal-flash

hadal-flash is a 4-bit, 250 MS/s flash ADC channel on IHP SG13G2 at 1.2 V, for the
adaptive equaliser of an optical-link receiver. Input 0.35 to 0.85 V single-ended through
50 ohm (1 LSB = 31.25 mV), references 0.85 and 0.35 V from 1 ohm or less (the 400 ohm
ladder draws 1.25 mA), clock 250 MHz at 50 % duty, supply 1.14 to 1.26 V, -40 to 105 C.
Each of its 15 comparators is auto-zeroed once per conversion by input offset storage:
its input capacitors hold the preamplifier's offset and are the sample-and-hold.

The whole converter runs on transistors and converts the staircase right at every corner.
The comparator at tap 8 decides a 4 mV step of either sign right after a full-scale
conversion on either side, at every corner on the schematic and at tt and ff_hot on the
drawn slice's extraction; the extracted slice decides the +4 mV step after a VREFN
conversion wrong at ss_cold and at ss, 1.14 V, 105 C (rows overdrive_4mv and
overdrive_4mv_ss_hot, pending and unmet after three attempts at the auto-zero loop's
settling). The comparators at taps 1 and 15
decide all four steps right at tt and ff_hot and one wrong each at ss_cold (row
overdrive_ends, pending). A real-number model fitted from the transistors at each corner
gives an SNDR of 25.25 dB or more near fs/10 and agrees with the transistors on every code
edge within the specification's 0.3 LSB (read as 0, 0.125 and 0 LSB at tt, ss_cold and ff_hot on a ramp of 1/8 LSB a conversion, each level to 1/16 LSB, so at most 0.125, 0.25 and 0.125 LSB; 0.032, 0.089 and 0.019 LSB at tt, ss_cold and ff_hot with each transistor edge read in windows of 1/64 LSB a conversion, each level to 1/128 LSB or, where the decision alternates about the edge, 3/128 LSB); the encoder passes its
self-checking bench and reset test and goes through the stock OpenROAD flow with no
violation and positive slack. The residual offset on the schematic is within its 8 mV at
every corner; on the extraction it has no bench yet (see the table below and
`signoff/pending`).

## Block diagram

```
 VIN (50 ohm) ----- 15 VIN switch pairs (NMOS on vgate, PMOS on az_b)
 VREFN -- bootstrap -- vgate (fixed VREFN + ~0.86 VDD in az, below 1.6 V)
 VREFP -[seg16]- tap15 -[seg15]- tap14 - ... - tap1 -[seg1]- VREFN (tap0)
        flash4         slice 15                      slice 1
                  slice k holds seg k, from tap k-1 to tap k, and compares VIN with tap k
                  every slice: VIN, its tap and the tap below, phases, ib, q
 CLK -> clkgen -> az/aze/cmp/lat/clkd -> 15 slices and the encoder
 IBIAS (50 uA) -> biastree -> 15 tail currents + 15 bleed currents
 q[15:1], clkd -> flash4_enc (SystemVerilog: 3-input majority, one-hot,
                  quasi-gray ROM, binary; latency 2 clkd edges) -> D[3:0]
```

Slice (spice/slice.spice): C+ and C- (cap_cmim, ~100 fF), the VIN switch (an NMOS on the
bootstrap's fixed 1.4 V gate and a PMOS on az_b for the upper half of the range, every
device within the kit's 1.6 V rating) with NMOS and PMOS dummies on C-'s bottom plate,
tap switches of two tgates each (C+'s in cmp, C-'s in az and in cmp) with a dummy of
C-'s az switches on C+'s bottom plate, PMOS feedback switches with gate-side dummies, `preamp` (NMOS pair, rppd loads, PMOS bleeds, and
common-mode feedback through the tail that settles auto-zero after a full-scale cycle),
`strongarm`, `srlatch` and its ladder segment (four rppd bars in parallel, 25 ohm, with
0.5 pF of cap_cmim on its tap). Leaf cells are xschem schematics in
`xschem/`; `slice` and `flash4` are hand-written SPICE in `spice/`; the encoder is in `rtl/`.

## Results

The datasheet (`doc/datasheet.md`) gives the results for users of the IP, with its plots.
The table below is the designers' view. Transistor figures are schematic figures, with the
slice's wire estimates set to the drawn slice's extracted totals (the converter's benches
still simulate the schematic slice), from the `signoff run` of CI on a clean clone at
commit 639f604 (every figure the same as at 3506f68, whose circuit it is), unless the run
column says otherwise. Model figures come
from `flash4_model` with the parameters fitted at each corner in the same run. Corners:
tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot (ff, 1.26 V, 105 C,
bcs passives).

| figure | tt | ss_cold | ff_hot | limit | met | run |
|---|---|---|---|---|---|---|
| staircase, wrong codes of 64 | 0 | 0 | 0 | 0 | met | `staircase` |
| power | 6.32 mW | 5.62 mW | 7.01 mW | 9 mW at tt | met (tt) | `staircase` |
| wrong decisions on +/-4 mV at tap 8, each sign after a full-scale conversion on the opposite and on the same side (4 decisions) | 0 | 0 | 0 | 0 | met; extracted: met / pending (1 wrong) / met | `overdrive`; extracted: `signoff sim signoff/slice.toml overdrive` at f86bc5c, latch slack 405 and 514 ps at tt and ff_hot; at ss_cold the +4 mV step after VREFN is not resolved within lat (Design failures, item 35) |
| the same at taps 1 and 15 | 0 | 1 at tap 1, 1 at tap 15 | 0 | 0 | met / pending / met | `overdrive` (row overdrive_ends; Design failures, item 34) |
| latch slack at +/-4 mV, tap 8 (lat fall less resolution), worst of four | 433 ps | 152 ps | 531 ps | | | `overdrive` |
| devices past their rating after the operating point | 0 | 0 | 0 | 0 | met | `soa` (row soa_devices) |
| auto-zero loop phase margin | 85.2 deg | 79.8 deg | 88.0 deg | 60 deg | met | `az_loop` |
| preamp gain at the start of lat | 8.07 | 7.11 | 6.88 | 6 (aim 7) | met | `az_op` |
| the same at ff_hot with 1.14 V | | | 6.39 | 6 (aim 7) | met | `az_op` (row preamp_gain_low_supply) |
| tail Vds minus Vdsat | 136 mV | 90 mV | 184 mV | 0 | met | `az_op` |
| input divider alpha | 0.54 | 0.45 | 0.53 | aim 0.75 | missed | `az_op` |
| preamp settling at lat, input-referred | +0.14 mV | -1.46 mV | +0.17 mV | aim 1 mV | met / pending / met | `az_op` |
| residual offset, abs(mean) + 3 sigma, 30 seeds | 4.66 mV | 6.71 mV | 7.08 mV | 8 mV (aim 5) | met / pending (aim) / pending (aim) | `make offset` at d7e90d1 (the same figures as at 2a6ee81 and e24f5aa): mean 0.10, 1.46, 0.11 mV; sigma 1.52, 1.75, 2.32 mV; all 90 seeds valid; the row is judged on the extraction, which has no offset bench yet |
| tap 8 at the sampling instant after a full-scale conversion, from its DC value | 1.39 mV | 1.79 mV | 0.73 mV | aim 1 mV (R34) | pending (aim) | `make kickback` at 2a6ee81 |
| no-mismatch residual, tap 8 (taps 1 and 15) | -0.34 mV (-1.19, +2.08) | +0.95 mV (-4.30, +4.00) | -0.36 mV (-0.37, +1.57) | aim +/-1 mV | met at tap 8; pending at the ends | `offset` with no mismatch, `make crossings` at a955683 (the 100 ohm ladder) |
| encoder through d_cosim, 52 known vectors with bubbles | 0 mismatches | | | 0 | met | `make enc-vectors` (Verilator) |
| SNDR near fs/10, -0.5 dBFS, worst of five offset seeds | 25.56 dB | 25.25 dB | 25.63 dB | 23 dB | met | `model` (model) |
| SNDR near fs/2 (stretch) | 25.36 dB | 24.88 dB | 25.48 dB | 22 dB | met | `model` (model) |
| model against transistors, largest code-edge difference, ramp of 1/8 LSB a conversion | 0 LSB | 0.125 LSB | 0 LSB | 0.3 LSB | met | `agree` (each level read to 1/16 LSB, so the difference to 1/8 LSB) |
| the same, each transistor edge in a window of 1/64 LSB a conversion | 0.032 LSB (edge 1) | 0.089 LSB (edge 1) | 0.019 LSB (every edge) | 0.3 LSB | met | `make agree-fine` at c92fea8 (tt, ff_hot) and 3506f68 (ss_cold; the same circuit); each level to 1/128 LSB, or 3/128 LSB where the decision alternates about the edge (no edge alternates over more than two steps) |
| encoder bench in Icarus, failed checks of 2001 | 0 | | | 0 | met | `logic` |
| output bits unknown in reset | 0 | | | 0 | met | `logic` |
| encoder layout, violations after routing | 0 | | | 0 | met | `flow` (stock OpenROAD flow) |
| encoder layout, worst setup and hold slack, slow and fast corners, 5% derate | 0.425 ns, 0.271 ns | | | 0 | met | `flow` |

In the met column, met is within the limit; missed is outside an aim that
`signoff/pending` does not list; pending is outside the limit, or not yet judged, and
listed in `signoff/pending` with its reason: the residual offset under
slice:spec:residual_offset, the extracted slice's overdrive at ss_cold under
slice:spec:overdrive_4mv and at ss, 1.14 V, 105 C under slice:spec:overdrive_4mv_ss_hot,
the ends' overdrive at ss_cold under
flash:spec:overdrive_ends, and the preamp's settling, the kickback and the no-mismatch
residual under r16_aims. Where the corners differ, the words are for tt / ss_cold /
ff_hot. A row with no limit has no word.

Rows kept from the crossings (`make crossings`, schematic): preamp_gain_low_supply, the
gain at ff_hot with 1.14 V, met; and overdrive_ends, the slice at taps 1 and 15, met at tt
and ff_hot and missed at ss_cold since the tap switches were doubled (Design failures,
item 34). On the extraction, slice.toml keeps overdrive_4mv_ss_hot: the slice at tap 8
at ss, 1.14 V, 105 C with wcs passives, one wrong (pending). The crossings ran on the circuit of a955683 (the 100 ohm ladder) and are
recorded in `doc/crossings.md`; the error budget's kickback, ladder-settling and offset
lines ran again on the 25 ohm ladder (`doc/error-budget.md`).

## Layout

The comparator slice is drawn in Magic Tcl (`layout/`, one block a file, the kit's device
generators and the kit's KLayout PCells for the resistors; `make layout`), 84.2 x 21.64 um
(1822 um2), one ladder pitch tall so that 15 slices stack tap to tap. Its ladder segment
is four rppd bars stacked in the strip at the left edge, their ends joined on Metal3.
Each tap switch is two tgates, the second in a row flipped above the first (the rows
share their n-well and vdd rail), and C+'s dummy of C-'s az switches sits beside C+'s
switch. From `signoff run signoff/slice.toml --only drc,lvs` on the four-bar drawing:
zero DRC errors and LVS matched (the planted layout fault, a missing via on a StrongARM
output, was caught by LVS at 961c64c and has not run on this drawing). On its
extraction (capacitance only) the overdrive row, overdrive_4mv, is met at tt and ff_hot
(all four decisions right, latch slack 405 and 514 ps, at f86bc5c) and missed at ss_cold
and at ss, 1.14 V, 105 C with wcs passives (the row overdrive_4mv_ss_hot, ss_cold moved to
105 C with `at`), where tap 8 decides the +4 mV step after a VREFN conversion wrong
(`signoff sim signoff/slice.toml overdrive` at 20a59f2, with `--at temp=105` for the
crossing). The cause is the auto-zero loop, unsettled at the sampling instant after a
full-scale step at the slow corners, on top of about +2.5 mV of static offset that the
extraction adds: the threshold there is +7.2 mV after a VREFN conversion and +1.2 mV after
a VREFP one. Three attempts at the loop's settling left the step wrong (Design failures,
item 37); both rows stay unmet in `signoff/pending`. The extracted residual offset has no bench
yet, so the converter's benches above still simulate the schematic slice, with its wire
estimates set to the drawing's extracted totals (Design failures, item 24; Design
review, R27 and R37).

![slice layout](doc/slice_layout.png)

Every open row, with its reason, is in `signoff/pending`. The residual offset on the
schematic is 4.66, 6.71 and 7.08 mV at tt, ss_cold and ff_hot (`make offset`): within
the row's 8 mV, over the 5 mV aim at ss_cold and ff_hot. At lat the preamplifier passes
only 3.3 to 4.4 times the input to the latch (alpha 0.46 to 0.54), so the latch's own
offset sets most of what is left (Design failures, item 31; Design review, R31 and R32).
The taps come back within 2 mV of their DC values by the sampling instant after a
full-scale conversion; at ss_cold the auto-zero loop itself still carries the last input
into the next threshold, by about 2.7 mV referred to VIN (Design failures, item 35).

Budget benches outside CI (`make budget`, `make budget-dev`, `make offset-open`, `make
kickback`) and the crossings (`make crossings`) run through `signoff sim`; their figures
are in the Error budget and Crossings (`doc/`).

## Set up and run

The project needs these tools; the versions are those installed on the machine that ran
the CI at 639f604, each as its own version command prints it (read again at 639f604):

| tool | version | command |
|---|---|---|
| signoff, the sign-off tool | signoff 1.6c | `signoff --version` |
| ngspice, with d_cosim and vlnggen | ngspice-45 | `ngspice --version` |
| xschem | XSCHEM V3.4.7 | `xschem --version` |
| Magic | 8.3.629 | `magic --version` |
| netgen | Netgen 1.5.321 | no version flag; the banner of `netgen -batch quit` |
| Icarus Verilog (the model and the encoder's benches) | Icarus Verilog version 13.0 (stable) (v13_0) | `iverilog -V` |
| Verilator | Verilator 5.046 2026-02-28 rev conda-forge build 0 | `verilator --version` |
| Yosys | Yosys 0.69+post (git sha1 v0.69, Release) | `yosys -V` |
| OpenROAD, in the stock OpenROAD flow under `$FLOW_HOME` | 26Q2 | `openroad -version` |
| KLayout, with its Python module in `$PYTHON_EXE` (the resistors' PCells) | KLayout 0.30.8 | `klayout -v` |
| tclsh with tcltest (measurement code, fit, flow scripts) | 8.6.16, tcltest 2.5.9 | `info patchlevel`, `package require tcltest` |
| gnuplot (`make plots` only) | gnuplot 6.0 patchlevel 2 (read at 961c64c; not installed at 639f604, where `make plots` was not run) | `gnuplot --version` |
| make | GNU Make 4.4.1 | `make --version` |

and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is not part of this repository: it
is installed on the machine under `/opt/signoff` (`signoff help`). Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. `make help` lists every target.

The first run, the staircase at the typical corner (about 6.5 minutes alone; 644 s in CI
beside the other benches):

    make netlists cosim && make bench B=staircase C=tt

It prints codes_right, code_errors and power_mw. The staircase holds VIN at the middle of
each code, VREFN + (k + 0.5) LSB for k = 0 to 15, for four conversions a level: 64
conversions. Each conversion's code is read on D[3:0] at the encoder's latency (half a
period after the second clkd rise that follows its sampling instant, the aze fall) and
compared with the ideal truncating code of VIN's source level at that sampling instant,
floor((VIN - VREFN) / LSB), which is k. code_errors is 64 less the conversions whose code
is right, so a conversion that could not be measured counts as wrong. power_mw is the mean,
from the first conversion's sampling instant to the 64th's, of the power that the VDD
source, the VREFP and VREFN sources (at the source, so their 1 ohm is included) and the
bias source's supply deliver; the clock and VIN sources and the co-simulated encoder are
not counted.

The project's own tests (the d_cosim vector deck, the known-answer cases of the loop-gain
and knee measurements, and the tcltest suite of the measurement code, the fit, the ramp
reader and the flow's report reader), ending in the count of passed and failed tests (95
tcltest cases passed, 0 failed, in CI at 639f604):

    make test

The sign-off, `signoff run` on each configuration in `signoff/` (the converter's
flash.toml and the drawn slice's slice.toml):

    make signoff

CI runs both, as `make check`, from `.ci/run`, which first checks the tools, the kit and
the flow.

Outside CI: `make flow` (the encoder through the stock flow), `make logic`, `make
agree-tt`, `make agree-fine` (the model's agreement read to 1/64 LSB, 30 to 60 minutes a
corner on three cores: 60 at c92fea8, tt and ff_hot side by side with other runs), `make sndr-sweep`, `make offset` (30 seeds a corner) and `make plots` (the
datasheet's plots from those runs, with gnuplot, which the script installs from Debian's
packages when it is missing).

### Run times

| run | time |
|---|---|
| `.ci/run`, the whole CI (`make check`) | 2734 s (45.6 min) of wall time, 254 CPU minutes, at commit 3974389 on 8 cores with no other work (2641 s at 639f604); `doc/ci-times.md` gives each bench (the per-bench table there is from 24e9f32) |
| `make test` | 13 s from a clean tree (netlists and co-simulation library built first), 2.6 s once they are built, at commit 52ec32b, on 8 cores shared with other work |
| one bench at one corner, `make bench` | the staircase at tt about 6.5 minutes; az_loop, overdrive and az_op at tt under a minute (az_op up to 104 s at ff_hot); offset at tt about a minute a sample |

### Where a run's files land

`signoff sim signoff/flash.toml BENCH --corner CORNER --out DIR` puts each run in
`DIR/spec/BENCH/CORNER/`: `run.sp` (the deck as run: the corner's model libraries and
parameters, then the deck with its includes written in), `cells.spice` (the netlists it
includes), `run.log` (ngspice's output, with every figure the deck prints), `run.log.cmd`
(the command line), `post.log` for a bench with a post script (`soa`, whose tcl/soa.tcl reads the log), and the raw
file if the deck writes one (the staircase writes `staircase.raw`). A mismatch sample runs
in `CORNER_sample_N`, a point of a row's sweep in `CORNER_tap_1` or `CORNER_vdd_1.14`; a
command bench (model, agree, logic, flow) writes `command.log` and its own files instead
of `run.sp` and `run.log`. `DIR/spec/table.md` and `DIR/spec/values.csv` hold the rows
that the benches feed, and `DIR/netlists/` the netlists simulated. Without `--out` (as in
`make bench`), DIR is `build/signoff/flash.sim.BENCH`.

`signoff run signoff/NAME.toml` empties and fills `build/signoff/NAME/`: `report.json`
(the verdict, each row's figure, each check with its items, status and seconds, and a hash
of each input file), `spec/table.md` (a line a row: limit, worst value, unit, where it is
worst, least, greatest, status), `spec/values.csv` (row, corner, value, unit, netlist),
`spec/BENCH/CORNER/` for each run as above, `faults/FAULT/` for each planted fault
(`patch.log`, `build.log` where the fault rebuilds, `run.log`, and `run/`, the run on the
patched copy) and `netlists/`; slice.toml adds `drc/` (the kit's DRC decks' logs and
reports) and `cells/slice/` (the GDS, the extraction and netgen's LVS). On the console it
prints a line a check (PASS, OPEN, FAIL or N/A, with the failed items and notes) and last
the verdict. In CI at 639f604 (a clean clone, empty HOME, exit 0) flash.toml ended in
`SIGNOFF OPEN`: its spec check was OPEN (16 of 17 items; overdrive_ends at ss_cold, on
`signoff/pending`) and its faults check caught all three planted faults; slice.toml ended
in `SIGNOFF OPEN` (DRC, LVS and extraction pass, the layout fault is caught;
overdrive_4mv on the extraction at ss_cold and residual_offset, which has no bench on the
extraction yet, are on `signoff/pending`). CI at 3974389 (a clean clone, empty HOME, exit 0,
2734 s) gave flash.toml the same verdict and figures; slice.toml, with its new row
overdrive_4mv_ss_hot (one wrong at ss, 1.14 V, 105 C, on `signoff/pending`), again ended in
`SIGNOFF OPEN`.

## Documents

`doc/datasheet.md` (the IP for its users: pins, conditions, timing, results and plots),
`doc/error-budget.md` (the budget and the bench that fills each line),
`doc/design_review.rst` (the review findings, their fixes, tests and state),
`doc/failures.md` (design failures, cause and fix), `doc/ci-times.md` (bench times and
simulator options), `doc/crossings.md` (the blocks at the crossing corners).
