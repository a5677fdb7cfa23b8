# hadal-flash

hadal-flash is a 4-bit, 250 MS/s flash ADC channel on IHP SG13G2 at 1.2 V, for the
adaptive equaliser of an optical-link receiver. Input 0.35 to 0.85 V single-ended through
50 ohm (1 LSB = 31.25 mV), supply 1.14 to 1.26 V, -40 to 105 C. Each of its 15 comparators
is auto-zeroed once per conversion by input offset storage: its input capacitors hold the
preamplifier's offset and are the sample-and-hold.

The whole converter runs on transistors and converts the staircase right at every corner,
and each comparator decides a 4 mV overdrive right after a full-scale conversion at every
corner. A real-number model fitted from the transistors at each corner gives an SNDR of
25.5 dB or more near fs/10 and agrees with the transistors on every code edge within one
ramp step (1/8 LSB); the encoder passes its self-checking bench and reset test and goes
through the stock OpenROAD flow with no violation and positive slack. The residual offset is met at tt and still open at ss_cold and ff_hot (see the
table below and `signoff/pending`).

## Block diagram

```
 VIN (50 ohm) --+-- bootstrap (one gate driver for all 15 VIN switches)
                |
 VREFP -[seg16]- tap15 -[slice 15]- ... - tap1 -[slice 1]-[seg1 inside slice 1]- VREFN
                  every slice: VIN, its tap and the tap below, phases, ib, q
 CLK -> clkgen -> az/aze/cmp/lat/clkd -> 15 slices and the encoder
 IBIAS (50 uA) -> biastree -> 15 tail currents + 15 bleed currents
 q[15:1], clkd -> flash4_enc (SystemVerilog: 3-input majority, one-hot,
                  quasi-gray ROM, binary; latency 2 clkd edges) -> D[3:0]
```

Slice (spice/slice.spice): C+ and C- (cap_cmim, ~100 fF), the NMOS VIN switch on the
bootstrapped gate with a matching dummy on C-'s bottom plate, tap switches, PMOS feedback
switches with gate-side dummies, `preamp` (NMOS pair, rppd loads, PMOS bleeds, and
common-mode feedback through the tail that settles auto-zero after a full-scale cycle),
`strongarm`, `srlatch` and its ladder segment. Leaf cells are xschem schematics in
`xschem/`; `slice` and `flash4` are hand-written SPICE in `spice/`; the encoder is in `rtl/`.

## Results

The datasheet (`doc/datasheet.md`) gives the results for users of the IP, with its plots.
The table below is the designers' view. Transistor figures are schematic figures (the
converter's benches still simulate the schematic slice), from the `signoff run` of CI on a
clean clone at commit 24e9f32, which reproduced the figures of the earlier CI runs at
7ec5e04, bb71217 and 2ca102b, unless the run column says otherwise. Model figures come
from `flash4_model` with the parameters fitted at each corner in the same run. Corners:
tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot (ff, 1.26 V, 105 C,
bcs passives).

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| staircase, wrong codes of 64 | 0 | 0 | 0 | 0 | `staircase` |
| power | 5.24 mW | 4.66 mW | 5.78 mW | 9 mW at tt | `staircase` |
| wrong decisions on +/-4 mV after a full-scale cycle | 0 | 0 | 0 | 0 | `overdrive` |
| latch slack at +/-4 mV (lat fall less resolution) | 807 ps | 409 ps | 1040 ps | | `overdrive` |
| auto-zero loop phase margin | 94.9 deg | 85.4 deg | 95.4 deg | 60 deg | `az_loop` |
| preamp gain | 8.13 | 8.88 | 6.42 | 6 | `az_op` |
| tail Vds minus Vdsat | 137 mV | 90 mV | 184 mV | 0 | `az_op` |
| input divider alpha | 0.54 | 0.46 | 0.54 | aim 0.85 | `az_op` |
| preamp settling at lat, input-referred | -1.5 mV | -3.7 mV | -2.2 mV | aim 1 mV | `az_op` |
| residual offset, abs(mean) + 3 sigma, 30 seeds | 5.71 mV | 9.48 mV | 10.03 mV | 8 mV | `make offset` at 3ec25a4 and 9da2a9e, and CI at 7ec5e04 (mean -1.30, -0.20, -1.77 mV; sigma 1.47, 3.09, 2.75 mV; every sample valid) |
| offset stored on the capacitors in az, sigma, same seeds | 1.80 mV | 1.86 mV | 1.74 mV | datasheet | `make offset` raw_mv (preamp offset times A / (1 + A)) |
| preamp and latch offset without auto-zero, at the preamp gates, sigma | 2.67 mV | 2.58 mV | 3.01 mV | datasheet | `make offset-open`, seeds 1 to 30 on its own netlist, circuit of 2c02826 |
| no-mismatch residual | -1.40 mV | -0.08 mV | -1.54 mV | aim +/-1 mV | `offset` with no mismatch, signoff sim at b3c8237 and 297175a |
| encoder through d_cosim, 52 known vectors with bubbles | 0 mismatches | | | | `make enc-vectors` (Verilator) |
| SNDR near fs/10, -0.5 dBFS, worst of five offset seeds | 25.65 dB | 25.48 dB | 25.71 dB | 23 dB | `model` (model) |
| SNDR near fs/2 (stretch) | 25.28 dB | 24.24 dB | 25.52 dB | 22 dB | `model` (model) |
| model against transistors, largest code-edge difference | 0 LSB | 0.125 LSB | 0.125 LSB | 0.3 LSB | `agree` (ramp of 1/8 LSB a conversion) |
| encoder bench in Icarus, failed checks of 2001 | 0 | | | 0 | `logic` |
| output bits unknown in reset | 0 | | | 0 | `logic` |
| encoder layout, violations after routing | 0 | | | 0 | `flow` (stock OpenROAD flow) |
| encoder layout, worst setup and hold slack, slow and fast corners, 5% derate | 0.425 ns, 0.271 ns | | | 0 | `flow` |

Rows kept from the crossings (`make crossings`, schematic), both missed and pending
(figures from the CI runs at 2ca102b and 24e9f32): preamp_gain_low_supply, the gain at ff_hot with
1.14 V (5.78 against 6), and overdrive_ends, the slice at taps 1 and 15 (one wrong
decision at tap 1 at tt and ss_cold and one at tap 15 at ss_cold; right at ff_hot). The crossings and the error budget's benches are recorded in
`doc/crossings.md` and `doc/error-budget.md`.

## Layout

The comparator slice is drawn in Magic Tcl (`layout/`, one block a file, the kit's device
generators and the kit's KLayout PCells for the resistors; `make layout`), 84.2 x 21.64
um (1822 um2), one ladder pitch tall so that 15 slices stack tap to tap. From `signoff run
signoff/slice.toml`: zero DRC errors, LVS matched, and the planted layout fault (a missing
via on a StrongARM output) caught by LVS. On its extraction (capacitance only) the
overdrive row is met at tt and missed at ss_cold and ff_hot, and `az_op` reads gain 6.98,
6.98 and 5.43: the drawn wiring (19 fF on each preamp output, 7.1 fF on each gate)
slows the preamp, whose gain at lat had 7% in hand at ff_hot. The converter's benches
above therefore still simulate the schematic slice, with its estimated wire loads (Design
failures, item 24; Design review, R27).

![slice layout](doc/slice_layout.png)

Every open row, with its reason, is in `signoff/pending`. The residual offset is open at
ss_cold and ff_hot: at lat the preamplifier has only about three times the input
(alpha is about 0.5 and the preamp is still settling), so the latch's own offset and the
uneven restoring of C+ and C- by the mid-rail tap switches at ss_cold spread the
threshold (Design failures, item 22; Design review, R4 and R16).

Budget benches outside CI (`make budget`, `make budget-dev`, `make offset-open`, `make
kickback`) and the crossings (`make crossings`) run through `signoff sim`; their figures
are in the Error budget and Crossings (`doc/`).

## Set up and run

Needed tools: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog 13 (the model
and the encoder's benches), tclsh 8.6 with tcltest (the measurement code, the fit and the
flow scripts), make, Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`, for
the resistors' PCells), the stock OpenROAD flow under `$FLOW_HOME` (OpenROAD and Yosys on
PATH), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off.

The main job, a staircase conversion at the typical corner:

    make netlists cosim && make bench B=staircase C=tt

The project's own tests (the d_cosim vector deck, the known-answer cases of the loop-gain
and knee measurements, and the tcltest suite of the measurement code, the fit, the ramp
reader and the flow's report reader), ending in the count of passed and failed tests:

    make test

The sign-off, `signoff run` on each configuration in `signoff/` (the converter's
flash.toml and the drawn slice's slice.toml):

    make signoff

CI runs both, as `make check`.

Outside CI: `make flow` (the encoder through the stock flow), `make logic`, `make
agree-tt`, `make sndr-sweep`, `make offset` (30 seeds a corner) and `make plots` (the
datasheet's plots from those runs, with gnuplot, which the script installs from Debian's
packages when it is missing).

## Documents

`doc/datasheet.md` (the IP for its users: pins, conditions, timing, results and plots),
`doc/error-budget.md` (the budget and the bench that fills each line),
`doc/design_review.rst` (the review findings R1 to R29, their fixes, tests and state),
`doc/failures.md` (design failures, cause and fix), `doc/ci-times.md` (bench times and
simulator options), `doc/crossings.md` (the blocks at the crossing corners).
