Design review
=============

hadal-flash went through two review rounds. The first read the architecture before
any transistor was drawn (R1 to R14). The second read the first transistor cut of
the whole converter and the waveforms of runs made for it (R15 to R25). R26 to R28
were found in later work, R27 to R29 on the first drawn slice. R30 to R38 came from
a review of the drawn slice and the corner results, F1 to F5 from a review of the
plan for the comparator's redesign. Each finding
below has its failing case, its severity, the fix or the reason for none, the test
or run that covers it, and its state. Figures name the run that made them; all are
schematic figures unless marked otherwise.

Architecture (R1 to R14)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - Transmission gates barely conduct mid-range at ss, 1.14 V, -40 C (74 kOhm
       for a 1 um gate passing 0.6 V), so VIN tracking and the tap step take ns.
     - binding row
     - NMOS VIN switch on one shared bootstrap; feedback switches at the 0.8 V
       az level on PMOS overdrive; tap switches sized at tap 8 at ss_cold.
     - ``offset`` and ``overdrive`` at tap 8 in CI; taps 1 and 15 at ss_cold
       and ``skew`` come with the crossings.
     - open: the tap switches at tap 8 are near threshold at ss_cold and restore C+ and C- unevenly before lat, which spreads the residual offset there (R16, Design failures, item 22); at tap 1 the -4 mV decision after VREFP is wrong at ss_cold and four crossings, at tap 15 the +4 mV decision is unfinished at ss_cold (``make crossings``; row overdrive_ends, pending)
   * - R2
     - Gain 6 and tail headroom at ss_cold cannot both hold with a plain
       resistive load.
     - binding row
     - PMOS bleeds carry most of each branch current, so the load drop halves
       while gm and RL stay.
     - ``az_op`` at three corners
     - met: tail margin 137 mV (tt), 90 mV (ss_cold), 184 mV (ff_hot); gain 8.13, 8.88, 6.42 (``az_op``, CI at 7ec5e04)
   * - R3
     - The lowest gain may sit at ss, 105 C, bcs passives, which no corner
       covers.
     - binding row
     - Gain sized there; the point is a crossing.
     - ``make crossings`` (ss_hot_bcs); row preamp_gain_low_supply (ff_hot at 1.14 V)
     - open: gain at lat 5.58 at ss 1.14 V 105 C bcs and 5.98 at ff 1.14 V 105 C bcs, against 6 (open-loop 7.2; the preamp still settles at lat), schematic, ``make crossings`` on e3c88be
   * - R4
     - Offset referral left out the input divider alpha = C/(C + C_par).
     - budget
     - Offsets referred through alpha A; alpha printed.
     - ``az_op`` prints alpha and gain_vin
     - open: alpha reads 0.54 (tt), 0.46 (ss_cold), 0.54 (ff_hot), far under the 0.85 aim; with the preamp still settling at lat it leaves about 3 mV at lat per mV of input at ss_cold, and the latch's offset dominates the residual there (Design failures, item 22)
   * - R5
     - Kickback budgeted at the latch instant, where it cancels; the error is
       the tap and VIN left over at the next aze edge.
     - budget
     - Budgeted as tap and VIN error at the aze edge (2 mV).
     - ``make kickback`` (VIN, C+ plate and tap 8 at each sampling instant after
       full-scale steps, three corners); ``make ladder-settling``
     - open: at the sampling instant after full-scale steps VIN is 1.5, 2.3, 1.1 mV off, C+'s bottom plate 4.6, 6.5, 3.8 mV and tap 8 5.8, 4.5, 5.3 mV (tt, ss_cold, ff_hot; ``make kickback`` at bb71217); tap 8 is 4.6 mV (tt) and 5.1 mV (ff_hot) off when VIN alternates VREFN and VREFP every conversion (``make ladder-settling``)
   * - R6
     - Sampling-instant budget counted aze edges only.
     - budget
     - aze skew plus VIN-to-charge delay spread, 10 ps and 20 ps.
     - ``make skew`` (flash4, ss_cold, fast ramps through five levels)
     - open: VIN-to-held-charge delay 271 to 312 ps; spread 32.7 ps between slices (budget 10 ps), 20.0 ps over VIN (budget 20 ps), schematic
   * - R7
     - Slice benches fed phases from bench sources.
     - fixture
     - The fixture takes clkgen, bootstrap and biastree loaded by the 14 other
       slices, each a full slice on its own ladder segment as in flash4 (the
       reduced load slices of the first cut drew three times a slice's current
       from VIN; Design failures, item 17).
     - benches/lib/slice_tb.inc in ``offset``, ``overdrive``, ``az_op``
     - done
   * - R8
     - Breaking one side of the differential az loop measures another loop.
     - row not measured
     - Both feedback paths broken by DC-closed probes in anti-phase.
     - ``az_loop``; known-answer cases in ``make test-measure``
     - done: 94.9 deg (tt), 85.4 deg (ss_cold), 95.4 deg (ff_hot), with the common-mode feedback (CI at 7ec5e04)
   * - R9
     - vlnggen reorders ports; a loose latency hides a slip.
     - binding row
     - One input and one output vector; latency two clkd edges.
     - ``make enc-vectors`` (52 vectors with bubbles); ``staircase`` checks every
       code at that latency
     - done; the planted extra register stage comes with the logic bench
   * - R10
     - A PMOS pair with ground loads starves an NMOS StrongARM; feedback by port
       name can be positive.
     - binding row
     - NMOS pair, loads to VDD, each drain to its own gate in az, q = 1 above
       the tap.
     - ``overdrive`` checks the sign; ``az_op`` prints latch_cm_v
     - sign checked at every corner (q = 1 above the tap); latch input level 0.82 V (tt), 0.81 V (ss_cold), 0.84 V (ff_hot)
   * - R11
     - The aze lead over az shrinks at sf and fs.
     - binding row
     - A positive lead at every slice and corner.
     - ``clkgen_timing`` at every crossing (``make crossings``)
     - met: the aze lead is 96 to 145 ps over the seven crossings and the three corners, gaps at least 162 ps (schematic, the fixture's clkgen; the slices' own lead at slices 1 and 15 was not read)
   * - R12
     - An .ac az_op linearises around floating gates; Vdsat is not readable
       from an extraction.
     - row not measured
     - Gain from a transient; tail margin from node voltages and a replica.
     - ``az_op`` (see R21)
     - done (see R21)
   * - R13
     - ``agree`` with random model offsets passes or fails by seed.
     - binding row
     - Offsets at zero in ``agree``; the SNDR rows keep them (sigma 8 mV / 3, five
       fixed seeds).
     - ``agree`` in CI (model_agreement, 1/8 LSB ramp): 0, 0.125, 0 LSB (CI at
       3506f68); ``make agree-fine`` (1/64 LSB windows): 0.032, 0.089, 0.019 LSB
       (tt, ss_cold, ff_hot)
     - done; the planted 0.3 LSB threshold shift in the model was not built: the edge
       code's own tests (a shifted edge found at its place and size, the worst edge
       picked in both orders) cover the comparison, not the whole bench
   * - R14
     - CI time did not close.
     - CI
     - Budgets by count; per-bench times recorded.
     - CI times
     - see R17

First transistor cut (R15 to R25)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R15
     - The staircase stepped every 16 cycles (levels 0 to 4 only); power never
       printed.
     - binding row
     - Levels every four cycles; the source nodes saved.
     - ``staircase`` at three corners
     - done: 64 of 64 codes right at tt, ss_cold and ff_hot; 5.24 mW at tt (CI at 7ec5e04)
   * - R16
     - Residual offset at tt, 12 seeds: mean -9.4 mV, sigma 1.3 mV. VIN is
       pushed off its source at the aze edge by the feedback switches' charge;
       tgate_fb's NMOS never conducts; the VIN switch throws the floating C+
       bottom plate 140 mV low and the preamp is still settling at lat.
     - binding row
     - tgate_fb is a 2u PMOS with a 1u gate-side dummy; the VIN switch is 1u; a
       1.25u dummy on C-'s bottom plate, gate on vgate. The memory of a full-scale
       cycle (the preamp's common mode settling through RL in az, about 2 ns at
       ss_cold) is mended by common-mode feedback through the tail: 100 fF from the
       tail to M3's gate, 106 kOhm from the bias (Design failures, items 19 to 21).
     - no-mismatch ``offset`` at three corners; ``overdrive`` at three corners;
       ``az_op`` settle_mv; ``make kickback``
     - partly done: overdrive met at every corner (no wrong decision); no-mismatch residual -1.40 mV (tt), -0.08 mV with a 1.6 mV bracket (ss_cold), -1.54 mV (ff_hot), outside the +/-1 mV aim at tt and ff_hot after three attempts (item 21); settle_mv -1.48, -3.67, -2.17 mV, over the 1 mV aim (signoff sim at b3c8237 and 297175a); open
   * - R17
     - CI cannot finish: twelve transients a sample, 90 samples; the staircase
       hit its cap under load.
     - CI
     - One transient a sample with the search inside it (stop, alter, resume),
       ten cycles; trap with reltol 1e-3 chosen per bench.
     - CI times; the five-seed comparison against gear and reltol 1e-4
     - done: whole CI time in CI times; the five-seed comparison against gear and reltol 1e-4 is repeated on the repaired slice there
   * - R18
     - ss_cold staircase and every mismatch sample stopped at the operating
       point.
     - corner row void
     - .ic on each SR latch (q = 0) in ``slice``; in the fixture, each preamp's
       gates with inp 40 mV above inn, the side q = 0 stands for. Pinning the
       StrongARM outputs as well broke flash4's operating point at ss_cold
       (Design failures, items 10 and 23).
     - every run log shows "gmin stepping completed" before the transient
     - done at tt, ss_cold, ff_hot
   * - R19
     - The aborted ss_cold staircase printed code_errors = 0.
     - check that cannot fail
     - The deck counts codes read right and prints 64 minus that; every
       measure is preset and tested before use.
     - ``staircase``: a transient that fails reads 64 errors
     - done
   * - R20
     - ``overdrive`` paired lat edges counted from t = 0, where lat is high.
     - row not measured
     - Edges counted from the sampling instants; effective overdrive printed.
     - ``overdrive`` at three corners
     - done: every figure prints at three corners; the VIN steps now fall in cmp at every corner after three warm-up conversions (Design failures, item 18)
   * - R21
     - ``az_op`` lost its measures to ``destroy all``; replica gate at 0.5 V;
       a 95 % knee read a saturated tail as -120 mV of margin.
     - rows not measured
     - One transient; replica gate at the tail device's gate at the sampling
       instant (g3, behind the common-mode feedback); knee where gds falls to
       twice its value at 0.6 V, tested on a square-law case of known Vdsat.
     - ``az_op`` at three corners; ``make test-measure``
     - met: tail margin 137 mV (tt), 90 mV (ss_cold), 184 mV (ff_hot); gain 8.13, 8.88, 6.42 (CI at 7ec5e04)
   * - R22
     - ``slice_load`` tied each StrongARM input to its tap, which kicked tap 8.
     - fixture error
     - The reduced load slice is gone: the fixture holds 14 full slices, so the
       taps carry what flash4's taps carry.
     - fixture, ``overdrive`` prints v(t8) at the sampling instant
     - done
   * - R23
     - ``az_loop`` biased the preamp from ideal current sources.
     - stand-in
     - Bias tree in the bench; the switch gate at the bootstrap's az level from
       a transient of clkgen and bootstrap.
     - ``az_loop`` at three corners
     - done: bootstrap level in az 1.70 V (tt), 1.65 V (ss_cold), 1.74 V (ff_hot) with VIN at tap 8 (CI at 7c9a7e0)
   * - R24
     - The hand-run development decks held ideal sources and their own kit
       set-up, and nothing ran them.
     - maintainability
     - Four plain decks listed in the configuration with no row (CI does not run
       them), each behind a make target through ``signoff sim``; the old decks
       are deleted.
     - ``make budget-dev``: ``latch-offset`` (30 seeds a corner),
       ``clkgen-timing``, ``bootstrap-level``, ``ladder-settling``
     - done; figures in Error budget
   * - R25
     - raw_mv was read inside the aze edge's injection.
     - datasheet figure
     - The stored voltage is read before the aze edge begins.
     - ``offset`` prints raw_mv; ``make offset-open`` measures the preamp-plus-latch
       offset without auto-zero on seeds 1 to 30 (drawn on its own netlist's
       devices)
     - done: figures in Error budget
   * - R26
     - The 1.25u dummy on C-'s bottom plate (R16) has its gate on vgate, VIN plus
       about 0.92 VDD in az, while its channel sits at the tap: its oxide sees
       VIN - tap + 0.92 VDD, about 1.6 V at tap 1 with VIN at the top of the range
       and 1.26 V supply, above what a 1.2 V device is rated for.
     - reliability
     - the bootstrap's gate now sits at a fixed VREFN + ~0.86 VDD (at most 1.45 V at
       ff_hot), so the dummy's gate-to-channel voltage is below 1.1 V; see R30.
     - row soa_devices (``soa``: the kit's check on every device of the column)
     - closed with R30

Drawn slice (R27 to R29)
------------------------

Found on the first floorplan of the slice (layout/slice.tcl) and its extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R27
     - On the extraction the preamp's outputs carry 25 and 26 fF of wire (estimate
       3 fF) and its gates 10.4 and 10.6 fF (estimate 2 fF): gain at lat 6.41 (tt) and
       5.01 (ff_hot) against 6, alpha 0.36 at ss_cold, no-mismatch residual -6.6 mV at
       tt, and the -4 mV decision after VREFP wrong at tt and ss_cold.
     - binding row
     - A second floorplan with the input capacitors over the preamp beside its
       gates and shorter output runs; gain and speed margin in the preamp for the
       drawn load (Design failures, item 24).
     - ``signoff run signoff/slice.toml`` (overdrive_4mv on the extraction);
       ``az_op`` on the extraction
     - open: the second floorplan cut the outputs to 19 fF and the gates to 7.1 fF;
       on its extraction gain 6.98, 6.98, 5.43 and overdrive wrong at ss_cold and
       ff_hot; about 3.7 mV of its -6.8 mV systematic offset at tt is the phase lines
       coupling unequally to C+'s and C-'s bottom plates; the converter's configuration simulates the schematic slice until the
       extraction meets its rows
   * - R28
     - signoff's extraction gives a device whose source and drain share a net (the
       C- dummy, the feedback switches' dummies, the tail dummies) the whole net's
       junction area: XMsd 6.07 um2 against its own 0.43 um2.
     - accuracy
     - none in the project: it adds junction capacitance to xn, inp, inn and the
       tails; an overdrive run at tt with each area set to the device's own gave the
       same decisions and moved the held overdrive by 0.16 mV.
     - the hand-edited rerun of the extracted overdrive deck at tt
     - recorded; not the cause of R27
   * - R29
     - ladder_seg's TopMetal1 lead to its tap runs to the slice's top edge, 0.8 um
       from the next slice's MIM top plate when 15 slices stack into the column;
       TopMetal1 spacing is 1.64 um. The slice's own DRC cannot see it.
     - layout (column)
     - none yet: lead the top plate out sideways, or stop the lead 0.82 um below
       the edge with the via to Metal5 moved down.
     - DRC of a stacked pair of slices (later work, with the column)
     - open

Drawn slice and corner results (R30 to R38)
-------------------------------------------

Held on the drawn slice's second floorplan, a clean-clone CI run and the kit's SOA
check. States after the comparator's redesign (this round's runs at 33f4ae8 and
a955683, named in each state; schematic unless marked).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R30
     - With the kit's SOA check on, 33 devices are flagged at ff_hot after the
       operating point: the 15 VIN switches and C- dummies (Vgb up to 1.98 V against
       1.6 V) and the bootstrap's MNI, MNX and MNG1.
     - reliability
     - Three thick-oxide attempts met the check but could not track at ss_cold
       (Design failures, item 27). The bootstrap now lifts its capacitor to VREFN, so
       the gate is a fixed 1.38 to 1.45 V, every device thin oxide; a PMOS partner on
       az_b carries the upper half of the range. The limits the row applies are in
       tcl/soa.tcl (thin oxide 1.6 V on every pair; thick oxide 3.0 V).
     - row soa_devices (``soa`` with its post script tcl/soa.tcl; tests/soa.test on
       log excerpts)
     - met on the schematic: 0 devices at tt, ss_cold and ff_hot (CI at 961c64c) and at
       the seven crossings (``make crossings`` at a955683); the gate at most 1.446 V at
       ff_hot (``make bootstrap-level`` at 33f4ae8), 1.471 V at ff_hot_wcs; the drawn
       slice has the new switch pair (DRC clean, LVS matched)
   * - R31
     - alpha 0.46 to 0.54 against the 0.85 aim.
     - binding row (residual)
     - alpha of 0.75 or more with the drawn wiring: the preamp's input capacitance
       and its Miller term.
     - ``az_op`` alpha at three corners
     - open: 0.542, 0.458, 0.530 at tt, ss_cold, ff_hot with the wire estimates of R37
       (``az_op`` at 33f4ae8; 0.404 at ss_cold before the tap switches were doubled); a
       larger C+, and neutralising devices, were tried (Design failures, item 28)
   * - R32
     - The StrongARM's threshold sigma 4.5 to 6.9 mV at its input, over alpha A of 3
       to 3.6, is most of the residual offset at ss_cold and ff_hot.
     - binding row
     - alpha A at the start of lat of 7 or more, StrongARM sigma <= 5 mV, memory
       under 2 mV.
     - ``make latch-offset``, ``offset`` (30 seeds a corner)
     - open: residual 4.49, 5.78, 6.06 mV at tt, ss_cold, ff_hot, all 90 seeds valid
       (``make offset`` at 33f4ae8 and a955683): the row's 8 mV met on the schematic,
       the 5 mV aim missed at ss_cold and ff_hot after three attempts (Design failures,
       item 31); alpha A at lat 4.36, 3.26, 3.64; StrongARM sigma 5.22, 5.06, 7.52 mV,
       memory up to 6.75 mV (``make latch-offset`` at 33f4ae8)
   * - R33
     - The preamp still settles at lat; gain at lat falls with the drawn load
       (5.43 on the second floorplan's extraction at ff_hot) and at 1.14 V.
     - binding row
     - gain of 7 or more at lat at every corner and at ff_hot with 1.14 V, settled
       within 1 mV, with the drawn load; phases from clock edges (R38).
     - ``az_op`` gain and settle_mv; row preamp_gain_low_supply
     - rows met, aim open: gain 8.07, 7.11, 6.88 (tt, ss_cold, ff_hot) and 6.39 at
       ff_hot with 1.14 V; settled to +0.14, -1.46, +0.17 mV against the 1 mV aim
       (``az_op``, CI at 639f604)
   * - R34
     - Taps and C+'s plate carry the last conversion at the sampling instant
       (4.5 to 5.8 mV at tap 8; plate 3.8 to 6.5 mV).
     - every code
     - every tap and C+'s plate within 1 mV of their final values after a
       full-scale step.
     - ``make kickback`` at taps 1, 8, 15, three corners
     - taps mended, 25 ohm segments: tap 8 1.39, 1.79, 0.73 mV (``make kickback``
       at 2a6ee81); C+'s plate still 1.65 to 5.02 mV. Extracted, tap 8 decides +4 mV
       after VREFN wrong at ss_cold and at ss, 1.14 V, 105 C: loop memory 6 to 7 mV;
       unmet after three attempts (Design failures, items 35 and 37)
   * - R35
     - overdrive_ends: tap 1 wrong after VREFP at tt and ss_cold, tap 15 late at
       ss_cold.
     - project row
     - met by the redesign.
     - row overdrive_ends
     - open at ss_cold: 0 wrong at taps 1 and 15 at tt and ff_hot, one wrong at each
       at ss_cold since the tap switches were doubled (``signoff sim overdrive`` at
       33f4ae8; met at ae4487f): the ends' no-mismatch thresholds are -4.30 and
       +4.00 mV there (``make crossings`` at a955683), the switches balanced at
       mid-rail; in signoff/pending after three attempts (Design failures, item 34)
   * - R36
     - Sampling instant spread 32.7 ps between slices at ss_cold (budget 10 ps).
     - stretch row
     - within budget, or each slice's delay given to the model.
     - ``make skew``; the model near fs/2
     - open: 61.4 ps between slices and 94.6 ps over VIN at ss_cold (``make skew`` at
       33f4ae8; 32.7 ps between slices with the bootstrapped switch, 44.9 ps at
       2141653): the fixed-gate switch's Ron rises with VIN. Not yet given to the model
   * - R37
     - The schematic's wire estimates (2 to 4 fF) were a third of the drawing's.
     - binding rows on the extraction
     - estimates set to the second floorplan's extracted totals, mirrored (outputs
       19 fF, gates 7.3 fF), and the plates to the drawing with the tap switches
       doubled (xp 17.6, xn 21.4 fF: 21.4 fF each), in spice/slice.spice and in
       az_loop's copy of the front end.
     - every slice bench on the schematic
     - done in spice/slice.spice at 8c072f3, the plates at 33f4ae8; the rows that it
       moves are listed under R31 to R33
   * - R38
     - clkgen's cmp-to-lat delay is 596 ps at ff_hot and 1044 ps at ss_cold.
     - binding rows (gain, lat)
     - phases from clock edges or delays within 20 % over the corners, lat >= 500 ps
       at ss_cold.
     - ``clkgen_timing`` at three corners
     - done on the schematic: lat timed from two mirrored ramps; cmp to lat 997, 1004,
       991 ps (within 2 %), lat 683, 570, 772 ps (``make clkgen-timing`` at 33f4ae8)

Plan of the comparator's redesign (F1 to F5)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 15

   * - id
     - failing case
     - fix in the plan
     - state
   * - F1
     - At ff_hot the latch's 6.92 mV over alpha A = 5.25 is 1.32 mV at VIN, over the
       1 mV aim; a 12 um pair's Miller term caps alpha near 0.60.
     - alpha A >= 7 at lat, StrongARM sigma <= 5 mV counted in the preamp's load;
       schematic residual aim 5 mV.
     - open, with R31 and R32
   * - F2
     - Gain >= 7 at ff 1.14 V cannot come from current alone (tail margin) nor from a
       longer cmp out of today's delay chains (lat 77 ps at ss_cold).
     - phases from clock edges (R38); a second resistively loaded stage allowed.
     - R38 done; gain 6.39 at ff 1.14 V against the aim of 7 (``az_op``, CI at 639f604):
       open, with R33
   * - F3
     - The kit flags thick-oxide Vdb and Vsb above 1.6 V; a capped boost costs Ron; a
       thick-oxide switch needs 11 times the width.
     - the limit applied written down; the routes' costs.
     - done: the row's limits in tcl/soa.tcl; the thick-oxide route tried three times
       (Design failures, item 27); the fixed gate with a PMOS partner kept
   * - F4
     - Every slice bench on the extraction would take about 104 minutes on 8 cores.
     - the slice under test extracted, its 14 neighbours schematic.
     - next issue (the slice drawn again)
   * - F5
     - A fault patched into preamp.sch or ladder_seg.sch vanishes once the slice is
       extracted.
     - faults in blocks that stay schematic, or in schematic and layout together.
     - next issue (the slice drawn again)
