#!/usr/bin/env python3
import argparse
import re
import sys
from collections import OrderedDict

# pins that a device's model treats as interchangeable when their parameters match
SYMMETRIC = {"sg13_lv_nmos": (0, 2), "sg13_lv_pmos": (0, 2)}
MOS_SIDES = (("ad", "as"), ("pd", "ps"))

# Magic reports one floating net on every rsil body. A floating net is dropped only when at least
# this share of its capacitance goes to the ends and substrate node of the rsil it is matched to,
# because anything else, such as an untapped strap, would take real coupling with it. The switch
# row's 1 um bodies put 91 to 94% there.
BODY_SHARE = 0.8


class MergeError(Exception):
    pass


def describe(ends):
    return f"the rsil between {ends[0]} and {ends[1]}"


def check_bodies(floating, capacitors, resistors):
    """Match every floating net to the rsil whose two ends it couples to most, and return the
    share of each net's capacitance that lands on its own rsil's three nodes."""
    coupling = {net: {} for net in floating}
    for (first, second), value in capacitors.items():
        for net, other in ((first, second), (second, first)):
            if net in coupling and other != net:
                coupling[net][other] = coupling[net].get(other, 0.0) + value

    problems = []
    bodies = {key: [] for key in resistors}
    shares = {}
    for net in sorted(floating):
        near = coupling[net]
        total = sum(near.values())
        ranked = sorted(((sum(near.get(end, 0.0) for end in key[0]), key) for key in resistors),
                        key=lambda item: item[0], reverse=True)
        if total <= 0 or not ranked or ranked[0][0] <= 0:
            problems.append(f"floating net {net} couples to no rsil end, so it is no rsil body")
            continue
        if len(ranked) > 1 and ranked[1][0] == ranked[0][0]:
            problems.append(f"floating net {net} couples equally to {describe(ranked[0][1][0])} "
                            f"and {describe(ranked[1][1][0])}")
            continue
        key = ranked[0][1]
        share = sum(near.get(node, 0.0) for node in (*key[0], key[1])) / total
        shares[net] = share
        if share < BODY_SHARE:
            problems.append(f"floating net {net} puts only {100 * share:.1f}% of its "
                            f"{total * 1e15:.3g} fF on {describe(key[0])} and its substrate node "
                            f"{key[1]}, so it is no rsil body")
            continue
        bodies[key].append(net)

    for key, count in resistors.items():
        found = bodies[key]
        if len(found) != count:
            names = ", ".join(found) if found else "none"
            problems.append(f"{describe(key[0])} has {count:g} devices, and these floating nets "
                            f"couple mostly to it: {names}")
    if problems:
        raise MergeError("\n".join(problems))
    return shares


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    unit = match.group(2).lower()
    if unit not in scale:
        raise MergeError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale[unit]


def device_key(fields):
    """The key that parallel devices share, their count, and for a MOS its junction areas
    and perimeters (ad, as, pd, ps) in the key's drain and source order. A finger whose
    drain is the other's source is the same device turned round, and the junction terms
    enter the model linearly, so parallel fingers merge with their sums."""
    # X name, nodes..., model, key=value...
    params = [f for f in fields[1:] if "=" in f]
    words = [f for f in fields[1:] if "=" not in f]
    nodes, model = words[:-1], words[-1]
    values = OrderedDict(p.split("=", 1) for p in params)
    multiplier = parse_value(values.pop("m", "1"))
    junction = None
    if model in SYMMETRIC and all(name in values for side in MOS_SIDES for name in side):
        junction = [parse_value(values.pop(name)) for side in MOS_SIDES for name in side]
        first, second = SYMMETRIC[model]
        if nodes[second] < nodes[first]:
            nodes[first], nodes[second] = nodes[second], nodes[first]
            junction = [junction[1], junction[0], junction[3], junction[2]]
    return (tuple(nodes), model, tuple(values.items())), multiplier, junction


def merge(lines):
    devices = OrderedDict()
    junctions = {}
    capacitors = OrderedDict()
    floating = set()
    resistors = OrderedDict()
    head, tail = [], []
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            (tail if devices or capacitors else head).append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) > 3:
            key, multiplier, junction = device_key(fields)
            devices[key] = devices.get(key, 0) + multiplier
            if junction is not None:
                sums = junctions.setdefault(key, [0.0] * 4)
                for index, value in enumerate(junction):
                    sums[index] += multiplier * value
            nodes, model, _ = key
            if model == "rsil":
                if len(nodes) != 3:
                    raise MergeError(f"rsil without three nodes: {line.strip()}")
                ends = (tuple(sorted(nodes[:2])), nodes[2])
                resistors[ends] = resistors.get(ends, 0) + multiplier
        elif kind == "C":
            if len(fields) != 4:
                raise MergeError(f"capacitor line not understood: {line.strip()}")
            pair = tuple(sorted(fields[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + parse_value(fields[3])
        elif kind == "R" and len(fields) == 4 and parse_value(fields[3]) >= 1e12:
            # the extractor ties each floating net to ground through a huge resistor
            floating.add(fields[1])
        elif fields[0].lower() == ".ends":
            tail.append(line)
        elif fields[0].lower() == ".subckt":
            head.append(line)
        else:
            raise MergeError(f"line not understood: {line.strip()}")

    out = list(head)
    for number, ((nodes, model, params), multiplier) in enumerate(devices.items()):
        text = " ".join(f"{name}={value}" for name, value in params)
        sums = junctions.get((nodes, model, params))
        if sums is not None:
            area = [f"{name}={value / multiplier * 1e12:.6g}p" for name, value in zip(("ad", "as"), sums)]
            length = [f"{name}={value / multiplier * 1e6:.6g}u" for name, value in zip(("pd", "ps"), sums[2:])]
            text = " ".join(area + length + ([text] if text else []))
        count = f" m={multiplier:g}" if multiplier != 1 else ""
        out.append(f"X{number} {' '.join(nodes)} {model} {text}{count}".rstrip())
    if floating & {node for nodes, _, _ in devices for node in nodes}:
        raise MergeError("a floating net reaches a device")
    shares = check_bodies(floating, capacitors, resistors) if floating else {}
    for number, ((first, second), value) in enumerate(capacitors.items()):
        if first != second and first not in floating and second not in floating:
            out.append(f"C{number} {first} {second} {value * 1e15:.6g}f")
    return out + [line for line in tail if line.strip()], shares


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="merge parallel devices of an extracted netlist into one device with m, "
                    "and drop the floating rsil bodies with their capacitors")
    parser.add_argument("netlist")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        with open(options.netlist) as handle:
            lines = handle.read().splitlines()
        merged, shares = merge(lines)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_parallel: {options.netlist}: {error}")
    if shares:
        print(f"merge_parallel: dropped {len(shares)} rsil bodies with "
              f"{100 * min(shares.values()):.1f}% to {100 * max(shares.values()):.1f}% "
              f"of their capacitance on their own rsil")
    with open(options.output, "w") as handle:
        handle.write(f"* {options.netlist} with parallel devices merged by flow/merge_parallel.py\n")
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
