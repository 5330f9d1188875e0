..
   ===========================================================================
   sizing.rst   input sizing of the cascode LNA
   ===========================================================================

================
LNA input sizing
================

The input of ``lna_top`` is an inductively degenerated cascode. M1 is 48
fingers of 2/0.13 um at 4.0 mA, RFIN is coupled through a 5 pF cap_cmim
into the gate spiral L_G (3.132 nH), and the source spiral L_S (0.395 nH)
returns M1's source to VSS. Both transistors of the cascode use the kit's
RF card (rfmode = 1). Over 5.15 to 5.825 GHz the input network gives S11
of -12.4 dB or better at every corner and temperature, with the model coils
and a stand-in output load.

First-order forms start the sizing. The input impedance of the cascode is
s(L_G + L_S) + g_m1 L_S / C_gs1 + 1 / (s k C_gs1), where k, the Miller
factor, scales C_gs1 up to the whole input capacitance of the cascode. The
design method of "Micromachined CMOS LNA and VCO by CMOS-Compatible ICP Deep Trench
Technology" (Section III, equations (1) to (12)) is rederived here with
SG13G2 values. The equations are functions of ``nargen.sizing.equations``,
held by ``tests/test_sizing.py``. L_S and L_G themselves are then set by
simulation of the cascode and the input network as drawn, with one kit
instance per finger and the inductor model's coils
(``nargen.sizing.match``, held by ``tests/test_match.py``).


1. Figures from the band alone
==============================

The band is 4.9 to 6.1 GHz, which gives the figures in the table below
before any process value enters (``tests/test_sizing.py``).

.. list-table:: Band-only figures
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - f_o, geometric mean of the band edges
     - 5.467 GHz
     - Section III
   * - delta f / f_o
     - 0.2195
     - 1.2 GHz / f_o
   * - L_G + L_S, upper bound
     - 4.421 nH
     - equation (10)
   * - L_G + L_S, lower bound
     - 4.116 nH
     - Q >= 1.414, equation (6)
   * - k C_gs1 at L_G + L_S = 4.3 nH
     - 197.1 fF
     - equation (4)
   * - Q_L window
     - 2.828 k to 3.037 k
     - equation (6) with both bounds

The upper end of the window computes to 3.0373 k. The plan rounds it to
3.036 k. A test holds Q_L = 2 k Q at the two inductance bounds to the two
ends of the window within 0.1 %.


2. Miller factor and C_gs1
==========================

The cascode (M1 and M2 of equal size, M2's gate on VDDA = 1.2 V) is biased
at 4.0 mA, with both transistors written one kit instance per finger, as
extraction writes them. The gate voltage is found by bisection between 0.2
and 1.2 V, and a current outside the drain currents at those two ends is
refused before the bisection starts. C_in is the imaginary part of the input admittance
at 5.5 GHz over omega, C_gs1 the imaginary part of the current into M1's
source per volt at the gate over omega, and g_m1 its real part. The results
for the chosen M1 are given in the table below (``python -m
nargen.sizing.miller 2.0 48``, and ``--rfmode 1`` for the kit's RF model).

.. list-table:: Input of the cascode at 4.0 mA, 48 fingers of 2/0.13 um
   :header-rows: 1

   * - Quantity
     - rfmode 0
     - rfmode 1 (used, Section 3)
   * - V_GS of M1
     - 0.6833 V
     - 0.6833 V
   * - k C_gs1 (C_in)
     - 209.3 fF
     - 228.1 fF
   * - C_gs1
     - 89.9 fF
     - 94.9 fF
   * - k
     - 2.329
     - 2.403
   * - g_m1
     - 29.96 mS
     - 29.99 mS
   * - omega_T = g_m1 / C_gs1, as f_T
     - 53.1 GHz
     - 50.3 GHz

The measured k is checked against a second computation from the operating
point of one finger, (C_gs + C_gb + C_gd (1 + g_m1 / (g_m2 + g_mb2))) / C_gs
with overlap capacitances included, which gives 2.207 at rfmode 0, 5.5 %
under the measured 2.329 (``tests/test_miller.py`` holds the two within
15 % at the same current density). At rfmode 1 the model's operating-point
capacitances read low, and that estimate (2.825) is not used.

The paper's k of 1.61 belongs to a 0.25 um process and is quoted only for
comparison. SG13G2's overlap capacitance is a large part of C_gg at
L = 0.13 um, and C_gd sees the cascode node's gain of about 1, so k is
larger here.

M1's gate capacitance (drain and source at AC ground) is 160.2 fF written
one instance per finger and 122.8 fF as one ng = 48 device, 30 % less
(``python -m nargen.sizing.miller 2.0 48``, at rfmode 0). The per-finger
form is the one extraction gives, so every sizing here uses it.


3. Device setting
=================

The schematic and the extracted netlist of ``lna_top`` must both write M1
and M2 with rfmode = 1, and every input size below is set at rfmode = 1.
The kit's RF card carries the gate resistance, non-quasi-static charge and
the substrate network of each finger, and Magic's extraction adds none of
them. rfmode = 0 leaves out half of M1's gate resistance and 19 fF of its
input capacitance, and gives an NF_min 0.18 dB lower than the card that
models the device at 5.5 GHz. Magic writes the devices with pre_layout = 0
and no rfmode, so the project's own extraction of ``lna_top`` must add
rfmode=1 to the instances of M1 and M2. The replica MB and its cascode
take the same card at rfmode = 1, so that MB and M1 share one model and one
mismatch set. They carry only DC, and rfmode does not move V_GS at 4.0 mA.
The transistors of ``lna_bias`` use the plain card.

The two settings at tt, 27 C are compared in the table below
(``python -m nargen.sizing.match rfmode``). Re(Z_in) and C_in are those of
the cascode with the L_S coil at 5.5 GHz, NF_min and R_g come from the
device study's run of M1 alone, and the last two rows are the input
network of Section 7 with the coils sized at rfmode = 1.

.. list-table:: rfmode of M1 and M2 at tt, 27 C
   :header-rows: 1

   * - Figure
     - rfmode 0
     - rfmode 1
   * - V_GS at 4.0 mA
     - 0.6833 V
     - 0.6833 V
   * - Re(Z_in), L_S coil
     - 52.1 ohm
     - 50.0 ohm
   * - C_in, L_S coil
     - 203.0 fF
     - 222.3 fF
   * - NF_min at 5.5 GHz, 290 K
     - 0.272 dB
     - 0.451 dB
   * - R_g of M1
     - 1.044 ohm
     - 1.981 ohm
   * - worst S11 in band
     - -11.74 dB
     - -13.56 dB
   * - worst NF of the input network
     - 1.75 dB
     - 1.92 dB

Note that the same devices at pre_layout = 0, as extraction writes them,
give C_in of 148.4 fF at rfmode 1 (153.9 fF at rfmode 0) before any
wiring capacitance is added, 74 fF under the schematic. The kit expects
extraction to supply that capacitance, so the comparison of schematic and
extracted capacitance at the gate node must include it.


4. First-order sizes
====================

The finger width of 2 um comes from the device study. The first-order sizes
of the input follow from the measured cascode: L_G + L_S resonates with C_in
in series with C_IN at f_o, and L_S is set by g_m1 L_S / C_gs1 = 50 ohm.
They are given in the table below for M1 held at 48 fingers
(``python -m nargen.sizing.design``). With ``--search`` the same command
takes the fewest fingers, from 16 up, whose C_in in series with C_IN
reaches the 197.1 fF that resonates with 4.3 nH. At rfmode 1 that gives
43 fingers (C_in 206.3 fF), but the coils' own capacitance leaves far less
inductance at the gate, and M1 is held at 48 fingers (Section 7).

.. list-table:: First-order sizes, 48 fingers, rfmode 1
   :header-rows: 1

   * - Quantity
     - Value
   * - M1
     - 48 fingers of 2 um, W = 96 um, L = 0.13 um, 41.7 uA/um
   * - C_in of the cascode, C_gs1, k
     - 228.1 fF, 94.9 fF, 2.403
   * - C_IN
     - 5.0 pF (cap_cmim)
   * - L_G + L_S
     - 3.884 nH
   * - L_S from omega_T L_S = 50 ohm
     - 0.158 nH
   * - Q, Q_L
     - 1.334, 6.414 (window 6.797 to 7.300 at the measured k)
   * - band where S11 <= -10 dB, equation (9)
     - 4.827 to 6.193 GHz

These values start the searches of Sections 5 and 6 and are not the design.
Both forms leave out what decides the real input: the gate current that
C_gd and the gate resistance take, and the capacitance of the coils and of
C_IN at the gate network. The power-constrained noise bounds of the paper,
3.5 <= Q_L <= 5.5, are not met at any of these sizes, so the noise figure is
judged by simulation.


5. Source inductor
==================

L_S is set so that the simulated Re(Z_in) of the cascode at 5.5 GHz is
50 ohm at tt, 27 C with the model coil in place. The first-order 0.158 nH
would give about 26 ohm, because Re(Z_in) rises by about 104 ohm/nH and not
by the 316 ohm/nH of omega_T. The search interpolates the ideal-inductor
sweep for a start (0.390 nH), then bisects the inner diameter of a one-turn
coil of w = 16 um on the 10 nm grid with the inductor model, shunt = 1.
One wide turn keeps the coil's series R, which adds straight to Re(Z_in)
and to the noise, near 1.2 ohm. The chosen coil is w = 16 um, s = 3 um,
d = 178.37 um, nr_r = 1 (0.395 nH), and gives Re(Z_in) = 50.0 ohm at tt,
27 C (``python -m nargen.sizing.match size``).

Re(Z_in) against L_S at each corner and temperature is given in the table
below (``python -m nargen.sizing.match zin``). M1 is biased at 4.0 mA at
each point, the drain of M2 is on VDDA, and the columns of ideal L_S are
followed by the chosen coil and the cascode's C_in with it.

.. list-table:: Re(Z_in) at 5.5 GHz (ohm), 48 fingers, 4.0 mA, rfmode 1
   :header-rows: 1

   * - Point
     - V_GS (V)
     - L_S 0
     - 0.15 nH
     - 0.30 nH
     - 0.45 nH
     - 0.60 nH
     - L_S coil
     - C_in with coil (fF)
   * - tt, -40 C
     - 0.7145
     - 8.9
     - 24.9
     - 41.1
     - 57.2
     - 72.7
     - 50.9
     - 229.4
   * - tt, 27 C
     - 0.6833
     - 9.3
     - 24.8
     - 40.6
     - 56.3
     - 71.5
     - 50.0
     - 222.3
   * - tt, 125 C
     - 0.6414
     - 10.3
     - 24.2
     - 38.5
     - 52.9
     - 67.1
     - 47.2
     - 214.8
   * - ss, -40 C
     - 0.7683
     - 9.1
     - 25.2
     - 41.6
     - 57.9
     - 73.7
     - 51.6
     - 226.4
   * - ss, 27 C
     - 0.7424
     - 9.5
     - 25.0
     - 40.8
     - 56.7
     - 72.1
     - 50.5
     - 220.0
   * - ss, 125 C
     - 0.7063
     - 10.5
     - 24.4
     - 38.6
     - 53.0
     - 67.2
     - 47.5
     - 213.2
   * - ff, -40 C
     - 0.6533
     - 8.7
     - 24.6
     - 40.8
     - 56.8
     - 72.1
     - 50.4
     - 233.8
   * - ff, 27 C
     - 0.6208
     - 9.1
     - 24.5
     - 40.3
     - 55.9
     - 71.0
     - 49.6
     - 226.1
   * - ff, 125 C
     - 0.5773
     - 10.0
     - 23.9
     - 38.2
     - 52.6
     - 66.7
     - 46.8
     - 218.2

At a held 4.0 mA the process corners move Re(Z_in) by under 1 ohm and
temperature by about 4 ohm, so one L_S serves every point. The sweep is
compared with a second computation at tt, 27 C: the Y matrix of the cascode
between gate and source, with L_S added in closed form as Z_in = 1 / (y_gg -
y_gs y_sg / (y_ss + 1 / j omega L_S)). It gives 40.57 and 71.51 ohm at
0.3 and 0.6 nH, equal to the direct runs (same command).
``tests/test_match.py`` holds the two within 1 % on an eight-finger
cascode.


6. Gate inductor and coupling capacitor
=======================================

C_IN is one square cap_cmim of 57.68 um, 5.000 pF in the kit model. The
kit's cap_cmim subckt carries no plate parasitic (its library leaves both
plates to extraction), so the Metal5 bottom plate is estimated from the
stack: the plate 58.88 um across, 5.09 um over the substrate in oxide of
relative permittivity 4.1, with the line-over-plane form of the inductor
model for the plate and one fringing edge. This gives 35.6 fF. The bottom
plate is placed on RFIN, where the 50 ohm source swamps it. On the L_G side
instead, the worst S11 at tt, 27 C is -13.78 dB against -13.56 dB
(``python -m nargen.sizing.match s11``).

L_G is sized so that the impedance into RFIN is real at f_o = 5.467 GHz,
at tt, 27 C, with every capacitance of the gate network in place: M1's
input as drawn, C_IN with its bottom plate, both ends of L_G and L_S from
the model with shunt = 1, and R_B (10 kohm to an ideal bias source at V_GS)
on the node between C_IN and L_G. The first-order start from C_in and C_IN
alone is 3.588 nH, and the search runs on the coil's inner diameter from
0.65 to 1.35 times that inductance, both ends checked, on the 10 nm grid.
Three turns at s = 3 um are used, the most that the deck read-back covers.
The track width sets the trade between the coil's R, which is the largest
noise source of the input, and its end capacitance, which lowers the real
part seen at RFIN. Each width is resonated and then run at the nine points,
as given in the table below (``python -m nargen.sizing.match size``).

.. list-table:: L_G candidates, 3 turns, s = 3 um, worst of the nine points
   :header-rows: 1

   * - w (um)
     - d (um)
     - L (nH)
     - C at each end (fF)
     - Worst S11 (dB)
     - Worst NF (dB)
   * - 8
     - 182.00
     - 3.309
     - 67.5
     - -14.72
     - 3.00
   * - 10
     - 180.81
     - 3.216
     - 77.1
     - -13.47
     - 2.87
   * - 12
     - 178.83
     - 3.132
     - 86.7
     - -12.42
     - 2.79
   * - 14
     - 176.27
     - 3.052
     - 96.3
     - -11.54
     - 2.74
   * - 16
     - 173.30
     - 2.977
     - 105.9
     - -10.79
     - 2.71

The width of lowest NF whose worst S11 is at most -12 dB is chosen, which
keeps 2 dB for the wiring capacitance that extraction adds at the gate
node. L_G is therefore w = 12 um, s = 3 um, d = 178.83 um, nr_r = 3
(3.132 nH, 19.3 series Q at 5.5 GHz). L_G + L_S is 3.527 nH, 0.36 nH under
the first-order value, because the coils' own capacitance adds to the gate
network.


7. Return loss and noise over the band
======================================

The input network with the chosen coils was run at every corner and
temperature over 5.15 to 5.825 GHz (28 points), with M1 at 4.0 mA at each
point. The output is a stand-in load, not the output match: the drain of M2
sees a 200 ohm resistor in parallel with an ideal 2.2 nH and the capacitor
that resonates with it at f_o, all to VDDA. NF is that of the input network
and M1 and M2 into this load, from the input-referred noise with the source
share taken out at the circuit temperature and the rest referred to 290 K.
The results are given in the table below (``python -m nargen.sizing.match
s11``).

.. list-table:: S11 and NF, 5.15 to 5.825 GHz
   :header-rows: 1

   * - Point
     - Worst S11 (dB)
     - At (GHz)
     - S11 at f_o (dB)
     - Z into RFIN at f_o (ohm)
     - Worst NF (dB)
   * - tt, -40 C
     - -14.09
     - 5.150
     - -17.78
     - 38.7 + j2.1
     - 1.44
   * - tt, 27 C
     - -13.56
     - 5.150
     - -17.76
     - 38.5 - j0.0
     - 1.92
   * - tt, 125 C
     - -12.73
     - 5.150
     - -16.96
     - 37.7 - j2.1
     - 2.75
   * - ss, -40 C
     - -13.76
     - 5.150
     - -17.55
     - 38.4 + j1.4
     - 1.45
   * - ss, 27 C
     - -13.22
     - 5.150
     - -17.36
     - 38.1 - j0.4
     - 1.94
   * - ss, 125 C
     - -12.42
     - 5.150
     - -16.51
     - 37.2 - j2.3
     - 2.79
   * - ff, -40 C
     - -14.58
     - 5.150
     - -18.15
     - 39.3 + j2.9
     - 1.44
   * - ff, 27 C
     - -14.01
     - 5.150
     - -18.26
     - 39.1 + j0.7
     - 1.91
   * - ff, 125 C
     - -13.13
     - 5.150
     - -17.49
     - 38.3 - j1.4
     - 2.72

Every corner is worst at 125 C, at the lower band edge. The worst points of
the three corners are tt, 27 C at -13.56 dB, ss, 125 C at -12.42 dB and
ff, 125 C at -13.13 dB. The real part at RFIN is about 38 ohm although
Re(Z_in) at the gate is 50 ohm, because the end capacitance of L_G and
C_IN's plate transform it. The S11 of the deck is compared with
(Z - 50) / (Z + 50) of the simulated Z into RFIN at f_o, which gives
-17.76 dB at tt, 27 C for both. ``tests/test_match.py`` holds the deck's
S11 and NF lines on a 100 ohm load to -9.542 dB and 1.811 dB at 27 C.

M1 stays at 48 fingers of 2 um, because the input meets S11 at every point
with a margin of 2.4 dB and its NF is 2.8 dB at worst against the 3.5 dB
of the whole LNA. The replica MB therefore stays at 2 fingers (N = 24).


8. Open points
==============

The coil figures here hold the inductor model alone. The closed ptap ring
of the spiral primitive costs L_G 17.6 % and L_S 10.6 % of their Q at
5.5 GHz (inductor model datasheet, Section 6), which is not in the NF
above. The 74 fF that the devices lose at pre_layout = 0 (Section 3), and
the wiring at the gate node, must come back from Magic's extraction, and
the comparison of schematic and extracted capacitance at the gate of M1
(design review R4) must show it. The bias, supply and mutual inductance of
the placed coils are not in these runs. S21 under the M1 half-width fault
(design review R2) is computed with the LNA benches at every corner
(lna_top datasheet, Section 6).
