# ---------------------------------------------------------------------------
# trim_wiring.py   wiring in series with R_T in an RC extraction
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COMMAND = "python -m nargen.checks.trim_wiring"

# IOUT follows R_T to about the -1.2 power and R_T is about 1364 ohm at
# code 15 (lna_bias datasheet, Section 4), so 11 ohm in series with it
# costs about 1 % of IOUT there
BOUND_OHM = 11.0


class WiringError(ValueError):
    """The netlist cannot be read or lacks what the path needs."""


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


def net_of(node):
    """Magic names the pieces of a net NET__suffix in an RC extraction."""
    return node.split("__")[0]


def number(text):
    """A SPICE size such as 5u or 0.13u, in um."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    value = text[:-1] if text[-1:] in scale else text
    try:
        result = float(value) * scale.get(text[-1:], 1e6)
    except ValueError:
        raise WiringError(f"size {text!r} is not a number") from None
    if not math.isfinite(result):
        raise WiringError(f"size {text!r} is not finite")
    return result


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read(text):
    """Resistors and devices of the one subcircuit in the netlist."""
    resistors, devices = [], []
    inside = ended = False
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended:
                raise WiringError(f"line {number_}: a second subcircuit")
            inside = True
            continue
        if head == ".ends":
            ended = True
            inside = False
            continue
        if not inside:
            raise WiringError(f"line {number_}: {line.strip()!r} lies "
                              f"outside the subcircuit")
        if head.startswith("r"):
            if len(words) != 4:
                raise WiringError(f"line {number_}: a resistor needs two "
                                  f"nodes and a value: {line.strip()!r}")
            try:
                value = float(words[3])
            except ValueError:
                raise WiringError(f"line {number_}: resistor value "
                                  f"{words[3]!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise WiringError(f"line {number_}: resistor value {value}")
            resistors.append((words[1], words[2], value))
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:]
                          if "=" in word)
            if len(nodes) < 3:
                raise WiringError(f"line {number_}: a device needs nodes "
                                  f"and a model: {line.strip()!r}")
            devices.append(Device(words[0], tuple(nodes[:-1]), nodes[-1],
                                  params))
        elif head.startswith("c"):
            continue
        else:
            raise WiringError(f"line {number_}: unread card "
                              f"{line.strip()!r}")
    if not ended:
        raise WiringError("the netlist holds no complete subcircuit")
    if not resistors:
        raise WiringError("the netlist holds no wire resistor: it is not an "
                          "RC extraction")
    return resistors, devices


def resistance(resistors, net, first, second):
    """Resistance in ohm between two node sets of one net, each set tied
    together, through that net's own resistors."""
    first, second = set(first), set(second)
    if not first or not second:
        raise WiringError(f"net {net}: an end of the path has no node")
    if first & second:
        return 0.0
    pieces = [(a, b, r) for a, b, r in resistors
              if net_of(a) == net and net_of(b) == net]
    group = {node: "first" for node in first}
    group.update({node: "second" for node in second})
    names = sorted({group.get(node, node) for a, b, _ in pieces
                    for node in (a, b)} | {"first", "second"})
    index = {name: position for position, name in enumerate(names)}
    size = len(names)
    matrix = np.zeros((size, size))
    for a, b, r in pieces:
        i, j = index[group.get(a, a)], index[group.get(b, b)]
        if i != j:
            matrix[i, i] += 1 / r
            matrix[j, j] += 1 / r
            matrix[i, j] -= 1 / r
            matrix[j, i] -= 1 / r

    # second end grounded, 1 A into the first
    keep = [position for position in range(size)
            if position != index["second"]]
    reduced = matrix[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(index["first"])] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise WiringError(f"net {net}: the ends of the path are not "
                          f"joined by its resistors") from None
    value = float(voltage[keep.index(index["first"])])
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"net {net}: no finite resistance between the "
                          f"ends of the path")
    return value


# ---------------------------------------------------------------------------
# Path at code 15
# ---------------------------------------------------------------------------

def _sized(devices, model, width, length):
    return [device for device in devices if device.model == model
            and math.isclose(number(device.params.get("w", "nan")), width,
                             abs_tol=1e-6)
            and math.isclose(number(device.params.get("l", "nan")), length,
                             abs_tol=1e-6)]


def _ends(devices, net, places=(0, 2)):
    return {device.nodes[place] for device in devices for place in places
            if net_of(device.nodes[place]) == net}


def path(resistors, devices, parts):
    """Each net's resistance on the code 15 path, in order, in ohm: nr from
    MN2's sources to R0, t0 from R0 to the first switch, t1 to t14 from
    each switch to the next, t15 from the last switch to the triode."""
    mn2 = parts["mn2"].primitive
    r0 = parts["r0"].primitive
    switches = parts["sw"].primitive
    triode = parts["mt0"].primitive

    sources = [device for device in _sized(devices, f"sg13_lv_{mn2.kind}",
                                           mn2.finger_width, mn2.length)
               if "nr" in (net_of(device.nodes[0]), net_of(device.nodes[2]))]
    resistor = [device for device in _sized(devices, "rppd", r0.width,
                                            r0.lengths[0])
                if {"nr", "t0"} == {net_of(node) for node in device.nodes[:2]}]
    fingers = _sized(devices, f"sg13_lv_{switches.kind}",
                     switches.finger_width, switches.length)
    triodes = [device for device in _sized(devices,
                                           f"sg13_lv_{triode.kind}",
                                           triode.finger_width,
                                           triode.length)
               if "t15" in (net_of(device.nodes[0]),
                            net_of(device.nodes[2]))]
    count = switches.switches
    switch = {index: [device for device in fingers
                      if net_of(device.nodes[1]) == f"s{index}"]
              for index in range(1, count + 1)}
    found = {"MN2": sources, "R0": resistor, "triode": triodes}
    found.update({f"switch {index}": devices_
                  for index, devices_ in switch.items()})
    for name, members in found.items():
        if not members:
            raise WiringError(f"the netlist has no {name}")
    if len(resistor) != 1:
        raise WiringError(f"{len(resistor)} resistors join nr and t0, "
                          f"not one")

    segments = {
        "nr": resistance(resistors, "nr", _ends(sources, "nr"),
                         _ends(resistor, "nr", (0, 1))),
        "t0": resistance(resistors, "t0", _ends(resistor, "t0", (0, 1)),
                         _ends(switch[1], "t0")),
    }
    for index in range(1, count):
        net = f"t{index}"
        segments[net] = resistance(resistors, net,
                                   _ends(switch[index], net),
                                   _ends(switch[index + 1], net))
    net = f"t{count}"
    segments[net] = resistance(resistors, net, _ends(switch[count], net),
                               _ends(triodes, net))
    return segments


def taps(resistors, devices, parts):
    """Each joint's resistance in ohm from the string's bars to the
    switches' fingers on its node, t0 to t15."""
    string = parts["rseg"].primitive
    switches = parts["sw"].primitive
    bars = [device for length in set(string.lengths)
            for device in _sized(devices, "rppd", string.width, length)]
    fingers = _sized(devices, f"sg13_lv_{switches.kind}",
                     switches.finger_width, switches.length)
    found = {}
    for node in range(switches.switches + 1):
        net = f"t{node}"
        heads = _ends(bars, net, (0, 1))
        columns = _ends(fingers, net)
        if not heads or not columns:
            raise WiringError(f"net {net} has no bar or no switch")
        found[net] = resistance(resistors, net, heads, columns)
    return found


def check(netlist, parts=None):
    """The segments and their sum; raises where the netlist can't be read."""
    if parts is None:
        from nargen.blocks import lna_bias

        parts = {part.name: part for part in lna_bias.parts().parts}
    path_ = Path(netlist)
    if not path_.is_file():
        raise WiringError(f"no netlist at {netlist}")
    resistors, devices = read(path_.read_text())
    segments = path(resistors, devices, parts)
    return segments, sum(segments.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("netlist", help="RC extraction of lna_bias")
    parser.add_argument("--bound", type=float, default=BOUND_OHM,
                        help="largest sum in ohm")
    parser.add_argument("--taps", action="store_true",
                        help="also each joint from the string to the stack")
    args = parser.parse_args(argv)
    try:
        segments, total = check(args.netlist)
        if args.taps:
            from nargen.blocks import lna_bias

            parts = {part.name: part for part in lna_bias.parts().parts}
            joints = taps(*read(Path(args.netlist).read_text()), parts)
    except WiringError as error:
        print(f"trim wiring: {error}")
        return 1
    if args.taps:
        print(f"{'joint':<6} {'ohm':>8}")
        for net, value in joints.items():
            print(f"{net:<6} {value:8.3f}")
    print(f"{'net':<6} {'ohm':>8}")
    for net, value in segments.items():
        print(f"{net:<6} {value:8.3f}")
    verdict = "within" if total <= args.bound else "over"
    print(f"{'sum':<6} {total:8.3f}   {verdict} the bound of "
          f"{args.bound:g} ohm")
    return 0 if total <= args.bound else 1


if __name__ == "__main__":
    sys.exit(main())
