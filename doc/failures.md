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
   the fixture's reduced load slice stopped ngspice. Fix: a subcircuit instance (XRfb);
   the reduced load slice itself went later (17).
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
10. **Operating point failed at ss_cold (R18).** flash4's staircase and every fixture run
    stopped with "Transient op failed, timestep too small" after gmin and source stepping.
    Cause: at t = 0 clk is low, so every slice is in cmp with lat high; the SR latches have
    no decision and the preamp gates and the loads' top plates float, so the operating point
    has no unique solution. First attempt: .ic on the preamp gates and on the StrongARM
    outputs as well as the SR latch; that broke flash4 at ss_cold (the forced StrongARM
    outputs fight the evaluating latch). Fix: .ic on the SR latch in `slice` and
    `slice_load`, the floating top plates of the loads and the gates of the slice under
    test at the auto-zero level in the fixture, and rshunt = 1 TOhm in the configuration
    which the fixture needed at ss_cold once the feedback switch became a PMOS with a dummy
    (the gates then have no DC path at t = 0 but leakage).
11. **A failed run printed code_errors = 0 (R19).** The staircase counted errors from zero.
    Fix: it counts codes read right, with every measure preset and tested, and prints
    64 minus that.
12. **overdrive paired the wrong lat edges (R20).** lat is high at t = 0, so its second fall
    came before its second rise, and the fourth rise fell past the run. Fix: edges counted
    from the sampling instants, q read at lat's fall, run to 17.4 ns.
13. **The fixture's loads kicked tap 8 (R22).** slice_load tied each StrongARM input to its
    tap. Fix: the inputs sit on the supply and the replica level.
14. **az_op printed nothing (R21).** `destroy all` between two transients dropped the first
    run's measures; the replica gate sat at 0.5 V; a knee at 95 % of the current at 0.6 V
    read a saturated tail as -90 to -200 mV of margin. Fix: one transient with stop, alter
    and resume; the replica gate at the measured v(ib8); the knee where gds falls to twice
    its value at 0.6 V, which reads Vdsat within a few mV on a square-law case
    (`make test-knee`). The sweep needed `delete all` first, or the transient's stop points
    raised errors in it.
15. **offset took 12 transients a sample (R17).** Fix: one transient of ten conversions,
    the search inside it (stop, alter the VIN source's PWL, resume). A 20 ps step cap read
    0.36 mV low against gear with reltol 1e-4 on five tt seeds; the step, not the method,
    mattered, so the deck uses trap, reltol 1e-3 and a 10 ps cap. Tap 8 drifts by several
    mV over the ten cycles, so each cycle's input is read as VIN minus v(t8) at its own
    sampling instant. At ss_cold the preamp is still settling at lat, so the secant that
    centres the bisection window can read no gain; the window then stays on the tap.
16. **Auto-zero made the threshold worse (R16, partly mended).** The feedback switch was an
    8 um PMOS whose 2 um NMOS never conducted at the 0.8 V az level, and its charge reached
    the shared VIN node through 15 C+ (VIN +15 mV off its source at the aze fall at tt).
    The VIN switch's turn-off threw C+'s floating bottom plate low before cmp. Fix so far:
    tgate_fb is a 2u PMOS with a 1u dummy on the gate side; the VIN switch is 1u; a 1.25u
    dummy on C-'s bottom plate, gate on vgate, steps xn with xp so the gap is common mode.
    No-mismatch residual (slice fixture, search in one transient): tt -10.6 to -1.6 mV,
    ss_cold +1.3 mV, ff_hot -1.2 mV; VIN at the aze fall within 0.8 mV of its source at
    every corner. Open: the tt residual is outside +/-1 mV (a 2u dummy zeroes tt but gives
    +13 mV at ss_cold), after a full-scale cycle VIN and tap 8 are still 1.5 to 4 mV off at the next sampling
    instant at tt and VIN 35 mV off at ss_cold (overdrive in CI), and the xn dummy's gate oxide sees up to
    VIN - tap + VDD, about 1.6 V at tap 1 with VIN at the top of the range (a reliability
    finding, R26 in Design review).
17. **The fixture's reduced load slices were not the converter (found in the second round).**
    The 14 load slices of the slice fixture closed both top plates onto one
    diode-connected replica node, whose level drifted about 50 mV in each az. At the
    sampling instant each drew about three times a real slice's current from VIN (C+'s
    bottom plate 6 mV below VIN against 2.3 mV for the slice under test, overdrive at tt),
    so VIN sat 1.5 to 3 mV off its source and both overdrive decisions at tt came out
    wrong. Fix: the fixture holds 14 full slices on their own ladder segments, as flash4
    does; a tt overdrive run is no slower (3.2 s of CPU a simulated ns with either).
18. **The overdrive bench judged a sample taken mid-ramp at ss_cold.** VIN ramped 2.7 to
    2.8 ns into a cycle, but at ss_cold aze falls 2.72 ns in, so the +4 mV sample read
    VIN 35 mV off. Its q test (q3 ge 0) also failed a right decision on a q of -0.3 mV.
    Fix: VIN ramps 3.2 to 3.3 ns into a cycle (in cmp at every corner) after three
    warm-up conversions, and a low q is q > -0.5 V (a failed measure reads -1).
19. **A full-scale cycle left a 5 mV memory at ss_cold (overdrive_4mv, R16).** After
    VREFP the -4 mV decision came out 1, and in an offset run a -6.8 mV input just after
    the full-scale cycle decided 1. Cause, read from the overdrive waveforms: a saturated
    preamp ends cmp with its outputs about 0.1 V low in common mode (the high side's bleed
    leaves saturation at VDD), and C+'s step adds alpha times the VIN step at the inputs.
    In az the common mode settles only through RL (C_in + C_out), about 2 ns at ss_cold
    against 1.5 ns of az; the drift draws current through C+ from VIN (C+'s bottom plate
    3.7 mV off VIN at the sampling instant) and through C- from the tap, whose gate is
    barely on at 0.6 V at ss_cold, and leaves -2.7 mV of unsettled difference on the
    preamp gates (about -5 mV at the input). Attempts, each an overdrive run at ss_cold:
    (1) feedback switch 4 um and 8 um with half-size dummies: the stored difference at the
    aze fall stayed at -2.7 mV and the -4 mV decision stayed wrong; (2) VIN switch 2 um
    with a 2.5 um C- dummy: the +4 mV decision went wrong instead (a +3.8 mV systematic
    offset from the dummy); (3) an NMOS on vgate beside C-'s az switch, holding xn as firmly
    as xp: the stored difference halved to -1.2 mV, but a +2.5 mV systematic offset put
    the +4 mV decision wrong. A diagnosis run with an ideal common-mode conductance on the
    preamp's nodes during az only (a bench experiment, never in the product) put both
    decisions right. Fix: common-mode feedback through the tail. The tail follows the
    input common mode; a 100 fF cap_cmim couples it onto M3's gate, which a 106 kOhm
    rhigh feeds from the bias, so a common-mode error changes the tail current and settles
    in a few hundred ps. Overdrive: no wrong decision at tt, ss_cold and ff_hot; az phase
    margin 94.9, 85.4 and 95.4 deg; gain 8.13, 8.87 and 6.42 (signoff sim runs of the
    final schematic).
20. **The offset search voided samples at its own end.** The bisection drives the input
    to within 0.1 mV of the threshold, where the StrongARM resolves late or the SR latch
    misses the decision: at ss_cold such cycles stopped the run ("q does not hold",
    "latch did not resolve"). Fix: a decision that misses lat or q steers the search but
    stays out of the judged bracket, and must lie within 1 mV of it (else the run fails);
    the first two cycles (full scale and 8 mV) must resolve. A stop on time = T once never
    fired and the run went to its end; stops are now crossings (time gt T), deleted once
    met.
21. **The no-mismatch residual stays about -1.4 mV at tt (R16 aim +/-1 mV).** With the
    common-mode feedback it reads -1.40 mV at tt, -0.82 mV at ss_cold and -1.54 mV at
    ff_hot. Attempts: the C- dummy at 1.5 um (tt -0.87, ss_cold +3.54, ff_hot -1.03 mV)
    and 1.75 um (tt -0.20, ff_hot -0.25 mV, ss_cold void), and the feedback switch's dummy
    at 0.75 um and 1.25 um (tt -1.48 and -1.31 mV): the C- dummy moves ss_cold by about
    4 mV for each 0.25 um and tt by 0.5 mV, so it cannot trim tt without spoiling ss_cold.
    Kept at 1.25 um; the residual row holds it (|mean| + 3 sigma).
22. **residual_offset misses at ss_cold and ff_hot (pending after three attempts).**
    (1) First round of R16 (CI at 7c9a7e0): 4.6 mV at tt (29 of 30 seeds), 8.8 mV at
    ss_cold on the 15 seeds that finished, 7.8 mV at ff_hot. (2) This round: the fixture
    with 14 full slices, the common-mode feedback (19) and a search that survives a late
    latch (20), `signoff sim offset --samples 30` at 297175a: tt 5.71 mV (mean -1.30,
    sigma 1.47), ss_cold 9.48 mV (mean -0.20, sigma 3.09), ff_hot 10.03 mV (mean -1.77,
    sigma 2.75), every one of the 90 samples valid. Analysis from the per-cycle logs at
    ss_cold: at lat the preamp's output moves only about 3 mV per mV of input (alpha A is
    4.1 settled, but the preamp's time constant is 536 ps against 1.04 ns from cmp to
    lat); the input at which that output crosses zero spreads from -4.6 to +3.2 mV over
    the seeds, because at 0.6 V and ss_cold both halves of the tap switches sit near
    threshold and restore C+ and C- unevenly after the gap; and the latch's own offset
    (sigma 4.5 mV at its input at tt and ss_cold, 6.9 mV at ff_hot, `make latch-offset`)
    enters divided by that gain (3.5 at ff_hot: gain 6.4 times alpha 0.54). (3) Tap
    switches twice as wide (8u NMOS, 16u PMOS), 16 seeds at ss_cold: sigma fell to
    1.77 mV as the analysis predicts, but the mean moved to -4.99 mV with the wider
    switches' charge: 10.3 mV. The row stays in signoff/pending. Next: alpha (R4, the
    pair's Cgs), a larger StrongARM pair, tap switches with more overdrive at ss_cold, and
    the dummies balanced again for them.
23. **The fixture's operating point failed one seed at ss_cold.** With every preamp gate
    started at 0.8 V, seed 11 at ss_cold failed gmin and source stepping: at t = 0 each
    StrongARM evaluates with equal inputs. Fix: the fixture starts inp 40 mV above inn,
    the side that the SR latch's q = 0 stands for; 0.78 V on both also converged there.
24. **The drawn slice misses its rows on its extraction (first floorplan).** The first
    floorplan of layout/slice.tcl is DRC clean and LVS matched, but on signoff's
    extraction (capacitance only) the -4 mV decision after VREFP comes out 1 at tt and
    ss_cold (`signoff run signoff/slice.toml`), and `az_op` on the extraction in the
    converter's configuration reads gain 6.41 at tt and 5.01 at ff_hot (schematic 8.13
    and 6.42), alpha 0.36 at ss_cold, settle_mv -5.9 mV at tt, and the no-mismatch
    residual at tt is -6.6 mV (schematic -1.4). Cause: the wiring. outp and outn carry
    25 and 26 fF (schematic estimate 3 fF; about 13 fF of each is inside the preamp,
    whose 40 um load bars put outp at its left edge and outn at its right edge; the rest
    is the slice's runs across the preamp, each output one 45 um run, and their 3.6 fF to
    each other), inp and inn 10.4 and 10.6 fF (estimate 2 fF: 33 to 37 um from the
    capacitors to the pins in the middle of the preamp's bottom edge), xp 9.0 and xn
    14.3 fF. The gain is read at the start of lat, so a slower preamp reads lower; at
    ff_hot the schematic had only 7% in hand. Not the cause: signoff's extraction gives a
    device whose source and drain share a net the whole net's junction area (XMsd 6.07
    against its own 0.43 um2, the feedback dummies 2.1 and 2.8 um2); an overdrive run at
    tt with those areas set to each device's own gave the same wrong decision (held
    overdrive at C+'s plate -2.11 against -2.27 mV). Schematic study at ff_hot (`az_op`,
    the slice's wire estimates set to the extracted figures): loads as extracted, gain
    5.10 (the extraction's 5.01); inputs at 4 fF and outputs at 19 fF (what a second
    floorplan aims at), 5.46; with that, the tail current 1.3 times and the bleed 1.37 times (the load's
    drop kept), 6.00 (tail margin 67 mV at ss_cold); 1.5 and 1.6 times, 6.19 (54 mV). The layout alone
    cannot give the row its margin: the preamp needs more gain and speed for the drawn
    load (more gm for its capacitance, or a longer compare phase at the fast corner).
    Second floorplan (the one committed): the input capacitors over the preamp's left
    half, C+ over the input pair, each top plate dropping by a via stack onto its gate
    pin; the feedback switches inside the preamp's lower half beside the pair; the
    StrongARM mirrored so that its outp input faces the preamp. Wiring: outp 19.2 and
    outn 18.8 fF (5.9 and 5.6 fF of it the slice's; outp-outn 0.82 fF), inp 7.1 and inn
    7.3 fF (4.1 fF of that inside the preamp and the feedback switch), xp 11.0 and xn
    15.3 fF; 84.2 x 21.64 um. On the extraction: overdrive right at tt, one wrong
    decision at ss_cold and at ff_hot (the -4 mV decision after VREFP comes out 1; at
    ff_hot C+'s plate holds -8.2 mV, so the threshold sits more than 8 mV low);
    `az_op` gain 6.98, 6.98 and 5.43, alpha 0.51, 0.34 and 0.52 at tt, ss_cold and
    ff_hot; no-mismatch residual at tt -6.80 mV. A schematic with this floorplan's
    wiring totals as capacitors to ground reads only -2.47 mV, so most of the
    extraction's systematic offset comes from couplings or device-level extraction.
    Diagnosis on the second floorplan's extracted netlist (offset without mismatch at
    tt, the extracted deck rerun by hand with its slice edited): as extracted -6.80 mV;
    every coupling capacitor moved to ground (each end to vss) -2.77 mV; only the
    couplings to the phase lines (az, az_b, aze, aze_b, cmp, cmp_b, lat, vgate) moved
    to ground -2.32 mV; only those to xp and xn -3.07 mV; only those to inp and inn
    -7.45 mV; only those to the preamp's outputs, tail and the StrongARM -6.35 mV; each
    shorted device's junction area set to its own -6.48 mV. So about 3.7 mV of the
    systematic offset is the phase lines reaching C+'s and C-'s bottom plates unequally:
    aze 0.62 fF to xp against 0.34 fF to xn, vgate 0.67 against 0.40 fF, az_b 1.01 fF
    and cmp 0.72 fF to xn alone. By line (same reruns, only that group to ground): the
    tap switches' phases az, az_b, cmp and cmp_b -4.39 mV (2.4 mV of it), vgate -5.81 mV
    (1.0 mV), aze and aze_b -6.34 mV (0.5 mV). Next: draw xp's and xn's leads as a matched pair with
    vss between them and the phase lines. Until the extraction meets its rows the
    converter's configuration simulates the schematic slice, and the slice's row stands
    in signoff/pending.
25. **Two crossings miss rows (kept as rows, pending).** `make crossings` (schematic)
    read the preamp's gain at lat 5.98 at ff 1.14 V 105 C bcs (row
    preamp_gain_low_supply) and 5.58 at ss 1.14 V 105 C bcs, and one wrong decision at
    tap 1 and one unfinished at tap 15 at ss_cold (row overdrive_ends), with more at tap
    1 at four other crossings. In CI at 2ca102b, with the slice's wire estimates, the gain
    row reads 5.78 and tap 1 is wrong at tt too. Attempt on the gain: the bias tree's tail current 1.3 times
    and bleed 1.37 times (the load's drop kept), `signoff sim` at three corners: gain at
    ff_hot 6.92 (from 6.42) and 8.66 at tt, tail margin 67 mV at ss_cold, overdrive right
    at tap 8; but 5.90 at ff_hot with 1.14 V (the pair loses drain headroom with the
    larger current) and the two decisions at the ends still wrong. Not kept. The
    low-supply gain needs headroom that the resistive load with bleeds does not leave
    (R2), which is the same margin that the drawn load takes (item 24).

26. **The model fit timed the decision on a slice that did not toggle.** The fit's track
    deck first read the decision time on slice 1's q in its fourth conversion. With VIN at
    0.4 V and then 0.6 V in the third and fourth conversions, both above threshold 1, q
    did not move at ss_cold and the fit stopped ("no q rise of slice 1"); at tt it had
    passed only because the third conversion, on a rising ramp near the threshold, decided 0. Fix: the decision time is read on slice 5, whose threshold (0.506 V)
    lies between the two inputs, so it rises in the fourth conversion at every corner.


27. **A thick-oxide VIN switch cannot track at ss_cold (three attempts; fixed with a
    capped gate and a PMOS partner).** The kit's SOA check (row soa_devices, `signoff sim ... soa`) flags 33
    devices at ff_hot on the thin-oxide design: the 15 VIN switches and their C- dummies
    (Vgb up to 1.98 V) and the bootstrap's MNI, MNX (Vgb) and MNG1 (Vdb). Each attempt
    moved the switch, its dummy and every bootstrap device whose terminals can see more
    than 1.6 V to sg13_hv (l = 0.45 um); all three met the row (0 devices at tt, ss_cold
    and ff_hot, only the thick-oxide junctions of MNG1 and MPX noted at 1.9 to 2.1 V
    against the row's 3.0 V). Figures from `signoff sim` on the working tree, with the
    slice's wire estimates of R37:
    - Switch 12u, dummy 15u, MNI 80u, CB 90 x 90 um, an lv PMOS (MPI, 40u) beside MNI
      for the upper half, enabled 0.15 ns after az so that the loop starts first (without
      that delay the bootstrap never started at VIN 0.85 at ss_cold: MNXS, its source on
      bot, was cut off as MPI lifted bot). Gate - VIN at the sampling instant: 997 to 1054
      mV (tt), 856 to 986 (ss_cold), 1032 to 1083 (ff_hot). overdrive at ss_cold: 2 wrong
      at tap 8, C+'s plate held 110 mV above the tap after the VREFP conversion.
    - Switch 16u, dummy 8u (less gate net), MNI 40u, CB 100 x 100 um: 881 to 980 mV at
      ss_cold; overdrive at ss_cold 1 wrong at tap 8, plate 152 mV off.
    - MNI 120u, MPI 80u: 950 to 1008 mV at ss_cold; 2 wrong at tap 8, plate 136 mV off.
    Cause: at ss_cold and 1.14 V a bootstrap gives the switch at most ~0.9 VDD = 1.0 V of
    Vgs, and a thick-oxide NMOS there has an effective threshold near 0.75 V (DC sweep at
    -40 C: 12u/0.45u is 2.2 to 8.2 kOhm at Vgs 0.9 V over 0.35 to 0.85 V, 1.0 to 2.0 kOhm
    at 1.0 V, against 0.85 to 1.0 kOhm for the thin-oxide 1u/0.13u at VIN + VDD). The
    gate net grows to ~1.2 pF, so bot, lifted by a thick-oxide MNI, takes ~1.5 ns to
    reach VIN, and the larger switch's gate charge kicks C+'s floating plate by 110 to 150
    mV as vgate rises, which the weak switch does not remove in az. The thin-oxide
    design was kept for the moment (0 wrong at tap 8 at ss_cold with the same wire
    estimates). Fix: the bootstrap now lifts its capacitor's bottom plate to VREFN
    instead of VIN, so the gate sits at a fixed VREFN + ~0.86 VDD (1.38, 1.42 and 1.45 V
    at ss_cold, tt and ff_hot, `soa`'s vgate_max_mv), below 1.6 V on every device, all
    thin oxide; a thin-oxide PMOS on az_b beside the NMOS switch (4u and 10u) carries
    the upper half of the range, where the NMOS's Vgs falls to 0.5 V. soa_devices reads 0
    at the three corners; overdrive reads 0 wrong at taps 1, 8 and 15 at the three
    corners, with C+'s plate within 9.3 mV of the tap on +/-4 mV steps (the rest of the
    overdrive on VIN itself, R34). The C- side gets both dummies; the PMOS dummy's width
    sets the no-mismatch residual (10u: -8.2 mV at tt, none: +10.3 mV, 5u: -0.66, -0.06
    and +0.02 mV at tt, ss_cold, ff_hot; `offset` with 0 samples).

28. **The preamp was designed to a third of its drawn load (R37, R33, R38).** With the
    slice's wire estimates set to the second floorplan's extracted totals (outputs 19 fF,
    gates 7.3 fF, bottom plates 15.3 fF), `az_op` read gain at lat 7.05, 7.48, 5.42 at tt,
    ss_cold, ff_hot and 4.88 at ff_hot with 1.14 V (from 8.13, 8.88, 6.42 with 2 to 4 fF),
    on the thin-oxide switch; an AC run of the preamp with that load gave open-loop 7.39
    and a 448 ps time constant at ff_hot against 596 ps from cmp to lat. Attempts, each
    `signoff sim` on the working tree:
    - tail and bleed currents 1.8 and 2 times (bias tree only): gain at ff_hot 5.81, at
      1.14 V 4.51, tail margin 76 mV at ff_hot; not kept.
    - C+ and C- 11 x 11 um (~180 fF): alpha 0.61 and 0.62 at tt and ff_hot but 0.35 at
      ss_cold, gain 6.75, 6.00, 5.33; not kept.
    - neutralising devices (6u/0.3u, source and drain on the opposite output, gate on
      each input) against the pair's Miller term: alpha 0.69, 0.53, 0.66 but gain 6.12,
      5.80, 4.76 (their junctions load the outputs); not kept.
    - bleed sources as 13 fingers of 1u/0.5u instead of 2u/1u: their drains were ~21 of
      ~55 fF on the output; time constant 437 to 355 ps at ff_hot, open-loop gain 7.32 to
      7.09 (AC); kept.
    - clkgen's lat timed from two mirrored ramps (R38): cmp to lat 1045, 1066, 1027 ps and
      lat 683, 572, 772 ps at tt, ss_cold, ff_hot (`clkgen_timing`, signoff sim at
      d71cd99; 770, 1044, 596 ps before); kept. The message of commit f32def5 quotes 1063,
      1089, 1041 ps from an earlier iteration of the same design. With both: gain at lat 8.14, 7.15,
      6.94, and 6.44 at ff_hot with 1.14 V; the rows (6) are met, the aim of 7 at ff_hot and
      at 1.14 V and alpha >= 0.75 are not (alpha 0.54, 0.40, 0.53). A second stage or a
      cascoded pair is the next step (R31 to R33 open).

29. **The offset bench read decisions before lat fell at ss_cold (new clkgen).** With
    clkgen's lat timed from ramps, `make offset` at ss_cold failed 15 of 30 seeds: 13 with
    "the latch did not resolve cycle 1" and 2 with "no room for the input step between lat
    and az"; the nominal run at tap 15 failed the same way, which would have stopped the
    model's fit. Two causes: clkgen's held ramp level has no value at t = 0, so a seed could
    start with lat low (first seen as "lat did not start high" on 24 of 30 seeds); and the
    run's first lat, from the fixture's start, falls earlier in its period than the later
    ones, so reading each decision 10 ps after tlf0 + k T came before the later lat falls
    (in seed 2 the StrongARM had resolved at 4.67 ns, the read was at 4.90 ns, before lat
    fell). Fix: the fixture starts the held level at its reset level (VDD), and the search
    reads 60 ps after the fall; the nominal runs at taps 1, 8, 15 at ss_cold then pass
    (-2.71, +1.20, +2.18 mV). The two "no room" seeds were not rerun before this round's
    CI.

30. **The SR latch set q after lat fell at ss_cold, and some seeds had no operating
    point.** `make offset` at ss_cold on b79dc27 (the fix of item 29 in place) gave 20 of
    30 seeds. Eight failed with "the latch did not resolve cycle 1": read at seed 7, the
    StrongARM's sa_n fell at 4.65 ns for the full-scale input, but q, driven by the SR
    latch's 0.5u/0.13u PMOS into its 15 fF, reached 90 % only at 5.00 ns, after lat fell
    (4.89 ns) and after the bench's read at 4.95 ns. The encoder reads q 220 to 350 ps
    after lat falls, so with a StrongARM that resolves late (small inputs) the margin was
    gone. Fix: the SR latch's PMOS 1.5u and NMOS 1u; at seed 7 q reaches 90 % at 4.84 ns,
    50 ps before lat falls. Two seeds (5 and 12, and 5 and 11 with the new latch) failed
    the transient's operating point ("no room for the input step", every node NaN): at
    t = 0 lat is high, so each StrongARM regenerates, and with mismatch at ss_cold the
    solver found no point. Fix: the StrongARM outputs start in the state that set q = 0
    (sa_p low), beside the SR latch's own initial condition; seed 5's operating point then
    converges (a scratch run of its deck).
31. **residual_offset against this issue's 5 mV aim on the schematic (three attempts this
    round).** Seeds 1 to 30 a corner, `signoff sim offset --samples 30` on working trees
    and `make offset`: (1) the SR latch of item 30: ff_hot 5.92 mV (mean 0.18, sigma
    1.91; 6.53 before), ss_cold 8.59 mV on 27 seeds (mean 1.79, sigma 2.27); `make offset`
    at 2141653 (with the operating-point fix of item 30): tt 3.85 mV (mean 0.05, sigma
    1.27), ss_cold 8.52 mV on 28 seeds (mean 1.84, sigma 2.23). (2) with it, the
    StrongARM's pair 12u/0.35u and its PMOS 2u/0.2u (latch sigma at tt 4.65 to 4.05 mV,
    `latch_offset` with the drawn wire load): ff_hot 5.52 mV (mean 0.09, sigma 1.81),
    ss_cold 7.22 mV on 25 seeds (mean 0.97, sigma 2.08), but the preamp's gain at lat fell
    from 6.93 to 6.76 (6.44 to 6.28 at 1.14 V) and three seeds at ss_cold failed the
    search with "no resolved decision of one sign": the larger latch stays undecided with
    1.9 to 2.0 mV at its input until lat falls, 572 ps at ss_cold; not kept. Larger single
    devices changed the latch's sigma at tt little (cross-coupled NMOS 4u: 4.47 mV; PMOS
    3u/0.2u: 4.58 mV): no one device dominates it. (3) the tap switches. Read at ss_cold
    without mismatch, C-'s plate xn was 1.4 mV from the tap at the sampling instant and
    C+'s plate 3 to 10 mV from it at lat: the tgates at mid-rail (tap 8, 0.6 V of
    1.14 V) have both halves near threshold. Doubling only the cmp switches (C+'s and
    C-'s) gave alpha 0.489 and 9.72 mV at ss_cold (mean 5.44, sigma 1.43); doubling all
    three with no other change moved the no-mismatch residual at ss_cold to -7.2 mV, and
    doubling C-'s az switch alone to -15.7 mV: the az edges reach xn through C-'s larger
    switch and not xp. Kept: all three doubled and a dummy of C-'s az switches on xp,
    2u/4u, sized on the no-mismatch residual (none -7.2 mV, 4u/8u +8.0 mV, 2u/4u -0.19 mV
    at ss_cold; -0.45 and -0.42 mV at tt and ff_hot). At 8e9b3a3 (plates 15.3 fF): 4.39 /
    4.92 on 27 seeds / 6.01 mV; `make offset` at 33f4ae8 and a955683 (plates 21.4 fF, as
    drawn): **4.49 / 5.78 / 6.06 mV** at tt / ss_cold / ff_hot, all 90 seeds valid. It
    costs the ends' overdrive at ss_cold and more tap memory (item 34). Analysis: the
    residual is now mostly the latch: at ff_hot each of the StrongARM's two thresholds has
    sigma 5.84 mV, over alpha A of 3.64 at lat 1.60 mV of the residual's 1.79 mV sigma; at
    ss_cold 4.13 mV over 3.26, 1.27 of 1.67 mV. The 5 mV aim needs alpha A at lat near 7 (alpha 0.75 with a
    second gain stage) or a latch of sigma near 3.5 mV that still resolves within lat at
    ss_cold; neither was reached in this issue, and the row stands open with these
    figures.
32. **The doubled tap switches' first drawing took xn up on Metal4 between the az_b and cmp
    lines.** With the second tgates in a row flipped above the first, xn crossed both rows
    on a Metal4 riser from the lower row's Metal3 a bar to the upper row's, each Metal3 bar
    0.37 um from an en row. Extraction (`signoff run signoff/slice.toml --only pex`, totals
    of each net's capacitors): xn carried az 1.33, az_b 1.12 and cmp 1.79 fF, against xp's
    0.37, 0.51 and 0.43 fF. Fix: the two C- switches' a bars joined on Metal2 in each row
    and xn raised on Metal2 through C-'s cmp switches, in the cell column where xp rises
    through C+'s, and its run to C- moved 0.85 um clear of the upper row's cmp bar: az
    0.59, az_b 0.64 and cmp 1.08 fF; xn 21.4 fF in all, xp 17.6 fF (the drawing with one
    tgate a switch: 15.7 and 13.1 fF).
33. **Mismatch seeds at ss_cold without an operating point (offset).** With the tap
    switches doubled, `make offset` at ss_cold lost seeds 4, 23 and 25 (8e9b3a3): gmin
    stepping, source stepping and the transient operating point all failed, every node
    NaN. gmin 1e-11 S brought those three back and lost seed 24 (33f4ae8); 1e-10 S lost
    seeds 2, 3, 4, 6, 8, 10 and 28; .nodeset in place of the preamp gates' .ic lost 3, 8
    and 27 (operating point alone, seeds 1 to 30). At t = 0 lat is high and fifteen
    StrongARMs regenerate from their initial conditions, so the point is ill-conditioned
    and which seed fails moves with any solver setting. Fix: the offset deck runs a
    transient whose operating point fails once more from the start with gmin 1e-10 (no
    seed failed both); a seed that fails both fails the bench. On seed 1, which converges
    with both, the residual moves 2.3 uV (-1.4586 against -1.4563 mV).
34. **The doubled tap switches cost the ends' overdrive at ss_cold, and the taps' memory
    turns +/-4 mV steps wrong after a full-scale conversion on the same side.**
    `signoff sim overdrive` at 33f4ae8 (the row overdrive_ends' sweep): one wrong decision
    at tap 1 and one at tap 15 at ss_cold, where 9d54fae's tap switches (with the same
    21.4 fF plates, a scratch run) decided all four right. C+'s plate held -0.48 mV for
    the -4 mV step at tap 1 (VIN less the tap -2.22 mV; -1.83 and -3.27 mV before) and
    -0.47 mV for the +4 mV step at tap 15 (+1.90 and +3.50 mV before): the previous
    full-scale conversion is carried 1 to 2 mV further, and the ends' thresholds without
    mismatch moved: -4.30 mV at tap 1 and +4.00 mV at tap 15 at ss_cold (`make
    crossings` at a955683; -2.97 and +0.61 mV in the record before), against +0.95 mV at
    tap 8. The doubled switches and C+'s dummy were balanced at mid-rail, where the dummy
    was sized; at the ends one half of each tgate conducts and the charge of az's edges
    reaches xp and xn unevenly. At the same commit `make
    kickback` reads tap 8 at the sampling instant 9.45 / 11.38 / 7.99 mV from its DC value
    (7.28 / 8.10 / 5.99 at 2141653). The overdrive bench runs each step after a
    full-scale conversion on the opposite side, where the tap's memory moves the
    threshold away from the step. A scratch copy of the deck with the full-scale
    conversion on the same side (VREFP, then tap + 4 mV; VREFN, then tap - 4 mV) decides
    both steps at tap 8 wrong at tt, ss_cold and ff_hot (VIN less the tap at the sampling
    instant -3.53 mV for the +4 mV step at tt), and on 9d54fae's tap switches it decides
    two wrong at tt and one at ss_cold: the ladder's memory, R34, is larger than 4 mV
    with or without the doubled switches. Halving each tap's decoupling (0.5 to 0.25 pF,
    a scratch run of `kickback`) lowers tap 8's worst error only from 11.38 to 7.92 mV at
    ss_cold and from 9.45 to 7.93 mV at tt. Three attempts at the ends, each a scratch
    `overdrive` at ss_cold (the row's sweep) and a no-mismatch `offset` at taps 1, 8 and
    15, each leaving one wrong decision at each end: (1) the VIN switch's PMOS 16u (10u)
    with C-'s PMOS dummy 8u (5u): tap 15's plate +1.68 mV, tap 1's -0.10 mV; (2) C+'s
    dummy removed: thresholds -4.33 / -6.88 / +2.27 mV at taps 1 / 8 / 15, so tap 1's
    comes from the doubled tap switches themselves and the dummy holds tap 8; (3) the VIN
    switch's NMOS and C-'s NMOS dummy 8u (4u): -4.32 / +10.50 / +3.92 mV. A fix needs the
    injection of C-'s az switches matched on xp over the whole range (a dummy that follows
    the tap, or the same switch structure on both plates), or smaller tap switches at the
    ends than at mid-rail; left for the slice's redesign. Not fixed in this issue: the rows stand open in
    signoff/pending (overdrive_ends) and the review (R34, R35).
35. **Tap 8 decided a 4 mV step wrong after a full-scale conversion on the same side.**
    The overdrive bench judged each step only after a full-scale conversion on the
    opposite side, where the taps' memory of the last conversion widens the step. Judged
    in both orders (four decisions, 4cfdab8), tap 8 on the extracted slice decided 2
    wrong at tt and 1 at ff_hot, and the schematic 2 wrong at each of tt, ss_cold and
    ff_hot (`signoff sim`, overdrive). Cause: every conversion the fifteen C+ plates move
    from VIN to their taps at the start of cmp, and in az the preamp gates are restored
    through C-, so each conversion pushes charge of the last input's sign into all taps at
    once; the ladder's slowest mode (100 ohm segments, 0.5 pF a tap, about 1.3 ns, 2.3 ns
    as read off the tap's decay at tt) had not recovered by the next sampling instant.
    Scratch copies of the overdrive deck at tt (schematic), tap 8 at the four judged
    sampling instants from its DC value: 100 ohm segments -7.2 / +9.5 / +9.6 / -5.8 mV,
    50 ohm -1.6 / +3.7 / +3.6 / -1.6, 33 ohm -0.9 / +2.1 / +2.0 / -0.9, 25 ohm -0.66 /
    +1.39 / +1.31 / -0.68; halving the decoupling as well (25 ohm, 0.25 pF) gave -0.66 /
    +1.15; the references' source resistance (5 or 1 ohm) moved none of them. Fix
    (f86bc5c): each segment is four 5.9 x 2 um rppd bars in parallel, 25 ohm, 400 ohm in
    all, 1.25 mA from the references (0.62 mW). With 25 ohm segments a 5 ohm reference
    would move the end taps about 5 mV (tap 1 read 4.5 mV off), so the benches drive the
    references through 1 ohm, which keeps the ends near 1 mV as 5 ohm did with the
    1.6 kOhm ladder; the datasheet gives the condition. Result, schematic (scratch runs on
    the circuit of f86bc5c): all four right at tap 8 at tt, ss_cold and ff_hot (latch slack
    433, 152, 531 ps); at taps 1 and 15 all right at tt and ff_hot and one wrong at each
    at ss_cold (two before), the ends' own fault (item 34). Extracted slice (`signoff sim
    signoff/slice.toml overdrive` at f86bc5c): all four right at tt and ff_hot (slack 405
    and 514 ps), one wrong at ss_cold: the +4 mV step after a VREFN conversion, C+'s plate
    1.01 mV above the tap at the sampling instant, and the StrongARM resolves only in the
    next lat. Tap 8 now sits -0.5 to +2.0 mV from its DC value at the judged sampling
    instants. What is left at ss_cold is the auto-zero loop's own memory: the preamp gates
    differ by 4.3 mV at the sampling instant between the step after VREFN and the step
    after VREFP (the gates start each az at alpha times the change of VIN and have not
    settled), and the preamp's drive at the start of lat is +0.98 mV against -2.01 mV for
    the same step after VREFP. Attempts at ss_cold on the extraction, each a scratch run
    of the overdrive deck, each one wrong: (1) the 25 ohm ladder above; (2) the feedback
    switch's PMOS 4u with a 2u dummy (2u and 1u): the same step wrong, the static offset
    moved by +2.5 mV at the plate; (3) 3u with a 1.5u dummy: the same step wrong (plate
    +2.44 mV). A fourth, exploratory run closed the feedback of the slice under test from
    the fall of lat (an ideal pulse in the scratch deck only), so that the gates reset
    with C+ on its tap before az: still one wrong. The row stands in signoff/pending at
    ss_cold; the fix needs the auto-zero loop settled within about 0.5 mV after a
    full-scale step at ss_cold.
36. **The fit's DC operating point after the ladder change.** With the clock held low
    (fifteen StrongARMs regenerating) the fit's ladder deck had no operating point at tt
    and ss_cold on the 25 ohm ladder, which failed the model and agree benches. Fix
    (0f63775): the deck holds the clock high, so every StrongARM is in precharge; the taps
    at tt are the same to the digit (0.38234 V at tap 1). With the planted long segment 8
    the operating point still fails at ss_cold (CI at 3506f68), so the model bench gives
    no value there and the fault is not counted as caught; tried in the fault's deck: gmin
    1e-10 and a .nodeset of every tap, neither converging. Cause: the unfaulted deck at
    ss_cold also fails gmin and source stepping and reaches its operating point only
    through ngspice's last resort, the transient op at its default 100 ns steps, which
    fails on the faulted ladder (timestep too small at VREFP). Fix (c92fea8): the deck
    asks for the transient op alone, at 1 ns steps for 1 us; it converges with and without
    the fault at tt, ss_cold and ff_hot, its taps within 2 uV of a plain op's where that
    converges (tap 8 0.626256 V with the fault at ss_cold). The fault is caught at every
    corner (the model's SNDR near fs/10 20.16 dB at ss_cold; faults 3 of 3 in the
    clean-clone CI at 639f604). In the CI at 3506f68 the fit's offset deck at tap 1 had stopped at
    ss_cold because cycle 2's 8 mV step after the full-scale cycle did not resolve (the
    preamp's drive at lat -0.23 mV for -9.5 mV): only the full-scale cycle must resolve
    now (3506f68).
37. **The extracted slice at tap 8 decides the +4 mV step after a VREFN conversion wrong
    at ss_cold and at ss, 1.14 V, 105 C (three attempts at the auto-zero loop's settling,
    unmet).** `signoff sim signoff/slice.toml overdrive` at 20a59f2: one wrong of four at
    ss_cold (preamp drive at the rise of lat -15.3 mV, VIN 3.8 mV below its 50 ohm source
    at the sampling instant) and, with `--at temp=105` (the row overdrive_4mv_ss_hot, added
    to slice.toml at 09333cd), one wrong at ss, 1.14 V, 105 C, wcs passives (drive
    -5.9 mV). Read in the waveforms of scratch copies of that deck: every conversion starts
    each of the fifteen preamp gates alpha times the change of VIN away from its az level
    (127 mV after a full-scale step), and the loop settles through C+, the VIN switch and
    the shared 50 ohm source with a time constant of about 0.4 ns at ss_cold, against 1.5 ns
    of az; at the sampling instant the gates' differential still differs by 4.5 mV between
    the histories after VREFN and after VREFP, and the loop's common-mode current, still
    flowing, leaves C+'s plate (through the VIN switch and the source) and C-'s (through its
    az tgates) at different errors. Fitting the gates' differential at the rise of lat over
    the four steps gives the threshold after each history: +7.2 mV after VREFN and +1.2 mV
    after VREFP at ss_cold (+7.2 and -0.1 mV at ss, 1.14 V, 105 C), against +2.6 and +2.9 mV
    at tt and +2.2 and +2.7 mV at ff_hot: the extraction adds about +2.5 mV of static offset
    at every corner (the schematic's no-mismatch residual is -0.34 / +0.95 / -0.36 mV), and
    the slow corners add a memory of 6 to 7 mV, so the two thresholds span the whole window
    between the +4 and the -4 mV steps. Attempts at the loop's settling, each a scratch run
    of the deck on the extraction at ss_cold and at ss, 1.14 V, 105 C, each leaving the same
    step wrong at both: (1) the feedback switches and their dummies three times wider: VIN
    at the sampling instant after VREFN -0.05 mV (settled), memory -4.5 mV, drive -10.6 and
    -4.5 mV; (2) that with the bias at 75 uA, the preamp tails 1.5 times: memory -2.0 mV,
    drive -6.7 and -1.2 mV (the best figures); (3) the preamp outputs shorted in both phase
    gaps (two 4u PMOS in series between outp and outn, gates on aze and cmp), so that each
    az starts from balanced outputs: VIN after VREFN +0.2 mV, memory -6.8 mV, drive -13.8
    and -5.1 mV. Further scratch runs for the redesign: C+'s VIN switch doubled (NMOS 8u,
    PMOS 20u) with C-'s PMOS dummy at 6.5u brings the memory to +0.9 mV at ss_cold (-3.6 mV
    at ss, 1.14 V, 105 C) and the static offset near zero at ss_cold, and decides all four
    right at tt, ff_hot and ss, 1.14 V, 105 C but one wrong at ss_cold (the -4 mV step after
    VREFN: the gates are on the right side at lat, +0.57 mV, and the preamp's output is still
    +7.9 mV from its swing between the sampling instant and cmp); with the output short of
    (3) added it is right at ss_cold and one wrong at ss, 1.14 V, 105 C; with the feedback
    switches doubled, or a 2u output short, instead, it is right at tt, ff_hot and ss,
    1.14 V, 105 C and again wrong on that step at ss_cold (memory 1.7 and 0.4 mV there). The dummy that
    centres the offset at one corner moves it by 3 mV per um at ss_cold and far less at the
    hot corners; the VIN switch three times wider leaves -3.4 mV of memory at ss, 1.14 V,
    105 C. An ideal VIN source (1 ohm) reverses the memory (+5.9 mV), so the shared source is
    a large part of it. Not fixed: both rows stand in signoff/pending as unmet. The fix needs
    the loop's memory under about 1 mV at the slow corners (a faster loop, or the gates reset
    with C+ on its tap before az, which takes a phase from clkgen), the plates' paths matched
    for its common-mode current, the extraction's static offset removed, and the preamp's
    output reset before cmp: the comparator's redesign.
