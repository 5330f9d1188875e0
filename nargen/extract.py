# ---------------------------------------------------------------------------
# extract.py   own extraction of cells that hold coils
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from nargen import kit
from nargen.checks import spiral as coil_check
from nargen.checks.spiral import merged

ROOT = Path(__file__).resolve().parents[1]

# Gap cut into the coil at its midpoint, and how far a crossover may lie
CUT_HALF = kit.um(1.0)
CROSSOVER_REACH = kit.um(10.0)

# signoff extract on a handful of small cells takes seconds
EXTRACT_TIMEOUT_S = 600

MARKER_LAYERS = (kit.IND, kit.IND_PIN, kit.IND_TEXT, kit.TEXT)


class ExtractError(RuntimeError):
    """A cell whose own extraction cannot be built."""


# ---------------------------------------------------------------------------
# Cut copy
# ---------------------------------------------------------------------------

def _lead_axis(pins, marker):
    """True where the coil's leads leave its marker above or below, so
    that its axis of symmetry runs up the page; False where they leave it
    left or right."""
    ports = pins & kdb.Region(marker.bbox().enlarged(CROSSOVER_REACH,
                                                     CROSSOVER_REACH))
    if ports.is_empty():
        raise ExtractError(f"coil at {marker.bbox().center()} has no LA or "
                           f"LB pin")
    centre, leads = marker.bbox().center(), ports.bbox().center()
    return abs(leads.y - centre.y) >= abs(leads.x - centre.x)


def midpoint_cuts(layout, cell):
    """A box across each coil's innermost turn, at its electrical midpoint.

    The coil is symmetric about the axis through its centre and its leads.
    Along that axis the innermost turn meets the axis twice: once where it
    joins the next turn (a crossover, with TopMetal1 beside it, or the lead
    gap of a one-turn coil) and once where it closes, which is the midpoint.
    The coil may be placed turned by any multiple of 90 degrees.
    """
    topmetal2 = merged(layout, cell, kit.TOPMETAL2)
    topmetal1 = merged(layout, cell, kit.TOPMETAL1)
    pins = merged(layout, cell, kit.IND_PIN)
    cuts = []
    for marker in merged(layout, cell, kit.IND).each():
        coil = topmetal2 & kdb.Region(marker)
        if coil.is_empty():
            raise ExtractError(f"marker at {marker.bbox().center()} holds "
                               f"no TopMetal2")
        upright = _lead_axis(pins, marker)

        # the coil laid with its axis up the page, and its cut laid back
        turn = kdb.Trans() if upright else kdb.Trans(kdb.Trans.M45)
        laid = coil.transformed(turn)
        near = topmetal1.transformed(turn)
        box = laid.bbox()
        centre = box.center()
        column = laid & kdb.Region(kdb.Box(centre.x - 1, box.bottom,
                                           centre.x + 1, box.top))
        spans = [polygon.bbox() for polygon in column.each()]
        above = [span for span in spans if span.bottom > centre.y]
        below = [span for span in spans if span.top < centre.y]
        candidates = []
        if above:
            candidates.append(min(above, key=lambda span: span.bottom))
        if below:
            candidates.append(max(below, key=lambda span: span.top))
        closing = [span for span in candidates
                   if (near & kdb.Region(span.enlarged(
                       CROSSOVER_REACH, 0))).is_empty()]
        if len(closing) != 1:
            raise ExtractError(f"coil at {marker.bbox().center()}: "
                               f"{len(closing)} places look like its "
                               f"midpoint")
        span = closing[0]
        cut = kdb.Box(centre.x - CUT_HALF, span.bottom,
                      centre.x + CUT_HALF, span.top)
        cuts.append(cut.transformed(turn.inverted()))
    if not cuts:
        raise ExtractError(f"{cell.name} holds no coil")
    return cuts


def cut_copy(block, name, folder):
    """GDS of the cell as drawn, and a copy with every coil cut and its
    markers removed; returns both paths and the number of cuts."""
    layout = kit.new_layout()
    top = block.layout(layout)
    top.flatten(True)
    drawn = Path(folder) / f"{name}.drawn.gds"
    layout.write(str(drawn))
    cuts = midpoint_cuts(layout, top)
    index = layout.layer(*kit.TOPMETAL2)
    cut = merged(layout, top, kit.TOPMETAL2) - kdb.Region(cuts)
    top.shapes(index).clear()
    top.shapes(index).insert(cut)
    for layer in MARKER_LAYERS:
        found = layout.find_layer(*layer)
        if found is not None:
            top.shapes(found).clear()
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path, drawn, len(cuts)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def coil_nets(schematic, name):
    """Nets and sizes of each coil in the cell's schematic, read through
    its levels by the spiral check: a list of (nets, Instance)."""
    return [(list(instance.nets), instance)
            for instance in coil_check.read_netlist(schematic, name)]


def pair_coils(coils, named):
    """Each drawn coil with the nets of the schematic coil whose sizes it
    matches best, in the order of the drawn coils; the turns must agree and
    the sizes lie within the spiral check's tolerance."""
    if len(coils) != len(named):
        raise ExtractError(f"{len(coils)} coils drawn, {len(named)} in the "
                           f"schematic")
    left = list(named)
    paired = []
    for coil in coils:
        scored = [(coil_check.mismatch(coil, instance), index)
                  for index, (_, instance) in enumerate(left)]
        scored = [pair for pair in scored if pair[0] is not None]
        if not scored:
            raise ExtractError(f"coil at {coil.centre} of {coil.nr_r} turns "
                               f"has no schematic coil of as many turns")
        error, index = min(scored)
        if error > coil_check.TOLERANCE:
            raise ExtractError(f"coil at {coil.centre} lies {error:.1%} from "
                               f"the nearest schematic coil, "
                               f"{left[index][1].name}")
        paired.append(left.pop(index)[0])
    return paired


def compose(name, magic_text, coils, named):
    """Magic's capacitance with one inductor2 of shunt = 0 per coil, each on
    the nets of the schematic coil it matches (pair_coils)."""
    try:
        nets = pair_coils(coils, named)
    except ExtractError as error:
        raise ExtractError(f"{name}: {error}")
    lines = magic_text.splitlines()
    ends = [index for index, line in enumerate(lines)
            if re.match(r"^\s*\.ends\b", line, re.IGNORECASE)]
    if not any(re.match(rf"^\s*\.subckt\s+{re.escape(name)}\b", line,
                        re.IGNORECASE) for line in lines) or len(ends) != 1:
        raise ExtractError(f"Magic's netlist of {name} is not one subckt")
    added = []
    for index, (coil, terminals) in enumerate(zip(coils, nets)):
        if len(terminals) != 3:
            raise ExtractError(f"{name}: coil with nets {terminals}")
        added.append(f"Xcoil{index} {' '.join(terminals)} inductor2 "
                     f"w={coil.w:g}u s={coil.s:g}u d={coil.d:g}u "
                     f"nr_r={coil.nr_r} shunt=0")
    first = (f"* {name}.spice: generated by nargen.extract from Magic's "
             f"capacitance of the cut coils and the coils' own inductor2")
    body = [line for line in lines if not line.startswith("* ")]
    at = [index for index, line in enumerate(body)
          if re.match(r"^\s*\.ends\b", line, re.IGNORECASE)][0]
    return "\n".join([first, *body[:at], *added, *body[at:]]) + "\n"


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def extract(names, folder):
    from nargen.build import BLOCKS, netlist_text

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in BLOCKS:
            raise ExtractError(f"unknown cell {name}")
        block = BLOCKS[name]
        cut_copy(block, name, folder)
        ports = " ".join(block.ports)
        (folder / f"{name}.bare.spice").write_text(
            f"* ports only, for Magic's capacitance\n"
            f".subckt {name} {ports}\n.ends {name}\n")

    config = folder / "magic.toml"
    relative = folder.relative_to(ROOT)
    config.write_text("\n".join([
        "# generated by nargen.extract", 'include = "signoff/lna.limits.toml"',
        "[library]", f"cells = {list(names)!r}".replace("'", '"'),
        f'layout = "{relative}/{{cell}}.gds"',
        f'schematic = "{relative}/{{cell}}.bare.spice"',
        *[f'[[cell]]\nname = "{name}"\nports = "{" ".join(BLOCKS[name].ports)}"'
          for name in names], ""]))
    try:
        done = subprocess.run(["signoff", "extract",
                               str(config.relative_to(ROOT)), *names],
                              cwd=ROOT, capture_output=True, text=True,
                              timeout=EXTRACT_TIMEOUT_S)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"signoff extract did not run: {error}")
    if done.returncode != 0:
        raise ExtractError(f"signoff extract failed: {done.stdout[-800:]}"
                           f"{done.stderr[-800:]}")

    for name in names:
        magic = ROOT / "build" / "extracted" / f"{name}.spice"
        if not magic.is_file():
            raise ExtractError(f"signoff extract wrote no {magic}")
        coils = coil_check.read_coils(folder / f"{name}.drawn.gds", name)
        schematic = folder / f"{name}.schematic.spice"
        schematic.write_text(netlist_text(name))
        text = compose(name, magic.read_text(), coils,
                       coil_nets(schematic, name))
        (folder / f"{name}.spice").write_text(text)
        print(f"wrote {folder / name}.spice ({len(coils)} coils)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nargen.extract")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        extract(args.cells, args.out)
    except (ExtractError, coil_check.CheckError) as error:
        print(f"own extraction failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
