# ---------------------------------------------------------------------------
# inductor.py   lumped pi model of the spiral and its library writer
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import numbers
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from nargen.blocks.cell_spiral import READBACK, SpiralCell
from nargen.kit import RULE, ParameterError, check_count, check_positive
from nargen.primitives import spiral
from nargen.study import runner

COMMAND = "python -m nargen.models.inductor"
LIBRARY = runner.ROOT / "models" / "inductor2.spice"
SUBCKT = "inductor2"
PORTS = ("LA", "LB", "SUB")

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------
# Process figures
# ---------------------------------------------------------------------------

# TopMetal2 from the SG13G2 Process Specification Rev. 1.2: RSTM2 and
# TC1RSTM2 in Section 2.13, TTM2 in Section 2.16. The temperature
# coefficients there are referred to 300 K (Appendix A.af).
SHEET_RESISTANCE = 0.011      # ohm/sq
THICKNESS        = 3.0e-6     # m
TC1              = 3.8e-3     # 1/K
T_REFERENCE      = 26.85      # C
RESISTIVITY      = SHEET_RESISTANCE * THICKNESS

# TopMetal1 crossovers and the TopVia2 cuts that join them to the turns:
# RSTM1 and TC1RSTM1 in Section 2.13, TTM1 in Section 2.16, RTV2 in
# Section 2.14. No temperature coefficient is given for RTV2, so the cuts
# keep their 27 C figure.
TM1_SHEET_RESISTANCE = 0.018   # ohm/sq
TM1_THICKNESS        = 2.0e-6  # m
TM1_TC1              = 3.7e-3  # 1/K
TM1_RESISTIVITY      = TM1_SHEET_RESISTANCE * TM1_THICKNESS
VIA_RESISTANCE       = 1.1     # ohm per cut

# Cut array of each crossover landing (TV2.a, TV2.b, TV2.c and TV2.d of
# the SG13G2 Layout Rules)
VIA_SIZE      = RULE["topvia2_size"] * 1e-6
VIA_SPACE     = RULE["topvia2_space"] * 1e-6
VIA_ENCLOSURE = max(RULE["tm1_topvia2_enc"], RULE["tm2_topvia2_enc"]) * 1e-6

# Each lead runs from the outer turn through the IND margin to the
# device's pin at the marker's edge
LEAD = spiral.IND_MARGIN * 1e-6

# Layers between the bottom of TopMetal2 and the top of the Metal1 shield,
# then on down to the substrate, from Section 2.16 of the same
# specification (nm). No metal fill is placed inside the IND marker (SG13G2
# Layout Rules, Section 6.12), so all of it is oxide of relative
# permittivity 4.1 (Section 1.1 of the specification).
STACK_TO_SHIELD = (
    ("TILTM2",  2800), ("TTM1",  2000), ("TILDTM1", 850),
    ("TMET5",    490), ("TILD4",  540), ("TMET4",   490),
    ("TILD3",    540), ("TMET3",  490), ("TILD2",   540),
    ("TMET2",    490), ("TILD1",  540),
)
STACK_SHIELD_TO_SUBSTRATE = (("TMET1", 420), ("TILD0", 640), ("TSTI", 400))
EPS_OXIDE = 4.1

HEIGHT_SHIELD = sum(nm for _, nm in STACK_TO_SHIELD) * 1e-9
HEIGHT_SUBSTRATE = HEIGHT_SHIELD + sum(
    nm for _, nm in STACK_SHIELD_TO_SUBSTRATE) * 1e-9

# Substrate under the coil, RSBLK of Section 2.13 (50 ohm cm). The kit's
# own inductor cell blocks the p-well under its IND marker, so the bulk
# figure applies.
SUBSTRATE_RESISTIVITY = 0.5   # ohm m
EPS_SILICON = 11.9

# Metal1 strips and slots of the patterned shield. The share of the coil
# footprint over slots is counted as if no shield lay there.
SHIELD_STRIP = 2.0e-6
SHIELD_SLOT  = 1.0e-6
SHIELD_COVER = SHIELD_STRIP / (SHIELD_STRIP + SHIELD_SLOT)

# Series R is evaluated at one frequency, the upper band edge by default,
# so that it is never below the in-band value.
F_RESISTANCE = 5.825e9
F_BAND = 5.5e9


# ---------------------------------------------------------------------------
# Spiral expressions
# ---------------------------------------------------------------------------

# Current-sheet form of "Simple Accurate Expressions for Planar Spiral
# Inductances" (Mohan et al.), Section II, with c1 to c4 fitted by
# `python -m nargen.models.drawn fit` to partial-inductance sums over 172
# drawn coils of w 6 to 20 um and 1 to 5 turns. The paper's octagonal
# values (1.07, 2.29, 0, 0.19) read 2.3 to 18.0 % above those sums (same
# command). The modified Wheeler K1 and K2 are the paper's octagonal ones.
SHEET_C = (1.0108, 1.7692, 1.8209, -2.6445)
WHEELER_K = (2.25, 3.55)

# Perimeter of a regular octagon over its width across flats
OCTAGON = 8 * math.tan(math.pi / 8)

# Line over a plane, "Simple Formulas for Two- and Three-Dimensional
# Capacitances" (Sakurai and Tamaru): C / eps = 1.15 W/H + 2.80 (T/H)^0.222
PLATE_FACTOR = 1.15
FRINGE_FACTOR = 2.80
FRINGE_POWER = 0.222


@dataclass(frozen=True)
class Coil:
    """A symmetric octagonal coil by the kit deck's w, s, d (m) and nr_r."""
    w: float
    s: float
    d: float
    nr_r: int

    def __post_init__(self):
        check_positive("w", self.w)
        check_positive("s", self.s)
        check_positive("d", self.d)
        check_count("nr_r", self.nr_r)
        least = minimum_diameter(self.w, self.s, self.nr_r)
        if self.d < least:
            raise ParameterError(
                f"d = {self.d * 1e6:.3f} um is too small for {self.nr_r} "
                f"turns of w = {self.w * 1e6:g} um, s = {self.s * 1e6:g} um "
                f"(at least {least * 1e6:.3f} um)")

    def instance(self):
        """Instance parameters as a netlist writes them."""
        return (f"w={self.w * 1e6:.6g}u s={self.s * 1e6:.6g}u "
                f"d={self.d * 1e6:.6g}u nr_r={self.nr_r}")


def _inner_reach(w, s, nr_r):
    """Length of inner flat the lead gap or the innermost crossover needs."""
    if nr_r == 1:
        return s + 2 * w
    return 2 * (w * (1 + 1 / math.sqrt(2)) + s * (math.sqrt(2) - 0.5))


def minimum_diameter(w, s, nr_r):
    """Least inner diameter d (m) of a coil.

    The inner flat of the octagon, d tan(22.5 deg), must hold the two lead
    ends and their gap on one turn, or the innermost crossover on more.
    These are the one- and two-turn cases of inductor_minD in the kit's
    PCell library (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/
    utility_functions.py) without its grid steps. The kit's PCell asks
    for more from three turns on, for its own layout of the inner turn.
    """
    check_positive("w", w)
    check_positive("s", s)
    check_count("nr_r", nr_r)
    return _inner_reach(w, s, nr_r) / math.tan(math.pi / 8)


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def outer_diameter(coil):
    """The deck's outer size, d + 2 nr_r w + 2 (nr_r - 1) s."""
    return coil.d + 2 * coil.nr_r * coil.w + 2 * (coil.nr_r - 1) * coil.s


def mean_diameter(coil):
    return (outer_diameter(coil) + coil.d) / 2


def fill_ratio(coil):
    outer = outer_diameter(coil)
    return (outer - coil.d) / (outer + coil.d)


def ring_length(coil):
    """Centre-line length of every turn taken as a closed octagon."""
    return OCTAGON * coil.nr_r * mean_diameter(coil)


def crossovers(coil):
    return coil.nr_r - 1


def clearance(coil):
    """Half the window that a crossover cuts from both tracks."""
    return (coil.s * math.sqrt(2) + coil.w / math.sqrt(2) - coil.s / 2)


def cuts_per_landing(coil):
    """TopVia2 cuts in one w by w landing of a crossover."""
    row = math.floor((coil.w - 2 * VIA_ENCLOSURE + VIA_SPACE)
                     / (VIA_SIZE + VIA_SPACE) + 1e-9)
    return row * row


def topmetal2_length(coil):
    """Centre-line length of TopMetal2 that carries the current.

    Each crossover takes its window out of both tracks, adds the TopMetal2
    jog and leaves half of each landing beyond the current's path. The lead
    gap opens the outer turn, and each lead adds its run to the pin less
    the half track beside the gap.
    """
    window = 2 * clearance(coil) + coil.w
    jog = (math.sqrt(2) - 1) * (coil.w + coil.s)
    return (ring_length(coil) - crossovers(coil) * (window - jog)
            - coil.s + 2 * LEAD)


def topmetal1_length(coil):
    """Centre-line length of the TopMetal1 underpasses, landing to landing."""
    window = 2 * clearance(coil) + coil.w
    jog = (math.sqrt(2) - 1) * (coil.w + coil.s)
    return crossovers(coil) * (window + jog)


def footprint_width(coil):
    """Radial width of the turns and the gaps between them."""
    return coil.nr_r * coil.w + (coil.nr_r - 1) * coil.s


# ---------------------------------------------------------------------------
# Series branch
# ---------------------------------------------------------------------------

def inductance(coil, coefficients=None):
    """Series L, current-sheet expression for an octagonal spiral (H)."""
    c1, c2, c3, c4 = SHEET_C if coefficients is None else coefficients
    rho = fill_ratio(coil)
    return (MU0 * coil.nr_r ** 2 * mean_diameter(coil) * c1 / 2
            * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2))


def wheeler_inductance(coil):
    """Modified Wheeler expression for an octagonal spiral (H)."""
    k1, k2 = WHEELER_K
    return (k1 * MU0 * coil.nr_r ** 2 * mean_diameter(coil)
            / (1 + k2 * fill_ratio(coil)))


def _scaled(resistivity_27, tc1, temp):
    if (not isinstance(temp, numbers.Real) or isinstance(temp, bool)
            or not math.isfinite(temp)):
        raise ParameterError(f"temperature must be a number, got {temp!r}")
    scale = 1 + tc1 * (temp - T_REFERENCE)
    if scale <= 0:
        raise ParameterError(f"temperature {temp} C is below the TC1 range")
    return resistivity_27 * scale


def resistivity(temp):
    """TopMetal2 resistivity at temp (C)."""
    return _scaled(RESISTIVITY, TC1, temp)


def topmetal1_resistivity(temp):
    return _scaled(TM1_RESISTIVITY, TM1_TC1, temp)


def skin_depth(f, temp=27.0, metal_resistivity=None):
    check_positive("frequency", f)
    rho = resistivity(temp) if metal_resistivity is None else metal_resistivity
    return math.sqrt(rho / (math.pi * f * MU0))


def via_resistance(coil):
    """Both cut arrays of every crossover."""
    return crossovers(coil) * 2 * VIA_RESISTANCE / cuts_per_landing(coil)


def _track(rho, length, width, thickness, f):
    """A track's R, with the current held to one skin depth at f (Yue,
    Wong), or spread over the whole section when f is None."""
    if f is None:
        return rho * length / (width * thickness)
    check_positive("frequency", f)
    depth = skin_depth(f, metal_resistivity=rho)
    effective = depth * (1 - math.exp(-thickness / depth))
    return rho * length / (width * effective)


def crossover_resistance(coil, f, temp=27.0):
    """TopMetal1 underpasses and their cuts at f, or at DC for None."""
    return (_track(topmetal1_resistivity(temp), topmetal1_length(coil),
                   coil.w, TM1_THICKNESS, f)
            + via_resistance(coil))


def resistance(coil, f, temp=27.0):
    """Series R at f: TopMetal2 turns, TopMetal1 crossovers and vias."""
    return (_track(resistivity(temp), topmetal2_length(coil), coil.w,
                   THICKNESS, f)
            + crossover_resistance(coil, f, temp))


def dc_resistance(coil, temp=27.0):
    return resistance(coil, None, temp)


def quality(coil, f, temp=27.0):
    """omega L / R of the series branch."""
    return 2 * math.pi * f * inductance(coil) / resistance(coil, f, temp)


# ---------------------------------------------------------------------------
# Shunt branches
# ---------------------------------------------------------------------------

# The turns and gaps are taken as one ring of width footprint_width, which
# holds while the gaps are small against the oxide height.

def _fringe(height):
    return FRINGE_FACTOR * (THICKNESS / height) ** FRINGE_POWER


def footprint_capacitance(coil, height):
    """Capacitance of the whole footprint to a plane height below (F)."""
    return (EPS0 * EPS_OXIDE * OCTAGON * mean_diameter(coil)
            * (PLATE_FACTOR * footprint_width(coil) / height
               + _fringe(height)))


def shield_capacitance(coil):
    """C_ox from each end to the shield strips (F)."""
    return SHIELD_COVER * footprint_capacitance(coil, HEIGHT_SHIELD) / 2


def slot_capacitance(coil):
    """C_ox from each end to the substrate under the slots (F)."""
    return (1 - SHIELD_COVER) * footprint_capacitance(
        coil, HEIGHT_SUBSTRATE) / 2


def substrate(coil):
    """R_sub and C_sub at each end (ohm, F)."""
    # Spreading into the bulk from a disc the size of the coil,
    # rho / (4 a) with a = d_out / 2, split between the two ends
    outer = outer_diameter(coil)
    return (SUBSTRATE_RESISTIVITY / outer, EPS0 * EPS_SILICON * outer)


def end_capacitance(coil, f):
    """Capacitance each end sees with its far end grounded, at f (F)."""
    r_sub, c_sub = substrate(coil)
    omega = 2 * math.pi * f
    z_sub = r_sub / (1 + 1j * omega * r_sub * c_sub)
    z_slot = 1 / (1j * omega * slot_capacitance(coil)) + z_sub
    return shield_capacitance(coil) + (1 / z_slot).imag / omega


# ---------------------------------------------------------------------------
# Model library
# ---------------------------------------------------------------------------

def _number(value):
    return f"{value:.8g}"


def library_text():
    """Text of the model library, models/inductor2.spice."""
    root2 = math.sqrt(2)
    ring = EPS0 * EPS_OXIDE * OCTAGON / 2
    shield = SHIELD_COVER * ring
    slot = (1 - SHIELD_COVER) * ring
    c1, c2, c3, c4 = SHEET_C
    rho2 = (f"{_number(RESISTIVITY)}*(1 + {_number(TC1)}"
            f"*(temper - {_number(T_REFERENCE)}))")
    rho1 = (f"{_number(TM1_RESISTIVITY)}*(1 + {_number(TM1_TC1)}"
            f"*(temper - {_number(T_REFERENCE)}))")
    lines = [
        f"* inductor2.spice: generated by `{COMMAND}`; edit the generator, "
        f"not this file",
        "*",
        "* Lumped pi model of the nargen symmetric octagonal TopMetal2 coil",
        "* with TopMetal1 crossovers, over a Metal1 patterned ground shield.",
        "* The series R counts the turns, the crossovers, their TopVia2 cuts",
        "* and the leads to the marker's edge. w, s and d are in metres",
        "* as in the kit's xschem symbol, and the kit's LVS deck reads them",
        "* back in micrometres. The pins follow the deck's terminal order",
        "* (LA, LB, then the substrate). shunt = 0 drops C_ox and the",
        "* substrate branches for the extracted netlist, where Magic carries",
        "* the coil's capacitance.",
        "*",
        "* The series R is evaluated at fr, not at the analysis frequency,",
        "* because ngspice 45 gives a resistor written with hertz the value",
        "* of the previous point in .noise. Its expression holds temper,",
        "* which makes it a behavioural resistor, and noisy=1 keeps its",
        "* noise.",
        "*",
        f".subckt {SUBCKT} {' '.join(PORTS)} w=0 s=0 d=0 nr_r=0 shunt=1 "
        f"fr={_number(F_RESISTANCE)}",
        "",
        "* geometry",
        ".param dout  = {d + 2*nr_r*w + 2*(nr_r - 1)*s}",
        ".param dmean = {(dout + d)/2}",
        ".param fill  = {(dout - d)/(dout + d)}",
        ".param span  = {nr_r*w + (nr_r - 1)*s}",
        f".param ring  = {{{_number(OCTAGON)}*nr_r*dmean}}",
        "",
        "* crossovers, TopVia2 cuts and leads",
        f".param clear = {{{_number(root2 - 0.5)}*s + {_number(1 / root2)}*w}}",
        f".param jog   = {{{_number(root2 - 1)}*(w + s)}}",
        ".param cross = {nr_r - 1}",
        f".param cuts  = {{floor((w + {_number(VIA_SPACE - 2 * VIA_ENCLOSURE)})"
        f"/{_number(VIA_SIZE + VIA_SPACE)} + 1e-9)}}",
        f".param len2  = {{ring - cross*(2*clear + w - jog) - s"
        f" + {_number(2 * LEAD)}}}",
        ".param len1  = {cross*(2*clear + w + jog)}",
        f".param rvia  = {{2*cross*{_number(VIA_RESISTANCE)}/(cuts*cuts)}}",
        "",
        "* parameter limits",
        "* A value out of range makes guard NaN, and the NaN stops the run.",
        f".param dmin  = {{{_number(1 + root2)}*(nr_r < 1.5 ? s + 2*w : "
        f"{_number(2 + root2)}*w + {_number(2 * root2 - 1)}*s)}}",
        ".param guard = {0*ln(w)*ln(s)*ln(d)*ln(fr)*sqrt(nr_r - 1)"
        "*sqrt(-abs(nr_r - floor(nr_r)))*sqrt(d - dmin + 1n)"
        "*sqrt(-abs(shunt*(shunt - 1)))}",
        "",
        "* series L from the current sheet, series R at fr",
        f".param lser  = {{{_number(MU0 * c1 / 2)}*nr_r*nr_r*dmean"
        f"*(ln({_number(c2)}/fill) + {_number(c3)}*fill"
        f" + {_number(c4)}*fill*fill) + guard}}",
        f".param kskin = {{sqrt({_number(math.pi * MU0)}*fr)}}",
        "",
        "* C_ox over the shield strips and over the slots",
        f".param cshld = {{{_number(shield)}*dmean*({_number(PLATE_FACTOR)}"
        f"*span/{_number(HEIGHT_SHIELD)}"
        f" + {_number(_fringe(HEIGHT_SHIELD))})}}",
        f".param cslot = {{{_number(slot)}*dmean*({_number(PLATE_FACTOR)}"
        f"*span/{_number(HEIGHT_SUBSTRATE)}"
        f" + {_number(_fringe(HEIGHT_SUBSTRATE))})}}",
        "",
        "* substrate under the slots",
        f".param rsub  = {{{_number(SUBSTRATE_RESISTIVITY)}/dout}}",
        f".param csub  = {{{_number(EPS0 * EPS_SILICON)}*dout}}",
        "",
        "Lser  LA    mid   {lser}",
        f"Rser  mid   LB    r={{len2*kskin*sqrt({rho2})"
        f"/(w*(1 - exp(-{_number(THICKNESS)}*kskin/sqrt({rho2}))))"
        f" + len1*kskin*sqrt({rho1})"
        f"/(w*(1 - exp(-{_number(TM1_THICKNESS)}*kskin/sqrt({rho1}))))"
        f" + rvia}} noisy=1",
        "Csha  LA    SUB   {shunt*cshld}",
        "Cshb  LB    SUB   {shunt*cshld}",
        "Csla  LA    suba  {shunt*cslot}",
        "Cslb  LB    subb  {shunt*cslot}",
        "Rsba  suba  SUB   {rsub}",
        "Rsbb  subb  SUB   {rsub}",
        "Csba  suba  SUB   {csub}",
        "Csbb  subb  SUB   {csub}",
        "",
        f".ends {SUBCKT}",
    ]
    return "\n".join(lines) + "\n"


def write_library(path=LIBRARY):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text())
    return path


# ---------------------------------------------------------------------------
# Coils of the design and the deck read-back
# ---------------------------------------------------------------------------

def _drawn(device):
    return Coil(w=device.w * 1e-6, s=device.s * 1e-6, d=device.d * 1e-6,
                nr_r=device.nr_r)


COILS = {
    "L_G":        Coil(w=12e-6, s=3e-6, d=178.83e-6, nr_r=3),
    "L_D":        Coil(w=12e-6, s=3e-6, d=130e-6,   nr_r=3),
    "L_S":        Coil(w=16e-6, s=3e-6, d=178.37e-6, nr_r=1),
    **{f"readback_{turns}": _drawn(SpiralCell(turns).device)
       for turns in sorted(READBACK)},
}


# ---------------------------------------------------------------------------
# Simulation of the model
# ---------------------------------------------------------------------------

# Two frequencies far under self-resonance for the L fit, then the band
# centre and the frequency of the series R
FIT_FREQUENCIES = (0.5e9, 1.0e9)
NOISE_FREQUENCIES = (F_BAND, F_RESISTANCE)
FREQUENCIES = (*FIT_FREQUENCIES, *NOISE_FREQUENCIES)


def input_impedance(coil, f, shunt=1, fr=F_BAND, temp=27.0):
    """Impedance into one end of the model with the other end grounded."""
    omega = 2 * math.pi * f
    series = resistance(coil, fr, temp) + 1j * omega * inductance(coil)
    if not shunt:
        return series
    r_sub, c_sub = substrate(coil)
    z_sub = r_sub / (1 + 1j * omega * r_sub * c_sub)
    z_slot = 1 / (1j * omega * slot_capacitance(coil)) + z_sub
    end = 1j * omega * shield_capacitance(coil) + 1 / z_slot
    return 1 / (1 / series + end)


def two_frequency_fit(f1, z1, f2, z2):
    """Series L and shunt C from the input impedance at two frequencies.

    With the far end grounded, 1 / L_eff = 1 / L - omega^2 C below
    resonance, where L_eff = Im(Z) / omega.
    """
    check_positive("f1", f1)
    check_positive("f2", f2)
    if f1 == f2:
        raise ParameterError("the two fit frequencies are equal")
    points = []
    for f, z in ((f1, z1), (f2, z2)):
        if (not isinstance(z, numbers.Complex) or isinstance(z, bool)
                or not cmath.isfinite(z)):
            raise ParameterError(f"impedance at {f:g} Hz is {z!r}")
        if z.imag <= 0:
            raise ParameterError(
                f"impedance at {f:g} Hz is not inductive: {z}")
        omega = 2 * math.pi * f
        points.append((omega ** 2, omega / z.imag))
    (x1, y1), (x2, y2) = points
    slope = (y2 - y1) / (x2 - x1)
    intercept = y1 - slope * x1
    if intercept <= 0:
        raise ParameterError("the fit gives no positive inductance")
    return 1 / intercept, -slope


def thermal_noise(resistance_ohm, temp):
    """sqrt(4kTR) in V/sqrt(Hz)."""
    check_positive("resistance", resistance_ohm)
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance_ohm)


def worst_ratio(values, expected):
    """The ratio value / expected farthest from 1."""
    if not values or len(values) != len(expected):
        raise ParameterError("values and expected differ in length")
    ratios = []
    for value, reference in zip(values, expected):
        check_positive("noise", value)
        check_positive("expected noise", reference)
        ratios.append(value / reference)
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


@dataclass(frozen=True)
class Measured:
    """Figures of one run, keyed by (coil name, shunt)."""
    temp: float
    fit: dict          # (L, C) from FIT_FREQUENCIES
    impedance: dict    # Z into LA with LB grounded and fr = F_BAND
    output: dict       # Z into LB with LA grounded and fr at its default
    noise: dict        # output noise at LB, V/sqrt(Hz)

    def at(self, table, name, shunt, f):
        """One entry of impedance or output at a frequency of FREQUENCIES."""
        return table[name, shunt][FREQUENCIES.index(f)]


def _tag(index, shunt):
    return f"c{index}s{shunt}"


def bench_text(coils):
    """ngspice deck of every coil at shunt 0 and 1."""
    if not coils:
        raise ParameterError("no coils to simulate")
    lines = ["* inductor2 input impedance and output noise of nargen coils"]
    for index, coil in enumerate(coils.values()):
        for shunt in (0, 1):
            tag = _tag(index, shunt)
            # The input side has LB grounded and fr = F_BAND. The output
            # side has LA on a source and fr at its default.
            lines += [
                f"Ia{tag}  0  a{tag}  dc 0 ac 1",
                f"Xa{tag}  a{tag}  0  0  {SUBCKT}  {coil.instance()} "
                f"shunt={shunt} fr={_number(F_BAND)}",
                f"Vn{tag}  n{tag}  0  dc 0 ac 0",
                f"Ib{tag}  0  b{tag}  dc 0 ac 1",
                f"Xb{tag}  n{tag}  b{tag}  0  {SUBCKT}  {coil.instance()} "
                f"shunt={shunt}",
            ]
    lines.append(".control")
    for step, f in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {_number(f)} {_number(f)}")
        for index in range(len(coils)):
            for shunt in (0, 1):
                tag = _tag(index, shunt)
                for side in ("a", "b"):
                    name = f"{side}{tag}f{step}"
                    lines += [f"let {name}r = real(v({side}{tag}))",
                              f"let {name}i = imag(v({side}{tag}))",
                              f"print {name}r {name}i"]
    low, high = NOISE_FREQUENCIES
    for index in range(len(coils)):
        for shunt in (0, 1):
            tag = _tag(index, shunt)
            # A noise run leaves its integrated plot current, the spectrum
            # is the one before it
            lines += [f"noise v(b{tag}) Vn{tag} lin 2 {_number(low)} "
                      f"{_number(high)}",
                      "setplot previous",
                      f"let v{tag}p0 = onoise_spectrum[0]",
                      f"let v{tag}p1 = onoise_spectrum[1]",
                      f"print v{tag}p0 v{tag}p1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _figure_names(coils):
    names = []
    for index in range(len(coils)):
        for shunt in (0, 1):
            tag = _tag(index, shunt)
            for step in range(len(FREQUENCIES)):
                for side in ("a", "b"):
                    names += [f"{side}{tag}f{step}r", f"{side}{tag}f{step}i"]
            names += [f"v{tag}p0", f"v{tag}p1"]
    return names


def measure(coils=COILS, temp=27, library=LIBRARY):
    """Run the model's own deck and fit L and C for each coil."""
    with tempfile.TemporaryDirectory(prefix="nargen_inductor_") as folder:
        bench = Path(folder) / "inductor2_bench.sp"
        bench.write_text(bench_text(coils))
        run = runner.simulate(bench, library, "tt", temp,
                              want=_figure_names(coils))
    figures = run.figures

    def value(side, tag, step):
        return complex(figures[f"{side}{tag}f{step}r"],
                       figures[f"{side}{tag}f{step}i"])

    fit, impedance, output, noise = {}, {}, {}, {}
    for index, name in enumerate(coils):
        for shunt in (0, 1):
            tag = _tag(index, shunt)
            impedance[name, shunt] = [value("a", tag, step)
                                      for step in range(len(FREQUENCIES))]
            output[name, shunt] = [value("b", tag, step)
                                   for step in range(len(FREQUENCIES))]
            fit[name, shunt] = two_frequency_fit(
                FIT_FREQUENCIES[0], impedance[name, shunt][0],
                FIT_FREQUENCIES[1], impedance[name, shunt][1])
            noise[name, shunt] = [figures[f"v{tag}p0"], figures[f"v{tag}p1"]]
    return Measured(temp, fit, impedance, output, noise)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(coils=COILS):
    runs = [measure(coils, temp) for temp in (27, 125)]
    cold = runs[0]

    print(f"Inductance, {cold.temp} C (nH)")
    print(f"{'coil':<11} {'w':>4} {'s':>4} {'d':>6} {'nr_r':>4} "
          f"{'d_out':>6} {'sheet':>7} {'Wheeler':>7} {'diff %':>6} "
          f"{'fit 0':>7} {'fit 1':>7}")
    for name, coil in coils.items():
        sheet, wheeler = inductance(coil), wheeler_inductance(coil)
        print(f"{name:<11} {coil.w * 1e6:>4g} {coil.s * 1e6:>4g} "
              f"{coil.d * 1e6:>6g} {coil.nr_r:>4} "
              f"{outer_diameter(coil) * 1e6:>6.1f} {sheet * 1e9:>7.3f} "
              f"{wheeler * 1e9:>7.3f} {(sheet / wheeler - 1) * 100:>6.1f} "
              f"{cold.fit[name, 0][0] * 1e9:>7.3f} "
              f"{cold.fit[name, 1][0] * 1e9:>7.3f}")

    print()
    print(f"Series R and Q at {F_BAND / 1e9:g} GHz, shunt elements")
    print(f"{'coil':<11} {'R_dc':>6} {'R 27':>6} {'Q 27':>6} {'R 125':>6} "
          f"{'Q 125':>6} {'Q sim':>6} {'C_end':>6} {'C_fit':>6} "
          f"{'R_sub':>6} {'C_sub':>6}")
    for name, coil in coils.items():
        z = cold.at(cold.impedance, name, 1, F_BAND)
        r_sub, c_sub = substrate(coil)
        print(f"{name:<11} {dc_resistance(coil):>6.2f} "
              f"{resistance(coil, F_BAND):>6.2f} "
              f"{quality(coil, F_BAND):>6.1f} "
              f"{resistance(coil, F_BAND, 125):>6.2f} "
              f"{quality(coil, F_BAND, 125):>6.1f} {z.imag / z.real:>6.1f} "
              f"{end_capacitance(coil, FIT_FREQUENCIES[1]) * 1e15:>6.1f} "
              f"{cold.fit[name, 1][1] * 1e15:>6.1f} "
              f"{r_sub:>6.0f} {c_sub * 1e15:>6.1f}")

    print()
    print("Output noise at LB over sqrt(4kTR), worst of "
          + " and ".join(f"{f / 1e9:g}" for f in NOISE_FREQUENCIES) + " GHz")
    print(f"{'coil':<11} {'temp':>4} {'R model':>7} {'R sim':>7} "
          f"{'shunt 0':>7} {'shunt 1':>7}")
    for run in runs:
        for name, coil in coils.items():
            model = resistance(coil, F_RESISTANCE, run.temp)
            series = worst_ratio(run.noise[name, 0],
                                 [thermal_noise(model, run.temp)] * 2)
            shunted = worst_ratio(
                run.noise[name, 1],
                [thermal_noise(run.at(run.output, name, 1, f).real, run.temp)
                 for f in NOISE_FREQUENCIES])
            simulated = run.at(run.output, name, 0, F_RESISTANCE).real
            print(f"{name:<11} {run.temp:>4} {model:>7.3f} "
                  f"{simulated:>7.3f} {series:>7.4f} "
                  f"{shunted:>7.4f}")

    print()
    print("Crossovers, ends and series R over frequency, 27 C "
          "(ohm, fF, GHz)")
    print(f"{'coil':<11} {'R_dc':>6} {'R_x':>6} {'share':>6} {'C_end':>6} "
          f"{'C_shld':>6} {'f_self':>6} {'R 1G':>6} {'R 20G':>6}")
    for name, coil in coils.items():
        r_dc = dc_resistance(coil)
        r_cross = crossover_resistance(coil, None)
        c_end = end_capacitance(coil, FIT_FREQUENCIES[1])
        f_self = 1 / (2 * math.pi * math.sqrt(inductance(coil) * c_end))
        r_fr = resistance(coil, F_RESISTANCE)
        print(f"{name:<11} {r_dc:>6.3f} {r_cross:>6.3f} "
              f"{r_cross / r_dc:>6.1%} {c_end * 1e15:>6.1f} "
              f"{shield_capacitance(coil) * 1e15:>6.1f} "
              f"{f_self / 1e9:>6.2f} {resistance(coil, 1e9) / r_fr:>6.2f} "
              f"{resistance(coil, 20e9) / r_fr:>6.2f}")
    print("R_x is the R_dc of the crossovers and their cuts. C_shld is the "
          "part of C_end that goes to the shield.")
    print("f_self is 1 / (2 pi sqrt(L C_end)). R 1G and R 20G are the series "
          f"R over its value at {F_RESISTANCE / 1e9:g} GHz.")

    # A strip fed from both faces is printed beside the model's one-face
    # form only to bound the error of the skin-depth form.
    print()
    depth = skin_depth(F_BAND)
    rho = resistivity(27.0)
    one_face = (_track(rho, 1.0, 1.0, THICKNESS, F_BAND)
                / _track(rho, 1.0, 1.0, THICKNESS, None))
    both_faces = (THICKNESS / (2 * depth)
                  / (1 - math.exp(-THICKNESS / (2 * depth))))
    print(f"TopMetal2 track at {F_BAND / 1e9:g} GHz, 27 C: skin depth "
          f"{depth * 1e6:.3f} um, R over R_dc {one_face:.2f} fed from one "
          f"face, {both_faces:.2f} from both")
    print(f"T/H of the fringe term: {THICKNESS / HEIGHT_SHIELD:.2f} at the "
          f"shield, {THICKNESS / HEIGHT_SUBSTRATE:.2f} at the substrate")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("command", nargs="?", default="lib",
                        choices=("lib", "report"),
                        help="write models/inductor2.spice (default), or "
                             "print the figures of the datasheet")
    parser.add_argument("--out", type=Path, default=LIBRARY,
                        help="library path for the lib command")
    args = parser.parse_args(argv)
    if args.command == "report":
        report()
        return 0
    print(f"wrote {write_library(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
