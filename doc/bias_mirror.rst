..
   ===========================================================================
   bias_mirror.rst   datasheet of the bias distribution mirror
   ===========================================================================

=====================
bias_mirror datasheet
=====================

``bias_mirror`` is the 1:1 PMOS mirror that carries the reference current of
``lna_bias`` to the replica MB beside M1. The NMOS copy of the reference pulls
about 167 uA at the trimmed code (1/24 of M1's 4.0 mA, lna_bias datasheet,
Section 1) out of IIN through the diode-connected input side, and the output side
sources the same current from IOUT into the replica, whose gate sits about one
V_GS above VSS.


1. Circuit
==========

Both sides are sg13_lv_pmos with W = 5 um and L = 1 um per finger, eight
fingers each (W/L = 40/1). Two fingers sharing one drain make a unit, and the
units are placed in one active row in the common-centroid order ABABBABA (A
input, B output), with one dummy finger at each end whose gate, source and
drain sit on VDD. The schematic writes one instance per finger, as extraction
does. The ports are listed in the table below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V, sources, n-well and ntap ring (Metal1)
   * - VSS
     - ground
     - ptap ring around the cell (Metal1)
   * - IIN
     - input
     - about 167 uA drawn out by the NMOS copy of ``lna_bias`` (Metal2, left edge)
   * - IOUT
     - output
     - mirrored current into the replica MB (Metal2, right edge)

VSS reaches no device of the schematic. It ties only the ptap ring, which LVS
reads as a wire, so the port matches on both sides.


2. Layout
=========

The row is strapped on Metal2: three rails over the active area carry IOUT
(bottom), VDD (middle) and IIN (top), and the unit gates are strapped on poly
and Metal1 above the row and tied to IIN by Metal2 jumpers. The dummy gates
are strapped below the row to the VDD strips. An ntap ring on VDD holds the
n-well, and a ptap ring on VSS encloses it. The cell is 32.92 um by 10.88 um
(358.17 um2, figure ``bias_mirror.area_um2`` of ``signoff run
signoff/lna.toml``).

.. image:: figures/bias_mirror.png
   :width: 100%

The picture is made by ``.venv/bin/python doc/render_layout.py
build/gds/bias_mirror.gds doc/figures/bias_mirror.png`` after ``make
layouts``.


3. Performance
==============

The mirror_spread row asks for a 1-sigma spread of at most 1 % of the mean
output current over 40 mismatch seeds, at tt, ss and ff and at -40, 27 and
125 C. The bench ``benches/mirror.sp`` draws 167 uA from IIN and holds IOUT at
0.65 V. The results are given in the table below.

.. list-table:: Output current over 40 seeds
   :header-rows: 1

   * - Netlist
     - Point
     - sigma/mean
     - Command
   * - extracted (RC)
     - worst of nine, ff, -40 C
     - 0.321 %
     - ``signoff run signoff/lna.toml``
   * - extracted (RC)
     - tt, 27 C
     - 0.289 %
     - ``signoff run signoff/lna.toml``
   * - schematic
     - tt, 27 C
     - 0.331 %
     - ``signoff sim signoff/lna.toml mirror --schematic --corner tt``

The mean output current at tt, 27 C is 165.5 uA after extraction, 0.9 %
under the input, because the output side runs at V_SD = 0.55 V and the
input side at V_SG. V_SG lies between 0.60 V (ff, 125 C) and 0.72 V (ss,
27 C) over the nine points (printed as ``vsg_v`` in each run of
``signoff run signoff/lna.toml``), which leaves the output side saturated
with IOUT at 0.65 V. This offset is common to every die and is removed by the trim of
``lna_bias``.


4. Hand estimate of the spread
==============================

The kit's mismatch model gives each finger sigma(V_T) = 2.2 mV um / sqrt(WL)
and sigma(beta)/beta = 0.33 % um / sqrt(WL). With WL = 5 um2 per finger and
eight fingers a side, the difference between the sides has sigma(V_T) =
0.49 mV and sigma(beta)/beta = 0.074 %. A DC sweep of one side
(``tests/cases/mirror_gmid.sp``, ``PDK=ihp-sg13g2 ngspice -b`` beside the
kit's .spiceinit) gives g_m/I_D = 6.04 /V at 167 uA, tt, 27 C. The spread is
then sqrt((6.04 x 0.49 mV)^2 + 0.074 %^2) = 0.31 %, against 0.331 % on the
schematic and 0.289 % after extraction at the same point.
