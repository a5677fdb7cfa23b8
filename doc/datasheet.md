# hadal-flash datasheet

hadal-flash is a 4-bit, 250 MS/s flash ADC channel for IHP SG13G2 at 1.2 V, made for
the adaptive equaliser of an optical-link receiver. It converts a single-ended input of
0.35 to 0.85 V, driven through 50 ohm, into a binary code every clock cycle. Each of its
15 comparators is auto-zeroed once per conversion by input offset storage: the input
capacitors hold the preamplifier's offset during auto-zero and then act as the
sample-and-hold. A reference ladder of 16 rppd segments sets the thresholds, and a
SystemVerilog encoder with bubble correction turns the thermometer code into binary.

## Block diagram

```
 VIN (50 ohm) ----- 15 VIN switch pairs (NMOS on vgate, PMOS on az_b)
 VREFN -- bootstrap -- vgate (fixed VREFN + ~0.86 VDD in az, below 1.6 V)
 VREFP -[seg16]- tap15 -[slice 15]- ... - tap1 -[slice 1]- VREFN
                  slice k holds ladder segment k, from tap k-1 to tap k
                  every slice: C+ and C- with their switches (tap switches two
                  tgates each), preamp, StrongARM, SR latch and its own ladder segment
 CLK -> clkgen -> az/aze/cmp/lat/clkd -> 15 slices and the encoder
 IBIAS (50 uA) -> biastree -> 15 tail currents + 15 bleed currents
 q[15:1], clkd -> flash4_enc (3-input majority, one-hot, quasi-gray ROM, binary) -> D[3:0]
```

The analog top is `flash4` (spice/flash4.spice); the encoder is `flash4_enc`
(rtl/flash4_enc.sv). Threshold k sits at VREFN + k LSB (k = 1 to 15), and the quantiser
truncates: code k spans k to k + 1 LSB above VREFN.

## Pins

| pin | direction | description |
|---|---|---|
| VIN | analog in | input, 0.35 to 0.85 V, from a 50 ohm source |
| VREFP | analog in | top reference, 0.85 V (1.25 mA through the 400 ohm ladder), from 1 ohm or less |
| VREFN | analog in | bottom reference, 0.35 V (sinks the ladder's 1.25 mA), from 1 ohm or less |
| IBIAS | analog in | bias current, 50 uA into the pin |
| CLK | digital in | conversion clock, 250 MHz, 50 % duty, rail to rail |
| RST_N | digital in | encoder reset, asynchronous, active low |
| D[3:0] | digital out | output code, registered on clkd |
| VDD | supply | 1.2 V nominal |
| VSS | supply | ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.2 | 1.26 | V |
| temperature | -40 | 27 | 105 | C |
| input range | 0.35 | | 0.85 | V |
| source impedance | | 50 | | ohm |
| VREFP, VREFN | | 0.85, 0.35 | | V |
| reference source resistance | | | 1 | ohm |
| IBIAS | | 50 | | uA |
| clock | | 250 | | MHz |
| clock duty cycle | | 50 | | % |
| LSB | | 31.25 | | mV |

## Timing

Each conversion starts at a rising CLK edge. The clock generator makes the phases from
it: auto-zero (az, with aze ending slightly earlier), compare (cmp) with the latch strobe
(lat) in its last part, and clkd, the encoder's clock. The sampling instant is the fall
of aze, when the preamp's feedback opens and the charge on C+ and C- is frozen. The
thermometer code is valid on the SR latches shortly after lat rises, and the encoder
registers it on the next clkd rise. Sample n is on D from the second clkd rise after its
sampling instant, one exact latency in the RTL, the model, the benches and this sheet.

The clock generator times lat from the clock's high time, so the latch phase shrinks as
the high time grows: at ss_cold the slice at tap 8 (extracted, in the converter's column)
gets a 255 ps lat from a 55 % clock and decides three of the overdrive bench's four 4 mV
steps wrong, and a 60 % clock leaves it no latch strobe at all (scratch copies of the
`overdrive` deck with the clock's high time changed, on the circuit of f86bc5c). Every
figure of this sheet was run with a 50 % clock.

![phases](phases.png)

Phase times after the rising CLK edge at the pin, from the fit's track deck (schematic,
column of 15 slices), as the model bench read them in the clean-clone CI run at commit
961c64c:

| time | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampling instant (aze falls) | 2.41 ns | 2.57 ns | 2.32 ns |
| sampling instant to lat | 1.40 ns | 1.53 ns | 1.32 ns |
| lat to q valid | 0.16 ns | 0.21 ns | 0.13 ns |
| clkd rise | 0.80 ns | 1.07 ns | 0.65 ns |
| input lag (held sample behind a moving VIN) at 0.4 / 0.6 / 0.8 V | 170 / 164 / 171 ps | 200 / 159 / 169 ps | 159 / 154 / 155 ps |

## Results

Every figure names its source (schematic, model or extracted layout) and the run that
made it. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot
(ff, 1.26 V, 105 C, bcs passives).

| figure | tt | ss_cold | ff_hot | limit | source and run |
|---|---|---|---|---|---|
| wrong codes on a 64-conversion mid-code staircase | 0 | 0 | 0 | 0 | schematic, `staircase`, CI at 3506f68 |
| power (supply, references, bias) | 6.32 mW | 5.62 mW | 7.01 mW | 9 mW at tt | schematic, `staircase`, CI at 3506f68 |
| wrong decisions on +/-4 mV at tap 8, each sign after a full-scale conversion on the opposite and on the same side (four decisions) | 0 | 0 | 0 | 0 | schematic, `overdrive`, CI at 3506f68 |
| the same, extracted slice | 0 | 1 | 0 | 0 (unmet at ss_cold) | extracted slice, `signoff sim signoff/slice.toml overdrive` at 20a59f2 (tt and ff_hot also at f86bc5c); at ss_cold tap 8 decides the +4 mV step after a VREFN conversion wrong; at ss, 1.14 V, 105 C with wcs passives (`--at temp=105`) the same step is wrong too |
| the same at taps 1 and 15 | 0 | 1 at tap 1, 1 at tap 15 | 0 | 0 (open at ss_cold) | schematic, `overdrive` at taps 1 and 15, CI at 3506f68 |
| auto-zero loop phase margin | 85.2 deg | 79.8 deg | 88.0 deg | 60 deg | schematic, `az_loop`, CI at 3506f68 |
| preamp gain at the start of lat | 8.07 | 7.11 | 6.88 | 6 | schematic, `az_op`, CI at 3506f68 |
| preamp gain at 1.14 V | | | 6.39 | 6 | schematic, `az_op` at vdd = 1.14, CI at 3506f68 |
| tail device Vds less Vdsat | 136 mV | 90 mV | 184 mV | 0 | schematic, `az_op`, CI at 3506f68 |
| residual offset, abs(mean) + 3 sigma, 30 seeds | 4.66 mV | 6.71 mV | 7.08 mV | 8 mV | schematic, `make offset` at d7e90d1 |
| SNDR, -0.5 dBFS near fs/10, worst of five seeds | 25.56 dB | 25.25 dB | 25.63 dB | 23 dB | model, `model`, CI at 3506f68 |
| SNDR, -0.5 dBFS near fs/2, worst of five seeds | 25.36 dB | 24.88 dB | 25.48 dB | 22 dB (stretch) | model, `model`, CI at 3506f68 |
| largest code-edge difference, model against transistors, ramp of 1/8 LSB a conversion | 0 LSB | 0.125 LSB | 0 LSB | 0.3 LSB | model and schematic, `agree`, CI at 3506f68 |
| the same, each transistor edge in a window of 1/64 LSB a conversion | 0.032 LSB | 0.089 LSB | 0.019 LSB | 0.3 LSB | model and schematic, `make agree-fine` at c92fea8 (tt, ff_hot) and 3506f68 (ss_cold; the same circuit) |
| encoder bench, failed checks of 2001 | 0 | | | 0 | RTL in Icarus, `logic`, CI |
| output bits unknown in reset, of 100 | 0 | | | 0 | RTL in Icarus, `logic`, CI |
| devices past their rating after the operating point (kit check) | 0 | 0 | 0 | 0 | schematic, `soa`, CI at 3506f68 |
| encoder layout: violations after routing | 0 | | | 0 | stock OpenROAD flow, `flow`, CI |
| encoder layout: worst setup and hold slack, slow and fast corners, 5% derate | 0.425 ns, 0.271 ns | | | 0 | stock OpenROAD flow, `flow`, CI |

CI is the clean-clone `.ci/run` at commit 3506f68 (`signoff run signoff/flash.toml` and
`signoff run signoff/slice.toml`); `make offset` ran on the same circuit (Offset before and
after auto-zero). The agreement on agree's ramp of 1/8 LSB a conversion reads each level
to 1/16 LSB, so its differences come in steps of 1/8 LSB: a reading of 0 bounds the
true difference by 1/8 LSB, and 0.125 LSB bounds it by 1/4 LSB, within the 0.3 LSB
limit at every corner. `make agree-fine` reads each
transistor edge in a window of 1/64 LSB a conversion about agree's coarse edge, after
three conversions held at the window's start, and the model's edges on its own ramp of
1/64 LSB, so each difference is known to within 1/64 LSB. Where a comparator's
decision alternates over a step or two about its edge (it carries its last decision into
the next threshold), the edge is read at the middle of that band, to within 3/128 LSB,
and the difference to within 1/32 LSB.

## Offset before and after auto-zero

Only the figure after auto-zero binds. Before auto-zero, the preamp and the latch
together show an input offset of sigma 2.67 mV (tt), 2.58 mV (ss_cold) and 3.01 mV
(ff_hot) at the preamp gates (`make offset-open`, schematic, seeds 1 to 30, circuit of
2c02826). After auto-zero the residual threshold error of the slice at tap 8 is the
figure below (`make offset`, schematic, 30 seeds a corner, all valid, at d7e90d1; the
same figures as at 2a6ee81 and e24f5aa):

| corner | mean | sigma | abs(mean) + 3 sigma |
|---|---|---|---|
| tt | 0.10 mV | 1.52 mV | 4.66 mV |
| ss_cold | 1.46 mV | 1.75 mV | 6.71 mV |
| ff_hot | 0.11 mV | 2.32 mV | 7.08 mV |

The stored offset is the preamp's offset times A / (1 + A), held on C+ and C- just
before the sampling instant; the residual is what is left of the whole comparator's
offset after auto-zero, read as the threshold of the slice at tap 8 by a bisection over
ten conversions, against the tap's own voltage at each sampling instant. The row's
8 mV is met at every corner on the schematic; the extracted slice has no offset bench
yet. The stored offset on the capacitors (sigma 2.18 to 2.26 mV at `make offset` on
33f4ae8) was not read again on these runs. What is left is mostly the latch's own offset, which reaches the decision through
alpha A of only 3.3 to 4.4 at lat (alpha 0.46 to 0.54), against the aim of 7.

![offset histogram](offset_histogram.png)

The histogram is drawn from the 90 seeds of `make offset` at 33f4ae8 and a955683 (the
100 ohm ladder; `make plots`), with each corner's run named beneath it.

## Dynamic performance

The model (`model/flash4_model.sv`, real-number SystemVerilog in Icarus) takes its
parameters from block simulations at each corner: the ladder's taps (DC of flash4), the
slice's threshold at taps 1, 8 and 15 in the converter's column (interpolated between),
the preamp's gain, input divider and settling, the input lag at three levels, and the
phase times. SNDR comes from a four-parameter sine fit (IEEE 1241) of a coherent
-0.5 dBFS sine, N = 4096 samples, 409 cycles (24.96 MHz, near fs/10) and 2039 cycles
(124.45 MHz, near fs/2), with random threshold offsets of sigma 8 mV / 3 (the
specification's residual-offset limit) on five fixed seeds; the worst seed is quoted.
A 4-bit quantiser with ideal thresholds gives about 25.8 dB for such a sine.

| corner | near fs/10 (24.96 MHz) | near fs/2 (124.45 MHz) | ENOB near fs/10 |
|---|---|---|---|
| tt | 25.56 dB | 25.36 dB | 3.95 |
| ss_cold | 25.25 dB | 24.88 dB | 3.90 |
| ff_hot | 25.63 dB | 25.48 dB | 3.97 |

Model figures from the CI run at 3506f68; the curve against frequency is `make
sndr-sweep` on the 100 ohm ladder (its run named under the plot). The SNDR falls with frequency most at ss_cold, where the input
lag is 200 ps at 0.4 V and 159 ps at 0.6 V: the lag that changes with VIN bends the held
sine.

![SNDR against input frequency](sndr_frequency.png)

The model holds no memory from one conversion to the next. On the transistors, after a
full-scale conversion, tap 8 is 1.39 / 1.79 / 0.73 mV from its DC value at the next
sampling instant, VIN 1.37 / 3.29 / 0.73 mV from its source and C+'s plate 1.65 / 5.02 /
1.39 mV from VIN (tt / ss_cold / ff_hot; Error budget, kickback line; `make kickback` at
2a6ee81), so the model's figure near fs/2, where successive samples are far apart, is
optimistic by that much of threshold error.

## Static linearity

The model's ramp in the model bench (CI at 3506f68; 1/16 LSB a conversion, first offset
seed, so its thresholds carry random offsets of sigma 8 mV / 3) gives the largest DNL
and INL below. They are model
figures at the residual-offset limit, not a measured converter's, and are read to 1/16
LSB.

| corner | largest DNL | largest INL |
|---|---|---|
| tt | 0.31 LSB | 0.16 LSB |
| ss_cold | 0.31 LSB | 0.22 LSB |
| ff_hot | 0.31 LSB | 0.16 LSB |

The transfer curve below is the converter on transistors and the model with the fit's
parameters on the same slow ramp at tt (`make agree-tt` on the 100 ohm ladder, its run named under the plot); with no mismatch in the
transistors, the model's offsets are zero there.

![transfer curve](transfer.png)

## Layout of the slice

The comparator slice is drawn in Magic (layout/, one block a file), 84.2 x 21.64 um
(1822 um2), one ladder pitch tall so that 15 slices stack tap to tap. Each tap switch is
two tgates, the second in a row flipped above the first, and C+'s dummy of C-'s az
switches sits beside C+'s switch; the ladder segment is four rppd bars in the strip at
the left edge, under its tap's decoupling MIM. It is clean in DRC and matched in LVS
(`signoff run signoff/slice.toml --only drc,lvs`). On its extraction the slice at tap 8 decides all
four 4 mV steps right at tt and ff_hot (latch slack 405 and 514 ps, at f86bc5c), and tap 8
decides the +4 mV step after a VREFN conversion wrong at ss_cold and at ss, 1.14 V, 105 C
(`signoff sim signoff/slice.toml overdrive` at 20a59f2): at the slow corners the
auto-zero loop has not settled by the sampling instant after a full-scale conversion, and
the threshold of the extracted slice is +7.2 mV after a VREFN conversion against +1.2 mV
after a VREFP one at ss_cold. These two figures are unmet. The extracted slice has no offset bench yet, so every other figure of this
sheet comes from the schematic slice, whose wire estimates are the drawing's extracted
totals.

![slice layout](slice_layout.png)

## Encoder

`flash4_enc` registers the thermometer code, replaces each bit by the majority of itself
and its two neighbours, finds the transition, and reads a modified quasi-gray ROM that is
converted to binary (Baiying Yu, "High speed data converter techniques", sections 5.1 and
5.2.1). A bubble that survives the vote gives the binary of the OR of two quasi-gray
words, so the code stays near the right one.

| figure | value | run |
|---|---|---|
| latency | sample n on D from the second clkd rise after its sampling instant | `staircase`, `logic` |
| bubbles corrected | every single bubble, and double bubbles that leave one transition | `logic`, `make enc-vectors` |
| cells after synthesis | 84 (19 flip-flops) | `make flow` |
| die | 141 x 148 um (core 100.3 x 102.1 um, set by the power ring) | `make flow` |

The encoder's thermometer inputs settle 2.7 to 3.3 ns after a clkd rise (the fit's phase
times), and the flow's constraints take 3.5 ns.
