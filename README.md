# hadal-flash

hadal-flash is a 4-bit, 250 MS/s flash ADC channel on IHP SG13G2 at 1.2 V, for the
adaptive equaliser of an optical-link receiver. Input 0.35 to 0.85 V single-ended through
50 ohm (1 LSB = 31.25 mV), supply 1.14 to 1.26 V, -40 to 105 C. Each of its 15 comparators
is auto-zeroed once per conversion by input offset storage: its input capacitors hold the
preamplifier's offset and are the sample-and-hold.

The whole converter runs on first-cut transistors and converts the staircase right at
every corner; the residual offset and the 4 mV overdrive rows are still open (see the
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
switches with gate-side dummies, `preamp` (NMOS pair, rppd loads, PMOS bleeds),
`strongarm`, `srlatch` and its ladder segment. Leaf cells are xschem schematics in
`xschem/`; `slice` and `flash4` are hand-written SPICE in `spice/`; the encoder is in `rtl/`.

## Results

Schematic figures (no block is drawn yet), from the `signoff run` of CI on a clean clone
at commit 7c9a7e0 unless the run column says otherwise. Corners: tt (1.2 V, 27 C),
ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot (ff, 1.26 V, 105 C, bcs passives).

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| staircase, wrong codes of 64 | 0 | 0 | 0 | 0 | `staircase` |
| power | 5.13 mW | 4.52 mW | 5.82 mW | 9 mW at tt | `staircase` |
| auto-zero loop phase margin | 94.9 deg | 83.7 deg | 95.4 deg | 60 deg | `az_loop` |
| preamp gain | 8.15 | 9.40 | 6.32 | 6 | `az_op` |
| tail Vds minus Vdsat | 154 mV | 84 mV | 220 mV | 0 | `az_op` |
| input divider alpha | 0.52 | 0.45 | 0.52 | aim 0.85 | `az_op` |
| preamp settling at lat, input-referred | -1.5 mV | -3.2 mV | -2.3 mV | aim 1 mV | `az_op` |
| residual offset, abs(mean) + 3 sigma (valid samples of 30) | 4.6 mV (29) | 8.8 mV (15) | 7.8 mV (30) | 8 mV | `offset`; the voided samples ended with decisions that were not monotonic in the input |
| offset before auto-zero, stored on the capacitors, sigma | 2.8 mV | 2.8 mV | 2.7 mV | datasheet | `offset` raw_mv |
| wrong decisions on +/-4 mV | 2 | 2 | 1 | 0 | `overdrive` |
| encoder through d_cosim, 52 known vectors with bubbles | 0 mismatches | | | | `make enc-vectors` (Verilator) |

Every open row, with its reason, is in `signoff/pending`. The residual offset and the
4 mV overdrive are open: after a full-scale conversion VIN and the tap are still a few mV
off at the next sampling instant, and at ss_cold the comparator finishes late
(doc/design_review.rst, R16).

## Set up and run

Needed tools: ngspice 45 with d_cosim, xschem, Verilator, make, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last
line of `signoff run`, is signed off.

The main job, a staircase conversion at the typical corner:

    make netlists cosim && make bench B=staircase C=tt

The tests (what CI runs: the d_cosim vector deck, the known-answer cases of the loop-gain
measurement, and `signoff run` on each configuration in `signoff/`):

    make test

## Documents

`doc/error-budget.md` (the budget and the bench that fills each line),
`doc/design_review.rst` (the review findings R1 to R26, their fixes, tests and state),
`doc/failures.md` (design failures, cause and fix), `doc/ci-times.md` (bench times and
simulator options).
