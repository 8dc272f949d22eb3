#!/usr/bin/env python3
import os
import re
import sys

import command
import dnl

UNIT_LENGTH = 160e-6
CASCODE_LENGTH = 10e-6
CONTENTS = {f"Y{bit}": str(bit) for bit in range(7)}
CONTENTS.update(REFD="ref")

# GRADIENTS
# Position runs from -1 at the top active row to +1 at the bottom one. The linear gradient is
# 1 K from top to bottom, and the bow 1 K at the centre, falling to zero at both ends.
GRADIENTS = {
    "flat": lambda position: 0.0,
    "linear": lambda position: position / 2,
    "bow": lambda position: 1 - position ** 2,
}

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_nmos\s")
LENGTH = re.compile(r"\bl=([0-9.eE+-]+)([munp]?)\b")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class GradientError(Exception):
    pass


def device_length(line):
    match = LENGTH.search(line)
    if not match:
        raise GradientError(f"no length in '{line}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_rows(path):
    """Heights of the active rows in um by content: a bit, hb, ht or ref."""
    rows = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise GradientError(f"{path}: cannot read '{line.strip()}'")
            rows.setdefault(fields[0], []).append(float(fields[1]))
    return rows


def array_rows(lines):
    """Line numbers of the devices of each row, grouped by content, from the dac_array subcircuit.

    Drain and source of an extracted device may come in either order, so each is taken as a pair.
    """
    first, end = command.subcircuit(lines, "dac_array", "the netlist")
    units, cascodes = [], []
    for index in range(first, end):
        match = DEVICE.match(lines[index])
        if not match:
            continue
        _, drain, _, source, _ = match.groups()
        if drain == source:
            continue
        length = device_length(lines[index])
        if abs(length - UNIT_LENGTH) < 1e-9:
            units.append((index, {drain, source}))
        elif abs(length - CASCODE_LENGTH) < 1e-9:
            cascodes.append((index, {drain, source}))

    def unit_on(node, other_than=None):
        found = [(index, ends) for index, ends in units if node in ends and index != other_than]
        if len(found) != 1:
            raise GradientError(f"{len(found)} units on {node}")
        return found[0]

    # Each cascode sits on one unit. The half unit is two units in series under one cascode.
    groups = {}
    for cascode, ends in cascodes:
        buses = ends & (set(CONTENTS) | {"YH"})
        if len(buses) != 1:
            raise GradientError(f"a cascode between {sorted(ends)}")
        bus = buses.pop()
        node = (ends - {bus}).pop()
        unit, unit_ends = unit_on(node)
        if bus == "YH":
            lower, _ = unit_on((unit_ends - {node}).pop(), unit)
            groups.setdefault("ht", []).append([unit, cascode])
            groups.setdefault("hb", []).append([lower])
        else:
            groups.setdefault(CONTENTS[bus], []).append([unit, cascode])
    return groups


def warmed(lines, groups, rows, gradient):
    """The netlist with each row's devices given the temperature rise of the row's place."""
    heights = [height for content in rows.values() for height in content]
    top, bottom = max(heights), min(heights)
    centre, half = (top + bottom) / 2, (top - bottom) / 2
    lines = list(lines)
    for content, members in groups.items():
        places = rows.get(content, [])
        if len(places) != len(members):
            raise GradientError(f"{content}: {len(members)} rows in the netlist, {len(places)} in the table")
        for devices, height in zip(members, sorted(places)):
            rise = gradient((centre - height) / half)
            for index in devices:
                lines[index] = f"{lines[index]} trise={rise:.6f}"
    return lines


def main():
    folder = command.environment("SIGNOFF_DIR")
    table = os.path.join(command.ROOT, "build", "gds", "dac_array.rows")
    deck = os.path.join(command.ROOT, "benches", "dac_array.sp")
    try:
        rows = read_rows(table)
        with open(command.environment("SIGNOFF_NETLIST")) as handle:
            lines = handle.read().splitlines()
        groups = array_rows(lines)
        results = {}
        for name, gradient in GRADIENTS.items():
            netlist = os.path.join(folder, f"array_{name}.spice")
            with open(netlist, "w") as handle:
                handle.write("\n".join(warmed(lines, groups, rows, gradient)) + "\n")
            # The array testbench writes every code's sink into the folder, read before the next run.
            command.run(deck, folder, f"gradient_{name}", netlist=netlist)
            codes, _, _ = dnl.load(folder, checked=False)
            results[name] = dnl.linearity(codes)
    except (OSError, ValueError, GradientError, command.SimulationError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1

    for name, (worst, lsb, _) in results.items():
        print(f"dnl_{name}_lsb = {worst:.4f}")
        print(f"lsb_{name}_na = {lsb * 1e9:.4f}")
    print(f"dnl_lsb = {max(results['linear'][0], results['bow'][0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
