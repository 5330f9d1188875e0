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
     - 2 and 8 fingers of 2/1 um
   * - MN3, copy into ``bias_mirror``
     - sg13_lv_nmos
     - 4 fingers of 2/1 um (twice MN1)
   * - R0
     - rppd, 2 um wide
     - 192.7 ohm
   * - Trim segments 1 to 15
     - rppd, 8 um wide
     - 179.6, 168.0, 157.5, 147.7, 138.9, 130.7, 123.1, 116.3, 109.9,
       104.0, 98.9, 94.2, 89.8, 86.3, 83.2 ohm
   * - Triode part of R_T
     - sg13_lv_nmos, gate on VDDB
     - 2 fingers of 1/0.5 um
   * - Trim switches
     - sg13_lv_nmos
     - 8 fingers of 5/0.13 um each
   * - Thermometer decoder
     - static CMOS gates
     - 108 transistors, NMOS 1/0.13 um, PMOS 2/0.13 um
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

The reference runs at I_REF of about 85 uA at the code that trims M1, and
MN3 doubles it, so the two reference branches draw about 0.17 mA instead of
the 0.4 mA that the plan's budget allows. R_T is then about twice as large, which keeps the smallest
segment well above the resistance of its switch.


2. Untrimmed spread
===================

The output current was simulated on the schematic at tt, ss and ff and at
-40, 27 and 125 C, at every code, with ``python -m nargen.study.trim
report``. The same segments were run twice: with the triode NMOS in R_T, and
with R_T of rppd only, R0 re-sized to 1328.9 ohm so that code 10 again gives
the same current at tt, 27 C. The results are given in the table below, in
uA at IOUT.

.. list-table:: Output current at codes 0, 10 and 15
   :header-rows: 1

   * - Point
     - Triode in R_T, 0 / 10 / 15
     - rppd only, 0 / 10 / 15
   * - tt, -40 C
     - 83.2 / 193.4 / 295.1
     - 66.5 / 130.8 / 182.4
   * - tt, 27 C
     - 95.4 / 199.1 / 275.3
     - 84.4 / 166.6 / 231.2
   * - tt, 125 C
     - 112.1 / 197.7 / 241.6
     - 118.9 / 228.3 / 285.3
   * - ss, -40 C
     - 70.2 / 167.8 / 259.7
     - 55.2 / 109.9 / 154.1
   * - ss, 27 C
     - 81.3 / 173.0 / 241.2
     - 70.8 / 140.8 / 196.2
   * - ss, 125 C
     - 96.4 / 172.1 / 211.3
     - 100.5 / 194.4 / 246.3
   * - ff, -40 C
     - 97.9 / 219.6 / 327.7
     - 80.5 / 156.7 / 217.1
   * - ff, 27 C
     - 111.2 / 225.4 / 307.1
     - 101.4 / 198.6 / 273.7
   * - ff, 125 C
     - 129.9 / 223.9 / 271.6
     - 142.4 / 269.7 / 330.4
   * - spread at code 10
     - 1.343
     - 2.455

With R_T of rppd only, the current rises 1.7 times from -40 C to 125 C at
each corner, as the plan's rough reference did. The triode NMOS, whose
resistance follows 1/mobility, cancels most of that, and the spread that
remains is mostly process (ss to ff).

The current follows I = a R_T^-n. A fit over the 16 codes, with the
unseen series resistance (triode NMOS and switches) as a second free
parameter, gives n = 1.49 to 1.57 at -40 C and 1.74 to 1.81 at 27 C. At
125 C the triode NMOS carries most of R_T at the high codes, the current
flattens there, and the fit (n = 3.4 to 3.5) describes that flattening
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
   * - 1-sigma of I_D1 at a fixed IOUT (MB, MBC, M1, M2), tt, 27 C
     - 3.95 % (3.87 % at ss, 3.97 % at ff)
   * - 1-sigma of IOUT (lna_bias), tt, 27 C, at code 10
     - 3.01 %
   * - the same at code 8, the code chosen at tt, 27 C
     - 3.22 %
   * - 1-sigma of I_D1 at a held code, both together, at code 10
     - 4.97 %
   * - the same at code 8
     - 5.10 %

The mismatch figures come from 40 seeds each with the kit's mismatch
models (``python -m nargen.study.replica`` and ``python -m
nargen.study.trim mismatch``, which prints every code), and add in
quadrature. The spread of IOUT falls from 4.04 % at code 0 to 2.42 % at
code 15 as V_GS - V_T of the core devices rises. The trim sizing takes
5.0 % as the 1-sigma MB mismatch, in place of the plan's assumed 3.7 %.
That figure was taken at code 10, while the code chosen at tt, 27 C is 8,
where the two together give 5.10 %. With 5.10 % the centring margins of
Section 4 fall from 7.8 and 7.9 % to 7.5 and 7.6 %, but the span needed
rises from 2.089 to 2.101, which the span at ff, 125 C (2.091) misses by
0.5 %. The trim is not sized again here, and the pending row
``nargen:study:trim_sigma`` holds it.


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
     - 1.343
   * - replica allowance (ratio range 23.19 to 24.22)
     - 1.045
   * - mismatch, (1 + 3 x 5.0 %) / (1 - 3 x 5.0 %)
     - 1.353
   * - widened spread
     - 1.899
   * - span needed (x 1.1)
     - 2.089

A span alone does not place the target inside it. At each of the nine
points, code 0 must lie at least 3 sigma below the target current of that
point and code 15 at least 3 sigma above it, so that a die whose MB sits
3 sigma off can still be trimmed. The segments were sized with ``python -m
nargen.study.trim size`` for equal steps of 9.2 % at ss, -40 C, where the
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
     - 3.548
     - 8.76 to 8.87 %
     - 9
     - -51.7 %, +71.4 %
   * - tt, 27 C
     - 2.887
     - 6.37 to 8.07 %
     - 8
     - -44.2 %, +61.0 %
   * - tt, 125 C
     - 2.155
     - 3.61 to 6.75 %
     - 7
     - -33.4 %, +43.6 %
   * - ss, -40 C
     - 3.698
     - 9.08 to 9.15 %
     - 10
     - -59.3 %, +50.5 %
   * - ss, 27 C
     - 2.968
     - 6.52 to 8.27 %
     - 10
     - -52.6 %, +40.6 %
   * - ss, 125 C
     - 2.191
     - 3.69 to 6.89 %
     - 10
     - -43.2 %, +24.4 %
   * - ff, -40 C
     - 3.348
     - 8.31 to 8.52 %
     - 7
     - -42.9 %, +91.2 %
   * - ff, 27 C
     - 2.761
     - 6.08 to 7.79 %
     - 6
     - -34.4 %, +81.2 %
   * - ff, 125 C
     - 2.091
     - 3.49 to 6.51 %
     - 4
     - -21.4 %, +64.4 %

Every span is above 2.089, every step lies between 1 % and 9.5 %, and the
least margin beyond 3 sigma (15.0 %), as a log ratio, is 7.8 % under
code 0 at ff, 125 C and 7.9 % over code 15 at ss, 125 C. ``tests/test_trim_sizing.py``
runs the same sweep in ``make test`` and holds the span, the steps and the
centring, with a case just past the centring limit. With R_T of rppd only,
the span needed is 3.817 and no point reaches it, so that form could not
be trimmed.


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
     - -6.56 / +6.25
     - -9.35 / +9.00
     - -12.05 / +12.08
   * - tt, 27 C
     - -6.39 / +6.08
     - -9.42 / +9.18
     - -11.74 / +11.88
   * - tt, 125 C
     - -6.47 / +6.19
     - -9.65 / +9.57
     - -11.43 / +11.70
   * - ss, -40 C
     - -7.27 / +6.94
     - -10.45 / +10.12
     - -13.47 / +13.69
   * - ss, 27 C
     - -7.02 / +6.69
     - -10.39 / +10.19
     - -12.93 / +13.23
   * - ss, 125 C
     - -7.01 / +6.72
     - -10.45 / +10.44
     - -12.34 / +12.75
   * - ff, -40 C
     - -5.95 / +5.65
     - -8.32 / +7.95
     - -10.61 / +10.48
   * - ff, 27 C
     - -5.84 / +5.55
     - -8.49 / +8.21
     - -10.54 / +10.52
   * - ff, 125 C
     - -6.01 / +5.72
     - -8.87 / +8.73
     - -10.50 / +10.63

The change grows with the code because the triode NMOS, whose gate sits on
VDDB, carries a larger share of R_T as the segments are shorted. At code 0,
where the rppd string carries most of R_T, the change is 6.4 % at tt, 27 C,
and it rises to 11.7 % at code 15. A 5 % move of VDDB therefore moves I_D1
by 6 to 13 %, more than the drain_current row's window of 5 %, and a die
must be trimmed at the supply it runs at.

Three changes were simulated on the schematic and not kept:

- The core and mirror devices at L = 2 um: ``python -m nargen.study.trim
  supply`` on that variant gave 8.70 % at code 10, tt, 27 C against 9.44 %,
  but ``python -m nargen.study.trim held`` showed the held-code drift over
  temperature doubled to about 10 % at ff, so the longer devices were
  dropped.
- The triode gate on n1, the gate node of MN1: the operating point found a
  second state near 3.5 uA, which the start-up circuit does not leave.
- The triode gate on a diode fed from the reference: the same low-current
  state appeared.

The sensitivity is therefore unchanged, and design review R16 records it.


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


7. Sign-off results
===================

``signoff run signoff/lna.toml`` judges the four rows on the netlist that
Magic extracts from the layout. The worst figures are given in the table
below.

.. list-table:: Rows after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
   * - calibration (dac.step_min_pct)
     - at least 1 %
     - 3.486 %
     - ff, 125 C
   * - calibration_resolution (dac.step_max_pct)
     - at most 10 %
     - 9.150 %
     - ss, -40 C
   * - startup (startup.settle_us)
     - at most 20 us
     - 0.985 us
     - ss, -40 C
   * - startup_off (startup.branch_pct)
     - at most 1 %
     - 0.672 %
     - ss, -40 C

With TRIM2 tied to VSS inside the decoder (the planted fault
``trim_bit_stuck``), code 4 falls back to code 0 and the smallest step is
-23.0 % at ss, -40 C, so spec:calibration fails as it must.


8. Layout
=========

The parts are placed in one row: the trim string, the NMOS devices and the
decoder's NMOS inside a ptap ring, the decap, the PMOS devices inside an
ntap ring and its n-well, and ``bias_mirror`` with its own rings. Every net
runs on one Metal3 track in a channel above the row and reaches its parts
through Metal4 columns. The cell is 837.9 um by 60.9 um (51024 um2, figure
``lna_bias.area_um2``). The row is long because the 8 um wide trim segments
and the 20 um long start-up PMOS sit side by side, and a second row would
roughly halve it.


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
     - tt, code 7
     - ss, code 9
     - ff, code 6
   * - -40 C
     - -9.83
     - -7.68
     - -4.40
   * - -10 C
     - -6.68
     - -5.44
     - -0.85
   * - 27 C
     - -3.19
     - -3.28
     - +3.26
   * - 65 C
     - -0.36
     - -1.93
     - +6.83
   * - 95 C
     - +1.23
     - -1.52
     - +9.03
   * - 125 C
     - +2.27
     - -1.62
     - +10.71

The triode NMOS in R_T holds the drift far under the 35 % rise that the
plan's rough reference would give, but the drift depends on the code. The
current rises with temperature at the low code of a fast die by 7.2 % from
27 C to 125 C, and falls by 6.9 % from 27 C to -40 C at tt. With the
offset of the 27 C code from 166.7 uA added, a held code leaves the
drain_current row's window of 5 % about the target at ff above 35 C (up to
+10.71 % at 125 C), at tt below 20 C (-9.83 % at -40 C) and
at ss below 5 C (-7.68 % at -40 C).

A code found at 27 C may already be up to half a step off the target, so a
die is only sure to stay in the window while it drifts by less than 5 % less
half the largest step at 27 C. That margin is 0.86 % at ss, 0.96 % at tt and
1.11 % at ff. Of the swept points, the held current stays within it only
from 20 C to 35 C at each of the three corners, so a die trimmed at 27 C is
sure to stay in the window only over that range, to the spacing of this
schematic run.

These figures are of ``lna_bias`` alone, on the schematic, for a die
without mismatch. The temperature drift of the copy from MB into M1 and of
the replica is not in them. The held-code sweep of I(VDDA) on ``lna_top``,
which sets the re-trim rule, is in the lna_top datasheet, Section 7.
