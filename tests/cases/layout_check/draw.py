"""Draws the layout check's test cases (tests/layout_check_test.py): a GDS of the
cell lc_cell of design.tcl in this folder, in one of several variants, and its
schematic netlist NETLISTS/lc_cell/lc_cell.spice.

The cell is one array of nfet_01v8 units (W 1 um, L 0.5 um) on a grid of 5
columns at 4 um and 5 rows at 3 um: a ring of dummies around the Latin square
of groups A, B and C that design.tcl names, in a closed ring of p+ tap. Each
unit has its own diffusion, its gate contact above it, and an li1 pad with a
label on each terminal: g on the gate, s on the source, da, db or dc on the
drain of a unit of A, B or C; a dummy has s on all three.

Variants (keyword arguments of draw):
  shift=(dx, dy)   moves the unit of A at column 1, row 1 by dx, dy um
  skip=[(c, r)]    leaves out the units at column c, row r
  skip_group=G     leaves out every unit of group G
  ring="gap"       cuts the ring (tap, p+ implant and li1) on its right side
  ring="tap_break" cuts only the tap diffusion of the ring on its right side
  dummies=N        writes N dummies into the schematic in place of 16
"""

import os

X0, Y0 = 10.0, 20.0     # um, centre of the unit at column 0, row 0
PITCH_X, PITCH_Y = 4.0, 3.0
# Latin square of design.tcl, rows from the bottom of the inner 3 x 3
SQUARE = ["ABC", "CAB", "BCA"]


def group_at(column, row):
    if column in (0, 4) or row in (0, 4):
        return "D"
    return SQUARE[row - 1][column - 1]


def draw(folder, shift=(0.0, 0.0), skip=(), skip_group=None, ring=None, dummies=16):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lc_cell")
    layers = {name: layout.layer(*spec) for name, spec in dict(
        diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20), li_label=(67, 5),
        psdm=(94, 20)).items()}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def pad(x, y, net):
        box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        cell.shapes(layers["li_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    for row in range(5):
        for column in range(5):
            group = group_at(column, row)
            if (column, row) in skip or group == skip_group:
                continue
            x = X0 + column * PITCH_X
            y = Y0 + row * PITCH_Y
            if (column, row) == (1, 1):
                x += shift[0]
                y += shift[1]
            drain = "s" if group == "D" else "d" + group.lower()
            gate = "s" if group == "D" else "g"
            box("diff", x - 1.0, y - 0.5, x + 1.0, y + 0.5)
            box("poly", x - 0.25, y - 0.65, x + 0.25, y + 1.6)
            pad(x - 0.65, y, "s")
            pad(x + 0.65, y, drain)
            pad(x, y + 1.2, gate)

    # Ring: 0.5 um of tap 1.5 um outside the units' diffusion and gate contacts
    left, right = X0 - 2.5, X0 + 4 * PITCH_X + 2.5
    bottom, top = Y0 - 2.0, Y0 + 4 * PITCH_Y + 3.0
    width = 0.5
    gap_y1, gap_y2 = Y0 + 2 * PITCH_Y - 0.5, Y0 + 2 * PITCH_Y + 0.5
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top)]
    if ring in ("gap", "tap_break"):
        right_sides = [(right - width, bottom, right, gap_y1), (right - width, gap_y2, right, top)]
    else:
        right_sides = [(right - width, bottom, right, top)]
    for x1, y1, x2, y2 in sides + right_sides:
        box("tap", x1, y1, x2, y2)
    implant_sides = sides + (right_sides if ring == "gap" else [(right - width, bottom, right, top)])
    for x1, y1, x2, y2 in implant_sides:
        box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
        box("li", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    cell.shapes(layers["li_label"]).insert(db.DText("vss", db.DTrans(db.DVector(left + width / 2, Y0))))

    os.makedirs(os.path.join(folder, "lc_cell"), exist_ok=True)
    gds = os.path.join(folder, "lc_cell.gds")
    layout.write(gds)
    write_schematic(os.path.join(folder, "lc_cell", "lc_cell.spice"), dummies)
    return gds


def write_schematic(path, dummies=16):
    lines = ["* Schematic of the layout check's test cell, typed out by tests/cases/layout_check/draw.py",
             ".subckt lc_cell g s da db dc vss"]
    for group in "ABC":
        for index in range(3):
            lines.append(f"X{group}_{index} d{group.lower()} g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5")
    for index in range(dummies):
        lines.append(f"XD_{index} s s s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5")
    lines.append(".ends")
    with open(path, "w") as channel:
        channel.write("\n".join(lines) + "\n")
