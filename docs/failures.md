# Design failures

Each design failure met, its cause and its fix (or its state where the fix is still open).

1. **Preamp gain below 6 at tt and 105 C (first sizing).** Dev loop runs of the az loop
   gave a loop gain of 5.8 at tt and 4.6 at ff_hot with an 8u/0.25u pair, a 12 kOhm load
   and 35 of 60 uA in the bleeds. Cause: the pair's output resistance (L = 0.25 um) in
   parallel with the load, and gm/ID about 11, not 12.5. Fix: 12u/0.3u pair, 80 uA a branch
   with 65 uA in the bleeds, 21 kOhm loads: 9.1 (tt), 11 (ss_cold), 7.3 (ff_hot), 7.1
   (ss, 105 C, bcs). Cost: Cgs ~25 fF, so alpha falls to ~0.75 against the 0.85 aim (R4);
   open, to be weighed in the offset runs.
2. **Phase-margin estimate.** The first hand estimate put the az loop's poles at the output
   (RL Co) and at the switch (Ron C), about equal, for a margin near 45 deg. The Tian run
   shows one dominant pole RL (Co + C + Cgs), since the closed switch merges the two nodes,
   and a margin of ~100 deg. No change was needed; the estimate was wrong.
3. **xschem exit code 10.** A symbol whose pin directions differed from the schematic's
   ipin/opin netlisted but exited 10 and stopped make. Fix: symbol pin directions match.
4. **A feedback resistor written as a plain R with a kit model** (`Rfb ... rppd`) in
   spice/slice_load.spice stopped ngspice. Fix: a subcircuit instance (XRfb).
5. **vlnggen named its output after the first .v argument.** With only .sv files it wrote a
   hidden `.so`, and ngspice exits 0 when vlnggen fails. Fix in the Makefile rule: the
   wrapper is copied as flash4_enc_cosim.v, the top module is named, and the .so is tested.
6. **Overdrive bench timed against assumed phases (open).** The first tt run of `overdrive`
   with the first-cut clkgen found az from 1.30 to 3.05 ns after a clk edge at 0.2 ns (about
   1.1 ns of generator delay), cmp from 3.33 to 4.85 ns and lat only from 4.57 to 4.80 ns;
   VIN moved at 2.7 ns, still inside az, and the fourth lat edge fell outside the run, so
   the measure failed. Fix open: lat must be 0.6 ns or more (clkgen), and the VIN steps go
   in cmp measured from the phases, not from clk.
7. **Comparisons in the control language read as redirects.** `let code = (b0 > vhalf)` and
   `if code <> expect` in the staircase deck: ngspice took `>` as an output redirect and the
   check loop stopped with "ambiguous output redirect" after a 14-minute transient. Fix: the
   decks use the operators gt, lt, ne and le in .control.
8. **Staircase held each level 16 cycles, not 4.** The first complete tt run returned all 64
   codes right but covered only levels 0 to 3 (PWL breakpoints at 16k - 1 periods). Cause:
   a slip in the breakpoints. Fix: level k starts at (4k - 1) periods after warm-up; the run
   now covers all 16 levels. The read-back of each sample's level and code in the log showed it.
9. **Power not computed.** The deck saved only the supply currents, so the power expression
   (which needs the source voltages too) had no vectors. Fix: the source nodes are saved.
