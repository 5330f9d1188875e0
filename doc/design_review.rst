..
   ===========================================================================
   design_review.rst   findings against the plan and their tests
   ===========================================================================

==========================
nargen design review table
==========================

nargen builds ``lna_top``, an inductively degenerated cascode LNA in IHP
SG13G2 for 5.15 to 5.825 GHz, with on-chip gate, source and load spirals
(L_G, L_S and L_D). Its bias is a constant-gm reference with a 4-bit
thermometer trim, mirrored into the replica MB, which sets the drain current
of M1 to 4.0 mA after calibration on I(VDDA). This document lists the
failing cases found against the plan, the fix each one led to, and the test
or sign-off run that covers it, with the status of that test today.


1. Findings against the plan
============================

The findings R1 to R9 are those of the design review of the plan, Section 1.
The plan was amended for each of them and no requirement was eased. Section
numbers in the fix column refer to the nargen architecture. The findings are
listed in the table below.

.. list-table:: Findings against the plan
   :header-rows: 1
   :widths: 5 28 8 27 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The untrimmed reference spreads 2.6 to 1 over corners and temperature,
       while binary segments of 0.04 R_0 span only 1.9 to 1. I_D1 would land
       near 3.4 mA cold and 4.7 mA hot, outside 3.8 to 4.2 mA.
     - high
     - Thermometer trim of 15 unequal segments near 7.5 % each. The spread is
       shrunk first with a replica at the drain voltage of M1, a larger MB and
       an R_T that rises with temperature (rppd in series with a triode NMOS),
       as required in Section 3.3.
     - * ``lna_bias`` bench of the untrimmed spread at nine points and both
         end codes
       * trim sizing test for a span of at least 1.1 times the spread and a
         top step of at most 9.5 %
       * rows ``calibration``, ``calibration_resolution`` and
         ``drain_current``
     - Partly covered. The untrimmed spread is measured at nine points and
       at every code, the segments are sized by simulation, and
       ``tests/test_trim_sizing.py`` holds the span and the largest step at
       every corner and temperature. Rows ``calibration`` and
       ``calibration_resolution`` are met after extraction in ``signoff
       run signoff/lna.toml`` (the lna_bias study, Sections 3 and 4). The
       replica is simulated at the nine points (``python -m
       nargen.study.replica``) and the mismatch of MB is measured (R13), so
       neither is assumed. The row ``drain_current`` is met on the
       schematic of ``lna_top`` at the nine points, 3.865 to 4.108 mA
       (item ``drain_current/schematic``). Open: ``drain_current`` after
       extraction, which waits for the layout.
   * - R2
     - With M1 at half width the benches re-trim on I(VDDA), so the current
       comes back and S21 rises instead of falling. The ``spec:s21`` fault
       entry is then not caught.
     - high
     - The patch changes M1 only and MB keeps its fingers. An entry that
       stays uncaught is kept as a listed miss, and the gain is not lowered
       to catch it (Section 8).
     - * table of S21 under the fault at every corner, in the lna_top
         datasheet, Section 6
       * ``[[fault]]`` entries for ``spec:s11`` and ``spec:s21``
     - Covered on the schematic. Under the fault the trim runs out at code
       15 at the nine points, S11 rises to -3.2 dB and the ``spec:s11``
       entry is caught. S21 falls only to 12.36 dB at ss, 125 C, so the
       ``spec:s21`` entry stays uncaught, a listed miss in the pending row
       ``lna:faults:m1_half_width_s21``.
   * - R3
     - The kit LVS deck counts turns as separate TopMetal2 pieces. A plain
       3-turn spiral with one underpass read back as nr_r = 2 and d = 160 um,
       so LVS fails or the model gives 1.69 nH instead of 2.93 nH.
     - high
     - Coils are drawn in the symmetric form with one TopMetal1 crossover
       each turn, and the model is written for that form (Section 5.2).
     - Read-back test of coils of 1, 2 and 3 turns through the deck in the
       sign-off configuration, comparing w, s, d and nr_r with the drawn
       values.
     - Covered. The spiral primitive draws the symmetric form, and the
       read-back cells ``prim_spiral_1t``, ``prim_spiral_2t`` and
       ``prim_spiral_3t`` pass lvs in ``signoff run signoff/lna.toml``,
       where the kit's deck extracts each coil and its w, s, d and nr_r are
       held to the drawn ones. ``python -m nargen.checks.spiral`` reads the
       same sizes back from the GDS.
   * - R4
     - Sign-off extracts RF transistors finger by finger. Forty single
       fingers carry 166.5 fF of C_gg against 127.7 fF for one ng = 40
       device, which moved the worst S11 of a test LNA from -15.2 dB to
       -7.0 dB.
     - high
     - The schematic writes each RF transistor as one instance per finger,
       and the sizing study measures k and C_gs1 on that form (Section 5.1).
     - * ``tests/test_rf_transistor.py`` and ``tests/test_mirror.py`` hold one
         ``sg13_lv_nmos`` or ``sg13_lv_pmos`` instance per finger (ng = 1)
       * one-point comparison of schematic and extracted C_gg at the gate of
         M1, in the sizing study
     - Partly covered. The per-finger netlists of ``rf_transistor`` and
       ``mirror`` are covered by their tests, and the sizing study measures
       k and C_gs1 on that form and compares C_gg of 48 single fingers
       (160.2 fF) with one ng = 48 device (122.8 fF). Open: the comparison
       with the extracted C_gg at the gate of M1, with the layout of
       ``lna_top``.
   * - R5
     - The pi model carries C_ox while Magic also extracts the capacitance of
       the coil, so the gate sees about 50 fF twice. Magic also reads each
       coil as a wire joining LA to LB.
     - high
     - Model parameter ``shunt`` = 0 removes C_ox and the substrate branch in
       the extracted netlist. Magic extracts a copy of the layout with each
       coil cut at its midpoint, and the coil pieces are dropped from its
       resistor list (Section 6).
     - Test of the extracted netlist (no coil net joins LA to LB, ``shunt``
       = 0 on each ``inductor2``) and the gate-node C compared with the
       schematic by hand.
     - Partly covered. ``models/inductor2.spice`` has the ``shunt``
       parameter, and ``nargen.extract`` builds the own extracted netlist of
       the read-back cells: each coil cut at its midpoint for Magic's
       capacitance, and an ``inductor2`` with shunt = 0 for the series
       branch, each on the nets of the schematic coil whose turns and
       sizes it matches within the spiral check's 2 % rather than by
       order (``tests/test_extract.py``). Open: the same flow on
       ``lna_top``, and the gate-node C compared by hand.
   * - R6
     - The deck removes TopMetal2 inside the IND marker from the wiring. A
       strap that shorts L_S inside the marker is not seen, and on a 1-turn
       coil it could pass LVS with the parameters unchanged.
     - medium
     - The L_S fault straps the leads on TopMetal2 outside the marker, so
       the source of M1 and VSS become one net.
     - L_S ``[[fault]]`` entry, which must fail ``lvs``.
     - Covered. The entry ``ls_shorted`` straps the leads just outside the
       marker, and lvs fails on it in ``signoff run -j 2
       signoff/lna.toml`` (lna_top datasheet, Section 6).
   * - R7
     - MB at 1/40 of M1 has 0.56 um2 of gate, which gives sigma(V_T) of about
       5.2 mV and sigma(I_D1) of about 5 %. No row measured it.
     - medium
     - Each die is trimmed on its own, and the span is sized for plus or
       minus 3 sigma of die mismatch (Section 3.3). The plan lowered N to
       20, and the second round set it to 24 (R12).
     - Row ``drain_current_mismatch`` (40 seeds, each within 3.8 to 4.2 mA
       after its trim).
     - Covered on the schematic. With N = 24 and each seed trimmed on its
       own, all 120 seeds (40 at each of three temperatures) lie from
       3.835 to 4.164 mA (item ``drain_current_mismatch/schematic`` of
       ``signoff run signoff/lna.toml``). Open: the row after extraction,
       which waits for the layout.
   * - R8
     - The startup row measured settling to the final value of its own run
       at one fixed code, so a reference stuck at zero passed in about 1 us.
       The start-up branch turning off was not shown.
     - medium
     - Settling is held to the operating point of the same corner and code,
       and a run that does not get there prints the whole window. Codes 0
       and 15 are both run, and the start-up branch current must be at most
       1 % of I_REF (Section 4).
     - Rows ``startup`` and ``startup_off``.
     - Covered. ``benches/startup.sp`` holds IOUT to the operating point
       of the same corner and code, prints the whole window when it never
       gets there, runs codes 0 and 15, and reads the start-up branch
       through replicas of its devices. Rows ``startup`` and
       ``startup_off`` are met after extraction in ``signoff run
       signoff/lna.toml``.
   * - R9
     - At 0.1 GHz the input network is nearly lossless, and mu came out at
       1.00001 in a test LNA. Against a limit of 1 the result depends on
       numerical noise.
     - medium
     - The locked ``stability`` row spans 1 to 20 GHz.
     - Row ``stability``.
     - Covered on the schematic. The sp bench of ``lna_top`` takes the
       least mu from 1 to 20 GHz, 1.048 at ss, 125 C (item
       ``stability/schematic`` of ``signoff run signoff/lna.toml``), and
       the lna_top datasheet, Section 2, shows the margin that the
       damping resistors and the real cap_cmim give. Open: the row after extraction,
       which waits for the layout.


2. Cases from the second review
===============================

The cases S1 to S4 were found by reading the plan, and the figures in them
are hand estimates. Each concerns a part that is not built yet, so its rule
goes into the reason of that part's row of ``signoff/pending`` and stays
there until the part is built. S3 could be shown without the LNA, and it
was simulated as described below. The bias part of S4 was simulated on
``lna_bias`` alone. Each case would let a row pass on a chip
that fails it, so each is rated high. The cases are listed in the table below.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 28 8 27 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - No netlist carries the magnetic coupling between L_G and L_D. With
       the coil centres 285 um apart a dipole estimate gives M of about
       35 pH, or 1.2 ohm at 5.5 GHz. The drain current is about 7 times the
       input current and the loaded tank Q is 5, so about 42 ohm times the
       input current is induced in a gate loop of 100 ohm. S11 rises to
       about -8 dB, while the extracted netlist (separate ``inductor2``
       instances and Magic RC only) still passes ``s11``, ``s21`` and
       ``stability``.
     - high
     - The extracted ``lna_top`` netlist that the RF benches simulate
       includes the mutual inductance of each coil pair, computed from the
       placed layout. Coil spacing and orientation are set from it.
     - Own extraction of ``lna_top``, in the LNA layout work.
     - Partly covered. The coils are placed from the partial-inductance
       sum over the layout (``python -m nargen.models.coupling``), L_G and
       L_D 510 um apart at k = +0.0022, and the schematic with K lines at
       the placed figures gives a worst S11 of -12.78 dB against -11.94 dB
       without (lna_top datasheet, Section 9.3). Open: the K lines in the
       extracted netlist, held in the pending row ``nargen:cell:lna_top``.
   * - S2
     - Cutting a coil at its midpoint puts the whole turn-to-turn
       capacitance between LA and LB, because neighbouring tracks of a
       symmetric coil belong to opposite halves. A 4-turn L_G gets about
       54 fF against an effective 16 fF, since neighbours see about 0.75,
       0.5 and 0.25 of the coil voltage. A 4.2 nH coil then reads as 5.8 nH
       in sign-off and 4.6 nH on silicon, and a design retuned to pass would
       sit about 40 ohm off resonance (S11 near -8 dB).
     - high
     - In the extracted netlist, the LA-to-LB capacitance of each coil is
       weighted by the squared voltage share between neighbouring
       half-turns. The weighting is checked once against a coil model split
       into half-turns.
     - Own extraction of ``lna_top``.
     - Open, not built yet. Held in the pending row ``nargen:cell:lna_top``.
   * - S3
     - A series resistance written as an ngspice expression of ``hertz`` is
       a behavioural resistor and may give no thermal noise, so the ``nf``
       row can pass when it should fail. L_G at 4.2 nH and Q 12 has about
       12 ohm, which adds about 0.24 to the noise factor, so a true 3.8 dB
       would read as 3.3 dB.
     - high
     - The series resistance of the coil produces thermal noise in the noise
       bench (for example a plain resistor valued at the upper band edge).
     - Test of the simulated noise of one coil against 4kTR, in the inductor
       model work.
     - Fixed. The case holds in ngspice 45 (Section 2.1). The series R of
       ``models/inductor2.spice`` is evaluated at one frequency and carries
       ``noisy=1``, and ``tests/test_inductor.py`` holds each coil's
       simulated noise to 4kTR of its own R (the inductor model datasheet).
   * - S4
     - The benches re-trim at each temperature, but a tester trims once at
       27 C. With the code held, a rise of 2.5 % can already carry I_D1 out
       of 3.8 to 4.2 mA. The reference spreads mostly through temperature,
       and a rise of 35 % gives 5.5 mA in M1 and about 6.6 mA in total,
       above the 6 mA limit.
     - high
     - The datasheet states that a die is re-trimmed on I(VDDA) at its
       operating temperature, and gives the temperature change allowed
       before the next re-trim. That figure comes from a temperature sweep
       with the code held, at each corner.
     - Calibration routine and ``lna_top`` benches for the held-code sweep,
       and the datasheet. The held-code sweep of ``lna_bias`` alone
       (``python -m nargen.study.trim held``, lna_bias datasheet, Section 9)
       holds in part: the triode NMOS in R_T removes the 35 % rise, but with
       the 27 C code held IOUT leaves the 5 % window about 166.7 uA at ff,
       -40 C (-9.23 %) and 125 C (+9.86 %) and at tt, -40 C (-5.66 %), and
       a die trimmed at 27 C is sure to stay in it only from 20 C to 35 C
       at ss and tt and from 20 C to 27 C at ff.
     - Covered on the schematic. ``python -m nargen.study.held`` trims
       ``lna_top`` at 27 C and 1.2 V at each corner and holds the code. The
       die stays within 3.8 to 4.2 mA from 5 C to 65 C over the three
       corners, and the lna_top datasheet (Section 7)
       states that a die is re-trimmed on I(VDDA) at its operating
       temperature and supply. ``tests/test_held.py`` holds the choice of
       the tolerated range. Open: the hand-over datasheet, pending row
       ``nargen:doc:datasheet``.


2.1 Noise of a resistor written with hertz
------------------------------------------

Three decks in ``tests/cases/coil_noise`` drive a 12 ohm series resistance
into a 1 Mohm load and print the output noise density at 5 GHz with
``ngspice -b``. The results are given in the table below, against
sqrt(4kTR) of 4.46e-10 V/sqrt(Hz) at 27 C.

.. list-table:: Output noise density at 5 GHz
   :header-rows: 1

   * - Deck
     - Resistor
     - V/sqrt(Hz)
   * - ``plain.sp``
     - ``R1 in out 12``
     - 4.460e-10
   * - ``hertz.sp``
     - ``r={12+0*hertz}``
     - 1.545e-12
   * - ``noisy.sp``
     - ``r={12+0*hertz} noisy=1``
     - 4.460e-10

The resistor written with ``hertz`` gives no thermal noise unless it carries
``noisy=1``, so the inductor model must use a plain resistor or set that flag,
and its noise test must compare one coil against 4kTR.


3. Findings of the second round
===============================

The findings R10 to R18 are those of the second round of the design review
of the plan, made after the bias, sizing and spiral work had landed. R19
was found in the same review, in the checks of the sizing study, and R20
in the spiral work. The
plan was amended for each of them and no requirement was eased. The
findings are listed in the table below.

.. list-table:: Findings of the second round
   :header-rows: 1
   :widths: 5 28 8 27 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R10
     - L_S set from omega_T L_S = 50 ohm gave 0.150 nH, where the simulated
       Re(Z_in) of the per-finger cascode is 25.9 ohm, and S11 -9.2 dB even
       with an ideal L_G.
     - high
     - L_S is set from the simulated Re(Z_in) of the cascode as drawn, at
       every corner.
     - Table of Re(Z_in) against L_S in the sizing study; row ``s11``.
     - Fixed in the sizing study. L_S is a one-turn coil of 0.395 nH whose
       size was searched until the simulated Re(Z_in) of the per-finger
       cascode is 50.0 ohm at tt, 27 C; it lies from 46.8 to 51.6 ohm at
       the nine points (``python -m nargen.sizing.match zin``). On the
       schematic of ``lna_top`` the row ``s11`` is met at the nine points
       after trim, worst -11.94 dB at ff, 125 C (``signoff run
       signoff/lna.toml``, item ``s11/schematic``). Open: the row after
       extraction, which waits for the layout.
   * - R11
     - L_G sized to M1's capacitance alone put the input resonance at
       4.65 GHz, because each coil carries about 90 fF at each end.
     - high
     - L_G is sized with every capacitance at the gate node.
     - S11 over the band with model coils at three corners in the sizing
       study; row ``s11``.
     - Fixed in the sizing study. L_G is a 3-turn coil of 3.132 nH sized
       with every capacitance at the gate node, and S11 is -12.4 dB or
       better over the band at the nine points with a stand-in output load
       (``python -m nargen.sizing.match s11``). With the real output
       network of ``lna_top`` and its bias, S11 is -11.94 dB or better at
       the nine points (item ``s11/schematic``). Open: the row after
       extraction, which waits for the layout.
   * - R12
     - N = 20 needs 2.4 fingers of MB, N = 16 needs more current than code
       15 gives at ss, 125 C, and the trim test checked only the span ratio.
     - high
     - N = 24, and the target lies 3 sigma inside both end codes at each of
       the nine points.
     - Trim sizing test with the per-point rule and a case just past it.
     - Fixed. N = 24 with MB at two fingers and its own cascode, and the
       per-point targets come from the simulated replica
       (``python -m nargen.study.replica``). The trim was sized again and
       centred, and ``tests/test_trim_sizing.py`` holds code 0 at least
       3 sigma below and code 15 at least 3 sigma above the target at the
       nine points (least margins 10.7 and 10.6 % beyond those windows),
       with the rule's cases just past each limit in
       ``tests/test_study.py``.
   * - R13
     - The mismatch of I_D1 at a held code is 5.0 % 1-sigma with MB at two
       fingers, not the 3.7 % the trim sizing assumes.
     - medium
     - The measured sigma replaces the assumed one in the trim sizing.
     - Monte Carlo of the replica; trim sizing test.
     - Fixed. ``python -m nargen.study.trim mismatch`` measures the
       replica, M1 and M2 and ``lna_bias`` over 40 seeds at each of the
       nine points and adds them at the code chosen there. With the
       reference NMOS at 2/1 um the cold points reached 5.69 % (ss, -40 C),
       more than the steps could span, so MN1, MN2 and MN3 were made 4/2 um;
       the greatest is then 4.95 % at ff, -40 C, and the trim sizing takes
       5.0 %, with segments sized again for steps of 9.35 % at ss, -40 C
       (lna_bias datasheet, Sections 3 and 4). ``tests/test_study.py``
       holds the quadrature sum, the pick of the greatest in both orders,
       a missing point and the cover of 5.0 % just inside and just past.
       The ``lna_top`` row ``drain_current_mismatch`` holds every one of
       120 seeds after its own trim, 3.835 to 4.164 mA.
   * - R14
     - One CI run calibrates ``lna_top`` about 183 times, 55 CPU-minutes
       with a reset for each code.
     - high
     - Codes applied by ``alter`` without reset and found by bisection.
     - Test of the routine against the full sweep; CI time.
     - Covered. Every ``lna_top`` bench applies codes by ``alter`` and an
       operating point and bisects, at most six operating points a run.
       ``tests/test_calibration.py`` holds the bisection equal to a full
       16-code sweep with the target in each of the 15 intervals, at
       unequal distances in both orders, beyond both end codes, and with a
       failed operating point. The whole ``signoff run -j 2
       signoff/lna.toml`` with its faults and the iip3 bench, on a clone
       at commit 7894f6b pinned to two cores, took 19.0 minutes of wall
       time (37 CPU-minutes; spec 970 s, faults 170 s) against the plan's
       40, and ``.ci/run`` prints each stage's time.
   * - R15
     - ngspice holds the 50 ohm source at the circuit temperature, so three
       common forms of NF gave 2.44, 1.90 and 3.28 dB for one circuit.
     - high
     - NF referred to 290 K with the source's own noise removed at the
       circuit temperature, and R_B of about 10 kohm.
     - Noise bench against the hand figure of R_B's share.
     - Covered. The noise bench refers F to 290 K with the source's noise
       taken out at the circuit temperature, and ``tests/test_benches.py``
       holds it within 0.01 % of |R_s + jX|^2 / (R_s R_B) x T / T_0 for a
       shunt R_B at 27 and 125 C and at both band edges. R_B is 10 kohm in
       ``lna_top``, and NF on the schematic is at most 2.42 dB at the nine
       points (ss, 125 C, ``signoff run signoff/lna.toml``).
   * - R16
     - The reference lost 9.4 % of its current for VDDB 1.20 to 1.14 V at a
       held code.
     - medium
     - A held-code sweep over supply and temperature sets the re-trim rule.
     - Held-code sweep of ``lna_top``; crossings at 1.14 V.
     - Partly covered. The held-code change of IOUT for VDDB of 1.14 and
       1.26 V is measured at the nine points (``python -m nargen.study.trim
       supply``, lna_bias datasheet): 8.95 % at code 10, tt, 27 C, for
       1.14 V. Longer core and mirror devices and a triode gate fed from
       the reference were tried and not kept for this (same datasheet);
       the reference NMOS were later lengthened to 4/2 um for mismatch
       (R13). On ``lna_top`` with the 27 C code held, I(VDDA) moves 1.0 to
       1.6 % for each 10 mV of VDDB, and stays in its window only for VDDB
       within -20 to +30 mV of 1.2 V over the three corners
       (``python -m nargen.study.held``, lna_top datasheet, Section 7).
       The re-trim rule therefore names the supply as well as the
       temperature. Open: the crossings at 1.14 V, pending row
       ``nargen:study:crossings``.
   * - R17
     - The model's current-sheet L and the Wheeler estimate agreed within
       1 % while a partial-inductance sum over the drawn coil read 5 to 14 %
       lower, and the model's R_dc left out the TopMetal1 crossovers and
       the vias.
     - medium
     - The series R counts TopMetal2, TopMetal1 and the TopVia2 cuts of
       each crossover from the kit's stack figures. The model is held
       within 5 % of a partial-inductance sum over the drawn coil.
     - ``tests/test_partial.py`` (the sum against closed forms: a square
       loop by hand, parallel and corner pairs against Grover, a skew pair
       against a double sum); ``tests/test_inductor.py`` (R_dc against a
       sum over the drawn 3-turn coil, sheet and via figures against the
       kit's stack data); ``tests/test_drawn.py`` (the model within 5 % of
       the sum for the six coils of the inductor model datasheet).
     - Fixed. The current-sheet coefficients were fitted to sums over 172
       drawn coils that exclude the six, which now lie within -1.1 to
       +0.8 % of the sum (``python -m nargen.models.drawn compare``,
       inductor model datasheet, Section 6).
   * - R18
     - The spiral check took w and s as the narrowest track and gap, so a
       coil with one track 10 % wide passed, and a shield lying on its ring
       without contacts counted as tied.
     - medium
     - The check reads every track width, every gap between neighbouring
       turns and the inner diameter across each pair of opposite sides, and
       requires a Cont from every piece of the shield's Metal1 to the ptap
       ring.
     - ``tests/test_spiral_check.py``: one track or gap widened by 10 %,
       w and s just inside and past 2 %, a turn fewer, both side flats of
       the 3-turn coil widened, contacts removed, one strip cut free.
     - Fixed.
   * - R20
     - Three smaller faults of the spiral work. The model's 2-turn
       read-back entry had d = 164 um where ``prim_spiral_2t`` draws
       160 um. The pending row for ``lna_top`` stated a loss of Q from the
       closed guard ring that no run made. The model library was a
       SPICE file named with .lib, which the sign-off reads as Liberty,
       and stood on a 'tool:' row.
     - low
     - The read-back entries are taken from the drawn cells. The ring's
       loss is computed from its mutual inductance with the coil (the
       partial-inductance sum) and its resistance from its layers. The
       library is ``models/inductor2.spice``, which the ``[[rebuilt]]``
       check compares as text.
     - ``tests/test_inductor.py`` (read-back coils are the drawn ones,
       the design coils are those ``lna_top`` places, the committed
       library equals a fresh generation); ``tests/test_drawn.py`` (the
       closed ring lowers the Q of the 3-turn coil); item
       ``rebuilt`` of ``signoff run signoff/lna.toml``.
     - Fixed. A closed ring would cost L_G 17.6 % and L_S 10.6 % of
       their Q at 5.5 GHz, so the primitive now opens its ring by one
       1 um gap, which moves Q by about +0.01 % (``python -m
       nargen.models.drawn report``). No 'tool:' row is left for the
       library.
   * - R19
     - Four sizing and study checks could be wrong without a test failing.
       ``miller.bias_for`` returned about 1.2 V when 4 mA lay outside its
       bracket, so ``measure`` reported k, C_gs and g_m at the wrong bias.
       ``design.fingers_for`` returned 9 fingers of 2 fF for 16 fF.
       ``design.choose`` had no test. The held-code report's largest step
       was tested only with equal steps, so ``min`` in its place passed.
     - medium
     - ``bias_for`` raises when the current lies outside its bracket, and
       ``measure`` stops there. ``fingers_for`` returns the least whole
       count that reaches the capacitance asked for.
     - ``tests/test_miller.py`` (bracket ends, a current under and over
       the bracket, one finger that can't reach 4 mA, garbled currents;
       finger counts just below, at and just above a whole number);
       ``tests/test_design.py`` (``choose`` against a hand-computed case
       and at a whole number of fingers); ``tests/test_study.py`` (the
       largest step with one step of 6 % among steps of 4 %, low and high
       in the codes).
     - Fixed.


4. Findings of the third round
==============================

The third round of the design review of the plan checked the schematic of
``lna_top`` and its benches with decks written apart from the project's,
and found the faults below in the project's own measurement code. That
review numbers them R19 to R22, and this table continues the project's own
numbering as R21 to R24. Each test named below fails on the code as it
was, or under the mutation the finding names. The findings are listed in
the table below.

.. list-table:: Findings of the third round
   :header-rows: 1
   :widths: 5 28 8 27 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R21
     - The lna_top studies read ``nan`` and ``inf`` as numbers, and
       ``max`` and ``min`` keep a NaN only when it comes first.
       ``s11_db = (-12.0, nan)`` gave -12.0, and a trim line
       ``trim 0 nan 0.5`` made ``nearest_code`` pick code 0.
     - medium
     - A value that is not finite in any study line stops the run, as
       ``runner.parse`` already did for figures. ``nearest_code``, the
       worst-picking properties and the study table refuse such a value
       built elsewhere.
     - ``tests/test_lna_top.py`` (nan and inf first and later in band and
       trim lines, the worst of unequal values in both orders, a run
       without noise in the table first and later).
     - Fixed.
   * - R22
     - The spiral check passed a coil with a quarter of its shield
       removed. Its limit was 40 % of the coil's box where the primitive
       draws 64 %, and its tests passed with the limit at 1 % or 63 %.
       Any Activ with pSD counted as the shield's tie, and a ring opened
       across the flux failed.
     - high
     - The cover of each quadrant of the coil is held within 2 % of the
       quadrant to what the spiral primitive draws for the instance. A
       contact counts only on the ptap ring round that coil. The primitive
       opens its ring once, 1 um over a shield slot, and the check accepts
       a ring closed or opened once by no more than that.
     - ``tests/test_spiral_check.py`` (a quadrant cut, one and two strips
       cut, cover just inside and past the limit on both sides, the worst
       quadrant in both orders, contacts on a ptap patch off the ring, a
       closed ring, an opening 5 nm wider, a second opening, a side
       missing).
     - Fixed. The three read-back coils pass ``make spiral-check`` with
       their opened rings, and their drc and lvs items pass in
       ``signoff run signoff/lna.toml --only drc,lvs,pex``.
   * - R23
     - Every case of the mu test had |S11| = |S22|, so the source-side
       mu' in place of mu passed, and so did a swap of S11 and S22 in the
       study's reader of printed rows.
     - medium
     - Unequal unilateral cases in both orders, and a test of the reader
       on a printed row.
     - ``tests/test_lna_top.py`` (mu = 1/|S22| with |S11| and |S22| of
       0.5 and 0.2 in both orders, ``_s`` on a printed row).
     - Fixed.
   * - R24
     - The held-code report took its own half step, so ``min`` in place of
       ``max`` in the trim study's half step passed with equal steps.
     - low
     - The report calls ``trim.half_step``.
     - ``tests/test_held.py`` (one step of 6 % among steps of 2 %, placed
       low and high, in the printed report and the drift ranges).
     - Fixed.


5. Findings of the fourth round
===============================

The fourth round of the design review ran the project's layouts of
``lna_top`` and ``lna_bias`` through extraction and simulation apart from
the project's own flow. Its numbering, R25 to R29, is kept here. The
findings are listed in the table below.

.. list-table:: Findings of the fourth round
   :header-rows: 1
   :widths: 5 28 8 27 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R25
     - ``lna_bias`` was judged on a C-only extraction. Magic's RC
       extraction gave IOUT 72.8, 100.2 and 127.2 uA against 91.4, 170.7
       and 277.6 uA at codes 0, 8 and 15 (tt, 27 C), because each tap of
       R_T reached its switch over 170 to 257 ohm of channel and spine
       and nr ran over 280 ohm, and the span fell to 1.54 to 1.92 against
       the 2.145 that the trim needs.
     - high
     - The switches form one stack on shared diffusion, so no wire lies
       between closed switches. The taps run on wide straps at nested
       levels, R0 and the two triode fingers sit on the stack's end plates
       and the string's end joint, the NMOS core sits beside the stack on
       direct straps, the supplies run on wide plates and TopMetal1, and
       the channels carry only logic nets. ``lna_bias`` is signed off with
       ``parasitics = "rc"``.
     - ``signoff run signoff/lna.toml`` (the four bias rows on the RC
       extraction, lna_bias datasheet, Section 7); ``tests/test_trim_wiring.py``
       (the wiring in series with R_T at code 15 of the built block under
       11 ohm, cases just inside and past, garbled netlists, one strap
       against a hand figure); ``tests/test_lna_bias.py`` (no DC net in a
       channel).
     - Fixed. IOUT on the RC extraction lies 0.98 % to 1.50 % under the
       schematic at every code at tt, 27 C, and the span is 2.191 or more
       at the nine points.
   * - R26
     - The degeneration loop of ``lna_top`` closed on the core's 1 um
       Metal1 ring, and the block had no defined RF ground. The ground
       strap beside RFIN lay about 175 pH from L_S's ground end.
     - high
     - VSS pins on both sides of RFIN and RFOUT on the top edge. L_S's
       ground lead, the output tap's ground and C_REPLICA's plate reach
       them on a Metal5 riser, a Metal5 and TopMetal1 strap and a ground
       bar, and the core's ring is tied to that path at one point only.
       The returns are recorded with the other leads while the layout is
       drawn, and their L, R and mutual terms are computed from it.
     - ``tests/test_lna_layout.py`` (ground, signal, ground at both RF
       ports; every lead piece on its drawn metal; both returns reaching
       their pins with every Metal1 removed, and cut with the riser
       removed; lead mutuals against Grover's filament formula);
       ``python -m nargen.study.floorplan leads`` and ``returns``
       (lna_top datasheet, Section 9.2).
     - Fixed in the layout. With every lead, both returns and the K lines
       on the schematic, the worst S11 is -14.29 dB and the worst S21
       13.03 dB at the nine points, so the input was not re-centred. The
       rows after extraction wait for lna:pex:lna_top.
   * - R27
     - The spiral check's ring and loop search saw only Metal1 to
       TopMetal2, so a coil ring bridged over its opening on Activ
       passed, and a TopMetal1 frame inside a coil's marker was left out.
       A ring on VSS and a second label passed, a ring's net was probed at
       a bounding-box corner, a repeated coil parameter kept its last
       value, and L_G and L_D exchanged in place passed.
     - high
     - The loop search cuts Activ and GatPoly, joined to Metal1 through
       Cont, with the metals, and leaves out only each coil's own windings.
       A ring closed as drawn fails. A ring must reach VSS alone, its net
       is probed on the piece, a repeated parameter is refused, and each
       coil is tied to its instance by the nets its leads reach.
     - ``tests/test_rings.py`` and ``tests/test_spiral_check.py``: rings
       bridged on Metal1, Activ and GatPoly, each failing, the drawn ring
       passing; a TopMetal1 and a TopMetal2 frame inside the marker; a
       ring on two labels in both orders; an L-shaped ring; a repeated
       parameter; L_G and L_D exchanged in place.
     - Fixed.
   * - R28
     - The coupling table's second inductance was never tested.
     - medium
     - k held to M over the root of both inductances, computed apart
       from the pair search.
     - ``tests/test_coupling.py``: L_G and L_S in both orders, the
       inductances from the drawn-coil model.
     - Fixed. Passing the first coil's L twice fails the new tests.
   * - R29
     - CI time on two cores with every LNA row after extraction is not
       known.
     - medium
     - Bench lengths set from the times on the extracted netlist.
     - ``.ci/run`` on two cores.
     - Open until the own extraction of ``lna_top`` exists
       (lna:pex:lna_top). The bias benches were shortened on their RC
       extraction (lna_bias datasheet, Section 6).


6. Status
=========

R3, R8, R14 and R15 are covered, and S3, R12, R13, R17 to R28 are
fixed, R26 in the layout with its rows waiting for the extraction. R29 is
open. R10 and R11 are fixed on the schematic of ``lna_top`` and wait
for the ``s11`` row after extraction. R2, R7, R9 and S4 are covered on the
schematic, R2 with its ``spec:s21`` entry a listed miss and S4 with the
hand-over datasheet still to be written. R16 is partly covered, with the
crossings at 1.14 V still to run. R1, R4 and R5 are partly covered: R1 by
the trim sizing of ``lna_bias``, its two rows and the ``drain_current``
row on the schematic, R4 by the per-finger schematics and the sizing
study's C_gg comparison, R5 by the inductor model and the own extraction of
the read-back coils. R6 is covered by the layout of ``lna_top``, S1 is
partly covered by its placement, and S2 and the open part of S1 wait for
its own extraction.
Every row not fixed or covered, and the open part of each partly covered
row, is held on ``signoff/pending``, the pending list of the sign-off,
until the part of the work named in its status column is built and its
test or run passes.
