..
   ===========================================================================
   bias_study.rst   lna_bias reference, trim and start-up study
   ===========================================================================

==================
lna_bias datasheet
==================

``lna_bias`` sets the drain current of M1. A constant-gm reference (a beta
multiplier) makes I_REF, an NMOS copy at twice MN1 pulls 2 I_REF out of
``bias_mirror``, and ``bias_mirror`` delivers the same current at IOUT into
the replica MB. R_T, the resistor in the source of the wide NMOS, holds a
4-bit thermometer trim: a higher code shorts more segments, so R_T falls and
the current rises. M1 has 48 fingers and MB 2, so N = 24 and M1 needs about
167 uA at IOUT for its 4.0 mA. The trim is centred on that current at every
corner and temperature, and code 8 reaches it at tt, 27 C.


1. Circuit
==========

The ports are listed in the table below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDB
     - supply
     - 1.2 V bias supply
   * - VSS
     - ground
     - ptap rings and substrate
   * - TRIM0 to TRIM3
     - input
     - trim code, 0 or VDDB, TRIM3 is the MSB
   * - IOUT
     - output
     - bias current into the replica MB, held near 0.65 V

The devices are listed in the table below. Every transistor is written one
instance per finger.

.. list-table:: Devices
   :header-rows: 1

   * - Part
     - Device
     - Size
   * - PMOS pair, 1:1
     - sg13_lv_pmos
     - 8 fingers of 5/1 um a side, common centroid, one dummy each end
   * - MN1, MN2 (K = 4)
     - sg13_lv_nmos
     - 2 and 8 fingers of 4/2 um
   * - MN3, copy into ``bias_mirror``
     - sg13_lv_nmos
     - 4 fingers of 4/2 um (twice MN1)
   * - Dummies of the NMOS core
     - sg13_lv_nmos, every terminal on VSS
     - 1 finger of 4/2 um at each end of the row
   * - R0
     - rppd, 8 um wide
     - 198.2 ohm
   * - Trim segments 1 to 15
     - rppd, 8 um wide
     - 187.4, 175.2, 164.1, 153.7, 144.4, 135.6, 127.6, 120.4, 113.6,
       107.4, 101.7, 96.7, 92.0, 87.8, 84.3 ohm
   * - Triode part of R_T
     - sg13_lv_nmos, gate on VDDB
     - 2 fingers of 1/0.5 um, one at each end of net t15
   * - Trim switches
     - sg13_lv_nmos, one stack on shared diffusion
     - 8 fingers of 5/0.13 um each, one finger in each of 8 rows
   * - Thermometer decoder
     - static CMOS gates
     - 120 transistors, 60 NMOS of 1/0.13 um and 60 PMOS of 2/0.13 um
   * - Start-up
     - sg13_lv_pmos, sg13_lv_nmos
     - six 0.8/20 um PMOS in series, sense and kick NMOS of 1/0.5 um
   * - Supply decoupling
     - cap_cmim
     - 2 x 4 units of 8 um

The decoder forms two-bit thermometers of TRIM1:0 and TRIM3:2, and switch k
(k = 4h + l) closes when the high half is above h, or equals h and the low
half reaches l, so exactly the segments 1 to k are shorted at code k. Each
step therefore closes one more switch. ``tests/test_lna_bias.py`` settles the
decoder's transistors as switches and holds this for all 16 codes.

At tt, 27 C and code 8, the code that trims M1 there, an operating point
of the schematic with IOUT held at 0.65 V gives I_REF of 86.6 uA (the drop
across R0 over its 198.2 ohm), and MN3 doubles it. The two reference
branches therefore draw about 0.17 mA instead of the 0.4 mA that the plan's
budget allows. R_T is then about twice as large, which keeps the smallest
segment well above the resistance of its switch.


2. Untrimmed spread
===================

The output current was simulated on the schematic at tt, ss and ff and at
-40, 27 and 125 C, at every code, with ``python -m nargen.study.trim
report``. The same segments were run twice: with the triode NMOS in R_T, and
with R_T of rppd only, R0 re-sized to 1319.6 ohm so that code 10 gives
166.7 uA (4.0 mA / 24) at tt, 27 C. The results are given in the table
below, in uA at IOUT.

.. list-table:: Output current at codes 0, 10 and 15
   :header-rows: 1

   * - Point
     - Triode in R_T, 0 / 10 / 15
     - rppd only, 0 / 10 / 15
   * - tt, -40 C
     - 78.1 / 187.2 / 289.9
     - 63.0 / 127.8 / 180.4
   * - tt, 27 C
     - 91.4 / 197.5 / 277.5
     - 81.5 / 166.7 / 235.1
   * - tt, 125 C
     - 109.6 / 200.1 / 247.3
     - 117.0 / 234.6 / 294.3
   * - ss, -40 C
     - 66.6 / 163.3 / 255.7
     - 52.9 / 108.2 / 153.4
   * - ss, 27 C
     - 78.6 / 172.6 / 244.2
     - 68.9 / 141.8 / 200.6
   * - ss, 125 C
     - 94.9 / 175.2 / 217.1
     - 99.5 / 200.8 / 255.1
   * - ff, -40 C
     - 91.2 / 211.2 / 320.3
     - 75.6 / 152.0 / 213.4
   * - ff, 27 C
     - 105.9 / 222.2 / 307.6
     - 97.2 / 197.4 / 276.7
   * - ff, 125 C
     - 126.2 / 225.2 / 276.4
     - 139.2 / 275.7 / 339.4
   * - spread at code 10
     - 1.379
     - 2.549

With R_T of rppd only, the current at code 10 rises 1.8 times from -40 C
to 125 C at each corner, as the plan's rough reference did. The triode NMOS, whose
resistance follows 1/mobility, cancels most of that, and the spread that
remains is mostly process (ss to ff).

The current follows I = a R_T^-n. A fit over the 16 codes, with the
unseen series resistance (triode NMOS and switches) as a second free
parameter, gives n = 1.48 to 1.54 at -40 C and 1.73 to 1.78 at 27 C. At
125 C the triode NMOS carries most of R_T at the high codes, the current
flattens there, and the fit (n = 3.1 to 3.4) describes that flattening
rather than a power law.


3. Replica ratio and mismatch
=============================

M1 has 48 fingers of 2/0.13 um, and the ratio of M1 to MB is a ratio of
finger counts, so MB is a whole number of M1's fingers. N = 20 would need
2.4 fingers. N = 16 (MB of 3 fingers) would need 250 uA, which code 15 does
not reach at ss, 125 C. N = 24 puts MB at 2 fingers and needs about 167 uA.

MB's drain is held at M1's drain voltage by its own cascode MBC, 2 fingers
with its gate on VDDA as M2's. R_B (10 kohm) carries no DC current, so M1's
gate sits at MB's gate. ``python -m nargen.study.replica`` simulates MB,
MBC, M1 and M2 as drawn, with L_S as its model series resistance, and
reads I_D1 / IOUT at the nine points. The results are given in the table
below.

.. list-table:: Replica ratio and target at IOUT
   :header-rows: 1

   * - Figure
     - Value
   * - I_D1 / IOUT over the nine points
     - 23.19 (ss, -40 C) to 24.22 (ff, 125 C)
   * - IOUT that gives 4.0 mA
     - 165.2 uA (ff, 125 C) to 172.5 uA (ss, -40 C)

The 1-sigma die mismatch of I_D1 at a held code has two parts: the
replica (MB, MBC, M1 and M2 at a fixed IOUT) and IOUT itself, the output
of ``lna_bias`` at that code. ``python -m nargen.study.trim mismatch``
runs both over seeds 1 to 40 with the kit's mismatch models at each of
the nine points, reads IOUT's spread at every code, and adds the two in
quadrature at the code chosen at that point. The results are given in
the table below, from that run.

.. list-table:: Mismatch at the code of each point, 1-sigma over mean
   :header-rows: 1

   * - Point
     - Code
     - IOUT
     - Replica
     - I_D1 at a held code
   * - tt, -40 C
     - 9
     - 2.36 %
     - 4.26 %
     - 4.87 %
   * - tt, 27 C
     - 8
     - 1.99 %
     - 3.95 %
     - 4.42 %
   * - tt, 125 C
     - 7
     - 1.59 %
     - 3.34 %
     - 3.70 %
   * - ss, -40 C
     - 11
     - 2.30 %
     - 4.16 %
     - 4.75 %
   * - ss, 27 C
     - 10
     - 1.95 %
     - 3.87 %
     - 4.34 %
   * - ss, 125 C
     - 9
     - 1.57 %
     - 3.31 %
     - 3.66 %
   * - ff, -40 C
     - 7
     - 2.41 %
     - 4.32 %
     - 4.95 %
   * - ff, 27 C
     - 6
     - 2.03 %
     - 3.97 %
     - 4.46 %
   * - ff, 125 C
     - 4
     - 1.65 %
     - 3.31 %
     - 3.69 %

The greatest is 4.95 % at ff, -40 C, and the trim sizing takes 5.0 % as the
1-sigma of I_D1, in place of the plan's assumed 3.7 %; the same run prints
that 5.0 % covers the greatest, and it exits with 1 where it does not. The spread is largest at -40 C at each
corner, and the spread of IOUT falls with the code, from 2.96 to 3.31 % at code 0 at -40 C to 1.84 to 1.95 % at code 15.
With 40 seeds the standard error of a 1-sigma figure is about 11 % of it,
so the 0.05 % between 4.95 % and 5.0 % is well inside the uncertainty of
the measurement. The row ``drain_current_mismatch`` of ``lna_top``, where
each of 120 seeds is trimmed on its own, is the check of the die's
current, and it holds every seed (lna_top datasheet, Section 5).

With the reference NMOS at 2/1 um, IOUT's spread at ss, -40 C, code 10 was
3.88 % and I_D1's 5.69 % (the functions of ``python -m nargen.study.trim
mismatch`` at that point, run on the schematic of the earlier design,
commit 3b2fc15). With 5.69 % and that
design's spread of 1.343, the span rule of Section 4 needs 2.179 at every
point, and from the ratio of the log spans at ff, 125 C and ss, -40 C the
steps at ss, -40 C would have had to be about 9.6 %, over the 9.5 % that
the sizing allows (an estimate, not a run). MN1, MN2 and MN3 at 4/2 um, four times the area at the same W/L,
gave 2.37 % there, and the PMOS pair at 10/2 um as well gave 2.13 % (the
same functions on each variant, seeds 1 to 40, with the segments of the
earlier design), so only the NMOS were changed. Both variants were edits of
the schematic for this study, and the PMOS one is not kept in the
repository. At tt, 27 C the reference with its NMOS at 2/1 um gave 5.10 % at
code 8.


4. Trim range and centring
==========================

The span of the 16 codes must be at least 1.1 times the spread of I_D1 over
the nine points, widened at each end by 3 sigma of die mismatch. The budget
is given in the table below.

.. list-table:: Span budget
   :header-rows: 1

   * - Term
     - Factor
   * - spread at code 10 over nine points
     - 1.379
   * - replica allowance (ratio range 23.19 to 24.22)
     - 1.045
   * - mismatch, (1 + 3 x 5.0 %) / (1 - 3 x 5.0 %)
     - 1.353
   * - widened spread
     - 1.950
   * - span needed (x 1.1)
     - 2.145

A span alone does not place the target inside it. At each of the nine
points, code 0 must lie at least 3 sigma below the target current of that
point and code 15 at least 3 sigma above it, so that a die whose MB sits
3 sigma off can still be trimmed. The segments were sized with ``python -m
nargen.study.trim size`` for equal steps of 9.35 % at ss, -40 C, where the
steps are largest, and R0 was then moved until the margins at the two ends
were equal. The span, steps and centring at each point are given in the
table below, from the report of Section 2.

.. list-table:: Span, steps and centring (schematic)
   :header-rows: 1

   * - Point
     - Span
     - Steps
     - Code
     - Code 0, code 15 against target
   * - tt, -40 C
     - 3.712
     - 9.12 to 9.18 %
     - 9
     - -54.6 %, +68.4 %
   * - tt, 27 C
     - 3.037
     - 6.69 to 8.44 %
     - 8
     - -46.5 %, +62.4 %
   * - tt, 125 C
     - 2.256
     - 3.74 to 7.15 %
     - 7
     - -34.9 %, +46.9 %
   * - ss, -40 C
     - 3.842
     - 9.38 to 9.41 %
     - 11
     - -61.4 %, +48.3 %
   * - ss, 27 C
     - 3.108
     - 6.81 to 8.60 %
     - 10
     - -54.2 %, +42.3 %
   * - ss, 125 C
     - 2.288
     - 3.79 to 7.27 %
     - 9
     - -44.1 %, +27.9 %
   * - ff, -40 C
     - 3.510
     - 8.67 to 8.84 %
     - 7
     - -46.8 %, +86.8 %
   * - ff, 27 C
     - 2.905
     - 6.41 to 8.16 %
     - 6
     - -37.6 %, +81.4 %
   * - ff, 125 C
     - 2.191
     - 3.66 to 6.90 %
     - 4
     - -23.6 %, +67.3 %

Every span is above 2.145, every step lies between 1 % and 9.5 %, and the
least margin beyond 3 sigma (15.0 %), as a log ratio, is 10.7 % under
code 0 at ff, 125 C and 10.6 % over code 15 at ss, 125 C.
``tests/test_trim_sizing.py`` runs the same sweep in ``make test`` and
holds the span, the steps and the centring, with a case just past the
centring limit. With R_T of rppd only, the span needed is 3.964 and no
point reaches it, so that form could not be trimmed.

The code of each point here is the one nearest that point's target, from
the schematic of ``lna_bias`` alone. The calibration of ``lna_top`` picks
its code on I(VDDA) and gives the same code at each point except ss,
125 C, where it picks 10 (lna_top datasheet, Section 5).


5. Supply sensitivity
=====================

``python -m nargen.study.trim supply`` holds the code and moves VDDB from
1.2 V to 1.14 and 1.26 V at the nine points. The change of IOUT is given in
the table below for codes 0, 10 and 15.

.. list-table:: Change of IOUT for VDDB of 1.14 and 1.26 V, in %
   :header-rows: 1

   * - Point
     - Code 0
     - Code 10
     - Code 15
   * - tt, -40 C
     - -6.02 / +5.70
     - -8.82 / +8.41
     - -11.52 / +11.44
   * - tt, 27 C
     - -5.87 / +5.55
     - -8.95 / +8.65
     - -11.35 / +11.38
   * - tt, 125 C
     - -6.02 / +5.72
     - -9.31 / +9.17
     - -11.26 / +11.47
   * - ss, -40 C
     - -6.64 / +6.29
     - -9.81 / +9.41
     - -12.82 / +12.87
   * - ss, 27 C
     - -6.42 / +6.08
     - -9.85 / +9.58
     - -12.47 / +12.64
   * - ss, 125 C
     - -6.50 / +6.19
     - -10.08 / +9.99
     - -12.14 / +12.47
   * - ff, -40 C
     - -5.49 / +5.19
     - -7.85 / +7.45
     - -10.15 / +9.93
   * - ff, 27 C
     - -5.39 / +5.09
     - -8.07 / +7.75
     - -10.16 / +10.07
   * - ff, 125 C
     - -5.60 / +5.31
     - -8.55 / +8.36
     - -10.32 / +10.38

The change grows with the code because the triode NMOS, whose gate sits on
VDDB, carries a larger share of R_T as the segments are shorted. At code 0,
where the rppd string carries most of R_T, the change is 5.9 % at tt, 27 C,
and it rises to 11.4 % at code 15. A 5 % move of VDDB therefore moves I_D1
by 5 to 13 %, more than the drain_current row's window of 5 %, and a die
must be trimmed at the supply it runs at.

Three changes were simulated on the schematic for this and not kept. Each
was an edit of ``nargen.blocks.lna_bias`` for the study, so no command in
the repository repeats it:

- The core and mirror devices at L = 2 um: ``python -m nargen.study.trim
  supply`` on that variant gave 8.70 % at code 10, tt, 27 C against 9.44 %
  with every device at L = 1 um, but ``python -m nargen.study.trim held``
  showed the held-code drift over temperature doubled to about 10 % at ff,
  so the longer devices were dropped. The reference NMOS alone were later
  made 4/2 um for their mismatch (Section 3), which gives the 8.95 % of the
  table above and the held-code drift of Section 9.
- The triode gate on n1, the gate node of MN1: the operating point found a
  second state near 3.5 uA, which the start-up circuit does not leave.
- The triode gate on a diode fed from the reference: the same low-current
  state appeared.

The sensitivity is therefore unchanged in kind, and design review R16
records it.


6. Start-up
===========

A stack of six weak PMOS pulls the kick node up while the loop carries no
current, and the kick NMOS then pulls the PMOS gates down. Once MN1
conducts, the sense NMOS holds the kick node near VSS. The stack's current
is the start-up branch's standing cost.

The startup bench ramps VDDB from 0 to 1.2 V in 1 us at codes 0 and 15 and
holds IOUT against the operating point of the same corner and code, solved
beforehand with the loop's nodes set near their running values. The branch
current is read through replicas of the stack and of the kick device, and
I_REF through a replica of MN1, each driven by the DUT's own node voltages.
``tests/test_lna_bias.py`` holds the replica sizes to the schematic's.

Both bias benches were shortened on the RC extraction, where one run of
each had taken about 150 s and 350 s. The dac bench sets the codes by
``alter`` on the trim sources without ``reset``, so one die serves all 16
codes, and both benches skip the plain Newton attempt that every
operating point of the reference follows with gmin stepping anyway
(``.option noopiter``). The startup bench steps at most 100 ns in place of
10 ns. At tt, 27 C on the RC extraction a dac run then took 38 s, with
every current equal to the printed digits, and a startup run at tt, -40 C
took 40 s, with settling times within 0.03 us of the 10 ns run.


7. Sign-off results
===================

``signoff run signoff/lna.toml`` judges the four rows on Magic's RC
extraction of the layout of Section 8 (``parasitics = "rc"``). The worst
figures at the nine points are given in the table below, from the
sign-off's dac and startup runs of ``signoff run signoff/lna.toml`` at
commit 8d033a3.

.. list-table:: Rows after RC extraction
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
   * - calibration (dac.step_min_pct)
     - at least 1 %
     - 3.814 %
     - ff, 125 C
   * - calibration_resolution (dac.step_max_pct)
     - at most 10 %
     - 9.679 %
     - ss, -40 C
   * - startup (startup.settle_us)
     - at most 20 us
     - 1.554 us
     - ss, -40 C
   * - startup_off (startup.branch_pct)
     - at most 1 %
     - 0.724 %
     - ss, -40 C

The largest step is 0.27 % above the schematic's 9.41 % at ss, -40 C,
because code 15 reaches the triode finger at the stack directly while
code 14 reaches it over the t15 tap, so the last step gains a little.
With TRIM2 tied to VSS inside the decoder (the planted fault
``trim_bit_stuck``), code 4 falls back to code 0 and the smallest step is
-23.49 % at ss, -40 C in the same run, so spec:calibration fails as it
must.

The output current at tt, 27 C is given at every code in the table below,
on the schematic, on the C-only extraction that the sign-off made before
and on the RC extraction. The figures come from ``signoff sim CONFIG dac
--corner tt --at temp=27``, with ``--schematic`` for the first column and
with a copy of ``signoff/lna.toml`` without ``parasitics`` on ``lna_bias``
for the second.

.. list-table:: IOUT at tt, 27 C (uA)
   :header-rows: 1

   * - Code
     - Schematic
     - C-only extraction
     - RC extraction
     - RC against schematic
   * - 0
     - 91.406
     - 91.406
     - 90.512
     - -0.98 %
   * - 1
     - 99.118
     - 99.118
     - 98.060
     - -1.07 %
   * - 2
     - 107.405
     - 107.406
     - 106.212
     - -1.11 %
   * - 3
     - 116.296
     - 116.296
     - 114.965
     - -1.14 %
   * - 4
     - 125.812
     - 125.812
     - 124.316
     - -1.19 %
   * - 5
     - 136.002
     - 136.002
     - 134.335
     - -1.23 %
   * - 6
     - 146.871
     - 146.871
     - 145.000
     - -1.27 %
   * - 7
     - 158.434
     - 158.434
     - 156.345
     - -1.32 %
   * - 8
     - 170.744
     - 170.744
     - 168.442
     - -1.35 %
   * - 9
     - 183.786
     - 183.786
     - 181.280
     - -1.36 %
   * - 10
     - 197.581
     - 197.581
     - 194.825
     - -1.39 %
   * - 11
     - 212.125
     - 212.125
     - 209.120
     - -1.42 %
   * - 12
     - 227.439
     - 227.439
     - 224.151
     - -1.45 %
   * - 13
     - 243.476
     - 243.477
     - 239.901
     - -1.47 %
   * - 14
     - 260.196
     - 260.196
     - 256.298
     - -1.50 %
   * - 15
     - 277.599
     - 277.599
     - 274.040
     - -1.28 %

The span, code 15 over code 0, is 3.0370 on the schematic and 3.0277 on
the RC extraction, 0.31 % less. The first RC extraction of the earlier
folded layout read 72.83, 100.19 and 127.18 uA at codes 0, 8 and 15, 20 to
54 % low, because each tap reached its switch over 170 to 257 ohm of
channel and spine.

Shorting groups of the RC netlist's resistors at tt, 27 C shows where the
rest goes. With every wire resistor shorted the extraction reads 0.13 % to
0.83 % above the schematic, from the devices as drawn. The share of each
group is given in the table below, as the fall of IOUT when only that
group keeps its resistors, at codes 0, 8, 14 and 15. The figures come
from runs of the sign-off's dac deck on copies of the RC netlist of commit
8d033a3 with the other resistors set to 0.01 ohm; the edited copies are
not kept.

.. list-table:: Fall of IOUT by net group at tt, 27 C
   :header-rows: 1

   * - Group
     - Code 0
     - Code 8
     - Code 14
     - Code 15
   * - string joints and taps, t1 to t14
     - 1.06 %
     - 1.02 %
     - 0.35 %
     - 0.05 %
   * - end nets t0 and t15
     - 0.40 %
     - 0.42 %
     - 0.52 %
     - 0.45 %
   * - nr
     - 0.15 %
     - 0.23 %
     - 0.28 %
     - 0.28 %
   * - VDDB
     - 0.08 %
     - 0.15 %
     - 0.24 %
     - 0.26 %
   * - VSS
     - 0.11 %
     - 0.19 %
     - 0.30 %
     - 0.32 %

The joints cost most at the low codes, where the current passes every
joint of the string; most of each joint is the contact bar of the two
rppd heads, which Magic counts on top of the end resistance of the kit's
model. The end nets hold the contacts of the triode's 1 um fingers, and
the supplies carry about six times I_REF through their pads.

The span of the RC extraction at each of the nine points is given in the
table below, from the same sign-off run, against the 2.145 that the trim
needs (Section 4).

.. list-table:: Span after RC extraction
   :header-rows: 1

   * - Point
     - Code 0 (uA)
     - Code 15 (uA)
     - Span
   * - tt, -40 C
     - 77.419
     - 286.148
     - 3.696
   * - tt, 27 C
     - 90.512
     - 274.040
     - 3.028
   * - tt, 125 C
     - 108.462
     - 244.572
     - 2.255
   * - ss, -40 C
     - 65.946
     - 251.861
     - 3.819
   * - ss, 27 C
     - 77.774
     - 240.775
     - 3.096
   * - ss, 125 C
     - 93.890
     - 214.648
     - 2.286
   * - ff, -40 C
     - 90.501
     - 317.002
     - 3.503
   * - ff, 27 C
     - 104.894
     - 304.260
     - 2.901
   * - ff, 125 C
     - 124.869
     - 273.538
     - 2.191

Every span is above 2.145, and the least, 2.191 at ff, 125 C, equals the
schematic's to its printed digits.

The resistance in series with R_T at code 15 is read from the RC netlist
by ``python -m nargen.checks.trim_wiring NETLIST``, net by net from one
device's terminals to the next: MN2's sources to R0 (nr), R0 to the first
switch (t0), each switch to the next (t1 to t14) and the last switch to
the triode (t15). On the extraction of commit 8d033a3 it reads 3.073 ohm
on nr, 1.136 ohm on t0, nothing between the switches, which share their
diffusion, and 3.760 ohm on t15, 7.97 ohm in all. The bound is 11 ohm:
IOUT follows R_T to about the -1.2 power and R_T is about 1364 ohm at
code 15, so 11 ohm costs about 1 % of IOUT there. The sums include each
device's own contacts as Magic draws them. ``tests/test_trim_wiring.py``
extracts the built block and holds the sum under the bound, with netlists
just inside and just past it and garbled netlists that must fail. It also
compares Magic's resistance of one strap with a hand figure: a Metal1
strap 20.44 um long and 0.5 um wide between the heads of two rppd bars of
2 um reads 10.22 ohm, against 9.50 ohm for 40.9 squares at 0.110 ohm and
one 15 ohm poly contact counted as six Cont squares in each head.


8. Layout
=========

The block is drawn in three parts from the bottom up: the decoder in two
rows, the trim region, and the upper row, with the ports on the top edge.
Every wire that carries DC is a plate or a strap of its own, and the
Metal3 channels carry only the decoder's nets and the gates of the
switches. The parts are listed in the table below.

.. list-table:: Parts of the layout
   :header-rows: 1

   * - Part
     - Contents
     - Rings
   * - Decoder rows 1 and 2
     - the NMOS and the PMOS of the decoder gates of codes 1 to 6 with
       the two-bit thermometers, and of codes 7 to 15, each row with its
       channel above; supply sources go straight down to their own ring
     - ptap for the NMOS, ntap for the PMOS
   * - Trim region
     - the string along the bottom with t0 at its left end, the switch
       stack over its middle, R0 and one triode finger on the stack's end
       plates, the second triode finger on the string's end joint, and
       the core row (the start-up pair, MN2, MN1 and MN3 between two
       dummies) with its VSS bus to the right of the stack
     - one ptap ring round the region, and one round the stack, R0 and the
       first triode finger
   * - Gate channel
     - the 15 switch gates from the top of the stack to the spines
     - none
   * - Upper row
     - the six weak start-up PMOS, the PMOS pair over MN2 and MN1, and
       ``bias_mirror`` with its input over MN3's drain
     - ntap for each PMOS group, and the block's own rings

The switches form one stack of eight rows of 15 fingers on shared
diffusion, so that switch k lies between nodes t(k-1) and t(k) with no
metal in the path of the current when it is closed. Every node is a
column of diffusion regions strapped on Metal1, Metal2 and Metal3 over
the 43.5 um of the rows. The cuts along a column keep 0.25 um apart,
because Magic joins cuts closer than 0.22 um into one contact, and the
upper metals of a column would then carry little of its current. Each
joint reaches its column over 3.0 to 4.4 ohm (``python -m
nargen.checks.trim_wiring NETLIST --taps`` on the RC extraction of commit
8d033a3), and only the code that ends on that joint passes it. Each tap
leaves its column on Metal4, is doubled on Metal3 (and on Metal5 on the
right, where the codes above 7 run) from the stack's ring outward, and
drops onto its joint, whose heads carry a lip of Metal1 and Metal2. The
taps keep nested levels, the outer joints higher, so no tap crosses
another. R0 is 8 um wide and its upper head lies on the left end plate.
nr runs from its lower head over the stack to MN2's source rail on Metal4
and Metal5. The triode's two 1 um fingers sit one on each end of t15, so
code 15 reaches the first directly from the stack and the lower codes the
second directly from the string's end joint. This trim was kept over one
whose switches carry no current, because it needs no change of the
schematic that the trim study sized, and its wiring holds IOUT within
1.5 % of the schematic (Section 7).

A net in more than one channel leaves each channel on Metal3 to a Metal4
spine in a column to the right of the parts, and a Via3 joins track and
spine. n1, n2, ncopy, kick and the triode's gate rise from the core row to
the upper row straight up on Metal2 across the gate channel. VDDB runs
from its pad along the top edge on Metal1 and Metal2 to each ring of the
upper row, and the pair's source rail has its own feed on TopMetal1 from
the pad, so the mirror's current does not drop across the pair's supply.
VSS runs from its pad down to the trim region's bus on Metal1 and Metal2
and on TopMetal1 to the bus under MN1 and MN3. The decoder's rings, which
carry no DC, reach VSS up the left edge on Metal2 and VDDB up the right on
Metal5. IOUT runs to its pad on Metal5. The decap lies over the taps of
the string's left half, its lower plate tied to the region's ring and its
upper plate to VDDB on TopMetal1.

The cell is 206.08 um wide and 139.655 um high, an aspect ratio of 1.48,
and its lower left corner is at the origin. Its area is 28780 um2 (figure
``lna_bias.area_um2`` of the sign-off run of commit 8d033a3), against
31180 um2 for the earlier fold.

Every port has a Metal3 pad on the top edge, 2.5 um high, 4 um wide for
VDDB and VSS and 1 um wide for the others. The pads are given in the table
below, in the cell's own coordinates. A wire can land on a pad from above,
because no other Metal3 of the block comes within 0.21 um of the pads'
lower edge.

.. list-table:: Port pads on Metal3 (um)
   :header-rows: 1

   * - Port
     - x0
     - x1
     - y0
     - y1
   * - VDDB
     - 185.08
     - 189.08
     - 137.155
     - 139.655
   * - VSS
     - 191.08
     - 195.08
     - 137.155
     - 139.655
   * - TRIM0
     - 197.08
     - 198.08
     - 137.155
     - 139.655
   * - TRIM1
     - 199.08
     - 200.08
     - 137.155
     - 139.655
   * - TRIM2
     - 201.08
     - 202.08
     - 137.155
     - 139.655
   * - TRIM3
     - 203.08
     - 204.08
     - 137.155
     - 139.655
   * - IOUT
     - 205.08
     - 206.08
     - 137.155
     - 139.655

TopMetal2 is not used in the cell. Metal5 and TopMetal1 carry the supply
feeds, nr, IOUT, the doubled right taps and the decap, so a wire of
``lna_top`` must not pass over the block on these layers.


9. Held code over temperature
=============================

A tester trims a die once, at 27 C, and the die keeps that code while it
warms or cools (second review, case 4). ``python -m nargen.study.trim held``
runs the dac bench on the schematic at tt, ss and ff from -40 C to 125 C in
steps of 15 C and at 27 C, picks at 27 C the code whose IOUT lies nearest
166.7 uA (4.0 mA / 24), and holds it. The current at each temperature is
given in the table below as a share of 166.7 uA, from that run.

.. list-table:: IOUT with the 27 C code held, in % of 166.7 uA
   :header-rows: 1

   * - Temperature
     - tt, code 8
     - ss, code 10
     - ff, code 6
   * - -40 C
     - -5.66
     - -2.04
     - -9.23
   * - -10 C
     - -1.74
     - +0.90
     - -4.78
   * - 27 C
     - +2.43
     - +3.57
     - +0.35
   * - 65 C
     - +5.63
     - +5.08
     - +4.82
   * - 95 C
     - +7.32
     - +5.41
     - +7.65
   * - 125 C
     - +8.32
     - +5.09
     - +9.86

The triode NMOS in R_T holds the drift far under the 35 % rise that the
plan's rough reference would give, but the drift depends on the code. The
current rises with temperature at the low code of a fast die by 9.5 % from
27 C to 125 C, and falls by 9.5 % from 27 C to -40 C at ff. With the
offset of the 27 C code from 166.7 uA added, a held code leaves the
drain_current row's window of 5 % about the target at ff below -10 C and
above 65 C (from -9.23 % at -40 C to +9.86 % at 125 C), at tt below -25 C
and above 50 C, and at ss above 50 C. Before the reference NMOS were made
4/2 um and the segments sized again (Section 3), the held code left the
window at ff above 35 C, at tt below 20 C and at ss below 5 C (the same
command on the earlier design); the change moves both the drift and the
offset of the 27 C code.

A code found at 27 C may already be up to half a step off the target, so a
die is only sure to stay in the window while it drifts by less than 5 % less
half the largest step at 27 C. That margin is 0.70 % at ss, 0.78 % at tt and
0.92 % at ff. Of the swept points, the held current stays within it from
20 C to 35 C at ss and tt and from 20 C to 27 C at ff, so a die trimmed at
27 C is sure to stay in the window only over that range, to the spacing of
this schematic run.

These figures are of ``lna_bias`` alone, on the schematic, for a die
without mismatch. The temperature drift of the copy from MB into M1 and of
the replica is not in them. The held-code sweep of I(VDDA) on ``lna_top``,
which sets the re-trim rule, is in the lna_top datasheet, Section 7.
