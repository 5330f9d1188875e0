# ---------------------------------------------------------------------------
# lna_bias.py   trimmed constant-gm reference of the LNA bias
# ---------------------------------------------------------------------------

from nargen.blocks.bias_mirror import BiasMirror
from nargen.blocks.parts import PartList, aoi21, inverter, nand2, nor2
from nargen.primitives.cmim_array import CmimArray
from nargen.primitives.mirror import Mirror
from nargen.primitives.rf_transistor import RfTransistor
from nargen.primitives.rppd_array import RppdArray
from nargen.primitives.switch_stack import SwitchStack

NAME = "lna_bias"
PORTS = ("VDDB", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "IOUT")

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

# Reference: 1:1 PMOS pair over NMOS 1:K with K = 4, I_REF about 85 uA at
# the code that trims M1 to 4.0 mA. The NMOS fingers are 4/2 um, four times
# the area of 2/1 um at the same W/L: the V_T mismatch of MN1, MN2 and MN3
# set most of IOUT's spread, 3.88 % at 2/1 um and 2.37 % at 4/2 um at
# ss, -40 C, code 10, over 40 seeds (the functions of python -m
# nargen.study.trim mismatch on each variant, lna_bias datasheet, Section 3)
CORE_PMOS = Mirror(kind="pmos", finger_width=5.0, length=1.0, units=(4, 4),
                   dummies=1, style="common_centroid")
MN1 = RfTransistor("nmos", finger_width=4.0, length=2.0, fingers=2)
MN2 = RfTransistor("nmos", finger_width=4.0, length=2.0, fingers=8)

# NMOS copy at twice MN1, about 170 uA into bias_mirror for N = 24
MN3 = RfTransistor("nmos", finger_width=4.0, length=2.0, fingers=4)
CORE_DUMMY = RfTransistor("nmos", finger_width=4.0, length=2.0, fingers=1)

# R_T: R0, fifteen trim segments (ohm), and a triode NMOS whose resistance
# follows 1/mobility, so I_REF stays near flat over temperature
# values from python -m nargen.study.trim size
R0_OHM = 198.2
SEGMENT_OHM = (187.4, 175.2, 164.1, 153.7, 144.4, 135.6, 127.6, 120.4,
               113.6, 107.4, 101.7, 96.7, 92.0, 87.8, 84.3)
SEGMENT_WIDTH = 8.0
R0_WIDTH = 8.0

# The fifteen switches share their diffusion in one stack, so a closed
# switch adds no wiring to R_T. Switch k has eight 5 um fingers, one in
# each row. The triode NMOS is two 1 um fingers, one beside the stack's
# end column and one on the string's end joint, so that every code
# reaches the triode over a short strap.
SWITCHES = SwitchStack("nmos", finger_width=5.0, length=0.13, switches=15,
                       rows=8)
TRIODE = SwitchStack("nmos", finger_width=1.0, length=0.5, switches=1,
                     rows=1)
TRIODE_FINGERS = 2

# Decoder gates
LOGIC_N = RfTransistor("nmos", finger_width=1.0, length=0.13, fingers=1)
LOGIC_P = RfTransistor("pmos", finger_width=2.0, length=0.13, fingers=1)

# Start-up: a weak PMOS stack pulls the kick node up until MN1 conducts
STARTUP_WEAK = RfTransistor("pmos", finger_width=0.8, length=20.0, fingers=1)
STARTUP_WEAK_COUNT = 6
STARTUP_SENSE = RfTransistor("nmos", finger_width=1.0, length=0.5, fingers=1)
STARTUP_KICK = RfTransistor("nmos", finger_width=1.0, length=0.5, fingers=1)

# Supply decoupling
DECAP = CmimArray(size=8.0, rows=2, columns=4)


# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

def parts(segments=SEGMENT_OHM, r0=R0_OHM, triode=True):
    """The block's parts; the study varies the trim values and the triode."""
    bias = PartList(NAME, PORTS)

    # reference core
    bias.add("core_p", CORE_PMOS, "core", s="VDDB", da="n2", db="n1",
             b="VDDB")
    bias.add("mn1", MN1, "core", d="n1", g="n1", s="VSS", b="VSS")
    bias.add("mn2", MN2, "core", d="n2", g="n1", s="nr", b="VSS")
    bias.add("mn3", MN3, "core", d="ncopy", g="n1", s="VSS", b="VSS")
    for index in range(2):
        bias.add(f"mn_dummy{index}", CORE_DUMMY, "core", d="VSS", g="VSS",
                 s="VSS", b="VSS")
    bias.add("mirror", BiasMirror(), "mirror", VDD="VDDB", VSS="VSS",
             IIN="ncopy", IOUT="IOUT")

    # R_T string from nr down to the triode NMOS
    string = RppdArray(segments=(r0,), width=R0_WIDTH, dummies=0,
                       series=True)
    bias.add("r0", string, "trim", t0="nr", t1="t0", b="VSS")
    trim = RppdArray(segments=tuple(segments), width=SEGMENT_WIDTH,
                     dummies=1, series=True)
    taps = {f"t{index}": f"t{index}" for index in range(16)}
    taps["t15"] = "t15" if triode else "VSS"
    bias.add("rseg", trim, "trim", b="VSS", **taps)
    if triode:
        for index in range(TRIODE_FINGERS):
            bias.add(f"mt{index}", TRIODE, "trim", t0="t15", t1="VSS",
                     g1="VDDB", b="VSS")
    gates = {f"g{index}": f"s{index}" for index in range(1, 16)}
    bias.add("sw", SWITCHES, "trim", b="VSS", **taps, **gates)

    # thermometer decoder
    decoder(bias, "TRIM0", "TRIM1", "TRIM2", "TRIM3")

    # start-up
    top = "VDDB"
    for index in range(STARTUP_WEAK_COUNT):
        below = "kick" if index == STARTUP_WEAK_COUNT - 1 else f"su{index}"
        bias.add(f"su_weak{index}", STARTUP_WEAK, "startup", d=below,
                 g="VSS", s=top, b="VDDB")
        top = below
    bias.add("su_sense", STARTUP_SENSE, "startup", d="kick", g="n1",
             s="VSS", b="VSS")
    bias.add("su_kick", STARTUP_KICK, "startup", d="n2", g="kick",
             s="VSS", b="VSS")

    # decoupling
    bias.add("decap", DECAP, "decap", top="VDDB", bottom="VSS")
    return bias


def decoder(bias, bit0, bit1, bit2, bit3):
    """Switch s_k closes when the code is at least k (k = 1 to 15)."""
    gate = dict(nmos=LOGIC_N, pmos=LOGIC_P)

    # two-bit thermometers of the low and high halves
    nor2(bias, "lo1n", bit0, bit1, "lo1_n", **gate)
    inverter(bias, "lo1", "lo1_n", "lo1", **gate)
    nand2(bias, "lo3n", bit0, bit1, "lo3_n", **gate)
    inverter(bias, "lo3", "lo3_n", "lo3", **gate)
    nor2(bias, "hi1n", bit2, bit3, "hi1_n", **gate)
    inverter(bias, "hi1", "hi1_n", "hi1", **gate)
    nand2(bias, "hi3n", bit2, bit3, "hi3_n", **gate)
    inverter(bias, "hi3", "hi3_n", "hi3", **gate)
    low = {1: "lo1", 2: bit1, 3: "lo3"}
    high = {1: "hi1", 2: bit3, 3: "hi3"}

    # code >= 4h + l is high[h + 1] or (high[h] and low[l])
    for k in range(1, 16):
        h, l = divmod(k, 4)
        out = f"s{k}"
        if l == 0:
            inverter(bias, f"s{k}n", high[h], f"s{k}_n", **gate)
            inverter(bias, f"s{k}", f"s{k}_n", out, **gate)
        elif h == 0:
            nor2(bias, f"s{k}n", high[1], low[l], f"s{k}_n", **gate)
            inverter(bias, f"s{k}", f"s{k}_n", out, **gate)
        elif h == 3:
            nand2(bias, f"s{k}n", high[3], low[l], f"s{k}_n", **gate)
            inverter(bias, f"s{k}", f"s{k}_n", out, **gate)
        else:
            aoi21(bias, f"s{k}n", high[h], low[l], high[h + 1], f"s{k}_n",
                  **gate)
            inverter(bias, f"s{k}", f"s{k}_n", out, **gate)


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def schematic(**variant):
    return parts(**variant).schematic()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def layout(target):
    return draw_block(target)[0]


def draw_block(target, bias=None):
    """The cell, each port's Metal3 pad box in um from its lower left
    corner at the origin, and the nets that the channels route."""
    from nargen.blocks import bias_layout

    return bias_layout.draw_block(target, bias or parts())
