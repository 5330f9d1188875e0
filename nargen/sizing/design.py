# ---------------------------------------------------------------------------
# design.py   M1, L_G, L_S and C_IN of the LNA input
# ---------------------------------------------------------------------------

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

from nargen import kit
from nargen.models import inductor
from nargen.sizing import equations as eq
from nargen.sizing import match, miller

BAND_HZ = match.BAND_HZ
L_TOTAL_H = 4.3e-9
C_IN_F = match.C_IN_F
FINGER_WIDTH_UM = match.FINGER_WIDTH_UM

# Finger search. One finger of 2 um carries 0.46 mA at 1.2 V of gate
# drive, so fewer than 16 cannot be biased at 4.0 mA.
LEAST_FINGERS = 16
MOST_FINGERS  = 200


@dataclass(frozen=True)
class Design:
    """First-order input sizes of one M1."""
    input: miller.Input
    l_total: float
    c_in: float
    l_s: float
    l_g: float
    f_o: float
    q: float
    q_l: float
    window: tuple
    delta_f: float
    matched: tuple


def series(first, second):
    return first * second / (first + second)


def fingers_for(c_in_of, c_needed, least=1, most=MOST_FINGERS):
    """Fewest fingers, least to most, whose cascode input c_in_of(count)
    reaches c_needed (F), by bisection.

    A count of least that already reaches it is refused unless least is
    1, because the answer may then lie under the search.
    """
    kit.check_positive("needed capacitance", c_needed)
    kit.check_count("least fingers", least)
    kit.check_count("most fingers", most)
    if not least < most:
        raise ValueError(f"no search from {least} to {most} fingers")

    def reaches(count):
        value = c_in_of(count)
        if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"C_in of {count} fingers came out as {value!r}")
        return value >= c_needed

    if not reaches(most):
        raise ValueError(f"{most} fingers give less than "
                         f"{c_needed * 1e15:.1f} fF")
    if reaches(least):
        if least == 1:
            return 1
        raise ValueError(f"{least} fingers already give "
                         f"{c_needed * 1e15:.1f} fF, so fewer may do")
    low, high = least, most
    while high - low > 1:
        middle = (low + high) // 2
        if reaches(middle):
            high = middle
        else:
            low = middle
    return high


def measure_rf(finger_width, fingers):
    """The cascode at the rfmode the netlists carry."""
    return miller.measure(finger_width, fingers, rf=match.RFMODE)


def choose(finger_width=FINGER_WIDTH_UM, l_total=L_TOTAL_H, c_in=C_IN_F,
           band=BAND_HZ, measure=measure_rf, fingers=None):
    """First-order sizes: the fewest fingers (or the given count) whose
    C_in, in series with C_IN, resonates with l_total at f_o, then L_S
    from g_m1 L_S / C_gs1 = 50 ohm."""
    f_o = eq.band_centre(*band)
    kit.check_positive("C_IN", c_in)

    # the coupling capacitor sits in series with k C_gs1
    if fingers is None:
        c_series = eq.k_c_gs1_for(f_o, l_total)
        if not c_series < c_in:
            raise ValueError(f"C_IN {c_in * 1e15:.1f} fF cannot leave "
                             f"{c_series * 1e15:.1f} fF in series")
        c_needed = 1 / (1 / c_series - 1 / c_in)
        fingers = fingers_for(
            lambda count: measure(finger_width, count).c_in, c_needed,
            LEAST_FINGERS)
    measured = measure(finger_width, fingers)
    for name in ("c_in", "c_gs", "g_m"):
        kit.check_positive(f"measured {name}", getattr(measured, name))

    # L_G + L_S set again for the device actually measured
    l_total = 1 / ((2 * math.pi * f_o) ** 2
                   * series(measured.c_in, c_in))
    l_s = eq.R_S * measured.c_gs / measured.g_m
    q = eq.q_factor(f_o, l_total)
    ratio = eq.band_ratio(*band)
    b = eq.b_matched(l_total)
    return Design(measured, l_total, c_in, l_s, l_total - l_s, f_o, q,
                  eq.q_l(q, measured.k), eq.ql_window(measured.k, ratio),
                  eq.delta_f(l_total), eq.matched_band(f_o, b))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nargen.sizing.design")
    parser.add_argument("--finger-width", type=float, default=FINGER_WIDTH_UM)
    parser.add_argument("--search", action="store_true",
                        help="search the finger count for 4.3 nH instead "
                             f"of holding M1 at {match.FINGERS} fingers")
    args = parser.parse_args(argv)
    held = None if args.search else match.FINGERS
    design = choose(args.finger_width, fingers=held)
    m = design.input
    print(f"M1: {m.fingers} fingers of {m.finger_width} um (W = "
          f"{m.fingers * m.finger_width:.0f} um), L = 0.13 um, rfmode "
          f"{match.RFMODE}, V_GS {m.gate_bias:.4f} V at 4.0 mA")
    print(f"k C_gs1 {m.c_in * 1e15:.1f} fF, C_gs1 {m.c_gs * 1e15:.1f} fF, "
          f"k {m.k:.3f} (operating point {m.k_hand:.3f}), g_m "
          f"{m.g_m * 1e3:.2f} mS")
    print(f"C_gg per finger {m.c_gg_fingers * 1e15:.1f} fF, one device "
          f"{m.c_gg_single * 1e15:.1f} fF")
    print(f"first order: C_IN {design.c_in * 1e12:.1f} pF, L_G + L_S "
          f"{design.l_total * 1e9:.3f} nH, L_S {design.l_s * 1e9:.3f} nH, "
          f"L_G {design.l_g * 1e9:.3f} nH")
    print(f"f_o {design.f_o / 1e9:.3f} GHz, Q {design.q:.3f}, Q_L "
          f"{design.q_l:.3f}, window {design.window[0]:.3f} to "
          f"{design.window[1]:.3f}")
    print(f"delta f {design.delta_f / 1e9:.3f} GHz, matched "
          f"{design.matched[0] / 1e9:.3f} to {design.matched[1] / 1e9:.3f} "
          f"GHz")

    # coils from the simulated network, and Re(Z_in) with the L_S coil
    l_g, l_s = match.design_coils()
    sweep = match.zin_sweep("tt", 27, l_s, bias=m.gate_bias,
                            fingers=m.fingers)
    print(f"chosen: L_G {inductor.inductance(l_g) * 1e9:.3f} nH "
          f"({l_g.instance()}), L_S {inductor.inductance(l_s) * 1e9:.3f} nH "
          f"({l_s.instance()})")
    print(f"simulated Re(Z_in) at L_S {inductor.inductance(l_s) * 1e9:.3f} "
          f"nH, {match.F_ZIN / 1e9:g} GHz, tt, 27 C: "
          f"{sweep.coil_z.real:.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
