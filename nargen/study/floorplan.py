# ---------------------------------------------------------------------------
# floorplan.py   placed parts, leads and coil coupling of lna_top
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from nargen import kit
from nargen.blocks import lna_layout, lna_top
from nargen.models import coupling, partial
from nargen.models import drawn as drawn_model
from nargen.models import inductor as model
from nargen.study import lna, runner

COMMAND = "python -m nargen.study.floorplan"

# Lead metals: sheet resistance (ohm/sq), thickness and centre height over
# the substrate (m). TopMetal1 and TopMetal2 are those of the inductor
# model (SG13G2 Process Specification, Sections 2.13 and 2.16), and
# Metal3 and Metal5 take RSMETn and TMETn of the same sections, under
# TILDTM1 and two ILD and metal layers of its stack. A Metal5 and TopMetal1
# strap carries the two sheets in parallel and is taken at TopMetal1's
# thickness and height.
LAYER_NM = dict(model.STACK_TO_SHIELD)
METAL5_Z = drawn_model.TOPMETAL1_Z - (
    model.TM1_THICKNESS / 2
    + (LAYER_NM["TILDTM1"] + LAYER_NM["TMET5"] / 2) * 1e-9)
METAL3_Z = METAL5_Z - (LAYER_NM["TMET5"] / 2 + LAYER_NM["TILD4"]
                       + LAYER_NM["TMET4"] + LAYER_NM["TILD3"]
                       + LAYER_NM["TMET3"] / 2) * 1e-9
METAL_SHEET = 0.088
LAYERS = {
    "TopMetal2":        (model.SHEET_RESISTANCE, model.THICKNESS,
                         drawn_model.TOPMETAL2_Z),
    "TopMetal1":        (model.TM1_SHEET_RESISTANCE, model.TM1_THICKNESS,
                         drawn_model.TOPMETAL1_Z),
    "Metal5":           (METAL_SHEET, LAYER_NM["TMET5"] * 1e-9, METAL5_Z),
    "Metal3":           (METAL_SHEET, LAYER_NM["TMET3"] * 1e-9, METAL3_Z),
    "Metal5+TopMetal1": (1 / (1 / METAL_SHEET
                              + 1 / model.TM1_SHEET_RESISTANCE),
                         model.TM1_THICKNESS, drawn_model.TOPMETAL1_Z),
}

# Leads as the effect netlist names them: (name, title, inductor, from node,
# to node). The nodes are those of lna_top's schematic after rewire().
LEADS = (
    ("rfin",        "RFIN pin to C_IN",          "l_rfin",
     "RFIN", "rfin_plate"),
    ("gate",        "L_G to M1 gate",            "l_gate",
     "gate_line", "gate"),
    ("source",      "L_S to M1 source",          "l_source",
     "source_line", "source"),
    ("return_in",   "L_S ground to RFIN's VSS",  "l_return_in",
     "ls_ground", "VSS"),
    ("drain",       "L_D to M2 drain",           "l_drain",
     "drain_line", "drain"),
    ("rfout_plate", "C_O1 to the output tap",    "l_rfout_plate",
     "rfout_plate", "rfout_tap"),
    ("rfout_pin",   "output tap to RFOUT pin",   "l_rfout_pin",
     "rfout_tap", "RFOUT"),
    ("return_out",  "C_O2 ground to RFOUT's VSS", "l_return_out",
     "tap_ground", "VSS"),
)

# Terminals of lna_top's schematic moved onto the lead nodes: (instance,
# terminal index, node)
REWIRED = (
    ("xc_in", 1, "rfin_plate"),
    ("xl_g", 1, "gate_line"),
    ("xl_s", 0, "source_line"),
    ("xl_s", 1, "ls_ground"),
    ("xl_d", 1, "drain_line"),
    ("xc_o1", 1, "rfout_plate"),
    ("xr_tap", 0, "rfout_tap"),
    ("xr_tap", 2, "rfout_tap"),
    ("xr_tap", 4, "rfout_tap"),
    ("xr_tap", 6, "rfout_tap"),
    ("xr_shunt", 0, "rfout_tap"),
    ("xr_shunt", 1, "tap_ground"),
    ("xc_o2", 1, "tap_ground"),
)

# K lines are written between leads coupled by more than this
K_LEAST = 1e-3

# Series inductor of the inductor2 model, by its instance path in the
# benches' DUT
SERIES = {"L_G": "l.xdut.xl_g.xl1.lser",
          "L_S": "l.xdut.xl_s.xl1.lser",
          "L_D": "l.xdut.xl_d.xl1.lser"}

PART_NAMES = {"c_in": "C_IN", "r_b": "R_B", "c_replica": "C_REPLICA",
              "decap_vdda": "decap on VDDA", "c_o1": "C_O1",
              "r_tap": "R_TAP", "c_o2": "C_O2", "r_shunt": "R_SHUNT",
              "bias": "lna_bias", "decap_vddb": "decap on VDDB"}


def drawn():
    """lna_top drawn in memory: the layout, its top cell and its places."""
    layout = kit.new_layout()
    top, places = lna_layout.draw_block(layout, lna_top.parts())
    return layout, top, places


# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

def part_rows(places):
    """(name, x0, y0, x1, y1) of the coils' rings, the core ring and every
    placed part, in um."""
    rows = [(name.upper(), *places["coils"][name]["box"])
            for name in ("l_g", "l_s", "l_d")]
    ring = places["core"]
    rows.append(("core ring", ring["VSS"][0], ring["VSS"][1],
                 ring["VSS_top"][2], ring["VSS_top"][3]))
    for name, label in PART_NAMES.items():
        rows.append((label, *places["parts"][name]["box"]))
    return rows


def parts():
    _, top, places = drawn()
    box = top.dbbox()
    print(f"lna_top placed parts, from {COMMAND} parts (um)")
    print(f"{'part':<14} {'x0':>8} {'y0':>8} {'x1':>8} {'y1':>8} "
          f"{'w x h':>16}")
    for name, x0, y0, x1, y1 in part_rows(places):
        size = f"{x1 - x0:.1f} x {y1 - y0:.1f}"
        print(f"{name:<14} {x0:8.1f} {y0:8.1f} {x1:8.1f} {y1:8.1f} "
              f"{size:>16}")
    print(f"block {box.width():.1f} x {box.height():.1f} um, "
          f"{box.width() * box.height():.0f} um2")
    return 0


# ---------------------------------------------------------------------------
# Leads
# ---------------------------------------------------------------------------

def segment(piece):
    """The partial.Segment of one lead piece (layer, start, end, width)
    in um."""
    layer, start, end, width = piece
    if layer not in LAYERS:
        raise ValueError(f"no lead metal {layer!r}")
    _, thickness, height = LAYERS[layer]
    return partial.Segment((start[0] * 1e-6, start[1] * 1e-6, height),
                           (end[0] * 1e-6, end[1] * 1e-6, height),
                           width * 1e-6, thickness)


def bar_inductance(length_um, width_um, layer):
    """Partial self inductance of a straight bar (H)."""
    if length_um <= 0 or width_um <= 0:
        raise ValueError(f"a bar of {length_um} by {width_um} um")
    return partial.self_inductance(segment(
        (layer, (0.0, 0.0), (length_um, 0.0), width_um)))


def piece_resistance(piece):
    layer, start, end, width = piece
    return LAYERS[layer][0] * math.dist(start, end) / width


def _parallel_sum(values):
    if any(value <= 0 for value in values):
        raise ValueError(f"parallel paths of {values}")
    return 1 / sum(1 / value for value in values)


def lead_figures(lead):
    """(L in H, R in ohm, current share of each branch) of one lead: the
    shared pieces in series with its branches in parallel. Mutual terms
    between the shared part and the branches are left out; where the
    layout turns between them they are zero."""
    shared = [segment(piece) for piece in lead["shared"]]
    if not shared:
        raise ValueError("a lead without a shared piece")
    inductance = partial.inductance(shared)
    resistance = sum(piece_resistance(piece) for piece in lead["shared"])
    branches = lead["branches"]
    if not branches:
        return inductance, resistance, ()
    own = [partial.inductance([segment(piece) for piece in branch])
           for branch in branches]
    ohms = [sum(piece_resistance(piece) for piece in branch)
            for branch in branches]
    together = _parallel_sum(own)
    shares = tuple(together / value for value in own)
    return inductance + together, resistance + _parallel_sum(ohms), shares


def lead_mutual(first, second):
    """Mutual inductance (H) of two leads, each branch weighted by its
    share of the lead's current."""
    def weighted(lead):
        groups = [(1.0, lead["shared"])]
        shares = lead_figures(lead)[2]
        groups += list(zip(shares, lead["branches"]))
        return [(share, [segment(piece) for piece in pieces])
                for share, pieces in groups]

    return sum(share_a * share_b * partial.mutual_between(group_a, group_b)
               for share_a, group_a in weighted(first)
               for share_b, group_b in weighted(second))


def lead_rows(places):
    """(name, title, layer, length, width) in um of each piece of every
    lead as drawn, the branch number appended to the title of a piece
    that lies on a parallel path."""
    rows = []
    for name, title, *_ in LEADS:
        lead = places["leads"][name]
        for piece in lead["shared"]:
            rows.append((name, title, piece[0],
                         math.dist(piece[1], piece[2]), piece[3]))
        for index, branch in enumerate(lead["branches"]):
            for piece in branch:
                rows.append((name, f"{title}, path {index + 1}", piece[0],
                             math.dist(piece[1], piece[2]), piece[3]))
    return rows


def lead_table(places):
    """{name: (L, R)} and {(first, second): (M, k)} of the drawn leads,
    the pairs with |k| of K_LEAST or more."""
    leads = places["leads"]
    figures = {name: lead_figures(leads[name])[:2] for name, *_ in LEADS}
    pairs = {}
    names = [name for name, *_ in LEADS]
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            mutual = lead_mutual(leads[first], leads[second])
            k = mutual / math.sqrt(figures[first][0] * figures[second][0])
            if abs(k) >= K_LEAST:
                pairs[(first, second)] = (mutual, k)
    return figures, pairs


def leads():
    _, _, places = drawn()
    print(f"leads outside the coils' markers, from {COMMAND} leads; "
          f"partial self inductance and DC resistance of each piece")
    print(f"{'lead':<34} {'layer':<17} {'length um':>9} {'width um':>8} "
          f"{'L pH':>7} {'R mohm':>7}")
    for name, title, layer, length, width in lead_rows(places):
        piece = (layer, (0.0, 0.0), (length, 0.0), width)
        print(f"{title:<34} {layer:<17} {length:9.1f} {width:8.1f} "
              f"{bar_inductance(length, width, layer) * 1e12:7.1f} "
              f"{piece_resistance(piece) * 1e3:7.1f}")
    figures, pairs = lead_table(places)
    print(f"\n{'lead':<34} {'L pH':>7} {'R mohm':>7}")
    for name, title, *_ in LEADS:
        inductance, resistance = figures[name]
        print(f"{title:<34} {inductance * 1e12:7.1f} "
              f"{resistance * 1e3:7.1f}")
    print(f"\nmutual inductance of leads with |k| of {K_LEAST:g} or more")
    titles = {name: title for name, title, *_ in LEADS}
    for (first, second), (mutual, k) in pairs.items():
        print(f"{titles[first]:<28} {titles[second]:<28} "
              f"M {mutual * 1e12:+7.2f} pH  k {k:+.4f}")
    return 0


def rewire(netlist):
    """The schematic with lna_top's terminals moved onto the lead nodes of
    REWIRED; every terminal named must exist."""
    lines = netlist.splitlines()
    begin = next((index for index, line in enumerate(lines)
                  if line.upper().startswith(".SUBCKT LNA_TOP")), None)
    if begin is None:
        raise ValueError("the netlist holds no lna_top")
    end = next(index for index in range(begin, len(lines))
               if lines[index].upper().startswith(".ENDS"))
    for instance, terminal, node in REWIRED:
        found = [index for index in range(begin, end)
                 if lines[index].strip().lower() == instance]
        if len(found) != 1:
            raise ValueError(f"{len(found)} instances {instance} in lna_top")
        nodes_at = found[0] + 1
        words = lines[nodes_at].split()
        if words[:1] != ["+"] or terminal + 1 >= len(words):
            raise ValueError(f"{instance} has no terminal {terminal}")
        words[terminal + 1] = node
        lines[nodes_at] = " ".join(words)
    return lines, end


def lead_lines(figures, pairs):
    """An inductor and a resistor for each lead, from its first node to its
    second, and a K line for each coupled pair."""
    lines = []
    names = {name: inductor for name, _, inductor, *_ in LEADS}
    for name, _, inductor, first, second in LEADS:
        inductance, resistance = figures[name]
        if not (inductance > 0 and resistance > 0):
            raise ValueError(f"lead {name} has L {inductance}, "
                             f"R {resistance}")
        lines.append(f"{inductor} {first} {name}_r {inductance:.4e}")
        lines.append(f"r_{name} {name}_r {second} {resistance:.4e}")
    for (first, second), (_, k) in pairs.items():
        if not math.isfinite(k) or abs(k) >= 1:
            raise ValueError(f"k of leads {first} and {second} is {k}")
        lines.append(f"k_{first}_{second} {names[first]} {names[second]} "
                     f"{k:.5f}")
    return lines


def with_leads(netlist, figures, pairs):
    """The schematic with every lead in lna_top's subcircuit."""
    lines, end = rewire(netlist)
    lines[end:end] = ["* leads of the drawn layout, from " + COMMAND]
    lines[end + 1:end + 1] = lead_lines(figures, pairs)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Coupling
# ---------------------------------------------------------------------------

def named_pairs(layout, top):
    """{(first, second): k} of the coil pairs, named as lna_top names
    them; a coil that matches no name fails."""
    found = {}
    for pair in coupling.couplings(layout, top):
        names = (pair.first.name, pair.second.name)
        if "-" in names:
            raise ValueError(f"a coil of the layout is none of L_G, L_S, "
                             f"L_D: {pair.first.size}, {pair.second.size}")
        found[tuple(sorted(names))] = (pair.distance, pair.mutual, pair.k)
    if len(found) != 3:
        raise ValueError(f"{len(found)} coil pairs where lna_top has 3")
    return found


def k_lines(pairs):
    """K lines between the series inductors of the benches' DUT."""
    lines = []
    for (first, second), (_, _, k) in sorted(pairs.items()):
        if not math.isfinite(k) or abs(k) >= 1:
            raise ValueError(f"k of {first} and {second} is {k}")
        lines.append(f"K{first[2]}{second[2]} {SERIES[first]} "
                     f"{SERIES[second]} {k:.5f}")
    return lines


def _figures(netlist, at):
    code = lna.calibrate(netlist, points=(at,))[at][0]
    return lna.figures(netlist, *at, code, noise=False)


def chosen(pairs, only=None, flip=None):
    """The pairs, only the one named 'A-B' where only is given, with the
    sign of every pair that holds the coil flip reversed, as if that coil
    were mirrored."""
    if only is not None:
        key = tuple(sorted(only.split("-")))
        if key not in pairs:
            raise ValueError(f"no coil pair {only}; pairs are "
                             f"{', '.join('-'.join(pair) for pair in pairs)}")
        pairs = {key: pairs[key]}
    if flip is not None:
        if flip not in SERIES:
            raise ValueError(f"no coil {flip}; coils are {', '.join(SERIES)}")
        pairs = {key: (distance, -mutual, -k) if flip in key
                 else (distance, mutual, k)
                 for key, (distance, mutual, k) in pairs.items()}
    return pairs


def effect(only=None, flip=None):
    """Worst S11, S21 and S22 at the nine points on the schematic, without
    and with the coupling of the coils as placed, or of one pair, or with
    one coil mirrored."""
    layout, top, _ = drawn()
    pairs = chosen(named_pairs(layout, top), only, flip)
    print(f"coil pairs as placed, from {COMMAND} effect"
          + (f" --only {only}" if only else "")
          + (f" --flip {flip}" if flip else ""))
    for (first, second), (distance, mutual, k) in sorted(pairs.items()):
        print(f"  {first}-{second}  {distance:6.1f} um  M {mutual * 1e12:+7.2f}"
              f" pH  k {k:+.4f}")
    netlist = lna.netlist_text()
    coupled = netlist + "\n".join(k_lines(pairs)) + "\n"
    print(f"\n{'point':<10} {'S11 max dB':>18} {'S21 dB':>14} "
          f"{'S22 max dB':>14} {'mu min':>14}")
    print(f"{'':<10} {'alone':>8} {'coupled':>9} {'alone':>6} {'coupled':>7}"
          f" {'alone':>6} {'coupled':>7} {'alone':>6} {'coupled':>7}")

    def one(at):
        return at, _figures(netlist, at), _figures(coupled, at)

    rows = lna._parallel(one, runner.POINTS)
    for (corner, temp), alone, together in rows:
        print(f"{corner + ', ' + str(temp) + ' C':<10} "
              f"{alone.s11_max_db:8.2f} {together.s11_max_db:9.2f} "
              f"{alone.s21_gain_db:6.2f} {together.s21_gain_db:7.2f} "
              f"{alone.s22_max_db:6.2f} {together.s22_max_db:7.2f} "
              f"{alone.mu_min:6.3f} {together.mu_min:7.3f}", flush=True)
    worst_alone = max(alone.s11_max_db for _, alone, _ in rows)
    worst = max(together.s11_max_db for _, _, together in rows)
    print(f"worst S11 {worst_alone:.2f} dB alone, {worst:.2f} dB coupled")
    return 0


def _noise_figures(netlist, at):
    code = lna.calibrate(netlist, points=(at,))[at][0]
    return lna.figures(netlist, *at, code)


def returns():
    """S11, S21, NF and mu at the nine points on the schematic alone and
    with every lead, both ground returns and the coils' K lines."""
    layout, top, places = drawn()
    figures, pairs = lead_table(places)
    netlist = lna.netlist_text()
    coils = k_lines(named_pairs(layout, top))
    drawn_netlist = with_leads(netlist, figures, pairs) + "\n".join(
        coils) + "\n"
    print(f"schematic alone and with the leads, returns and coil "
          f"couplings as drawn, from {COMMAND} returns")
    print(f"\n{'point':<10} {'S11 max dB':>16} {'S21 dB':>14} "
          f"{'NF max dB':>14} {'mu min':>14} {'code':>8}")
    print(f"{'':<10} {'alone':>7} {'drawn':>8} {'alone':>6} {'drawn':>7}"
          f" {'alone':>6} {'drawn':>7} {'alone':>6} {'drawn':>7}"
          f" {'alone':>3} {'drawn':>4}")

    def one(at):
        return at, _noise_figures(netlist, at), _noise_figures(
            drawn_netlist, at)

    rows = lna._parallel(one, runner.POINTS)
    for (corner, temp), alone, leaded in rows:
        print(f"{corner + ', ' + str(temp) + ' C':<10} "
              f"{alone.s11_max_db:7.2f} {leaded.s11_max_db:8.2f} "
              f"{alone.s21_gain_db:6.2f} {leaded.s21_gain_db:7.2f} "
              f"{alone.nf_max_db:6.2f} {leaded.nf_max_db:7.2f} "
              f"{alone.mu_min:6.3f} {leaded.mu_min:7.3f} "
              f"{alone.code:3d} {leaded.code:4d}", flush=True)
    for name, pick, sense in (("S11", "s11_max_db", max),
                              ("S21", "s21_gain_db", min),
                              ("NF", "nf_max_db", max),
                              ("mu", "mu_min", min)):
        worst = [sense(getattr(row[index], pick) for row in rows)
                 for index in (1, 2)]
        print(f"worst {name} {worst[0]:.3f} alone, {worst[1]:.3f} drawn")
    return 0


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------

def picture(gds, out):
    """The built layout drawn by KLayout, with the parts named over it."""
    import os

    import klayout.db as kdb
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    if not Path(gds).is_file():
        raise FileNotFoundError(f"layout {gds} not found: run make layouts")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(
        str(kit.kit_root()), "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    view.zoom_box(box)
    width = 1200
    height = int(width * box.height() / box.width())
    raster = Path(out).with_suffix(".raw.png")
    view.save_image(str(raster), width, height)

    _, _, places = drawn()
    figure, axes = plt.subplots(figsize=(width / 100, height / 100),
                                dpi=100)
    axes.imshow(image.imread(str(raster)),
                extent=(box.left, box.right, box.bottom, box.top))
    raster.unlink()
    for name, x0, y0, x1, y1 in part_rows(places):
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, name, color="white",
                  ha="center", va="center", fontsize=9,
                  bbox=dict(facecolor="black", alpha=0.6, pad=1.5,
                            edgecolor="none"))
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("lna_top floorplan, from the built GDS")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("command", choices=("parts", "leads", "effect",
                                            "returns", "picture"))
    parser.add_argument("--gds", default="build/gds/lna_top.gds")
    parser.add_argument("--out", default="doc/figures/lna_top_floorplan.png")
    parser.add_argument("--only", help="one coil pair for effect, as L_D-L_G")
    parser.add_argument("--flip", help="a coil whose pairs change sign")
    args = parser.parse_args(argv)
    if args.command == "picture":
        return picture(args.gds, args.out)
    if args.command == "effect":
        return effect(args.only, args.flip)
    return {"parts": parts, "leads": leads,
            "returns": returns}[args.command]()


if __name__ == "__main__":
    sys.exit(main())
