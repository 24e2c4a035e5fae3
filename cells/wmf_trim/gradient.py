"""Trim steps of wmf_trim under a linear gradient of sheet resistance, from the units as drawn.

Usage: $PYTHON_EXE cells/wmf_trim/gradient.py GDS DESIGN

Reads the res_xhigh_po bodies of the GDS, puts them on the grid of trim_r in DESIGN, and prints the
smallest and largest step I(c + 1) / I(c) - 1 of the trim law over codes 0 to 31, the step at the
major carry and the step that moves most, without a gradient and with a gradient of 1% across the
array along x, along y and along both diagonals, each way.
Exits 2 when an input is missing or does not match the design.
"""

import os
import subprocess
import sys

GRADIENT = 0.01  # of the unit resistance, from one outer unit centre of the array to the other
G = 1.0884  # exponent of the trim law, doc/calibration.rst
UNIT = 14.76e3  # Ohm, one unit at tt, doc/calibration.rst
SWITCH = 113.0  # Ohm, a closed switch at tt, doc/calibration.rst
BITS = 5

DUMP = r'''
source [lindex $argv 0]
foreach row [dict get $design arrays trim_r rows] { puts $row }
'''


class InputError(Exception):
    pass


def read_rows(path):
    if not os.path.isfile(path):
        raise InputError(f"design file {path} is missing")
    run = subprocess.run(["tclsh", "/dev/stdin", path], input=DUMP, capture_output=True, text=True)
    if run.returncode != 0:
        raise InputError(f"design file {path} cannot be read: {run.stderr.strip()}")
    return [line.split() for line in run.stdout.splitlines() if line.strip()]


def read_units(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise InputError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"GDS {path} cannot be read: {str(error).splitlines()[0]}")
    top = layout.top_cell()

    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            raise InputError(f"GDS {path} has no layer {number}/{datatype}")
        return db.Region(top.begin_shapes_rec(index))

    bodies = (region(66, 20) & region(66, 13) & region(79, 20)).merged()
    return [(box.center().x * layout.dbu, box.center().y * layout.dbu) for box in (p.bbox() for p in bodies.each())]


def cluster(values):
    centres = []
    for value in sorted(values):
        if centres and value - centres[-1][-1] < 0.2:
            centres[-1].append(value)
        else:
            centres.append([value])
    return [sum(c) / len(c) for c in centres]


def place(units, rows):
    xs = cluster([x for x, _ in units])
    ys = cluster([y for _, y in units])
    if (len(ys), len(xs)) != (len(rows), len(rows[0])) or len(units) != len(rows) * len(rows[0]):
        raise InputError(f"{len(units)} units on {len(ys)} x {len(xs)} places, trim_r has "
                         f"{len(rows)} x {len(rows[0])} slots")
    groups = {}
    for x, y in units:
        column = min(range(len(xs)), key=lambda i: abs(xs[i] - x))
        row = len(ys) - 1 - min(range(len(ys)), key=lambda i: abs(ys[i] - y))
        groups.setdefault(rows[row][column], []).append((x, y))
    return groups, (min(xs), max(xs), min(ys), max(ys))


def steps(groups, extent, direction):
    left, right, bottom, top = extent
    dx, dy = direction

    def unit(x, y):
        # position along the direction, 0 at one outer unit centre and 1 at the other
        span = abs(dx) * (right - left) + abs(dy) * (top - bottom)
        along = (dx * (x - (left if dx >= 0 else right)) + dy * (y - (bottom if dy >= 0 else top))) / span if span else 0
        return UNIT * (1 + GRADIENT * along)

    fixed = sum(unit(x, y) for x, y in groups["F"])
    segments = [sum(unit(x, y) for x, y in groups[f"T{bit}"]) for bit in range(BITS)]
    current = []
    for code in range(1 << BITS):
        resistance = fixed + sum(SWITCH if code >> bit & 1 else segments[bit] for bit in range(BITS))
        current.append(resistance ** -G)
    return [current[code + 1] / current[code] - 1 for code in range(len(current) - 1)]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[2])
        groups, extent = place(read_units(argv[1]), rows)
        for name, count in [("F", None)] + [(f"T{bit}", 1 << bit) for bit in range(BITS)]:
            if name not in groups or (count is not None and len(groups[name]) != count):
                raise InputError(f"group {name} has {len(groups.get(name, []))} units")
    except InputError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 2
    left, right, bottom, top = extent
    print(f"units of trim_r: {sum(len(v) for v in groups.values())}, outer centres {right - left:.2f} um apart "
          f"across and {top - bottom:.2f} um along")
    for name in ["F"] + [f"T{bit}" for bit in reversed(range(BITS))]:
        own = groups[name]
        print(f"  {name}: {len(own)} units, centroid ({sum(x for x, _ in own) / len(own):.2f}, "
              f"{sum(y for _, y in own) / len(own):.2f}) um")
    print(f"gradient {GRADIENT * 100:g}% across the array, g {G}, unit {UNIT:g} Ohm, switch {SWITCH:g} Ohm")
    cases = [("none", (0, 0)), ("+x", (1, 0)), ("-x", (-1, 0)), ("+y", (0, 1)), ("-y", (0, -1)),
             ("+x+y", (1, 1)), ("-x-y", (-1, -1)), ("+x-y", (1, -1)), ("-x+y", (-1, 1))]
    plain = steps(groups, extent, (0, 0))
    for name, direction in cases:
        rises = steps(groups, extent, direction)
        low, high = min(rises), max(rises)
        moved = [rise / base - 1 for rise, base in zip(rises, plain)]
        worst = max(range(len(moved)), key=lambda code: abs(moved[code]))
        print(f"  {name:5} smallest step {low * 100:.4f}% ({rises.index(low)} to {rises.index(low) + 1}), "
              f"largest {high * 100:.4f}% ({rises.index(high)} to {rises.index(high) + 1}), "
              f"15 to 16 {rises[15] * 100:.4f}%, step moved most {moved[worst] * 100:+.2f}% of itself "
              f"({worst} to {worst + 1})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
