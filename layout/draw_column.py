import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT,  # noqa: E402
                     METAL3, METAL3_PIN, METAL3_TEXT, NWELL, PSD, VIA1, VIA2, Drawing)

ROWS = 16
COLUMNS = 16
TIE_ROW_AFTER = 5       # the tie row sits on the supply edge above this row

# CELL
# The cell is drawn with its bitline contacts on its lower edge and its supply edge on top. The
# pass gates and pull-downs stand on the two outer n strips, the pull-ups on two p strips in the
# well between them. The pull-ups sit one above the other, so that the two cross-couple paths
# pass each other in Metal1 and poly without a crossing.
CELL_HEIGHT = 1.85
STRIP_LEFT = 0.45       # n strip centre from the cell's side
PULL_UP_LEFT = 1.37     # p strip of the q side
Q_GATE_X = 1.77         # contact on the qb side's gate, which is q
QB_GATE_X = 2.12        # contact on the q side's gate, which is qb
PULL_UP_RIGHT = 2.57
STRIP_RIGHT = 3.49
CELL_WIDTH = 3.94
WELL_LEFT = 0.91
WELL_RIGHT = 3.03
SELECT_LEFT = 0.92      # pSD edges, 0.30 from every n gate and around every p gate
SELECT_RIGHT = 3.02
WORDLINE_CONTACT_X = 1.97

WORDLINE_Y = 0.285      # pass gate, 0.13 long
NODE_Y = 0.57           # storage node contacts on the n strips
PULL_DOWN_Y = 0.83
SUPPLY_Q_Y = 0.57       # q side pull-up source
GATE_Q_Y = 0.89         # q side pull-up gate, 0.20 long
DRAIN_Y = 1.21          # both pull-up drains
GATE_QB_Y = 1.53        # qb side pull-up gate
GATE_JOG_X = 2.96       # the qb side's gate steps down to its pull-down here

# The 0.15 um pass gate and pull-ups need 0.30 um of diffusion under their contacts, and the
# step between the two widths must stay 0.07 um from the gate (Gat.d).
NECK = 0.17             # half length of a pull-up's narrow part
NECK_TOP = 0.42         # top of a pass gate's narrow part

# TIE ROW AND LOWER EDGE
TIE_HEIGHT = 1.80
PERIPHERY_HEIGHT = 5.00
RAIL_WIDTH = 0.30


class Column(Drawing):
    def contact(self, x, y, pad_x=0.16, pad_y=0.26):
        self.square(CONT, x, y, 0.16)
        self.box(METAL1, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)

    def via1(self, x, y, pad_x=0.29, pad_y=0.32, metal2=(0.20, 0.29)):
        self.square(VIA1, x, y, 0.19)
        self.box(METAL1, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
        self.box(METAL2, x - metal2[0] / 2, y - metal2[1] / 2, x + metal2[0] / 2, y + metal2[1] / 2)

    def via2(self, x, y, metal2=(0.29, 0.50), metal3=(0.20, 0.29)):
        self.square(VIA2, x, y, 0.19)
        self.box(METAL2, x - metal2[0] / 2, y - metal2[1] / 2, x + metal2[0] / 2, y + metal2[1] / 2)
        self.box(METAL3, x - metal3[0] / 2, y - metal3[1] / 2, x + metal3[0] / 2, y + metal3[1] / 2)

    def poly_contact(self, x, y):
        self.square(GATPOLY, x, y, 0.30)
        self.square(CONT, x, y, 0.16)


def draw_cell(layout):
    """The 6T cell in its own frame: x from 0 to CELL_WIDTH, bitline edge at y 0, supply edge at CELL_HEIGHT."""
    cell = layout.create_cell("khurep_cell")
    d = Column(layout, cell)
    h = CELL_HEIGHT

    # n strips
    for x in (STRIP_LEFT, STRIP_RIGHT):
        d.box(ACTIV, x - 0.15, -0.15, x + 0.15, 0.15)
        d.box(ACTIV, x - 0.075, 0.15, x + 0.075, NECK_TOP)      # pass gate, 0.15 wide
        d.box(ACTIV, x - 0.15, NECK_TOP, x + 0.15, h + 0.15)
    d.box(ACTIV, -0.15, h - 0.15, STRIP_LEFT, h + 0.15)      # source shared with the cell beside
    d.box(ACTIV, STRIP_RIGHT, h - 0.15, CELL_WIDTH + 0.15, h + 0.15)

    # p strips
    x = PULL_UP_LEFT
    d.box(ACTIV, x - 0.15, SUPPLY_Q_Y - 0.15, x + 0.15, GATE_Q_Y - NECK)
    d.box(ACTIV, x - 0.075, GATE_Q_Y - NECK, x + 0.075, GATE_Q_Y + NECK)
    d.box(ACTIV, x - 0.15, GATE_Q_Y + NECK, x + 0.15, DRAIN_Y + 0.15)
    x = PULL_UP_RIGHT
    d.box(ACTIV, x - 0.15, DRAIN_Y - 0.15, x + 0.15, GATE_QB_Y - NECK)
    d.box(ACTIV, x - 0.075, GATE_QB_Y - NECK, x + 0.075, GATE_QB_Y + NECK)
    d.box(ACTIV, x - 0.15, GATE_QB_Y + NECK, x + 0.15, h + 0.15)
    d.box(NWELL, WELL_LEFT, -0.50, WELL_RIGHT, h + 0.50)
    d.box(PSD, SELECT_LEFT, -0.35, SELECT_RIGHT, h + 0.35)

    # wordline poly across both pass gates
    d.box(GATPOLY, STRIP_LEFT - 0.255, WORDLINE_Y - 0.065, STRIP_RIGHT + 0.255, WORDLINE_Y + 0.065)
    d.poly_contact(WORDLINE_CONTACT_X, WORDLINE_Y)

    # qb: gate of the q side, from its pull-down through its pull-up to a contact
    d.box(GATPOLY, STRIP_LEFT - 0.33, PULL_DOWN_Y - 0.065, 1.05, PULL_DOWN_Y + 0.065)
    d.box(GATPOLY, 0.95, PULL_DOWN_Y - 0.065, 1.15, GATE_Q_Y + 0.10)
    d.box(GATPOLY, 1.05, GATE_Q_Y - 0.10, QB_GATE_X, GATE_Q_Y + 0.10)
    d.poly_contact(QB_GATE_X, GATE_Q_Y)

    # q: gate of the qb side, from a contact through its pull-up, stepping down to its pull-down
    d.poly_contact(Q_GATE_X, GATE_QB_Y)
    d.box(GATPOLY, Q_GATE_X, GATE_QB_Y - 0.10, GATE_JOG_X + 0.13, GATE_QB_Y + 0.10)
    d.box(GATPOLY, GATE_JOG_X, PULL_DOWN_Y - 0.065, GATE_JOG_X + 0.13, GATE_QB_Y)
    d.box(GATPOLY, GATE_JOG_X, PULL_DOWN_Y - 0.065, STRIP_RIGHT + 0.33, PULL_DOWN_Y + 0.065)

    # contacts on diffusion; the column draws the bitline contacts
    for x in (STRIP_LEFT, STRIP_RIGHT):
        d.box(METAL1, x - 0.145, -0.16, x + 0.145, 0.16)
    d.contact(0, h, 0.29, 0.32)
    d.contact(CELL_WIDTH, h, 0.29, 0.32)
    d.contact(PULL_UP_LEFT, SUPPLY_Q_Y, 0.29, 0.32)
    d.contact(PULL_UP_RIGHT, h, 0.29, 0.32)
    for x in (STRIP_LEFT, STRIP_RIGHT):
        d.contact(x, NODE_Y)
    d.contact(PULL_UP_LEFT, DRAIN_Y, 0.16, 0.16)
    d.contact(PULL_UP_RIGHT, DRAIN_Y, 0.16, 0.16)

    # storage nodes in Metal1
    w = 0.08
    d.box(METAL1, STRIP_LEFT - w, NODE_Y - 0.13, STRIP_LEFT + w, DRAIN_Y + w)
    d.box(METAL1, STRIP_LEFT - w, DRAIN_Y - w, Q_GATE_X + w, DRAIN_Y + w)
    d.box(METAL1, Q_GATE_X - w, DRAIN_Y - w, Q_GATE_X + w, GATE_QB_Y + 0.13)
    d.box(METAL1, STRIP_RIGHT - w, NODE_Y - 0.13, STRIP_RIGHT + w, DRAIN_Y + w)
    d.box(METAL1, QB_GATE_X - w, DRAIN_Y - w, STRIP_RIGHT + w, DRAIN_Y + w)
    d.box(METAL1, QB_GATE_X - w, GATE_Q_Y - 0.13, QB_GATE_X + w, DRAIN_Y + w)

    # vias: bitlines, rails, wordline
    d.via1(STRIP_LEFT, 0, metal2=(0.20, 0.29))
    d.via1(STRIP_RIGHT, 0, metal2=(0.20, 0.29))
    d.via1(0, h)
    d.via1(CELL_WIDTH, h)
    d.via1(PULL_UP_LEFT, SUPPLY_Q_Y)
    d.via1(PULL_UP_RIGHT, h)
    d.via1(WORDLINE_CONTACT_X, WORDLINE_Y)
    d.via2(WORDLINE_CONTACT_X, WORDLINE_Y, metal2=(0.50, 0.29), metal3=(0.29, 0.20))

    # Metal2: bitlines and vss on the sides, vdd up the middle
    for x in (0, STRIP_LEFT, STRIP_RIGHT, CELL_WIDTH):
        d.box(METAL2, x - 0.10, 0, x + 0.10, h)
    d.box(METAL2, PULL_UP_LEFT - 0.10, 0, PULL_UP_LEFT + 0.10, h + 0.10)
    d.box(METAL2, PULL_UP_LEFT - 0.10, h - 0.10, PULL_UP_RIGHT + 0.145, h + 0.10)
    d.via2(WORDLINE_CONTACT_X, h, metal2=(0.29, 0.20), metal3=(0.29, RAIL_WIDTH))

    # Metal3: the wordline and the vdd rail, across the cell
    d.box(METAL3, 0, WORDLINE_Y - 0.10, CELL_WIDTH, WORDLINE_Y + 0.10)
    d.box(METAL3, 0, h - RAIL_WIDTH / 2, CELL_WIDTH, h + RAIL_WIDTH / 2)
    return cell


def row_base(row):
    return PERIPHERY_HEIGHT + row * CELL_HEIGHT + (TIE_HEIGHT if row > TIE_ROW_AFTER else 0)


def row_trans(row):
    """Even rows are upside down, so that rows 2k and 2k+1 share their bitline contacts."""
    base = row_base(row)
    if row % 2 == 0:
        return db.DTrans(db.DTrans.M0, db.DVector(0, base + CELL_HEIGHT))
    return db.DTrans(db.DVector(0, base))


def to_column(row, x, y):
    point = row_trans(row) * db.DPoint(x, y)
    return point.x, point.y


def draw_tie_row(d, edge):
    """ptap1 and ntap1 between the supply edges of two rows."""
    middle = edge + TIE_HEIGHT / 2
    ptap = d.layout.create_cell("ptap1", "SG13_dev", {"w": "0.5u", "l": "0.5u"})
    ntap = d.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    if ptap is None or ntap is None:
        raise SystemExit("draw_column: the SG13_dev library is missing; run under klayout with KLAYOUT_PATH set")
    d.cell.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DVector(0.15, middle - 0.25))))
    d.cell.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(WORDLINE_CONTACT_X - 0.5, middle - 0.5))))
    d.box(NWELL, WELL_LEFT, edge, WELL_RIGHT, edge + TIE_HEIGHT)

    # The ptap's pSD runs out to the side, where it meets the mirrored column's (pSD.b).
    d.box(PSD, 0, middle - 0.28, 0.40, middle + 0.28)

    # ptap to both vss lines and the vss rail
    d.box(METAL1, -0.145, middle - 0.16, 0.48, middle + 0.16)
    d.via1(0, middle)
    for x in (0, CELL_WIDTH):
        d.via2(x, middle, metal2=(0.20, 0.50), metal3=(0.29, RAIL_WIDTH))
    d.box(METAL3, 0, middle - RAIL_WIDTH / 2, CELL_WIDTH, middle + RAIL_WIDTH / 2)

    # ntap to the vdd combs of the rows on either side
    d.via1(WORDLINE_CONTACT_X, middle)
    d.box(METAL2, WORDLINE_CONTACT_X - 0.10, edge, WORDLINE_CONTACT_X + 0.10, edge + TIE_HEIGHT)
    for x in (0, STRIP_LEFT, STRIP_RIGHT, CELL_WIDTH):
        d.box(METAL2, x - 0.10, edge, x + 0.10, edge + TIE_HEIGHT)
    return middle


def pmos_stack(d, x, width, bottom, rows):
    """A vertical p or n strip: rows lists ('contact', y) and ('gate', y, length) from the bottom up."""
    top = max(row[1] + 0.15 if row[0] == "contact" else row[1] + row[2] / 2 + 0.23 for row in rows)
    d.box(ACTIV, x - width / 2, bottom, x + width / 2, top)
    return top


def draw_periphery(d):
    """Write pass pairs at the bottom, read pass pairs above them, precharge under row 0."""
    mid = CELL_WIDTH / 2
    left, right = 0.80, CELL_WIDTH - 0.80         # write strips, 1.0 wide
    read_left, read_right = 1.55, CELL_WIDTH - 1.55
    bl, blb = STRIP_LEFT, STRIP_RIGHT

    # WRITE PASS PAIRS
    # Two fingers each, wr on the outer strips, the bitline on the shared middle strip.
    for x in (left, right):
        d.box(ACTIV, x - 0.50, 0.25, x + 0.50, 1.57)
    d.box(GATPOLY, 0.12, 0.59, CELL_WIDTH - 0.12, 0.72)
    d.box(GATPOLY, 0.12, 1.10, CELL_WIDTH - 0.12, 1.23)
    d.box(GATPOLY, mid - 0.15, 0.59, mid + 0.15, 1.23)
    d.poly_contact(mid, 0.91)
    d.box(METAL1, mid - 0.105, 0.685, mid + 0.105, 1.135)
    for side in (-1, 1):
        x = mid + side * (mid - left)
        outer = [x - side * 0.35, x, x + side * 0.35]
        for y in (0.40, 1.42):
            for cx in outer:
                d.square(CONT, cx, y, 0.16)
            d.box(METAL1, min(outer) - 0.13, y - 0.13, max(outer) + 0.13, y + 0.13)
        strap = x - side * 0.40
        d.box(METAL1, strap - 0.08, 0.27, strap + 0.08, 1.55)
        inner = [x + side * 0.35, x + side * 0.01]
        for cx in inner:
            d.square(CONT, cx, 0.91, 0.16)
        line = bl if side < 0 else blb
        d.box(METAL1, min(inner + [line]) - 0.15, 0.805, max(inner + [line]) + 0.15, 1.015)
        d.via1(line, 0.91, 0.29, 0.21)
        wire = mid + side * (mid - 1.13)
        d.via1(wire, 0.40, 0.29, 0.26, metal2=(0.20, 0.40))
        d.box(METAL2, wire - 0.10, 0, wire + 0.10, 0.75)
    d.via1(mid, 0.91, 0.21, 0.45, metal2=(0.20, 0.29))
    d.box(METAL2, mid - 0.10, 0, mid + 0.10, 1.055)

    # READ PASS PAIRS
    d.box(NWELL, WELL_LEFT, 1.88, WELL_RIGHT, PERIPHERY_HEIGHT)
    d.box(PSD, SELECT_LEFT, 1.95, SELECT_RIGHT, PERIPHERY_HEIGHT)
    for x in (1.52, CELL_WIDTH - 1.52):
        d.box(ACTIV, x - 0.30, 2.20, x + 0.30, 3.01)
    d.box(GATPOLY, 0.92, 2.54, CELL_WIDTH - 1.04, 2.67)
    d.box(GATPOLY, 0.92, 2.00, 1.05, 2.67)
    d.poly_contact(0.985, 2.05)
    d.via1(0.985, 2.05, 0.21, 0.45)
    d.via2(0.985, 2.05, metal2=(0.29, 0.50), metal3=(0.20, 0.29))
    d.box(METAL3, 0.885, 0, 1.085, 2.05)
    for side, x, line in ((-1, read_left, bl), (1, read_right, blb)):
        d.contact(x, 2.35, 0.16, 0.26)
        d.via1(x, 2.35, 0.21, 0.45, metal2=(0.20, 0.29))
        d.box(METAL2, x - 0.10, 0, x + 0.10, 2.35)
        d.square(CONT, x, 2.86, 0.16)
        d.box(METAL1, min(x, line) - 0.145, 2.78, max(x, line) + 0.145, 2.94)
        d.via1(line, 2.86, 0.29, 0.21)

    # PRECHARGE AND EQUALIZER
    # blb, pch_n, vdd, pch_n, bl up the 0.6 um strip; blb, pch_n, bl up the 0.4 um strip beside it.
    a, b = 1.52, 2.52
    d.box(ACTIV, a - 0.30, 3.25, a + 0.30, 4.57)
    d.box(ACTIV, b - 0.20, 3.76, b + 0.20, 4.57)
    d.box(GATPOLY, 0.92, 3.59, a + 0.48, 3.72)
    d.box(GATPOLY, 0.92, 4.10, b + 0.38, 4.23)
    d.box(GATPOLY, 0.835, 3.59, 1.135, 4.23)
    d.poly_contact(0.985, 3.91)
    d.via1(0.985, 3.91, 0.21, 0.45)
    d.via2(0.985, 3.91, metal2=(0.29, 0.50), metal3=(0.29, 0.20))
    d.box(METAL3, 0, 3.81, CELL_WIDTH, 4.01)
    d.square(CONT, a, 3.40, 0.16)
    d.box(METAL1, a - 0.13, 3.32, blb + 0.145, 3.48)
    d.via1(blb, 3.40, 0.29, 0.21)
    d.square(CONT, b, 3.91, 0.16)
    d.box(METAL1, b - 0.13, 3.83, blb + 0.145, 3.99)
    d.via1(blb, 3.91, 0.29, 0.21)
    d.contact(a, 3.91, 0.16, 0.26)
    d.via1(a, 3.91, 0.21, 0.45, metal2=(0.20, 0.29))
    d.box(METAL2, a - 0.10, 3.91, a + 0.10, PERIPHERY_HEIGHT)
    for x in (a, b):
        d.square(CONT, x, 4.42, 0.16)
    d.box(METAL1, bl - 0.145, 4.34, b + 0.13, 4.50)
    d.via1(bl, 4.42, 0.29, 0.21)
    for x in (bl, blb):
        d.box(METAL2, x - 0.10, 0.76, x + 0.10, PERIPHERY_HEIGHT)


PORTS_BELOW = {"wr": 1.13, "rd": 1.55, "wsel": CELL_WIDTH / 2, "rdb": CELL_WIDTH - 1.55, "wrb": CELL_WIDTH - 1.13}


def draw_column(layout, faults=()):
    bitcell = draw_cell(layout)
    top = layout.create_cell("column")
    d = Column(layout, top)
    for row in range(ROWS):
        top.insert(db.DCellInstArray(bitcell.cell_index(), row_trans(row)))
    draw_periphery(d)
    tie_edge = row_base(TIE_ROW_AFTER) + CELL_HEIGHT
    tie_middle = draw_tie_row(d, tie_edge)

    # bitline contacts, one pair for each two rows, on the edge that the rows share
    for row in range(1, ROWS, 2):
        for x in (STRIP_LEFT, STRIP_RIGHT):
            d.square(CONT, x, row_base(row), 0.16)
    top.flatten(True)

    # storage node labels, named as the schematic's xcell{r}/q
    for row in range(ROWS):
        for name, x in (("q", STRIP_LEFT), ("qb", STRIP_RIGHT)):
            px, py = to_column(row, x, (NODE_Y + DRAIN_Y) / 2)
            d.text(METAL1_TEXT, "xcell%d_%s" % (row, name), px, py)

    # port labels
    height = row_base(ROWS - 1) + CELL_HEIGHT
    ports = []
    for row in range(ROWS):
        ports.append(("wl%d" % row, METAL3, CELL_WIDTH / 2, to_column(row, 0, WORDLINE_Y)[1], CELL_WIDTH, 0.20))
    ports.append(("pch_n", METAL3, CELL_WIDTH / 2, 3.91, CELL_WIDTH, 0.20))
    ports.append(("vdd", METAL3, CELL_WIDTH / 2, PERIPHERY_HEIGHT, CELL_WIDTH, RAIL_WIDTH))
    ports.append(("vss", METAL3, CELL_WIDTH / 2, tie_middle, CELL_WIDTH, RAIL_WIDTH))
    ports.append(("bl", METAL2, STRIP_LEFT, height - 0.5, 0.20, 0.6))
    ports.append(("blb", METAL2, STRIP_RIGHT, height - 0.5, 0.20, 0.6))
    ports.append(("rsel_n", METAL3, 0.985, 0.15, 0.20, 0.30))
    for name, x in PORTS_BELOW.items():
        ports.append((name, METAL2, x, 0.15, 0.20, 0.30))
    pins = {METAL2: (METAL2_PIN, METAL2_TEXT), METAL3: (METAL3_PIN, METAL3_TEXT)}
    for name, layer, x, y, width, tall in ports:
        pin, text = pins[layer]
        d.box(pin, x - width / 2, y - tall / 2, x + width / 2, y + tall / 2)
        d.text(text, name, x, y)
    return top


def draw_array(layout, column):
    """Sixteen columns by abutment, every other one mirrored about its side."""
    top = layout.create_cell("array")
    d = Column(layout, top)
    for index in range(COLUMNS):
        if index % 2 == 0:
            trans = db.DTrans(db.DVector(index * CELL_WIDTH, 0))
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector((index + 1) * CELL_WIDTH, 0))
        top.insert(db.DCellInstArray(column.cell_index(), trans))
    width = COLUMNS * CELL_WIDTH
    for row in range(ROWS):
        d.text(METAL3_TEXT, "wl%d" % row, width / 2, to_column(row, 0, WORDLINE_Y)[1])
    d.text(METAL3_TEXT, "pch_n", width / 2, 3.91)
    d.text(METAL3_TEXT, "vdd", width / 2, PERIPHERY_HEIGHT)
    d.text(METAL3_TEXT, "vss", width / 2, row_base(TIE_ROW_AFTER) + CELL_HEIGHT + TIE_HEIGHT / 2)
    height = row_base(ROWS - 1) + CELL_HEIGHT
    for index in range(COLUMNS):
        def x_of(x):
            return index * CELL_WIDTH + (x if index % 2 == 0 else CELL_WIDTH - x)
        d.text(METAL2_TEXT, "bl%d" % index, x_of(STRIP_LEFT), height - 0.5)
        d.text(METAL2_TEXT, "blb%d" % index, x_of(STRIP_RIGHT), height - 0.5)
        d.text(METAL3_TEXT, "rsel_n%d" % index, x_of(0.985), 0.15)
        for name, x in PORTS_BELOW.items():
            d.text(METAL2_TEXT, "%s%d" % (name, index), x_of(x), 0.15)
    return top


def transistor_count(netlists):
    """MOS devices in the column as its schematic builds it."""
    counts = {}
    for path in netlists:
        text = open(path).read()
        for name, body in re.findall(r"^\.subckt (\w+) .*?$(.*?)^\.ends", text, re.S | re.M | re.I):
            counts[name.lower()] = body
    def count(name):
        total = 0
        for line in counts[name].splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "Xx":
                continue
            if any(field.lower() in ("sg13_lv_nmos", "sg13_lv_pmos") for field in fields):
                total += 1
            elif fields[-1].lower() in counts:
                total += count(fields[-1].lower())
        return total
    return count("column")


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = globals().get("out") or os.path.join(root, "build", "layout")
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    column = draw_column(layout)
    bitcell = layout.cell("khurep_cell")
    if bitcell is not None:
        layout.delete_cell(bitcell.cell_index())
    layout.cleanup()
    path = os.path.join(out, "column.gds")
    layout.write(path)
    print("draw_column: %s" % path)

    array = draw_array(layout, column)
    path = os.path.join(out, "array.gds")
    options = db.SaveLayoutOptions()
    options.select_cell(array.cell_index())
    layout.write(path, options)
    print("draw_column: %s" % path)

    circuits = os.path.join(root, "circuits")
    count = transistor_count([os.path.join(circuits, name) for name in
                              ("bitcell.spice", "precharge.spice", "column_mux.spice", "column.spice")])
    box = column.dbbox()
    print("draw_column: cell %.2f x %.2f um, column %.2f x %.2f um, %d transistors in the schematic column"
          % (CELL_WIDTH, CELL_HEIGHT, CELL_WIDTH, box.height(), count))


main()
