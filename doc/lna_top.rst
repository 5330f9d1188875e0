..
   ===========================================================================
   lna_top.rst   datasheet of the 5 GHz cascode LNA
   ===========================================================================

=================
lna_top datasheet
=================

``lna_top`` is an inductively degenerated cascode LNA for 5.15 to
5.825 GHz with its own bias. RFIN is coupled through C_IN into the gate
spiral L_G and the gate of M1, whose source returns to VSS through the
source spiral L_S. The cascode M2 has its gate on VDDA, and its drain is
tuned by the load spiral L_D. A capacitive tap (series C_O1, shunt C_O2)
matches the tank to the 50 ohm load at RFOUT. ``lna_bias`` sets the current
of the replica MB, which holds the gate of M1 through R_B, so M1 carries
24 times MB's current. A 4-bit trim on TRIM0 to TRIM3 sets M1's drain
current to 4.0 mA, read on a tester as I(VDDA).


1. Circuit
==========

M1 and M2 are 48 fingers of 2/0.13 um each, and MB and its cascode MBC are
2 fingers of the same size, so the ratio is 24 in finger counts. Every
finger is its own kit instance on the kit's RF card (rfmode=1), which
carries the gate resistance and the non-quasi-static terms (LNA input
sizing, Section 3). MBC has its gate on VDDA, as M2 has, and holds MB's
drain at M1's drain voltage. R_B carries no DC current, so the gate of M1
sits at the gate of MB, which C_REPLICA holds to VSS at RF. The ports are
listed in the table below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input, AC coupled through C_IN
   * - RFOUT
     - output
     - 50 ohm RF output, AC coupled through C_O1
   * - VDDA
     - supply
     - 1.2 V, L_D, M2 and M1, and the gates of M2 and MBC
   * - VDDB
     - supply
     - 1.2 V, ``lna_bias`` and through it MB
   * - VSS
     - ground
     - common ground, substrate ties and coil shields
   * - TRIM0 to TRIM3
     - input
     - trim code, 0 or VDDB, TRIM3 is the MSB

Every device is a kit device or a coil that the spiral primitive draws, and
the schematic holds no ideal element. Sources, ports and the 50 ohm
terminations belong to the benches.


2. Parts
========

The input network comes from the LNA input sizing (Sections 5 and 6),
which sets L_S from the simulated Re(Z_in) of the cascode and L_G with
every capacitance at the gate node. The output network comes from
``python -m nargen.study.lna design``, which matches the tap at 5.55 GHz
at tt, 27 C by simulation. The tap supplies the tank capacitance, so no
separate C_1 is placed. The parts and their values are listed in the table
below. The coil figures are those at 5.5 GHz and 27 C of ``python -m
nargen.models.inductor report``, and the capacitor values are the kit
model's area and edge capacitance at tt (``nargen.sizing.match.cmim_capacitance``).

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - Device
     - Size
     - Value
   * - M1, M2
     - sg13_lv_nmos, rfmode=1
     - 48 fingers of 2/0.13 um each
     -
   * - MB, MBC
     - sg13_lv_nmos, rfmode=1
     - 2 fingers of 2/0.13 um each
     -
   * - C_IN
     - cap_cmim
     - 57.68 um square
     - 5.00 pF
   * - L_G
     - spiral, inductor2
     - w 12, s 3, d 178.83 um, 3 turns
     - 3.132 nH, Q 19.3
   * - L_S
     - spiral, inductor2
     - w 16, s 3, d 178.37 um, 1 turn
     - 0.395 nH, Q 11.4
   * - L_D
     - spiral, inductor2
     - w 12, s 3, d 130 um, 3 turns
     - 2.229 nH, Q 17.4
   * - C_O1
     - cap_cmim
     - 13.4 um square
     - 271.5 fF
   * - C_O2
     - cap_cmim
     - 19.7 um square
     - 585.3 fF
   * - R_TAP
     - rppd
     - 4 bars of 10 ohm, 20 um wide, in parallel
     - 2.5 ohm, in series with C_O2
   * - R_SHUNT
     - rppd
     - 1 bar, 1 um wide
     - 2.0 kohm, RFOUT to VSS
   * - R_B
     - rppd
     - 1 bar, 0.5 um wide, with a dummy
     - 10.0 kohm
   * - C_REPLICA
     - cap_cmim
     - 30 um square
     - 1.35 pF
   * - decap on VDDA
     - cap_cmim
     - 2 x 2 of 40 um square
     - 9.63 pF
   * - decap on VDDB
     - cap_cmim
     - 1 x 2 of 30 um square
     - 2.71 pF

``python -m nargen.study.lna design`` tunes the tap for four load coils at
tt, 27 C (code 8) by simulation, and tunes it again with 50 fF added at the
drain, the capacitance that the layout is expected to add there. The
results are given in the table below, with S21 at 5.5 GHz.

.. list-table:: Load coils with their tap
   :header-rows: 1

   * - L_D (w/s/d um, turns)
     - L (nH)
     - Q
     - C_O1, C_O2 (um)
     - S21 tt, 27 C (dB)
     - S21 ss, 125 C (dB)
     - C_O1, C_O2 with 50 fF (um)
   * - 10/3/126/3
     - 2.175
     - 14.9
     - 14.11, 20.48
     - 15.31
     - 13.43
     - 12.105, 15.395
   * - 12/3/130/3 (placed)
     - 2.229
     - 17.4
     - 13.40, 19.70
     - 15.76
     - 13.94
     - 11.3, 13.73
   * - 12/3/140/3
     - 2.410
     - 17.8
     - 12.11, 16.91
     - 16.08
     - 14.40
     - no tap
   * - 14/3/150/3
     - 2.573
     - 20.5
     - 10.63, 12.85
     - 16.55
     - 14.95
     - no tap

The two larger coils give more gain, but with 50 fF more at the drain no
capacitive tap matches their tank to 50 ohm, so the 12/3/130/3 coil is
placed. It leaves 1.9 dB over the s21 row at ss, 125 C.

R_TAP and R_SHUNT keep the output lossy far from the band. With a lossless
tap, |S22| approaches 1 at the ends of the 1 to 20 GHz sweep and mu comes
close to 1. ``python -m nargen.study.lna stability`` tunes the tap again
for each form of the damping and gives the least mu over the nine points,
as listed in the table below.

.. list-table:: Least mu over 1 to 20 GHz and the nine points
   :header-rows: 1

   * - Damping
     - C_O1, C_O2 (um)
     - mu min
     - Where
     - S21 at 5.5 GHz (dB)
   * - none
     - 13.31, 20.04
     - 1.0010
     - 1.0 GHz, ff, -40 C
     - 14.09 to 17.13
   * - R_SHUNT only
     - 13.40, 19.70
     - 1.0066
     - 20.0 GHz, ss, -40 C
     - 14.07 to 16.96
   * - R_TAP only
     - 13.40, 19.70
     - 1.0035
     - 1.0 GHz, ff, -40 C
     - 14.02 to 16.77
   * - both (design)
     - 13.40, 19.70
     - 1.0482
     - 1.0 GHz, ss, 125 C
     - 13.93 to 16.67

With the kit's cap_cmim and no damping resistor, mu falls to 1.0010. The
second round of the design review of the plan (Section 3) gave 1.0013 to
1.0018 on a stand-in with lossless tap capacitors, which no run of this
project repeats. The two resistors raise mu to 1.048 for 0.16 and 0.46 dB
of gain at the low and high ends of the S21 range.


3. Calibration
==============

Every bench of ``lna_top`` runs the calibration first. It applies a code
with ``alter`` on the four TRIM sources and an operating point, without
``reset``, reads I(VDDA), and searches the codes by bisection: codes 0 and
15 first, then the middle of the interval that holds 4.0 mA, and at the end
the nearer of the two neighbours, the lower one on a tie. A target below
code 0 or above code 15 applies the end code, and the row then fails on its
own figure. An operating point that fails stops the run with an error, so
the run is void. The routine prints ``code = N`` and the current it gave
(``id1_cal_ma``) before the bench's own analysis.

The decks under ``benches/`` are written by ``python -m nargen.benches``
(``make benches``), and ``tests/test_benches.py`` holds the committed decks
equal to a fresh generation. ``tests/test_calibration.py`` runs the routine
on a stand-in deck whose 16 codes rise in unequal steps, with the target in
each of the 15 intervals on both sides of its middle, at unequal distances
in both orders, below code 0 and above code 15, and with an operating point
that fails, and holds the code equal to that of a full 16-code sweep.


4. Benches
==========

Each bench prints its figures as ``name = number``. The benches and their
figures are listed in the table below.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Figure
     - Meaning
   * - sp
     - ``s11_max_db``
     - largest S11 from 5.15 to 5.825 GHz
   * - sp
     - ``s21_db``
     - S21 at 5.5 GHz
   * - sp
     - ``mu_min``
     - least Edwards-Sinsky mu from 1 to 20 GHz
   * - sp
     - ``s22_max_db``
     - largest S22 from 5.15 to 5.825 GHz
   * - sp
     - ``re_zin_ohm``
     - Re(Z_in) at 5.5 GHz, from S11
   * - noise
     - ``nf_max_db``
     - largest noise figure from 5.15 to 5.825 GHz
   * - op
     - ``idd_ma``
     - current from VDDA and VDDB together
   * - op
     - ``id1_ma``
     - I(VDDA), the drain current of M1
   * - iip3
     - ``iip3_dbm``
     - input third-order intercept, the worse of the two IM3 products
   * - iip3
     - ``gain_db``
     - transducer gain at the lower tone

The sp bench sweeps 1 to 20 GHz in steps of 25 MHz, which hold both band
edges and 5.5 GHz. ngspice holds the 50 ohm source at the circuit
temperature, so the noise bench refers the noise figure to T_0 = 290 K
with the source's own noise taken out at the circuit temperature, F = 1 +
(v_in^2 - 4 k T R_s) / (4 k T_0 R_s), where v_in^2 is the input-referred
noise.

The iip3 bench drives two tones at 5.50 and 5.60 GHz, each of -35 dBm
available power from the 50 ohm source, so that both IM3 products (5.40
and 5.70 GHz) lie in the band. After 2.5 ns of settling it samples RFOUT
over one beat period of 10 ns at a fixed step of 6.25 ps, reads each tone
and product by a discrete Fourier sum at its own frequency, and prints
the worse of the two intercepts. The run stops with an error if a step is
cut inside the window, because a cut step leaves spurs of the tones in
the IM3 bins. The tones lie 100 MHz apart to keep the window short. A
spacing of 10 MHz read 0.24 dB lower at tt, 27 C on the design before the
reference NMOS of ``lna_bias`` were lengthened (design review R13), and
that figure was not read again. At -30 dBm a tone the intercept already
reads 1.35 dB lower at tt, 27 C (-8.10 against -6.75 dBm, ``signoff sim
signoff/lna.toml iip3 --schematic --corner tt --at temp=27 --at
pin_dbm=-30``), so the level is kept at -35 dBm.

Two figures are compared with hand calculations in ``tests/test_benches.py``.
A 50 ohm source into a shunt R_B of 500 ohm, with a noiseless gain behind
it, must give F - 1 = |R_s + jX|^2 / (R_s R_B) x T / T_0 at 27 and 125 C,
and with a series L or C that puts the worst point at either band edge. The
sp figures, mu among them, are held to the S-parameters of a resistive pi
and of a unilateral stage worked through with numpy, including cases of mu
just above and just below 1. The iip3 figure of a memoryless cubic
stand-in is held to sqrt(4/3 |a1/a3|) at two values of a3, and a cubic
into a notch puts the worse product on either side.

``tests/test_iip3.py`` compares the iip3 bench on ``lna_top`` at tt, 27 C
with a second computation. Single tones at 5.5 GHz of -40, -30 and -25 dBm
give the complex gain G(E) = g0 + g1 E^2 + g2 E^4 against the source
amplitude E, and E_IIP3^2 = |g0 / g1|. The fit gives -6.30 dBm against the
bench's -6.75 dBm (``pytest -s tests/test_iip3.py -k intercept``, which
prints both), and the test holds them within 1.5 dB. The gain g0
agrees with the bench's ``gain_db`` within 0.1 dB, which holds the power
reference of both.


5. Results on the schematic
===========================

``signoff run signoff/lna.toml`` runs every bench of ``lna_top`` on its
schematic at the nine points, since the layout does not exist yet. Each run
trims first, and the code it chose and I(VDDA) at that code are printed in
the run's log (``code``, ``id1_cal_ma``). The figures of each point are
given in the table below, from that run.

.. list-table:: Schematic at the calibrated code
   :header-rows: 1

   * - Point
     - Code
     - I(VDDA) (mA)
     - Re(Z_in) (ohm)
     - S11 max (dB)
     - S21 (dB)
     - mu min
     - NF max (dB)
     - S22 max (dB)
     - I(VDDA) + I(VDDB) (mA)
   * - tt, -40 C
     - 9
     - 3.986
     - 38.6
     - -12.80
     - 16.67
     - 1.0526
     - 1.22
     - -4.60
     - 4.503
   * - tt, 27 C
     - 8
     - 3.977
     - 38.9
     - -12.71
     - 15.76
     - 1.0524
     - 1.65
     - -5.24
     - 4.493
   * - tt, 125 C
     - 7
     - 4.021
     - 38.9
     - -12.50
     - 14.14
     - 1.0519
     - 2.38
     - -6.08
     - 4.538
   * - ss, -40 C
     - 11
     - 4.108
     - 40.4
     - -13.58
     - 16.63
     - 1.0488
     - 1.22
     - -6.22
     - 4.651
   * - ss, 27 C
     - 10
     - 3.981
     - 40.1
     - -13.38
     - 15.59
     - 1.0487
     - 1.67
     - -6.46
     - 4.506
   * - ss, 125 C
     - 10
     - 4.060
     - 39.7
     - -13.11
     - 13.94
     - 1.0482
     - 2.42
     - -6.59
     - 4.594
   * - ff, -40 C
     - 7
     - 3.865
     - 36.4
     - -12.00
     - 16.25
     - 1.0576
     - 1.22
     - -3.18
     - 4.356
   * - ff, 27 C
     - 6
     - 3.951
     - 36.9
     - -12.25
     - 15.50
     - 1.0573
     - 1.64
     - -3.64
     - 4.453
   * - ff, 125 C
     - 4
     - 3.936
     - 37.0
     - -11.94
     - 13.93
     - 1.0567
     - 2.36
     - -4.26
     - 4.426

Every binding row is met at every point. The limits and the worst figures are
given in the table below.

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
   * - s11
     - at most -10 dB
     - -11.94 dB
     - ff, 125 C
   * - s21
     - at least 12 dB
     - 13.93 dB
     - ff, 125 C
   * - stability
     - at least 1
     - 1.048
     - ss, 125 C
   * - nf
     - at most 3.5 dB
     - 2.42 dB
     - ss, 125 C
   * - supply_current
     - at most 6 mA
     - 4.65 mA
     - ss, -40 C
   * - drain_current
     - 3.8 to 4.2 mA
     - 3.865 and 4.108 mA
     - ff, -40 C and ss, -40 C
   * - drain_current_mismatch
     - 3.8 to 4.2 mA, each of 40 seeds
     - 3.835 and 4.164 mA
     - over 120 trimmed seeds at tt, -40, 27 and 125 C
   * - s22 (stretch)
     - at most -8 dB
     - -3.18 dB, unmet
     - ff, -40 C
   * - iip3 (stretch)
     - at least -10 dBm
     - -8.48 dBm
     - ff, 27 C

The stretch row iip3 is given in the table below, from ``signoff sim
signoff/lna.toml iip3 --schematic``, which trims at each point as the
other benches do.

.. list-table:: IIP3 on the schematic (dBm)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - -6.83
     - -6.75
     - -6.57
   * - ss
     - -5.52
     - -5.19
     - -4.89
   * - ff
     - -8.32
     - -8.48
     - -8.39

The least intercept is -8.48 dBm at ff, 27 C, against at least -10 dBm.
One point (``signoff sim signoff/lna.toml iip3 --schematic --corner tt --at
temp=27 -j 1``) took 43 s of wall time on one core, with its netlisting and
calibration.

Re(Z_in) at 5.5 GHz is read at RFIN, through C_IN and L_G with the
capacitance of their ends, and lies from 36.4 to 40.4 ohm. The 50.0 ohm of
the input sizing is that of the cascode at M1's gate with L_S alone. The
least mu lies at 1 GHz, the low end of the sweep, at every point. The code
falls from 11 at ss, -40 C to 4 at ff, 125 C, and the least step is at the ff,
125 C end of the trim (lna_bias datasheet, Section 4).

The stretch row s22 is unmet. The tap is matched at 5.55 GHz at tt, 27 C,
where S22 is -39 dB, and the loaded Q of the output tank lets the largest S22
over the band rise to -3.2 to -6.6 dB. A wider output match was not tried.

``python -m nargen.study.lna report`` computes the same figures with decks
of its own (a 28-point band sweep and a 96-point wide sweep) and gives the
same worst figures. It then adds the capacitance that the layout is
expected to add (50 fF at the drain, 35.6 fF on RFIN and 3.5 fF on RFOUT
for the Metal5 plates of C_IN and C_O1) and tunes the tap again (C_O1
11.3 um, C_O2 13.755 um, against 13.73 um for the drain's 50 fF alone in
the table of load coils), which gives S11 of -11.52 dB, S21 of 14.04 dB,
mu of 1.047 and NF of 2.41 dB at the worst points. The layout will set the
tap from its own extraction.


6. Planted faults
=================

Four patches in ``tests/faults/`` plant the faults of ``lna_top``, and
``signoff run`` applies each to a copy of the project. The M1 patch serves
two entries, so there are five. The entries on the schematic are listed in
the table below with their result in ``signoff run -j 2 signoff/lna.toml``
on a clone at commit 7894f6b, before the layout. Once the layout exists,
the spec rows wait for the block's own extraction, and the three spec
entries cannot run until those rows pass (pending list).

.. list-table:: Planted faults
   :header-rows: 1

   * - Entry
     - Patch
     - Must fail
     - Result
   * - ``m1_half_width_s11``
     - M1 at 24 fingers, M2 and MB as drawn
     - ``spec:s11``
     - caught, S11 -3.17 to -3.60 dB
   * - ``m1_half_width_s21``
     - the same patch
     - ``spec:s21``
     - not caught, a listed miss
   * - ``mirror_ratio``
     - eight output units in ``bias_mirror`` in place of four
     - ``spec:drain_current``
     - caught, I(VDDA) up to 5.88 mA, 6 of 9 points outside

The two layout faults are caught. ``ls_shorted`` straps the leads of L_S
on TopMetal2 just outside its IND marker, so M1's source and VSS become one
net, and lvs fails: M1 is found with its source on VSS and L_S is missing
from the layout. ``shield_removed`` draws L_G without its shield, and
``make spiral-check`` fails with "no ground shield" and the shield's cover
of 0.0 % in every quadrant against the 64.7 % drawn.

With M1 at half width the ratio to MB falls to 12, so the trim runs out at
code 15 at every point and M1 carries 2.6 to 3.9 mA. S21 stays above the row's 12 dB,
so ``spec:s21`` can't catch the fault, and the gain of the design is not
lowered to catch it. In that run ``signoff run`` printed for this entry
that ``spec:s21`` fails without the fault too, since the row waits for
the layout, and asked for the entry to stay on the pending list until the
row passes; the figures below show that it would stay uncaught then. With the mirror at 1:2
the trim reaches code 0 at six points and still leaves I(VDDA) above
4.2 mA at each of them. The figures under each fault at the nine points
are given in the table below. Those of M1 at half width come from
``signoff sim signoff/lna.toml sp --schematic`` on a copy with the patch
applied and its schematic netlists written again, those of the mirror from the fault's own
run in ``signoff run``.

.. list-table:: Figures under the faults (schematic)
   :header-rows: 1

   * - Point
     - M1 half width, I(VDDA) at code 15 (mA)
     - S11 max (dB)
     - S21 (dB)
     - Mirror 1:2, code
     - I(VDDA) (mA)
   * - tt, -40 C
     - 3.481
     - -3.55
     - 16.78
     - 1
     - 3.962
   * - tt, 27 C
     - 3.352
     - -3.42
     - 15.59
     - 0
     - 4.245
   * - tt, 125 C
     - 3.037
     - -3.22
     - 13.34
     - 0
     - 5.082
   * - ss, -40 C
     - 3.055
     - -3.49
     - 15.98
     - 3
     - 4.012
   * - ss, 27 C
     - 2.931
     - -3.36
     - 14.71
     - 1
     - 3.940
   * - ss, 125 C
     - 2.646
     - -3.17
     - 12.36
     - 0
     - 4.387
   * - ff, -40 C
     - 3.866
     - -3.60
     - 16.92
     - 0
     - 4.267
   * - ff, 27 C
     - 3.737
     - -3.45
     - 15.85
     - 0
     - 4.932
   * - ff, 125 C
     - 3.424
     - -3.25
     - 13.79
     - 0
     - 5.878


7. Held code and the re-trim rule
=================================

A die is trimmed once, and its temperature and supplies then move.
``python -m nargen.study.held`` trims ``lna_top`` at each corner at 27 C
with VDDA = VDDB = 1.2 V, holds that code, and reads I(VDDA) on the
schematic from -40 to 125 C in steps of 15 C, and at VDDA, VDDB and both
from 1.14 to 1.26 V in steps of 10 mV. The current at the ends of each
sweep is given in the table below, from that run.

.. list-table:: I(VDDA) at the 27 C code held (mA)
   :header-rows: 1

   * - Corner, code
     - 27 C, 1.2 V
     - -40 C
     - 125 C
     - VDDB 1.14 V
     - VDDB 1.26 V
     - VDDA 1.14 V
     - VDDA 1.26 V
   * - tt, 8
     - 3.977
     - 3.666
     - 4.234
     - 3.666
     - 4.274
     - 3.968
     - 3.990
   * - ss, 10
     - 3.981
     - 3.770
     - 4.060
     - 3.599
     - 4.353
     - 3.976
     - 3.988
   * - ff, 6
     - 3.951
     - 3.569
     - 4.376
     - 3.703
     - 4.187
     - 3.929
     - 3.985

I(VDDA) follows VDDB by 1.0 to 1.6 % (40 to 63 uA) for each 10 mV,
because the reference of ``lna_bias`` runs from VDDB (lna_bias datasheet,
Section 5), while VDDA alone moves it by at most 1.4 % over the whole
sweep. The changes that a die trimmed at 27 C and 1.2 V tolerates before
I(VDDA) leaves 3.8 to 4.2 mA are given in the table below, to the step of
each sweep.

.. list-table:: Tolerated change from the trim point
   :header-rows: 1

   * - Sweep
     - tt
     - ss
     - ff
     - All corners
   * - temperature
     - -10 to 95 C
     - -25 to 125 C
     - 5 to 65 C
     - 5 to 65 C
   * - VDDA
     - 1.14 to 1.26 V
     - 1.14 to 1.26 V
     - 1.14 to 1.26 V
     - 1.14 to 1.26 V
   * - VDDB
     - 1.17 to 1.24 V
     - 1.18 to 1.23 V
     - 1.17 to 1.26 V
     - 1.18 to 1.23 V
   * - VDDA and VDDB together
     - 1.17 to 1.24 V
     - 1.18 to 1.23 V
     - 1.17 to 1.25 V
     - 1.18 to 1.23 V

A die is therefore re-trimmed on I(VDDA) at its operating temperature and
supply. A die trimmed at 27 C and 1.2 V holds the drain_current row only
from 5 C to 65 C and for VDDB within -20 to +30 mV of the trim supply.
These figures are for the schematic without mismatch, and for a die whose
27 C current lies where the trim put it at that corner (3.977, 3.981 and
3.951 mA). A die up to half a step off 4.0 mA at 27 C has less margin.
For that die the same run gives 20 C to 35 C over the three corners, and
less than the 10 mV step of VDDB.
Temperature and supply were not moved together.

The held range over temperature is narrower at the cold end than before
the reference's NMOS were lengthened from 2/1 um to 4/2 um (-25 C to 50 C
over the three corners, from the same command on the earlier design of
commit 3b2fc15): the
longer devices cut the mismatch of IOUT (lna_bias datasheet, Section 3)
and move its temperature drift at a held code. The re-trim rule above does
not depend on that drift.


8. Views and plots
==================

``python -m nargen.study.views touchstone`` trims ``lna_top`` at each of
the nine points and writes its S-parameters from 1 to 20 GHz in steps of
25 MHz as Touchstone files under ``build/touchstone/``. With ``--view`` it
also writes the file of tt, 27 C (code 8) to ``views/lna_top_tt_27.s2p``,
which is committed as the view of the hand-over. Its first line names the
command, the point and the code.

``python -m nargen.study.views plots`` writes the figure below. It shows
S11, S21, S22 and NF from 1 to 10 GHz at tt, 27 C and at the two worst
points, with the band shaded. The first worst point is the one of least
S21 at 5.5 GHz (ff, 125 C, 13.93 dB), and the second the one of largest
S11 in the band among the other eight (ff, -40 C, -12.00 dB). The same command prints the
figures of every row at the nine points, which equal those of Section 5
to the digits given there.

.. figure:: figures/lna_top_response.png

   S11, S21, S22 and NF of ``lna_top`` after trim, on the schematic
   (``python -m nargen.study.views plots``).

The output match is narrow. S22 reaches -39 dB at 5.55 GHz at tt, 27 C,
but rises to -3.2 to -6.6 dB at the band edges. The noise figure is
flat over the band, and S11 is centred in it at the three points shown.


9. Layout
=========

The three coils sit round the core with their leads facing it. L_G is on
the left and L_D on the right, each turned so that its leads meet the core
at the height of M1's gate and M2's drain. L_S is under the core with its
leads up, so the source lead is the shortest of the three. The passives sit
in a row over the core, along the gap between L_G and L_D, and
``lna_bias``, 206 x 140 um (lna_bias datasheet, Section 8), sits under L_G
in its own closed ptap ring. The picture below is drawn from the
built GDS by ``python -m nargen.study.floorplan picture``.

.. figure:: figures/lna_top_floorplan.png

   ``lna_top`` as built, 783.0 x 457.1 um, with its parts named.

The placed parts are listed in the table below, in um, from
``python -m nargen.study.floorplan parts``. Each coil is given by its ptap
ring.

.. list-table:: Placed parts
   :header-rows: 1

   * - Part
     - x0, y0
     - x1, y1
     - w x h
   * - L_G
     - 8.0, 173.7
     - 291.4, 457.1
     - 283.4 x 283.4
   * - L_S
     - 301.4, 60.4
     - 532.4, 291.4
     - 231.0 x 231.0
   * - L_D
     - 542.4, 203.6
     - 777.0, 438.2
     - 234.6 x 234.6
   * - core ring (M1, M2, MB, MBC, dummies)
     - 407.8, 297.4
     - 450.6, 311.7
     - 42.8 x 14.2
   * - C_IN
     - 301.4, 327.4
     - 360.3, 386.2
     - 58.9 x 58.9
   * - R_B
     - 366.3, 327.4
     - 370.2, 348.0
     - 3.9 x 20.6
   * - C_REPLICA
     - 376.2, 327.4
     - 407.4, 358.6
     - 31.2 x 31.2
   * - decap on VDDA
     - 413.4, 327.4
     - 495.8, 409.8
     - 82.4 x 82.4
   * - C_O1
     - 501.8, 327.4
     - 516.4, 342.0
     - 14.6 x 14.6
   * - R_TAP
     - 413.4, 415.8
     - 496.8, 417.5
     - 83.4 x 1.7
   * - C_O2
     - 473.8, 423.5
     - 494.7, 444.4
     - 20.9 x 20.9
   * - R_SHUNT
     - 496.7, 423.5
     - 498.1, 432.2
     - 1.4 x 8.7
   * - ``lna_bias``
     - 11.0, 20.0
     - 217.1, 159.7
     - 206.1 x 139.7
   * - decap on VDDB
     - 305.4, 14.0
     - 367.8, 45.2
     - 62.4 x 31.2

The block covers 357921 um2, under the 600000 um2 of the stretch row area,
which ``signoff run`` prints from the layout.

9.1 Core
--------

M1 and M2 are two rows inside one ptap ring. MB sits beside M1 and MBC
beside M2, in the same orientation, with a 2-finger dummy at each end of
each row and one between the LNA device and its replica, every terminal of
a dummy on VSS. The gate of M1 is fed on Metal2 under the row, with Via1
into the gate bar at both ends and every 2 um between. The drain of M1 and
the source of M2 meet on a Metal3 plate over both rows, as do the drain of
MB and the source of MBC. MB's gate reaches MBC's drain on Metal4. M1's
source plate leaves the ring downwards onto L_S's LA lead. L_S's LB lead
lands on the RF ground of Section 9.4, and the core's ring is tied to that
lead by a Metal1 pad at one point only, so the ring carries the DC of MB
and the dummies but no RF current of the degeneration loop.

9.2 Leads and returns
---------------------

The ``inductor2`` model covers each coil inside its IND marker. The wire
between the marker and the part each lead feeds adds to the coil, and the
RF lines and the two ground returns add to the ports. Each lead is
recorded as its centre-line pieces while the layout is drawn, so the
table below follows the layout. It gives the partial self inductance of
each lead with the mutual terms between its own pieces, and its DC
resistance from the sheet resistance of its metals (TopMetal2 11, TopMetal1
18 and Metal3 and Metal5 88 mohm/sq, a Metal5 and TopMetal1 strap taken
as both sheets in parallel), from ``python -m nargen.study.floorplan
leads``. A return that reaches two ground pins is taken as its shared
pieces in series with the two paths in parallel.

.. list-table:: Leads outside the markers
   :header-rows: 1

   * - Lead
     - From, to
     - L (pH)
     - R (mohm)
   * - RFIN line
     - RFIN pin to C_IN's bottom plate
     - 39.9
     - 90.0
   * - Gate line
     - L_G's LB to M1's gate feed
     - 80.1
     - 110.6
   * - Source lead
     - L_S's LA to M1's source rail
     - 4.7
     - 25.8
   * - Input return
     - L_S's LB to the VSS pins beside RFIN
     - 132.7
     - 426.2
   * - Drain line
     - L_D's LB to M2's drain plate
     - 80.7
     - 111.2
   * - RFOUT line, lower part
     - C_O1's bottom plate to the output tap
     - 39.0
     - 133.6
   * - RFOUT line, upper part
     - output tap to the RFOUT pin
     - 19.0
     - 32.3
   * - Output return
     - C_O2's bottom plate to the VSS pins beside RFOUT
     - 6.8
     - 84.2

The input return runs up 8 um of L_S's lead, 19 um of TopMetal2 pad under
the gate line, a Metal5 riser 33 um long and 15 um wide, C_REPLICA's
bottom plate, a Metal5 and TopMetal1 strap 93 um long and 27 um wide, and
the ground bar under the top edge to both pins beside RFIN. Its 133 pH is
set by the 165 um between L_S's top edge and the block's top edge, where
the pins must sit, and a return of a few tens of pH would need the RF pins
beside L_S. The target taken is the shortest return that the floorplan
gives on wide metal, with the return counted in the simulations below.
The MIM bottom plates of the decap and C_O2 give the return a second,
longer path into the bar, which the table leaves out. The output return
is short, because C_O2 sits under the bar.

The same command gives the mutual inductance of every pair of leads with
|k| of 0.001 or more, each path of a return weighted by its share of the
current. The largest pairs are given in the table below. Current runs
from the first node of each lead to the second as listed above. The input
return runs up beside the RFIN line, which runs down, so their mutual
inductance is negative and lowers the inductance of the input loop.

.. list-table:: Largest lead couplings
   :header-rows: 1

   * - Leads
     - M (pH)
     - k
   * - RFIN line and input return
     - -12.52
     - -0.172
   * - Gate line and drain line
     - -12.35
     - -0.154
   * - Gate line and input return
     - -11.83
     - -0.115
   * - Input return and RFOUT line, lower part
     - +9.40
     - +0.131
   * - Input return and drain line
     - +7.33
     - +0.071
   * - Source lead and input return
     - +4.00
     - +0.160

The bar inductance is held in ``tests/test_lna_layout.py`` to Grover's
long-bar formula (Inductance Calculations, Chapter 6) within 3 %, at
120 um by 12 um and 300 um by 16 um, and the mutual inductance of two
parallel leads 200 um long and 30 um apart to Grover's formula for
parallel filaments (Chapter 5) within 1 %, in both senses. The same tests
hold every lead piece on its drawn metal at its drawn width, the gate
line's length and resistance to the pins' places and TopMetal2's sheet,
and both returns connected to their ground pins with every Metal1 of the
block removed, so that no guard ring carries them.

The schematic was run at the nine points with every lead of the table as
an inductor and a resistor in series, the lead couplings as K lines and
the K lines of the three coils (Section 9.3), each point trimmed to its
own code (``python -m nargen.study.floorplan returns``). The figures are
given in the table below against the schematic alone.

.. list-table:: Schematic alone and with the leads, returns and couplings
   :header-rows: 1

   * - Point
     - S11 max (dB)
     - S21 (dB)
     - NF max (dB)
     - mu min
   * - tt, -40 C
     - -12.80 / -16.05
     - 16.68 / 15.87
     - 1.22 / 1.26
     - 1.053 / 1.053
   * - tt, 27 C
     - -12.71 / -16.85
     - 15.76 / 15.01
     - 1.65 / 1.70
     - 1.052 / 1.053
   * - tt, 125 C
     - -12.49 / -17.18
     - 14.14 / 13.48
     - 2.38 / 2.43
     - 1.052 / 1.052
   * - ss, -40 C
     - -13.58 / -17.70
     - 16.63 / 15.48
     - 1.22 / 1.27
     - 1.049 / 1.049
   * - ss, 27 C
     - -13.38 / -18.47
     - 15.59 / 14.55
     - 1.67 / 1.72
     - 1.049 / 1.049
   * - ss, 125 C
     - -13.10 / -18.21
     - 13.93 / 13.03
     - 2.42 / 2.48
     - 1.048 / 1.049
   * - ff, -40 C
     - -12.00 / -14.29
     - 16.26 / 16.08
     - 1.22 / 1.23
     - 1.058 / 1.058
   * - ff, 27 C
     - -12.25 / -14.88
     - 15.51 / 15.08
     - 1.64 / 1.68
     - 1.057 / 1.058
   * - ff, 125 C
     - -11.94 / -15.59
     - 13.93 / 13.72
     - 2.36 / 2.38
     - 1.057 / 1.057

The input return adds to L_S for the input loop and raises the real part
of the input impedance, so S11 improves by 2.3 to 5.1 dB and S21 falls by
0.18 to 1.15 dB. The design review's trial with 100 pH in L_S's ground
moved both the same way (R26, S11 -14.97 dB and S21 15.24 dB at tt,
27 C). The worst S21 is
13.03 dB at ss, 125 C against the row's 12 dB, the worst S11 -14.29 dB
against -10 dB, the worst NF 2.48 dB against 3.5 dB and the least mu
1.049. Both rows keep a margin of 1 dB or more, so the input was not
re-centred. The trim codes move by one step at ff, -40 C and ff, 125 C.
The leads' coupling to the coils themselves is left out of these runs.
The own extraction of ``lna_top`` (Section 10) is to carry the same leads
from the same list.

9.3 Coupling of the coils
-------------------------

The mutual inductance of each pair is the partial-inductance sum over the
two coils as placed, signed for current from LA to LB in both
(``python -m nargen.models.coupling build/gds/lna_top.gds lna_top``). The
figures are given in the table below.

.. list-table:: Coil pairs as placed
   :header-rows: 1

   * - Pair
     - Centres apart (um)
     - M (pH)
     - k
   * - L_G and L_D
     - 510.0
     - +5.82
     - +0.0022
   * - L_G and L_S
     - 301.4
     - +19.48
     - +0.0174
   * - L_S and L_D
     - 282.8
     - -13.40
     - -0.0143

The same sum is held in ``tests/test_coupling.py`` to Maxwell's formula
for two coaxial circles within 0.1 %, and to the dipole estimate
-mu0 A1 A2 / (4 pi d^3) for two coplanar squares 600 um apart within 3 %
(the sum reads 1.45 % above it). Side by side, L_G and L_D give k of
-0.0189 at 300 um, -0.0067 at 400 um and -0.0032 at 500 um
(``python -m nargen.models.coupling spacing``), so their centres are kept
510 um apart. The drain current is about seven times the input current,
so a coupling from L_D into L_G is the one that moves the input match most.

The effect was simulated on the schematic with K lines between the
series inductors of the three coils at the figures above
(``python -m nargen.study.floorplan effect``). At the nine points the
worst S11 goes from -11.94 dB alone to -12.78 dB coupled, S21 moves by at
most 0.07 dB, and mu is unchanged to three digits. With L_G and L_D
coupled alone at +0.0022 (``effect --only L_D-L_G``), S11 at ss, 125 C
rises from -13.11 dB to -12.56 dB. With the signs of the two L_S pairs
reversed, as if L_S were mirrored (``effect --flip L_S``), the worst S11
rises to -10.67 dB at ff, 125 C, so L_S is placed in the orientation
drawn. These runs hold no layout capacitance. The extracted
netlist of the next step carries the K lines.

9.4 Rings, RF ground and supplies
--------------------------------

Each coil has its patterned shield and a ptap ring opened by one 1 um gap
over a shield slot, so that the ring is no shorted turn; the closed ring
would cost L_G 17.6 % and L_S 10.6 % of their Q at 5.5 GHz, and the opened
ring moves Q by about +0.01 % (``python -m nargen.models.drawn report``,
inductor model datasheet, Section 6).

The RF ground is one wide path on the top metals. L_S's LB lead lands on
a TopMetal2 pad, which drops through TopVia2 and TopVia1 onto a Metal5
riser under the gate line. The riser joins C_REPLICA's bottom plate, and
a strap of Metal5 and TopMetal1 runs from that plate up to a ground bar,
10.6 um tall, under the top edge. The bar is Metal5 along its length and
TopMetal1 wherever no RF line crosses it, and it holds a TopMetal2 ground
pin on each side of RFIN and of RFOUT. C_O2's bottom plate, which is also
R_SHUNT's ground end, joins the bar from below. The core's ring reaches
this path at L_S's lead only, so no guard ring lies in a loop of it.

VSS is drawn as a tree round the coils, so no VSS metal closes a loop
round a coil. A bus on Metal2 runs along the bottom edge and each coil
ring is tied to it at one point. The core's ring reaches the bus down the
gap between L_G and L_S from the pad at L_S's lead, and the bias block's
ring and its VSS pin reach it at the lower left. These carry DC only.
VDDA runs from L_D's LA lead up on TopMetal2, turns right 5 um below the
ground pin beside RFOUT and reaches its pin right of it, and it runs under the
passive row on Metal4 to the gates of M2 and MBC and the VDDA decap.

The pins of the top cell are listed in the table below, x in um from the
block's left edge. The two RF ports are ground, signal, ground on the top
edge.

.. list-table:: Pins
   :header-rows: 1

   * - Port
     - Layer, edge
     - x (um)
     - Use
   * - VSS, RFIN, VSS
     - TopMetal2, top
     - 297.4 to 309.4, 313.4 to 325.4, 329.4 to 341.4
     - RF input, 12 um pins at a 16.0 um pitch
   * - VSS, RFOUT, VSS
     - TopMetal2, top
     - 485.8 to 497.8, 501.8 to 516.4, 520.4 to 532.4
     - RF output, 12 and 14.6 um pins at a 17.3 um pitch
   * - VDDA
     - TopMetal2, top
     - 540.4 to 550.4
     - LNA supply
   * - VSS
     - Metal2 bus, bottom
     - 1.0 to 5.0
     - DC ground of the coil rings, the core's ring and ``lna_bias``
   * - VDDB, TRIM0 to TRIM3
     - Metal3, bottom
     - right of ``lna_bias``
     - bias supply and trim code

The two VSS pins on the top edge between RFIN and RFOUT lie on one
TopMetal2 strap. A pad frame or probe lands its ground on the pins beside
each RF port, and the Metal2 bus pin is a DC pin.

9.5 Checks
----------

``make spiral-check`` reads the three coils of the block against their
``inductor2`` instances in ``cells/lna_top.spice``, every track width and
gap, the inner diameter, the turns, the shield cover of each quadrant and
the contacts to the coil's own ring, and it holds every MOS gate of the
block inside a closed ptap ring whose Metal1 reaches the VSS label and no
other. Each coil is tied to its instance by the nets that its LA and LB
leads reach, read through the netlist's levels, before the sizes are
compared, so L_G and L_D exchanged in place fail. A ring that is closed as
drawn fails, whatever layer closes it. The check also cuts every conductor
of the block along a ray from each coil's centre, the metals and Activ
and GatPoly joined to Metal1 through Cont, with only the coil's own
windings left out, and fails where a piece that the ray crosses is still
one net on both sides, which is a loop round the coil. A coil ring
bridged over its opening on Metal1, Activ or GatPoly fails it
(``tests/test_rings.py``, ``tests/test_spiral_check.py``). The core's
ring holds 112 gates and the bias's outer ring 84, the others being
inside the bias's own rings. ``tests/test_lna_layout.py`` removes the
core's ring, which fails, draws L_D at 140 um where the netlist has
130 um, which fails at 7.69 %, and closes L_S's ring over its gap, which
the loop check finds on Metal1. Loops through wells, the substrate or a
MOS channel are not modelled, and two coils of equal turns whose leads
reach no labelled net are told apart by LVS only.


9.6 Bias paths
--------------

The wires of ``lna_top`` that carry the replica's current were read from
Magic's RC extraction of a copy of the block with each coil cut at its
midpoint, matched against the schematic without its coils. Each path is
measured net by net from one device's terminals to the next, and their
resistances are given in the table below, from ``python -m
nargen.study.bias_paths``.

.. list-table:: Bias paths after RC extraction
   :header-rows: 1

   * - Path
     - Net
     - Resistance
   * - IOUT feed, from the mirror's output devices to MBC's drain
     - replica_gate
     - 37.54 ohm
   * - replica, from MBC's source to MB's drain
     - replica
     - 13.16 ohm
   * - MB's source to the VSS pin
     - VSS
     - 14.34 ohm
   * - R_B's end to MB's gate, which carries no DC
     - replica_gate
     - 41.95 ohm

The same command puts the first three in series at the far end of their
nets in the schematic and holds the code at 8. At tt, 27 C, I(VDDA) rises
from 3.9775 mA to 4.0615 mA, by 2.11 %. MB's source alone gives +2.06 %:
its 2.4 mV above VSS raises the gate of M1 by as much, and M1's own source
path is not in this comparison. The replica net alone gives +0.11 % and
the feed alone -0.06 %, because they only move MB's drain and the
mirror's output, both at high impedance. The
calibration trims the shift out on I(VDDA), but it takes part of the
trim's margin. Run again on the layout with its RF ground (Section 9.4),
the command gives the same figures to the second decimal. The core's ring
now meets the RF ground at L_S's lead only, and the own extraction of the
block is to give MB's and M1's source paths to that point.


10. Open items
==============

The items below are open and held on the pending list of the sign-off.

- The own extraction of ``lna_top`` and every row on the extracted
  netlist. Each row is met on the schematic only, and the entries
  ``m1_half_width_s11`` and ``mirror_ratio`` wait for those rows.
- The stretch row s22, which is unmet (Section 5).
- MB's source path to VSS, which shifts I(VDDA) by 2.11 % at a held code
  (Section 9.6), until the own extraction gives MB's and M1's source
  paths to their common ground point at L_S's lead.
- The corner crossings, the xschem symbol, the LEF and Verilog-A views and
  the hand-over datasheet, each a row of its own on the pending list.
