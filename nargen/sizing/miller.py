# ---------------------------------------------------------------------------
# miller.py   Miller factor and C_gs1 of the cascode input
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from nargen import kit
from nargen.study import runner

FREQUENCY_HZ = 5.5e9
DRAIN_CURRENT_A = 4.0e-3
VDDA = 1.2
LENGTH_UM = 0.13

# Gate bias search, V, and its fixed number of halvings
BIAS_BRACKET = (0.2, 1.2)
BIAS_STEPS   = 20

# Operating-point values of one M1 finger that the hand estimate of k uses
OP_VALUES = ("cgs", "cgsol", "cgd", "cgdol", "cgb", "gm")


@dataclass(frozen=True)
class Input:
    """Input capacitances of the cascode at one size, in farad."""

    finger_width: float
    fingers: int
    gate_bias: float
    c_in: float
    c_gs: float
    g_m: float
    c_gg_fingers: float
    c_gg_single: float

    k_hand: float = 0.0

    @property
    def k(self):
        return self.c_in / self.c_gs


def k_by_hand(figures, fingers):
    """k from one finger's capacitances and the cascode node's gain.

    C_gd sees 1 + g_m1 / (g_m2 + g_mb2) across it, the Miller gain of the
    low-impedance cascode node.
    """
    c_gs = fingers * (figures["m1_cgs"] + figures["m1_cgsol"])
    c_gd = fingers * (figures["m1_cgd"] + figures["m1_cgdol"])
    c_gb = fingers * figures["m1_cgb"]
    gain = figures["m1_gm"] / (figures["m2_gm"] + figures["m2_gmb"])
    if not (c_gs > 0 and c_gd > 0 and gain > 0):
        raise runner.SimulationError("operating point gave no capacitance")
    return (c_gs + c_gb + c_gd * (1 + gain)) / c_gs


def _fingers(name, drain, gate, source, finger_width, count, rf=0):
    return [f"X{name}_{index} {drain} {gate} {source} 0 sg13_lv_nmos "
            f"w={finger_width}u l={LENGTH_UM}u ng=1 rfmode={rf}"
            for index in range(count)]


def cascode_deck(finger_width, fingers, gate_bias, rf=0):
    """M1 and its cascode M2, both one instance a finger."""
    lines = ["* cascode input admittance at 5.5 GHz",
             f"Vdd vdda 0 {VDDA}",
             f"Vin g 0 DC {gate_bias} AC 1",
             "Vs s 0 0",
             *_fingers("m1", "x", "g", "s", finger_width, fingers, rf),
             *_fingers("m2", "vdda", "vdda", "x", finger_width, fingers,
                       rf),
             ".control",
             f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
             "let yin = -i(vin)",
             "let cin = imag(yin) / (2 * pi * frequency)",
             "let cgs = imag(i(vs)) / (2 * pi * frequency)",
             "let gm1 = real(i(vs))",
             "echo c_in = $&cin",
             "echo c_gs = $&cgs",
             "echo g_m = $&gm1",
             "op",
             "let drain = -i(vdd)",
             "echo drain_current = $&drain",
             *[f"let {name} = @n.xm1_0.nsg13_lv_nmos[{name}]"
               for name in OP_VALUES],
             *[f"echo m1_{name} = ${'&'}{name}" for name in OP_VALUES],
             "let gm2 = @n.xm2_0.nsg13_lv_nmos[gm]",
             "let gmb2 = @n.xm2_0.nsg13_lv_nmos[gmb]",
             "echo m2_gm = $&gm2",
             "echo m2_gmb = $&gmb2",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def gate_deck(finger_width, fingers, single):
    """C_gg of M1 with drain and source at AC ground."""
    if single:
        total = round(finger_width * fingers, 4)
        devices = [f"Xm1 d g 0 0 sg13_lv_nmos w={total}u l={LENGTH_UM}u "
                   f"ng={fingers}"]
    else:
        devices = _fingers("m1", "d", "g", "0", finger_width, fingers)
    return "\n".join(["* gate capacitance of M1",
                      "Vd d 0 0.6", "Vin g 0 DC {bias} AC 1", *devices,
                      ".control",
                      f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
                      "let cgg = imag(-i(vin)) / (2 * pi * frequency)",
                      "echo c_gg = $&cgg", ".endc", ".end", ""])


def _run(text, want, corner="tt", temp=27, params=None):
    with tempfile.TemporaryDirectory(prefix="nargen_miller_") as folder:
        bench = Path(folder) / "bench.sp"
        bench.write_text(text)
        empty = Path(folder) / "empty.spice"
        empty.write_text("* no cells\n")
        return runner.simulate(bench, empty, corner, temp, params=params,
                               want=want).figures


def _drain_current(finger_width, fingers, gate_bias, rf, corner, temp):
    figures = _run(cascode_deck(finger_width, fingers, gate_bias, rf),
                   ("drain_current",), corner, temp)
    return figures["drain_current"]


def bias_for(finger_width, fingers, current=DRAIN_CURRENT_A, rf=0,
             corner="tt", temp=27):
    """Gate voltage that gives the drain current, by bisection."""
    kit.check_positive("drain current", current)
    low, high = BIAS_BRACKET

    # both ends first, because a bisection outside its bracket ends at
    # one of them and looks like an answer
    at_low = _drain_current(finger_width, fingers, low, rf, corner, temp)
    at_high = _drain_current(finger_width, fingers, high, rf, corner, temp)
    if not at_low < current <= at_high:
        raise runner.SimulationError(
            f"{current * 1e3:.4g} mA lies outside {at_low * 1e3:.4g} to "
            f"{at_high * 1e3:.4g} mA, the drain current of {fingers} "
            f"fingers of {finger_width} um from V_GS {low} to {high} V at "
            f"{corner}, {temp} C")

    for _ in range(BIAS_STEPS):
        middle = (low + high) / 2
        if _drain_current(finger_width, fingers, middle, rf, corner,
                          temp) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def measure(finger_width, fingers, current=DRAIN_CURRENT_A, rf=0,
            corner="tt", temp=27):
    """k and C_gs1 with the kit's rfmode (0 as Magic writes the devices,
    or 1 with the RF parasitics)."""
    bias = bias_for(finger_width, fingers, current, rf, corner, temp)
    wanted = ("c_in", "c_gs", "g_m", "drain_current", "m2_gm", "m2_gmb",
              *[f"m1_{name}" for name in OP_VALUES])
    cascode = _run(cascode_deck(finger_width, fingers, bias, rf), wanted,
                   corner, temp)
    split = _run(gate_deck(finger_width, fingers, False).replace(
        "{bias}", f"{bias:.6f}"), ("c_gg",), corner, temp)
    single = _run(gate_deck(finger_width, fingers, True).replace(
        "{bias}", f"{bias:.6f}"), ("c_gg",), corner, temp)
    for name, value in (("c_in", cascode["c_in"]), ("c_gs", cascode["c_gs"]),
                        ("c_gg", split["c_gg"]), ("c_gg", single["c_gg"])):
        if not value > 0:
            raise runner.SimulationError(f"{name} came out as {value}")
    if not cascode["g_m"] > 0:
        raise runner.SimulationError(f"g_m came out as {cascode['g_m']}")
    return Input(finger_width, fingers, bias, cascode["c_in"],
                 cascode["c_gs"], cascode["g_m"], split["c_gg"],
                 single["c_gg"], k_by_hand(cascode, fingers))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nargen.sizing.miller")
    parser.add_argument("finger_width", type=float)
    parser.add_argument("fingers", type=int)
    parser.add_argument("--rfmode", type=int, choices=(0, 1), default=0)
    parser.add_argument("--corner", choices=sorted(runner.CORNERS),
                        default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    result = measure(args.finger_width, args.fingers, rf=args.rfmode,
                     corner=args.corner, temp=args.temp)
    print(f"finger width {result.finger_width} um, {result.fingers} fingers,"
          f" V_GS {result.gate_bias:.4f} V for 4.0 mA")
    print(f"C_in {result.c_in * 1e15:.1f} fF, C_gs1 {result.c_gs * 1e15:.1f}"
          f" fF, k {result.k:.3f}, g_m {result.g_m * 1e3:.2f} mS, f_T "
          f"{result.g_m / (2 * math.pi * result.c_gs) / 1e9:.1f} GHz")
    print(f"k from the operating point {result.k_hand:.3f}")
    print(f"C_gg one instance a finger {result.c_gg_fingers * 1e15:.1f} fF,"
          f" one ng = {result.fingers} device "
          f"{result.c_gg_single * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
