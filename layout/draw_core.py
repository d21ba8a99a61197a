import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, METAL3,  # noqa: E402
                     METAL4, NWELL, VIA1, VIA2, VIA3, Drawing)

# WIRING
TRACK_WIDTH = 0.30
POWER_WIDTH = 0.44      # wide enough for the wide-metal spacing rule to apply
TRACK_PITCH = 0.70
SPINE_WIDTH = 0.30
SPINE_PITCH = 0.80
PAD = 0.29              # Metal1 and Metal2 square around a 0.19 um via
VIA = 0.19
POLY_HEAD = 0.30
CONTACT = 0.16
GATE_REACH = 0.43       # Activ edge to poly contact centre; Cnt.e needs 0.14 to the contact edge
CHANNEL_GAP = 0.90      # Activ edge or contact to the first track
POWER_NETS = ("vdd", "vss")
SPACED_NETS = ("rbl", "seg1", "seg2", "seg3")   # slow replica nets, kept a track away from their neighbours

# REPLICA COLUMN COUNTS
# The column follows circuits/replica_column.spice. Change these with the netlist.
ACTIVE_CELLS = 2
IDLE_CELLS = 0
LOAD_CELLS = 2
SEGMENT_LOADS = {"seg1": 1, "seg2": 1, "seg3": 1}
DUMMY_INPUT = "vss"     # the dummy halves hold their storage node high
SWITCH_N = "1u"
SWITCH_P = "5u"         # four fingers
CELLS_PER_ROW = 8
CELLS_PER_TAP = 4

# SEGMENT WIRE
# Each segment's charge is mostly Metal4 wire between vss lines, centred on the segment's
# Metal3 spine and dropping a Via3 onto it. The vss lines run the column's width.
SEGMENT_WIRE = {"seg1": 4.0, "seg2": 18.0, "seg3": 37.0}     # um
COMB_WIDTH = 0.22       # a Via3 inside with 0.015 um to spare
COMB_PITCH = 0.43


class Cell(Drawing):
    def __init__(self, layout, name):
        super().__init__(layout, layout.create_cell(name))
        self.top = self.cell
        self.channels = []
        self.device_right = 0.0
        self.swap = {}          # net pairs drawn as mirror images about x = 0, as NET< and NET> pieces
        self.bridge_y = []      # (net, height) of the M4 bridge of each split net
        self.spines = {}
        self.spine_span = {}
        self.transistors = 0

    def device(self, kind, x, y, params):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit("draw_core: the SG13_dev library has no %s; run under klayout with KLAYOUT_PATH set" % kind)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def shapes_of(self, cell, layer, x, y):
        index = self.layout.layer(*layer)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).moved(x, y) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)

    def via1(self, x, y):
        self.square(METAL1, x, y, PAD)
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, PAD)

    def via2(self, x, y):
        self.square(METAL2, x, y, PAD)
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, PAD)

    def poly_contact(self, x, y, gate_left, gate_right, edge_y):
        self.box(GATPOLY, gate_left, edge_y, gate_right, y)
        self.box(GATPOLY, min(gate_left, x - POLY_HEAD / 2), y - POLY_HEAD / 2,
                 max(gate_right, x + POLY_HEAD / 2), y + POLY_HEAD / 2)
        self.square(CONT, x, y, CONTACT)
        self.box(METAL1, x - CONTACT / 2, y - CONTACT / 2 - 0.05, x + CONTACT / 2, y + CONTACT / 2 + 0.05)

    def new_channel(self, nets, bottom, gap=None):
        channel = Channel(self, nets, bottom, gap or CHANNEL_GAP)
        self.channels.append(channel)
        return channel

    def finish(self, ports):
        # M3 spines join the tracks of a net that appear in more than one channel. Each stands on
        # one of its own net's stubs near the middle of the net, and past the devices when every
        # such place is taken, so the tracks stay short. Tracks named NET:b are further tracks of NET.
        spare_x = self.device_right + 1.2
        spread = {}
        members = {}
        for channel in self.channels:
            for key in channel.used:
                spread.setdefault(key, []).append(channel)
                if key[-1] not in "<>":
                    members.setdefault(key.split(":")[0], []).append((channel, key))
        split = [key for key in spread if key[-1] in "<>"]
        spines = {}
        spare_left = min(x for channel in self.channels for xs in channel.vias.values() for x in xs) - 1.2

        def place(name, preferred=None):
            nonlocal spare_x, spare_left
            if name in split:
                places = sorted(x for channel in spread[name] for x in channel.vias[name])
            else:
                places = sorted(x for channel, key in members[name] for x in channel.vias[key])
            middle = places[len(places) // 2] if preferred is None else preferred
            clearance = SPINE_PITCH * (2 if name in SPACED_NETS else 1)
            free = [x for x in ([preferred] if preferred is not None else []) + sorted(places, key=lambda x: abs(x - middle))
                    if all(abs(x - other) >= clearance for other in spines.values())]
            if free:
                spines[name] = free[0]
            elif name[-1] == "<":
                spines[name] = spare_left
                spare_left -= clearance
            else:
                spines[name] = spare_x
                spare_x += clearance

        names = [key for key in split if key[-1] == "<"] + [base for base in members if len(members[base]) > 1]
        for name in sorted(names, key=lambda name: (name not in POWER_NETS, name)):
            place(name)
            if name[-1] == "<":
                place(self.swap[name[:-1]] + ">", -spines[name])
        at = {key: x for key, x in spines.items() if key in split}
        for base, items in members.items():
            if base in spines:
                at.update({key: spines[base] for channel, key in items})
        for channel in self.channels:
            channel.draw(at)
        self.spines = spines

        # split nets: each side's piece rises on M3 to its own M4 bridge across the middle
        bridges = dict(self.bridge_y)
        for name, x in spines.items():
            items = [(channel, name) for channel in spread[name]] if name in split else members[name]
            levels = [channel.track_y[key] for channel, key in items]
            if name in split:
                levels.append(bridges[name[:-1]])
            self.box(METAL3, x - SPINE_WIDTH / 2, min(levels) - PAD / 2, x + SPINE_WIDTH / 2, max(levels) + PAD / 2)
            self.spine_span[name] = (min(levels), max(levels))
            for channel, key in items:
                self.via2(x, channel.track_y[key])
        for base, y in bridges.items():
            ends = [spines[base + side] for side in "<>"]
            for x in ends:
                self.square(METAL3, x, y, PAD)
                self.square(VIA3, x, y, VIA)
            self.box(METAL4, min(ends) - PAD / 2, y - TRACK_WIDTH / 2, max(ends) + PAD / 2, y + TRACK_WIDTH / 2)

        # port labels on the first track of each port
        for net in ports:
            key = next(key for key in (net, net + ":b", net + "<") if key in spread)
            channel = spread[key][0]
            x0, x1 = channel.extent[key]
            y = channel.track_y[key]
            width = channel.width(key)
            self.box(METAL2_PIN, x0, y - width / 2, x1, y + width / 2)
            text_index = self.layout.layer(*METAL2_TEXT)
            self.top.shapes(text_index).insert(db.DText(net, db.DTrans(db.DVector((x0 + x1) / 2, y))))


class Channel:
    """Horizontal Metal2 tracks, one a net, that Metal1 stubs reach from the devices beside them.

    A slot given as a tuple holds the left piece of one net and the right piece of another.
    """

    def __init__(self, cell, nets, bottom, gap):
        self.cell = cell
        self.nets = []
        for net in nets:
            if net in SPACED_NETS:
                self.nets += [None] if self.nets and self.nets[-1] is not None else []
                self.nets += [net, None]
            else:
                self.nets.append(net)
        while self.nets and self.nets[-1] is None:
            self.nets.pop()
        self.track_y = {}
        for index, slot in enumerate(self.nets):
            for key in (slot if isinstance(slot, tuple) else (slot,)):
                if key:
                    self.track_y[key] = bottom + gap / 2 + index * TRACK_PITCH
        self.bottom = bottom
        self.top = bottom + gap / 2 + (len(self.nets) - 1) * TRACK_PITCH + gap / 2
        self.extent = {}
        self.vias = {}
        self.used = []

    def width(self, key):
        return POWER_WIDTH if key.split(":")[0] in POWER_NETS else TRACK_WIDTH

    def reach(self, net, x, from_y, stub_width=CONTACT):
        y = self.track_y[net]
        self.cell.box(METAL1, x - stub_width / 2, from_y, x + stub_width / 2, y)
        self.cell.via1(x, y)
        self.vias.setdefault(net, []).append(x)
        x0, x1 = self.extent.get(net, (x, x))
        self.extent[net] = (min(x0, x - PAD / 2 - 0.05), max(x1, x + PAD / 2 + 0.05))
        if net not in self.used:
            self.used.append(net)

    def draw(self, spines):
        for net in self.used:
            x0, x1 = self.extent[net]
            if net in spines:
                x0, x1 = min(x0, spines[net] - PAD / 2), max(x1, spines[net] + PAD / 2)
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3     # M2.d area
            self.extent[net] = (x0, x1)
            y = self.track_y[net]
            half = self.width(net) / 2
            self.cell.box(METAL2, x0, y - half, x1, y + half)


def finger_params(width, length, fingers):
    return {"w": width, "l": length, "ng": str(fingers)}


def device_row(cell, kind, devices, bottom, center=None, source_order=None, gate_order=None):
    """One row of n or p devices: source and drain tracks on one side, gate tracks on the other.

    devices: (strip nets left to right, gate nets left to right, w, l) or ("tap", net).
    A strip net of None is a node inside a stack, which no track reaches. Each row stays under
    3 um of NWell, because a wider well grows its own nBuLay, which notches the one under an ntap1 (NBL.a).
    center places the row's middle at that x; the orders fix the tracks from the bottom up.
    """
    n_type = kind == "nmos"
    source_nets, gate_nets = [], []
    for device in devices:
        strips, gates = ([device[1]], []) if device[0] == "tap" else device[:2]
        source_nets += [net for net in strips if net and net not in source_nets]
        if set(strips) != set(gates):
            gate_nets += [net for net in gates if net not in gate_nets]
    source_nets = source_order or source_nets
    gate_nets = gate_order or gate_nets
    lower = cell.new_channel(source_nets if n_type else gate_nets, bottom)
    activ_bottom = lower.top + 0.1

    # sizes first, so that a row can be centred
    gap = 0.6 if n_type else 0.75   # pSD.b between p devices
    parts = []
    for device in devices:
        if device[0] == "tap":
            params = {"w": "0.5u", "l": "0.5u"} if n_type else {"w": "1u", "l": "1u"}
            tap = cell.layout.create_cell("ptap1" if n_type else "ntap1", "SG13_dev", params)
            parts.append(("tap", device[1], tap, tap.dbbox().width(), 1.0))
            continue
        strips, gates, width, length = device
        transistor = cell.layout.create_cell(kind, "SG13_dev", finger_params(width, length, len(gates)))
        activ = cell.shapes_of(transistor, ACTIV, 0, 0)
        parts.append(("mos", (strips, gates), transistor, max(box.right for box in activ),
                      max(box.height() for box in activ)))
    total = sum(part[3] for part in parts) + gap * (len(parts) - 1)
    x = 0.0 if center is None else center - total / 2
    start = x
    placed = []
    for entry, nets, child, width, height in parts:
        cell.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, activ_bottom))))
        placed.append((entry, nets, child, x))
        x += width + gap
    height = max(part[4] for part in parts)
    activ_top = activ_bottom + height
    upper = cell.new_channel(gate_nets if n_type else source_nets, activ_top + 0.1)
    source_channel, gate_channel = (lower, upper) if n_type else (upper, lower)

    for entry, nets, device, x0 in placed:
        metal = cell.shapes_of(device, METAL1, x0, activ_bottom)
        if entry == "tap":
            box = metal[0]
            edge = box.bottom if n_type else box.top
            source_channel.reach(nets, box.center().x, edge)
            continue
        strips, gates = nets
        cell.transistors += 1 if set(strips) == set(gates) else len(set(gates))
        if len(metal) != len(strips):
            raise SystemExit("draw_core: %s drew %d strips, the row lists %d" % (device.name, len(metal), len(strips)))
        for box, net in zip(metal, strips):
            if net is None:
                cell.box(METAL1, box.left, box.bottom - (0.3 if n_type else 0), box.right, box.top + (0 if n_type else 0.3))
                continue
            source_channel.reach(net, box.center().x, box.bottom if n_type else box.top)
        poly = cell.shapes_of(device, GATPOLY, x0, activ_bottom)
        activ = cell.shapes_of(device, ACTIV, x0, activ_bottom)[0]
        if set(strips) == set(gates):
            # dummy: its gate is tied to its own source, so no gate track is needed
            for box in poly:
                head = activ.top + GATE_REACH if n_type else activ.bottom - GATE_REACH
                cell.poly_contact(box.center().x, head, box.left, box.right, box.top if n_type else box.bottom)
                strip = metal[0]
                edge = strip.top if n_type else strip.bottom
                cell.box(METAL1, strip.left, edge, box.center().x + CONTACT / 2, head + (1 if n_type else -1) * (CONTACT / 2 + 0.05))
            continue
        for box, net in zip(poly, gates):
            if n_type:
                head = activ.top + GATE_REACH
                cell.poly_contact(box.center().x, head, box.left, box.right, box.top)
                gate_channel.reach(net, box.center().x, head)
            else:
                head = activ.bottom - GATE_REACH
                cell.poly_contact(box.center().x, head, box.left, box.right, box.bottom)
                gate_channel.reach(net, box.center().x, head)
    cell.device_right = max(cell.device_right, x)
    if not n_type:
        cell.box(NWELL, start - 0.4, activ_bottom - 0.4, x - gap + 0.4, activ_top + 0.4)
    return upper.top


# SENSE AMPLIFIER
# The amplifier is its own mirror image about the tail, with the two sides' nets swapped. Each
# net of a pair is drawn as a left piece (NET<) and a right piece (NET>), and the mirror image of
# one net's piece is the other net's, so outp and outn, and drain_p and drain_n, carry the same
# wiring; a femtofarad between them shows as millivolts of offset. The pieces of a net meet on
# an M4 bridge between the rows. The input pair alone is mirrored onto itself (ABBA), so its
# drains are the one place where the two sides differ.
def draw_sense_amp(layout):
    cell = Cell(layout, "sense_amp")
    cell.swap = {"outp": "outn", "outn": "outp", "drain_p": "drain_n", "drain_n": "drain_p",
                 "inp": "inn", "inn": "inp"}
    dummy = (["vss", "vss"], ["vss"], "2u", "0.3u")
    n_row = [
        ("tap", "vss"),
        (["outn<", "drain_p<"], ["outp<"], "3.2u", "0.3u"),                 # latch_nn
        dummy,
        (["drain_p<", "tail", "drain_n<"], ["inp<", "inn<"], "4u", "0.3u"),  # inp1 inn1
        (["vss", "tail", "vss"], ["sae", "sae"], "2u", "0.13u"),            # tail, in two fingers
        (["drain_n>", "tail", "drain_p>"], ["inn>", "inp>"], "4u", "0.3u"),  # inn2 inp2
        dummy,
        (["drain_n>", "outp>"], ["outn>"], "3.2u", "0.3u"),                 # latch_np
        ("tap", "vss"),
    ]
    top = device_row(cell, "nmos", n_row, 0.0, center=0.0,
                     source_order=["vss", ("outn<", "outp>"), ("drain_p<", "drain_n>"), ("drain_n<", "drain_p>"), "tail"],
                     gate_order=[("inp<", "inn>"), ("inn<", "inp>"), "sae", ("outp<", "outn>")])
    # bridges in an order that is its own mirror image, so each net has alike neighbours
    order = ["outn", "drain_n", "inn", "inp", "drain_p", "outp"]
    cell.bridge_y = [(net, top + 0.8 + index * 1.0) for index, net in enumerate(order)]
    p_row = [
        ("tap", "vdd"),
        (["drain_p<", "vdd"], ["sae"], "0.5u", "0.13u"),                    # pre_dp
        (["vdd", "outn<"], ["sae"], "0.5u", "0.13u"),                       # pre_outn
        (["outn<", "vdd"], ["outp<"], "1u", "0.13u"),                       # latch_pn
        (["vdd", "outp>"], ["outn>"], "1u", "0.13u"),                       # latch_pp
        (["outp>", "vdd"], ["sae"], "0.5u", "0.13u"),                       # pre_outp
        (["vdd", "drain_n>"], ["sae"], "0.5u", "0.13u"),                    # pre_dn
        ("tap", "vdd"),
    ]
    device_row(cell, "pmos", p_row, cell.bridge_y[-1][1] + 0.8, center=0.0,
               source_order=[("outn<", "outp>"), ("drain_p<", "drain_n>"), "vdd"],
               gate_order=[("outp<", "outn>"), "sae"])
    cell.finish(["inp", "inn", "sae", "outp", "outn", "vdd", "vss"])
    return cell


# SAE DRIVER
# Drawn like a logic cell: each n device sits under the p device with the same gate, one poly
# line serves both, and the inner nets run on Metal2 in the gap between the rows. Its inner
# nets stay at a few femtofarads, because every one of them sets part of the enable delay.
GAP_TRACKS = {"rbl_low": 0.95, "sae_n": 1.6, "rbl": 2.25, "rd": 2.9, "sae": 2.9}
P_BOTTOM = 3.5


def draw_sae_driver(layout):
    cell = Cell(layout, "sae_driver")
    columns = {"trip": 0.0, "gate": 2.8, "output": 5.62}
    n_devices = {"trip": ("0.6u", 2), "gate": ("2u", 2), "output": ("0.6u", 2)}     # tn, gn0 over gn1, on
    p_devices = {"trip": ("2.4u", 2), "gate": ("0.6u", 2), "output": ("4u", 2)}     # tp, gp0 and gp1, op
    strips, fingers, bottoms, tops = {}, {}, {}, {}
    for name, x in columns.items():
        width, count = n_devices[name]
        n_cell = cell.layout.create_cell("nmos", "SG13_dev", finger_params(width, "0.13u", count))
        height = cell.shapes_of(n_cell, ACTIV, 0, 0)[0].height()
        cell.top.insert(db.DCellInstArray(n_cell.cell_index(), db.DTrans(db.DVector(x, -height))))
        width, count = p_devices[name]
        p_cell = cell.layout.create_cell("pmos", "SG13_dev", finger_params(width, "0.13u", count))
        cell.top.insert(db.DCellInstArray(p_cell.cell_index(), db.DTrans(db.DVector(x, P_BOTTOM))))
        strips[name] = ([box.center().x for box in cell.shapes_of(n_cell, METAL1, x, -height)],
                        [box.center().x for box in cell.shapes_of(p_cell, METAL1, x, P_BOTTOM)])
        bottoms[name] = -height
        tops[name] = P_BOTTOM + cell.shapes_of(p_cell, ACTIV, 0, 0)[0].height()
        gates = cell.shapes_of(n_cell, GATPOLY, x, -height)
        fingers[name] = [(box.left, box.right) for box in gates]
        for left, right in fingers[name]:
            cell.box(GATPOLY, left, gates[0].top, right, P_BOTTOM - 0.18)
    half = CONTACT / 2

    def strap(x, y0, y1):
        cell.box(METAL1, x - half, y0, x + half, y1)

    def poly_head(x, y, left, right):
        cell.box(GATPOLY, min(left, x - POLY_HEAD / 2), y - POLY_HEAD / 2, max(right, x + POLY_HEAD / 2), y + POLY_HEAD / 2)
        cell.square(CONT, x, y, CONTACT)
        cell.box(METAL1, x - PAD / 2, y - 0.18, x + PAD / 2, y + 0.18)      # M1.d area

    def track(y, x0, x1, net):
        cell.box(METAL2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)

    # trip inverter: outer strips are rbl_low, both fingers take rbl through one contact
    n_x, p_x = strips["trip"]
    for x in (n_x[0], n_x[2]):
        strap(x, bottoms["trip"], P_BOTTOM + 0.1)
        cell.via1(x, GAP_TRACKS["rbl_low"])
    (left, _), (_, right) = fingers["trip"]
    poly_head(n_x[1], GAP_TRACKS["rbl"], left, right)
    cell.via1(n_x[1], GAP_TRACKS["rbl"])
    track(GAP_TRACKS["rbl"], -2.0, n_x[1] + PAD / 2, "rbl")

    # read gate: sae_n leaves the n stack's outer strip and climbs to the p middle strip
    n_x, p_x = strips["gate"]
    strap(n_x[0], bottoms["gate"], 0.53)
    cell.box(METAL1, n_x[0] - half, 0.37, p_x[1] + half, 0.53)
    strap(p_x[1], 0.37, P_BOTTOM + 0.1)
    cell.via1(p_x[1], GAP_TRACKS["sae_n"])
    (g0_left, g0_right), (g1_left, g1_right) = fingers["gate"]
    ear = n_x[0] - 0.5
    poly_head(ear, GAP_TRACKS["rbl_low"], ear, g0_right)
    cell.via1(ear, GAP_TRACKS["rbl_low"])
    track(GAP_TRACKS["rbl_low"], strips["trip"][0][0] - PAD / 2, ear + PAD / 2, "rbl_low")
    poly_head(n_x[2], GAP_TRACKS["rd"], g1_left, n_x[2])
    cell.via1(n_x[2], GAP_TRACKS["rd"])
    track(GAP_TRACKS["rd"], -2.0, n_x[2] + PAD / 2, "rd")

    # output inverter: sae on the middle strips, both fingers take sae_n
    n_x, p_x = strips["output"]
    strap(n_x[1], bottoms["output"], P_BOTTOM + 0.1)
    cell.via1(n_x[1], GAP_TRACKS["sae"])
    ear = n_x[0] - 0.5
    (left, _), (_, right) = fingers["output"]
    poly_head(ear, GAP_TRACKS["sae_n"], ear, right)
    cell.via1(ear, GAP_TRACKS["sae_n"])
    track(GAP_TRACKS["sae_n"], strips["gate"][1][1] - PAD / 2, ear + PAD / 2, "sae_n")
    right_edge = columns["output"] + 1.32
    track(GAP_TRACKS["sae"], n_x[1] - PAD / 2, right_edge + 1.5, "sae")

    # rails and ties
    vss_y, vdd_y = min(bottoms.values()) - 0.9, max(tops.values()) + 0.9
    cell.box(METAL2, -2.0, vss_y - POWER_WIDTH / 2, right_edge + 1.5, vss_y + POWER_WIDTH / 2)
    cell.box(METAL2, -2.0, vdd_y - POWER_WIDTH / 2, right_edge + 1.5, vdd_y + POWER_WIDTH / 2)
    for name, nets_n, nets_p in (("trip", [1], [1]), ("gate", [2], [0, 2]), ("output", [0, 2], [0, 2])):
        n_x, p_x = strips[name]
        for index in nets_n:
            strap(n_x[index], vss_y, bottoms[name])
            cell.via1(n_x[index], vss_y)
        for index in nets_p:
            strap(p_x[index], tops[name], vdd_y)
            cell.via1(p_x[index], vdd_y)
    ptap = cell.device("ptap1", -1.5, bottoms["gate"], {"w": "0.5u", "l": "0.5u"})
    box = cell.shapes_of(ptap, METAL1, -1.5, bottoms["gate"])[0]
    strap(box.center().x, vss_y, box.top)
    cell.via1(box.center().x, vss_y)
    ntap = cell.device("ntap1", -1.9, P_BOTTOM, {"w": "1u", "l": "1u"})
    box = cell.shapes_of(ntap, METAL1, -1.9, P_BOTTOM)[0]
    strap(box.center().x, box.bottom, vdd_y)
    cell.via1(box.center().x, vdd_y)
    cell.box(NWELL, -2.3, P_BOTTOM - 0.4, right_edge + 0.4, max(tops.values()) + 0.4)

    # port labels
    text = cell.layout.layer(*METAL2_TEXT)
    for net, x, y in (("rbl", -1.8, GAP_TRACKS["rbl"]), ("rd", -1.8, GAP_TRACKS["rd"]),
                      ("sae", right_edge + 1.3, GAP_TRACKS["sae"]), ("vss", -1.8, vss_y), ("vdd", -1.8, vdd_y)):
        cell.top.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    return cell


# REPLICA COLUMN
# HALF CELLS
# The pass gate sits under the pull-down and the pull-up above both, so a half cell is narrow
# along its bitline. Rows come in pairs about a bitline channel, the lower row upside down, and
# each row reaches its own rail and wordline tracks there, so only the bitline is shared.
HALF_CELL_PITCH = 1.9   # room for the next cell's input contact beside the pull-up
CELL_TOP = 3.1          # the supply channel starts here in the half cell's own frame
SUPPLY_GAP = 1.8
TAP_WIDTH = 2.0
INPUT_X = -0.45         # input contact left of the devices; its via clears the vdd stub's on one track
WORDLINE_X = 0.70       # wordline contact right of the pass gate, clear of the bitline stub


def make_half_cell(layout):
    """Devices and inner wiring of bitcell_half in their own cell; stubs are drawn by the level above.

    The pass gate sits at y 0 to 0.3 with the bitline channel below, the pull-down at 0.8 and the
    pull-up at 2.2 with the supply channel above. Returns the cell and the start of each stub.
    """
    half = Cell(layout, "half_cell")
    pass_gate = half.device("nmos", 0, 0, finger_params("0.15u", "0.13u", 1))
    pull_down = half.device("nmos", 0.06, 0.8, finger_params("0.3u", "0.13u", 1))
    pull_up = half.device("pmos", -0.02, 2.2, finger_params("0.15u", "0.20u", 1))

    pass_strips = half.shapes_of(pass_gate, METAL1, 0, 0)
    down_strips = half.shapes_of(pull_down, METAL1, 0.06, 0.8)
    up_strips = half.shapes_of(pull_up, METAL1, -0.02, 2.2)
    pass_poly = half.shapes_of(pass_gate, GATPOLY, 0, 0)[0]
    down_gate = half.shapes_of(pull_down, GATPOLY, 0.06, 0.8)[0]
    up_gate = half.shapes_of(pull_up, GATPOLY, -0.02, 2.2)[0]

    # storage node: one strap over the three right-hand strips
    half.box(METAL1, pass_strips[1].left, pass_strips[1].bottom, pass_strips[1].right, up_strips[1].top)

    # pull-down source steps left around the pass gate
    source = down_strips[0]
    half.box(METAL1, -0.58, 0.62, source.right, source.bottom + 0.05)

    # input gates, joined between the devices and brought out to the left by one contact
    left = min(down_gate.left, up_gate.left)
    right = max(down_gate.right, up_gate.right)
    half.box(GATPOLY, left, down_gate.top, right, up_gate.bottom)
    head = (1.1 + 2.2) / 2
    half.box(GATPOLY, INPUT_X - POLY_HEAD / 2, head - POLY_HEAD / 2, right, head + POLY_HEAD / 2)
    half.square(CONT, INPUT_X, head, CONTACT)
    half.box(METAL1, INPUT_X - CONTACT / 2, head - CONTACT / 2 - 0.05, INPUT_X + CONTACT / 2, head + CONTACT / 2 + 0.05)

    gate_head = -GATE_REACH
    half.poly_contact(WORDLINE_X, gate_head, pass_poly.left, pass_poly.right, pass_poly.bottom)
    stubs = [
        ("in", INPUT_X, head),
        ("vdd", up_strips[0].center().x, up_strips[0].top),
        ("vss", -0.5, 0.7),
        ("bitline", pass_strips[0].center().x, pass_strips[0].bottom),
        ("wordline", WORDLINE_X, gate_head),
    ]
    return half.top, stubs


def make_tap_cell(layout):
    tap = Cell(layout, "tap_cell")
    ptap = tap.device("ptap1", 0.25, 0, {"w": "0.5u", "l": "0.5u"})
    ntap = tap.device("ntap1", 0, 2.0, {"w": "1u", "l": "1u"})
    low = tap.shapes_of(ptap, METAL1, 0.25, 0)[0]
    high = tap.shapes_of(ntap, METAL1, 0, 2.0)[0]
    return tap.top, [("vss", low.center().x, low.bottom), ("vdd", high.center().x, high.top)]


def bitcell_row(cell, parts, origin_y, mirrored, wordlines, bitline, shared, supply, input_net):
    """One row of half cells. mirrored turns the row upside down, so its bitline channel lies above it."""
    half, half_stubs = parts["half"]
    tap, tap_stubs = parts["tap"]
    sign = -1 if mirrored else 1
    rotation = db.DTrans.M0 if mirrored else db.DTrans.R0
    suffix = ":b" if mirrored else ""

    def place(child, stubs, x0, nets):
        cell.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x0, origin_y))))
        for name, stub_x, stub_y in stubs:
            net = nets.get(name, name)
            channel = shared if name in ("vss", "bitline", "wordline") else supply
            key = net if net == bitline else net + suffix
            channel.reach(key, x0 + stub_x, origin_y + sign * stub_y)

    x = 0.0
    for index, wordline in enumerate(wordlines):
        if index % CELLS_PER_TAP == 0:
            place(tap, tap_stubs, x, {})
            x += TAP_WIDTH
        place(half, half_stubs, x, {"bitline": bitline, "wordline": wordline, "in": input_net})
        cell.transistors += 3
        x += HALF_CELL_PITCH
    place(tap, tap_stubs, x, {})
    x += TAP_WIDTH
    well_low, well_high = origin_y + sign * 1.8, origin_y + sign * 2.9
    cell.box(NWELL, -0.6, well_low, x - 0.6, well_high)
    cell.device_right = max(cell.device_right, x)


def bitcell_rows(cell, parts, bottom, groups):
    """Rows in pairs: a mirrored row, the pair's bitline channel, a plain row, then a supply
    channel that the next pair's mirrored row shares. Each row has its own rail tracks, and the
    two rows of a pair may sit on different bitlines."""
    rows = []
    for bitline, wordlines, input_net in groups:
        rows += [(bitline, wordlines[start:start + CELLS_PER_ROW], input_net)
                 for start in range(0, len(wordlines), CELLS_PER_ROW)]
    supply_tracks = ["vss", "vdd", "vdd:b", "vss:b"]
    supply = cell.new_channel(supply_tracks, bottom, SUPPLY_GAP)
    for pair in range(0, len(rows), 2):
        lower_bitline, lower, lower_input = rows[pair]
        upper_bitline, upper, upper_input = rows[pair + 1] if pair + 1 < len(rows) else (lower_bitline, [], None)
        lower_origin = supply.top + 0.1 + CELL_TOP
        tracks = ["vss:b"] + (["rwl:b"] if "rwl" in lower else []) + [lower_bitline]
        tracks += ([upper_bitline] if upper_bitline != lower_bitline else [])
        tracks += (["rwl"] if "rwl" in upper else []) + ["vss"]
        shared = cell.new_channel(tracks, lower_origin + 0.1)
        bitcell_row(cell, parts, lower_origin, True, lower, lower_bitline, shared, supply, lower_input)
        upper_origin = shared.top + 0.1
        next_supply = cell.new_channel(supply_tracks, upper_origin + CELL_TOP, SUPPLY_GAP)
        if upper:
            bitcell_row(cell, parts, upper_origin, False, upper, upper_bitline, shared, next_supply, upper_input)
        supply = next_supply
    return supply.top


def draw_replica_column(layout):
    cell = Cell(layout, "replica_column")

    # switches, precharge and TM decode
    n_row = [
        ("tap", "vss"),
        (["on_a", None, "vss"], ["tm0", "tm1"], "0.6u", "0.13u"),         # na_n0 over na_n1
        (["off_a", "vss"], ["on_a"], "0.3u", "0.13u"),
        (["on_b", "vss"], ["tm1"], "0.3u", "0.13u"),
        (["on_c", "vss"], ["tm0"], "0.3u", "0.13u"),
        (["vss", "on_c"], ["tm1"], "0.3u", "0.13u"),
        (["off_c", "vss"], ["on_c"], "0.3u", "0.13u"),
        ("tap", "vss"),
        (["rbl", "seg1"], ["on_a"], SWITCH_N, "0.13u"),
        (["seg1", "seg2"], ["on_b"], SWITCH_N, "0.13u"),
        (["seg2", "seg3"], ["on_c"], SWITCH_N, "0.13u"),
        ("tap", "vss"),
    ]
    top = device_row(cell, "nmos", n_row, 0.0)
    p_row = [
        ("tap", "vdd"),
        (["on_a", "vdd"], ["tm0"], "0.3u", "0.13u"),
        (["vdd", "on_a"], ["tm1"], "0.3u", "0.13u"),
        (["off_a", "vdd"], ["on_a"], "0.3u", "0.13u"),
        (["on_b", "vdd"], ["tm1"], "0.3u", "0.13u"),
        (["vdd", None, "on_c"], ["tm0", "tm1"], "0.6u", "0.13u"),        # nc_p0 over nc_p1
        (["off_c", "vdd"], ["on_c"], "0.3u", "0.13u"),
        ("tap", "vdd"),
        (["seg1", "rbl", "seg1", "rbl", "seg1"], ["off_a"] * 4, SWITCH_P, "0.13u"),
        (["seg2", "seg1", "seg2", "seg1", "seg2"], ["tm1"] * 4, SWITCH_P, "0.13u"),
        (["seg3", "seg2", "seg3", "seg2", "seg3"], ["off_c"] * 4, SWITCH_P, "0.13u"),
        (["rbl", "vdd"], ["pch_n"], "0.4u", "0.13u"),
        (["vdd", "seg1"], ["pch_n"], "0.4u", "0.13u"),
        (["seg2", "vdd"], ["pch_n"], "0.4u", "0.13u"),
        (["vdd", "seg3"], ["pch_n"], "0.4u", "0.13u"),
        ("tap", "vdd"),
    ]
    top = device_row(cell, "pmos", p_row, top + 0.5)

    # active and idle cells on rbl, then the dummy cells of each segment
    groups = [("rbl", ["rwl"] * ACTIVE_CELLS + ["vss"] * IDLE_CELLS, "vdd")]
    for segment, loads in SEGMENT_LOADS.items():
        groups.append((segment, ["vss"] * (LOAD_CELLS * loads), DUMMY_INPUT))
    parts = {"half": make_half_cell(layout), "tap": make_tap_cell(layout)}
    bitcell_rows(cell, parts, top + 0.5, groups)

    cell.finish(["rwl", "rbl", "seg1", "seg2", "seg3", "tm0", "tm1", "pch_n", "vdd", "vss"])
    draw_segment_wire(cell)
    return cell


def draw_segment_wire(cell):
    """Metal4 lines of each segment from the bottom up, each between two vss lines. A segment
    longer than the column is folded onto further lines."""
    frame = cell.top.dbbox()
    lines = [("vss", frame.width())]
    for segment, length in SEGMENT_WIRE.items():
        while length > 0:
            lines += [(segment, min(length, frame.width())), ("vss", frame.width())]
            length -= frame.width()
    levels = {}
    for index, (net, length) in enumerate(lines):
        y = frame.bottom + COMB_WIDTH / 2 + index * COMB_PITCH
        spine = cell.spines[net]
        left = min(max(spine - length / 2, frame.left), frame.right - length)
        cell.box(METAL4, left, y - COMB_WIDTH / 2, left + length, y + COMB_WIDTH / 2)
        cell.square(VIA3, spine, y, VIA)
        levels.setdefault(net, []).append(y)

    # spines reach down or up to their lines
    for net, ys in levels.items():
        low, high = cell.spine_span[net]
        x = cell.spines[net]
        cell.box(METAL3, x - SPINE_WIDTH / 2, min(low, min(ys)) - PAD / 2, x + SPINE_WIDTH / 2, max(high, max(ys)) + PAD / 2)


def check_counts(netlist):
    text = open(netlist).read()
    body = re.search(r"\.subckt replica_column .*?\.ends", text, re.S | re.I).group(0)
    load = re.search(r"\.subckt replica_load .*?\.ends", text, re.S | re.I).group(0)
    found = {
        "active": len(re.findall(r"^Xactive\d+ ", body, re.M)),
        "idle": len(re.findall(r"^Xidle\d+ ", body, re.M)),
        "load": len(re.findall(r"^Xdummy\d+ ", load, re.M)),
        "dummy input": sorted(set(re.findall(r"^Xdummy\d+ (\S+) ", load, re.M))),
    }
    for segment in SEGMENT_LOADS:
        found[segment] = len(re.findall(r"^Xload\w+ %s " % segment, body, re.M))
    wanted = {"active": ACTIVE_CELLS, "idle": IDLE_CELLS, "load": LOAD_CELLS, "dummy input": [DUMMY_INPUT]}
    wanted.update(SEGMENT_LOADS)
    if found != wanted:
        raise SystemExit("draw_core: %s has %s, the drawing %s" % (netlist, found, wanted))
    devices = len(re.findall(r"^X\w+ .* sg13_lv_[np]mos ", body, re.M))
    return devices + 3 * (found["active"] + found["idle"]) + 3 * LOAD_CELLS * sum(SEGMENT_LOADS.values())


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = globals().get("out") or os.path.join(root, "build", "layout")
    os.makedirs(out, exist_ok=True)
    netlist = os.path.join(root, "circuits", "replica_column.spice")
    schematic_transistors = check_counts(netlist)
    for draw in (draw_sense_amp, draw_sae_driver, draw_replica_column):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = os.path.join(out, cell.top.name + ".gds")
        layout.write(path)
        print("draw_core: %s" % path)
    if cell.transistors != schematic_transistors:
        raise SystemExit("draw_core: the replica column draws %d transistors, %s has %d" % (cell.transistors, netlist, schematic_transistors))
    print("draw_core: replica_column holds %d transistors" % cell.transistors)


main()
