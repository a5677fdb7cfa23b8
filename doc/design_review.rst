Design review
=============

hadal-flash went through two review rounds. The first read the architecture before
any transistor was drawn (R1 to R14). The second read the first transistor cut of
the whole converter and the waveforms of runs made for it (R15 to R25). Each finding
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
     - cells in place; corners open (see R16)
   * - R2
     - Gain 6 and tail headroom at ss_cold cannot both hold with a plain
       resistive load.
     - binding row
     - PMOS bleeds carry most of each branch current, so the load drop halves
       while gm and RL stay.
     - ``az_op`` at three corners
     - met: tail margin 154 mV (tt), 84 mV (ss_cold), 220 mV (ff_hot); gain 8.2, 9.4, 6.3
   * - R3
     - The lowest gain may sit at ss, 105 C, bcs passives, which no corner
       covers.
     - binding row
     - Gain sized there; the point is a crossing.
     - ``make crossings`` (later work)
     - open, later work
   * - R4
     - Offset referral left out the input divider alpha = C/(C + C_par).
     - budget
     - Offsets referred through alpha A; alpha printed.
     - ``az_op`` prints alpha and gain_vin
     - open: alpha reads 0.51 (tt), 0.45 (ss_cold), 0.52 (ff_hot), far under the 0.85 aim; the cause (the pair's Cgs with Cgd times the gain, the switches and the dummies) is the next issue's work
   * - R5
     - Kickback budgeted at the latch instant, where it cancels; the error is
       the tap and VIN left over at the next aze edge.
     - budget
     - Budgeted as tap and VIN error at the aze edge (2 mV).
     - ``overdrive`` prints the effective overdrive at each sampling instant;
       the ``kickback`` bench comes with R16.
     - open: the first cut is 5 to 18 times over (R16)
   * - R6
     - Sampling-instant budget counted aze edges only.
     - budget
     - aze skew plus VIN-to-charge delay spread, 10 ps and 20 ps.
     - ``skew`` (later work)
     - open, later work
   * - R7
     - Slice benches fed phases from bench sources.
     - fixture
     - The fixture takes clkgen, bootstrap and biastree loaded by 14
       ``slice_load`` copies.
     - benches/lib/slice_tb.inc in ``offset``, ``overdrive``, ``az_op``
     - done
   * - R8
     - Breaking one side of the differential az loop measures another loop.
     - row not measured
     - Both feedback paths broken by DC-closed probes in anti-phase.
     - ``az_loop``; known-answer cases in ``make test-measure``
     - done: 94.9 deg (tt), 83.7 deg (ss_cold), 95.4 deg (ff_hot), CI at 7c9a7e0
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
     - sign checked at tt (q = 1 above the tap); latch input level 0.83 V (tt), 0.80 V (ss_cold), 0.87 V (ff_hot)
   * - R11
     - The aze lead over az shrinks at sf and fs.
     - binding row
     - A positive lead at every slice and corner.
     - flash4 at ff_hot, sf and fs (crossings, later work)
     - lead 0.11 ns at tt (staircase waveform); crossings open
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
     - Offsets at zero in ``agree``.
     - ``agree`` (later work)
     - open, later work
   * - R14
     - CI time did not close.
     - CI
     - Budgets by count; per-bench times recorded.
     - doc/ci-times.md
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
     - done: 64 of 64 codes right at tt, ss_cold and ff_hot; 5.13 mW at tt (CI at 7c9a7e0)
   * - R16
     - Residual offset at tt, 12 seeds: mean -9.4 mV, sigma 1.3 mV. VIN is
       pushed off its source at the aze edge by the feedback switches' charge;
       tgate_fb's NMOS never conducts; the VIN switch throws the floating C+
       bottom plate 140 mV low and the preamp is still settling at lat.
     - binding row
     - First part: tgate_fb is a 2u PMOS with a 1u gate-side dummy (its NMOS never conducted); the VIN switch is 1u; a 1.25u dummy on C-'s bottom plate, gate on vgate, moves xn with xp so the gap before cmp is common mode. Open: the tt residual, the tap's kickback after a full-scale cycle, the ss_cold compare timing, and R26.
     - no-mismatch residual at tt, ``overdrive`` effective overdrive at three
       corners, ``az_op`` settle_mv
     - partly done: no-mismatch residual -10.6 to -1.6 mV (tt), +1.3 mV (ss_cold), -1.2 mV (ff_hot); VIN within 0.8 mV of its source at the aze fall at every corner; settle_mv -1.6, -3.2, -2.3 mV; open
   * - R17
     - CI cannot finish: twelve transients a sample, 90 samples; the staircase
       hit its cap under load.
     - CI
     - One transient a sample with the search inside it (stop, alter, resume),
       ten cycles; trap with reltol 1e-3 chosen per bench.
     - doc/ci-times.md; the five-seed comparison against gear and reltol 1e-4
     - done for the circuit of 7c9a7e0: whole CI 30.8 min; the option comparisons were made on the first-cut slice and are not yet repeated
   * - R18
     - ss_cold staircase and every mismatch sample stopped at the operating
       point.
     - corner row void
     - .ic on each SR latch (q = 0) in ``slice`` and ``slice_load``. Pinning the
       preamp gates and the StrongARM outputs as well broke flash4's operating
       point at ss_cold, so only the latch is set (doc/failures.md).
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
     - done: every figure prints at three corners (2, 2 and 1 wrong decisions; the row stays open under R16)
   * - R21
     - ``az_op`` lost its measures to ``destroy all``; replica gate at 0.5 V;
       a 95 % knee read a saturated tail as -120 mV of margin.
     - rows not measured
     - One transient; replica gate at v(ib); knee where gds falls to twice its
       value at 0.6 V, tested on a square-law case of known Vdsat.
     - ``az_op`` at three corners; ``make test-measure``
     - met: tail margin 154 mV (tt), 84 mV (ss_cold), 220 mV (ff_hot); gain 8.2, 9.4, 6.31
   * - R22
     - ``slice_load`` tied each StrongARM input to its tap, which kicked tap 8.
     - fixture error
     - The loads' StrongARM inputs sit on the supply and the replica level.
     - fixture, ``overdrive`` prints v(t8) at the sampling instant
     - done in the fixture; the tap still moves with VIN's kickback (R16)
   * - R23
     - ``az_loop`` biased the preamp from ideal current sources.
     - stand-in
     - Bias tree in the bench; the switch gate at the bootstrap's az level from
       a transient of clkgen and bootstrap.
     - ``az_loop`` at three corners
     - done: bootstrap level in az 1.70 V (tt), 1.65 V (ss_cold), 1.74 V (ff_hot) with VIN at tap 8 (CI at 7c9a7e0)
   * - R24
     - benches/dev/ held hand-run decks with ideal sources, run by nothing.
     - maintainability
     - Budget benches as make targets through ``signoff sim``.
     - ``make budget`` (later work)
     - open
   * - R25
     - raw_mv was read inside the aze edge's injection.
     - datasheet figure
     - The stored voltage is read before the aze edge begins.
     - ``offset`` prints raw_mv
     - met: tail margin 154 mV (tt), 84 mV (ss_cold), 220 mV (ff_hot); gain 8.2, 9.4, 6.35
   * - R26
     - The 1.25u dummy on C-'s bottom plate (R16) has its gate on vgate, VIN plus
       about 0.92 VDD in az, while its channel sits at the tap: its oxide sees
       VIN - tap + 0.92 VDD, about 1.6 V at tap 1 with VIN at the top of the range
       and 1.26 V supply, above what a 1.2 V device is rated for.
     - reliability
     - none yet: a gate drive referred to the tap (a second, small bootstrap per
       slice, or a dummy on a tap-referred phase) is the candidate.
     - a transient over the range that prints the dummy's worst gate-to-channel
       voltage (later work)
     - open
