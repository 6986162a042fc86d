import os
from pathlib import Path

import klayout.db as db

# DEVICE SIZES
# Each value is read next to the schematic's (ip/core.sp, ip/bank.sp), and LVS holds the two together.
PAIR_W = 32.0  # XM2, XM3 each
PAIR_L = 0.13
PAIR_NG = 16
PAIR_SPLIT = 2  # parts of each pair device, placed A B B A
TAIL_W = 160.0  # XM1
TAIL_L = 0.26
TAIL_NG = 32
TANK_CAP = (24.8, 24.8)  # XC1, w and l
COMMON_CAP = (14.0, 14.0)  # XC2
DUMMY_NG = 1  # each end of the pair

UNIT_CAP = (3.7, 3.7)  # XC1a..b, XC2a..d, XC3a..h
FIRST_CAP = (3.85, 3.85)  # XC0
BIT_UNITS = [(FIRST_CAP, 1), (UNIT_CAP, 2), (UNIT_CAP, 4), (UNIT_CAP, 8)]
SWITCH = [(10.0, 0.13, 5), (20.0, 0.13, 10), (40.0, 0.13, 20), (80.0, 0.13, 40)]  # XS0..XS3, w l ng
LOSS_SWITCH = [(2.0, 0.13, 1), (4.0, 0.13, 2), (8.0, 0.13, 4), (16.0, 0.13, 8)]  # XA0..XA3
LOSS = [(0.5, 5.7), (1.0, 5.7), (2.0, 5.7), (4.0, 5.7)]  # XL0..XL3, rppd w l
INVERTER_P = (1.0, 0.13)  # XP of bank_inverter
INVERTER_N = (0.5, 0.13)  # XN of bank_inverter

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
LABEL = 25
GRID = 0.005

OUT = Path(os.environ.get("LAYOUT_OUT", "build/layout"))

# RULE SPACINGS USED BELOW
SOURCE_DROP = 0.3  # drain strips end this far above the source bus
SOURCE_BUS = 0.7
GATE_BAR = 0.26  # Metal1 over the gate contacts
LANE = 0.3  # Metal2 bus height
GATE_LANE_PITCH = 0.8
SEGMENT_GAP = 0.8
LOSS_GAP = 1.5  # switch row or MIM group to its bit's resistor


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def rect(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def metal(self, name, shape):
        return self.rect(METAL[name], shape)

    def pcell(self, name, params, x, y, trans=None):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.cache[key] is None:
                raise SystemExit(f"SG13_dev has no PCell {name}")
        cell = self.cache[key]
        place = db.DCplxTrans(1, 0, False, snap(x), snap(y)) if trans is None else trans
        self.cell.insert(db.DCellInstArray(cell.cell_index(), place))
        return cell

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top == "TopMetal1":
            params |= {"vt1_columns": 1, "vt1_rows": 1}
        self.pcell("via_stack", params, snap(x), snap(y))

    def label(self, name, text, x, y):
        number = METAL[name][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, db.DTrans(x, y)))

    def wire(self, name, points, width):
        """Straight Metal segments through the given corners."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError("wires run straight")
            low, high = (min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2))
            self.metal(name, box(low[0] - half, low[1] - half, high[0] + half, high[1] + half))


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda b: (b.left, b.bottom))


def finger(total, ng):
    width = round(total / ng, 3)
    if abs(width * ng - total) > 1e-6 or round(width * 100, 6) % 1:
        raise SystemExit(f"finger width {total}/{ng} is no multiple of 10 nm")
    return width


# MOS ROW
# Sources drop to a Metal1 bus below the active, drains rise through Via1 onto Metal2 lanes over the active,
# and each device's gates join in a poly bar above it that reaches a Metal2 gate lane. A device whose three
# nets are one is a dummy: its strips and gates are shorted in Metal1.
class Row:
    def __init__(self, sheet, devices, kind="nmos", full=True):
        self.sheet = sheet
        self.devices = devices
        self.kind = kind
        self.full = full
        self.nets = {}
        self.place()

    def add(self, net, layer, shape):
        self.nets.setdefault(net, []).append((layer, shape))

    def place(self):
        sheet, layout = self.sheet, self.sheet.layout
        x = 0.0
        spans = []
        widths = {finger(w, ng) for w, l, ng, *nets in self.devices}
        height = max(widths)
        for w, l, ng, drain, gate, source in self.devices:
            fw = finger(w, ng)
            cell = sheet.pcell(self.kind, {"w": f"{fw * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng}, x, 0.0)
            strips = [b.moved(db.DVector(x, 0)) for b in shapes_of(layout, cell, METAL["Metal1"]) if b.height() >= fw - 1e-6]
            strips = sorted({(b.left, b.bottom, b.right, b.top): b for b in strips}.values(), key=lambda b: b.left)
            fingers = [b.moved(db.DVector(x, 0)) for b in shapes_of(layout, cell, POLY)]
            fingers = sorted({(b.left, b.bottom, b.right, b.top): b for b in fingers}.values(), key=lambda b: b.left)
            if len(strips) != ng + 1 or len(fingers) != ng:
                raise SystemExit(f"{self.kind} w={w} ng={ng}: found {len(strips)} strips and {len(fingers)} fingers")
            active = max(shapes_of(layout, cell, ACTIV), key=lambda b: b.area()).moved(db.DVector(x, 0))
            spans.append((active.left, active.right, drain, gate, source, strips, fingers, fw))
            x = active.right + SEGMENT_GAP
        self.spans = spans
        self.height = height
        self.left, self.right = spans[0][0], spans[-1][1]

        # gate lanes and drain lanes
        drains = [s[2] for s in spans if len({s[2], s[3], s[4]}) > 1]
        gates = [s[3] for s in spans if len({s[2], s[3], s[4]}) > 1]
        self.drain_lanes = self.lanes(drains, spans)
        self.gate_lanes = self.lanes(gates, spans)
        count = max(self.drain_lanes.values(), default=-1) + 1
        min_w = min(s[7] for s in spans)
        if count and min_w < count * (LANE + 0.25):
            raise SystemExit(f"fingers of {min_w} um hold no {count} drain lanes")

        for left, right, drain, gate, source, strips, fingers, fw in spans:
            dummy = len({drain, gate, source}) == 1
            top = fw
            bar_bottom = top + 0.14
            sheet.rect(POLY, box(fingers[0].left - 0.1, bar_bottom, fingers[-1].right + 0.1, bar_bottom + 0.36))
            centres = [(f.left + f.right) / 2 for f in fingers]
            contact_y = bar_bottom + 0.18
            for cx in centres:
                sheet.rect(CONT, box(cx - 0.08, contact_y - 0.08, cx + 0.08, contact_y + 0.08))
            gate_bar = box(centres[0] - 0.13, contact_y - GATE_BAR / 2, centres[-1] + 0.13, contact_y + GATE_BAR / 2)
            if dummy:
                gate_bar = box(strips[0].left, gate_bar.bottom, strips[-1].right, gate_bar.top)
            sheet.metal("Metal1", gate_bar)

            for index, strip in enumerate(strips):
                if index % 2 == 0 or dummy:
                    sheet.metal("Metal1", box(strip.left, -SOURCE_DROP, strip.right, 0))
                if dummy:
                    sheet.metal("Metal1", box(strip.left, top, strip.right, gate_bar.bottom))
            bus = box(strips[0].left, -SOURCE_DROP - SOURCE_BUS, strips[-1].right, -SOURCE_DROP)
            self.add(source, "Metal1", sheet.metal("Metal1", bus))
            if dummy:
                continue

            lane_y = self.drain_y(self.drain_lanes[drain], fw)
            for strip in strips[1::2]:
                sheet.via("Metal1", "Metal2", (strip.left + strip.right) / 2, lane_y)
            stub_x = centres[len(centres) // 2]
            gate_y = self.gate_y(self.gate_lanes[gate])
            sheet.metal("Metal1", box(stub_x - 0.145, gate_bar.bottom, stub_x + 0.145, gate_y + 0.105))
            sheet.via("Metal1", "Metal2", stub_x, gate_y)

        # source buses of neighbours with one net are joined
        for first, second in zip(spans, spans[1:]):
            if first[4] == second[4]:
                bus = box(first[5][-1].left, -SOURCE_DROP - SOURCE_BUS, second[5][0].right, -SOURCE_DROP)
                self.add(first[4], "Metal1", sheet.metal("Metal1", bus))

        for net, lane in self.drain_lanes.items():
            left, right = self.extent(net, 2)
            y = self.drain_y(lane, min_w)
            self.add(net, "Metal2", sheet.metal("Metal2", box(left, y - LANE / 2, right, y + LANE / 2)))
        for net, lane in self.gate_lanes.items():
            left, right = self.extent(net, 3)
            y = self.gate_y(lane)
            self.add(net, "Metal2", sheet.metal("Metal2", box(left, y - LANE / 2, right, y + LANE / 2)))

    def lanes(self, nets, spans):
        order = list(dict.fromkeys(nets))
        if self.full:
            return {net: index for index, net in enumerate(order)}
        return {net: 0 for net in order}

    def extent(self, net, position):
        used = [s for s in self.spans if s[position] == net and len({s[2], s[3], s[4]}) > 1]
        return used[0][0], used[-1][1]

    def drain_y(self, lane, fw):
        count = max(self.drain_lanes.values()) + 1
        return snap(fw * (lane + 1) / (count + 1))

    def gate_y(self, lane):
        return snap(self.height + 0.14 + 0.18 + GATE_BAR / 2 + 0.55 + lane * GATE_LANE_PITCH)

    def top(self):
        return self.gate_y(max(self.gate_lanes.values(), default=0)) + LANE / 2

    def bottom(self):
        return -SOURCE_DROP - SOURCE_BUS

    def lane(self, net, kind="drain"):
        lanes, position = (self.drain_lanes, 2) if kind == "drain" else (self.gate_lanes, 3)
        left, right = self.extent(net, position)
        y = self.drain_y(lanes[net], min(s[7] for s in self.spans)) if kind == "drain" else self.gate_y(lanes[net])
        return left, right, y


def subcell(layout, name):
    return Sheet(layout, layout.create_cell(name))


def ring(sheet, frame, width=0.78):
    """Substrate ties around frame, joined by a Metal1 ring. The side pieces keep 0.4 um from the others, so that their pSD keeps its 0.31 um space."""
    left, bottom, right, top = frame.left, frame.bottom, frame.right, frame.top
    length = round(right - left, 2)
    height = round(top - bottom - 2 * width - 0.8, 2)
    sheet.pcell("ptap1", {"w": f"{length:.2f}u", "l": f"{width:.2f}u"}, left, bottom)
    sheet.pcell("ptap1", {"w": f"{length:.2f}u", "l": f"{width:.2f}u"}, left, top - width)
    sheet.pcell("ptap1", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}, left, bottom + width + 0.4)
    sheet.pcell("ptap1", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}, right - width, bottom + width + 0.4)
    metal = 1.0
    inset = (width - metal) / 2
    outer = box(left + inset, bottom + inset, right - inset, top - inset)
    for piece in (box(outer.left, outer.bottom, outer.right, outer.bottom + metal),
                  box(outer.left, outer.top - metal, outer.right, outer.top),
                  box(outer.left, outer.bottom, outer.left + metal, outer.top),
                  box(outer.right - metal, outer.bottom, outer.right, outer.top)):
        sheet.metal("Metal1", piece)
    return box(outer.left + metal, outer.bottom + metal, outer.right - metal, outer.top - metal), outer


def place(parent, row, name, x, y, mirror=False):
    """Places a row drawn in its own cell and returns a function that maps its points into the parent."""
    trans = db.DCplxTrans(1, 0, mirror, snap(x), snap(y))
    parent.cell.insert(db.DCellInstArray(row.sheet.cell.cell_index(), trans))
    return lambda px, py: (trans * db.DPoint(px, py)).x, lambda px, py: (trans * db.DPoint(px, py)).y


def mim(sheet, size, x, y):
    """A cap_cmim with its MIM's lower left corner at x, y; returns the MIM box."""
    w, l = size
    x, y = snap(x), snap(y)
    sheet.pcell("cmim", {"w": f"{w:.2f}u", "l": f"{l:.2f}u"}, x, y)
    return box(x, y, x + w, y + l)


# CORE
def draw_core(layout):
    top = Sheet(layout, layout.create_cell("core"))

    # cross-coupled pair, A is XM2 and B is XM3
    pair_part = PAIR_W / PAIR_SPLIT
    part_ng = PAIR_NG // PAIR_SPLIT
    if part_ng * PAIR_SPLIT != PAIR_NG or PAIR_SPLIT % 2:
        raise SystemExit("the pair splits into an even number of equal parts")
    dummy = (finger(pair_part, part_ng) * DUMMY_NG, PAIR_L, DUMMY_NG, "vss", "vss", "vss")
    device_a = (pair_part, PAIR_L, part_ng, "tank_p", "tank_n", "common")
    device_b = (pair_part, PAIR_L, part_ng, "tank_n", "tank_p", "common")
    order = []
    for index in range(PAIR_SPLIT // 2):
        order += [device_a, device_b] if index % 2 == 0 else [device_b, device_a]
    order += order[::-1]
    pair = Row(subcell(layout, "core_pair"), [dummy] + order + [dummy])

    # tail in one row under the pair
    tail = Row(subcell(layout, "core_tail"), [(TAIL_W, TAIL_L, TAIL_NG, "common", "tail_gate", "vss")])

    width = max(pair.right - pair.left, tail.right - tail.left)
    pair_x = (width - (pair.right - pair.left)) / 2 - pair.left
    tail_x = (width - (tail.right - tail.left)) / 2 - tail.left
    tail_y = 0.0
    pair_y = tail_y + tail.top() + 1.0 - pair.bottom()
    px, py = place(top, pair, "pair", pair_x, pair_y)
    tx, ty = place(top, tail, "tail", tail_x, tail_y)
    xl, xr = 0.0, width

    # straps at each end of the pair, on Metal3
    straps = {"left": [("tank_n", xl - 1.5), ("tank_p", xl - 3.0)], "right": [("tank_p", xr + 1.5), ("tank_n", xr + 3.0)]}
    far_left, far_right = xl - 3.5, xr + 3.5
    pair_lanes = {}
    for net, kind in (("tank_p", "drain"), ("tank_n", "drain"), ("tank_n", "gate"), ("tank_p", "gate")):
        left, right, y = pair.lane(net, kind)
        y = py(0, y)
        top.metal("Metal2", box(far_left, y - LANE / 2, far_right, y + LANE / 2))
        pair_lanes.setdefault(net, []).append(y)
    connect_y = pair_y + pair.top() + 2.0
    strap_tops = {}
    for side, entries in straps.items():
        for net, x in entries:
            low, high = min(pair_lanes[net]), max(pair_lanes[net])
            reach = connect_y if (side, net) in (("left", "tank_n"), ("right", "tank_p")) else high
            top.wire("Metal3", [(x, low), (x, reach)], 0.5)
            for y in pair_lanes[net]:
                top.via("Metal2", "Metal3", x, y)
            strap_tops[(side, net)] = (x, reach)

    # common node: the tail's drain lane to the pair's source bus
    _, _, tail_drain = tail.lane("common")
    tail_drain = ty(0, tail_drain)
    source_y = py(0, pair.bottom() + SOURCE_BUS / 2)
    sources = [shape for layer, shape in pair.nets["common"]]
    common_left = px(min(s.left for s in sources), 0)
    common_right = px(max(s.right for s in sources), 0)
    common_x = xr + 7.0
    top.metal("Metal2", box(min(common_left, tx(tail.left, 0)), tail_drain - LANE / 2, common_x + 0.3, tail_drain + LANE / 2))
    count = max(2, int((common_right - common_left) // 4))
    for index in range(count):
        x = common_left + 0.5 + index * (common_right - common_left - 1.0) / (count - 1)
        top.via("Metal1", "Metal3", x, source_y, 2, 2)
        top.via("Metal2", "Metal3", x, tail_drain)
        top.wire("Metal3", [(x, tail_drain), (x, source_y)], 0.5)
    top.wire("Metal3", [(common_x, tail_drain), (common_x, connect_y)], 0.5)
    top.via("Metal2", "Metal3", common_x, tail_drain)

    # tail gate reaches the left edge
    _, _, gate_y = tail.lane("tail_gate", "gate")
    gate_y = ty(0, gate_y)
    gate_left = xl - 5.0
    top.metal("Metal2", box(gate_left, gate_y - LANE / 2, tx(tail.right, 0), gate_y + LANE / 2))

    # capacitors above the pair
    mim_y = connect_y + 4.0
    tank = mim(top, TANK_CAP, (xl + xr) / 2 - TANK_CAP[0] / 2, mim_y)
    common = mim(top, COMMON_CAP, max(tank.right + 2.6, common_x - COMMON_CAP[0] / 2), mim_y)

    # tank_n to the tank capacitor's lower plate, on Metal5
    x, y = strap_tops[("left", "tank_n")]
    top.via("Metal3", "Metal5", x, y, 2, 2)
    target = tank.left + 3.0
    top.wire("Metal5", [(x, y), (target, y), (target, tank.bottom)], 1.0)

    # tank_p to its upper plate, on TopMetal1
    x, y = strap_tops[("right", "tank_p")]
    top.via("Metal3", "TopMetal1", x, y, 2, 2)
    target = tank.right - 3.0
    top.wire("TopMetal1", [(x, y), (target, y), (target, tank.bottom + 2.0)], 2.0)

    # common to its capacitor's upper plate
    top.via("Metal3", "TopMetal1", common_x, connect_y, 2, 2)
    target = (common.left + common.right) / 2
    top.wire("TopMetal1", [(common_x, connect_y), (target, connect_y), (target, common.bottom + 2.0)], 2.0)

    # substrate ring
    inner = top.cell.dbbox().enlarged(1.5, 1.5)
    inner_ring, outer_ring = ring(top, box(inner.left - 1.0, inner.bottom - 1.0, inner.right + 1.0, inner.top + 1.0))
    ring_left, ring_right = inner_ring.left, inner_ring.right

    # dummies and tail sources reach the ring on Metal1
    for row, mapx, mapy in ((pair, px, py), (tail, tx, ty)):
        for layer, shape in row.nets["vss"]:
            y1, y2 = mapy(0, shape.bottom), mapy(0, shape.top)
            x1, x2 = mapx(shape.left, 0), mapx(shape.right, 0)
            if x1 - 0.2 <= mapx(row.left, 0):
                top.metal("Metal1", box(ring_left, y1, x2, y2))
            if x2 + 0.2 >= mapx(row.right, 0):
                top.metal("Metal1", box(x1, y1, ring_right, y2))

    # common capacitor's lower plate to the ring
    plate_y = common.bottom + COMMON_CAP[1] / 2
    top.wire("Metal5", [(common.right, plate_y), (outer_ring.right - 0.5, plate_y)], 1.0)
    top.via("Metal1", "Metal5", outer_ring.right - 0.5, plate_y, 2, 2)

    # ports
    top.label("Metal3", "tank_p", *strap_tops[("right", "tank_p")])
    top.label("Metal3", "tank_n", *strap_tops[("left", "tank_n")])
    top.label("Metal3", "common", common_x, connect_y)
    top.label("Metal2", "tail_gate", gate_left + 0.2, gate_y)
    top.label("Metal1", "vss", outer_ring.left + 0.5, outer_ring.bottom + 0.5)
    return top.cell


# BANK
def draw_inverter(sheet, x, y):
    """One bank_inverter at x, y (NMOS active's lower left). Returns input pad, output strip x and the rails' y."""
    wn, ln = INVERTER_N
    wp, lp = INVERTER_P
    nmos = sheet.pcell("nmos", {"w": f"{wn:.3f}u", "l": f"{ln:.3f}u", "ng": 1}, x, y)
    p_y = y + wn + 1.1
    sheet.pcell("pmos", {"w": f"{wp:.3f}u", "l": f"{lp:.3f}u", "ng": 1}, x, p_y)
    strips = sorted(b.moved(db.DVector(x, y)) for b in shapes_of(sheet.layout, nmos, METAL["Metal1"]))
    strips = sorted({(b.left, b.right): b for b in strips}.values(), key=lambda b: b.left)
    gate = [b.moved(db.DVector(x, y)) for b in shapes_of(sheet.layout, nmos, POLY)][0]
    source, drain = strips[0], strips[-1]
    mid = y + wn + 0.55 - 0.1

    # gate bridge and its contact on the left
    sheet.rect(POLY, box(gate.left, gate.top - 0.01, gate.right, p_y - 0.17))
    sheet.rect(POLY, box(x - 0.42, mid - 0.18, gate.right, mid + 0.18))
    sheet.rect(CONT, box(x - 0.33, mid - 0.08, x - 0.17, mid + 0.08))
    pad = sheet.metal("Metal1", box(x - 0.38, mid - 0.18, x - 0.12, mid + 0.18))

    # output joins both drains, sources reach the rails
    sheet.metal("Metal1", box(drain.left, y, drain.right, p_y + wp))
    vss_y = y - 0.3
    vdd_y = p_y + wp + 0.6
    sheet.metal("Metal1", box(source.left, vss_y, source.right, y))
    sheet.metal("Metal1", box(source.left, p_y + wp, source.right, vdd_y))
    return pad, (drain.left + drain.right) / 2, mid, vss_y, vdd_y


def draw_bank(layout):
    top = Sheet(layout, layout.create_cell("bank"))
    gap = 2.0
    pitch = 1.75  # keeps the upper plates 1.64 um apart, so the lower plates are joined by a Metal5 sheet
    plate = 0.6

    # slice widths
    groups = []
    for (w, l), count in BIT_UNITS:
        groups.append(count * w + (count - 1) * pitch + 2 * plate)
    switches = [Row(subcell(layout, f"bank_switch{bit}"), [(w, l, ng, f"node{bit}", f"drive{bit}", "vss"), (*LOSS_SWITCH[bit], f"loss{bit}", f"bar{bit}", "vss")])
                for bit, (w, l, ng) in enumerate(SWITCH)]
    bases = [max(group, row.right - row.left, 3.4) for group, row in zip(groups, switches)]
    widths = [base + LOSS_GAP + w + 0.4 for base, (w, l) in zip(bases, LOSS)]

    # inverters at the bottom
    wn = INVERTER_N[0]
    vss_rail = (-0.8, -0.3)
    lefts = []
    x = 0.0
    for width in widths:
        lefts.append(x)
        x += width + gap
    right_edge = x - gap
    inverter_outputs, bar_outputs, code_pads = [], [], []
    for bit, left in enumerate(lefts):
        a_x = left + 0.6
        b_x = a_x + 1.6
        pad_a, out_a, mid, vss_y, vdd_y = draw_inverter(top, a_x, 0.0)
        pad_b, out_b, _, _, _ = draw_inverter(top, b_x, 0.0)
        top.metal("Metal1", box(out_a - 0.08, mid - 0.13, pad_b.right, mid + 0.13))
        top.via("Metal1", "Metal2", pad_a.center().x, mid)
        top.via("Metal1", "Metal3", out_b, mid)
        top.metal("Metal2", box(out_b - 0.15, mid - 0.25, out_b + 0.15, mid + 0.25))
        code_pads.append((pad_a.center().x, mid))
        inverter_outputs.append((out_b, mid))
        top.via("Metal1", "Metal3", out_a, mid)
        top.metal("Metal2", box(out_a - 0.15, mid - 0.25, out_a + 0.15, mid + 0.25))
        bar_outputs.append((out_a, mid))
    p_top = wn + 1.1 + INVERTER_P[0]
    top.metal("Metal1", box(-0.5, vss_rail[0], right_edge + 0.5, vss_rail[1]))
    vdd_bottom = p_top + 0.6
    top.metal("Metal1", box(0.0, vdd_bottom, right_edge, vdd_bottom + 1.2))
    for left, width in zip(lefts, widths):
        top.pcell("ntap1", {"w": "1.00u", "l": "1.00u"}, left + width / 2 + 0.4, vdd_bottom + 0.1)
    top.rect(NWELL, box(-0.6, wn + 0.7, right_edge + 0.6, vdd_bottom + 1.6))

    # switches above, mirrored so that their gates face the inverters
    tallest = max(row.height for row in switches)
    axis = vdd_bottom + 1.6 + 1.0 + max(row.top() for row in switches)
    source_ys = []
    drain_points = []
    loss_points = []
    for bit, (row, left, base) in enumerate(zip(switches, lefts, bases)):
        row_x = left + (base - (row.right - row.left)) / 2 - row.left
        mx, my = place(top, row, f"switch{bit}", row_x, axis, mirror=True)
        for net, (out_x, out_y) in ((f"drive{bit}", inverter_outputs[bit]), (f"bar{bit}", bar_outputs[bit])):
            g_left, g_right, g_y = row.lane(net, "gate")
            lane_y = my(0, g_y)
            top.metal("Metal2", box(min(mx(g_left, 0), out_x - 0.3), lane_y - LANE / 2, max(mx(g_right, 0), out_x + 0.3), lane_y + LANE / 2))
            top.wire("Metal3", [(out_x, out_y), (out_x, lane_y)], 0.3)
            top.via("Metal2", "Metal3", out_x, lane_y)
        d_left, d_right, d_y = row.lane(f"node{bit}")
        drain_points.append((mx((d_left + d_right) / 2, 0), my(0, d_y)))
        l_left, l_right, l_y = row.lane(f"loss{bit}")
        loss_points.append((max(mx(l_left, 0), mx(l_right, 0)), my(0, l_y)))
        source_ys.append((my(0, row.bottom()), my(0, row.bottom() + SOURCE_BUS)))
    source_low = max(min(pair) for pair in source_ys)
    source_high = min(max(pair) for pair in source_ys)
    top.metal("Metal1", box(-0.5, source_low, right_edge + 0.5, source_high))

    # units above the switches, each bit's lower plates in one piece
    mim_y = axis + 1.0 + 2.5
    units_top = 0.0
    for bit, ((w, l), count) in enumerate(BIT_UNITS):
        left = lefts[bit] + (bases[bit] - groups[bit]) / 2 + plate
        for index in range(count):
            unit = mim(top, (w, l), left + index * (w + pitch), mim_y)
            units_top = max(units_top, unit.top)
            centre = unit.center().x
            top.wire("TopMetal1", [(centre, unit.top - 1.0), (centre, mim_y + l + 3.0)], 2.0)
        top.metal("Metal5", box(left - plate, mim_y - plate, left + count * w + (count - 1) * pitch + plate, mim_y + l + plate))
        x, y = drain_points[bit]
        top.via("Metal2", "Metal5", x, y, 2, 2)
        top.wire("Metal5", [(x, y), (x, mim_y - plate)], 0.8)
        sheet_right = left + count * w + (count - 1) * pitch + plate

        # loss resistor beside the bit, its lower contact on the loss lane and its upper one on the lower plates
        loss_w, loss_l = LOSS[bit]
        end_x, lane_y = loss_points[bit]
        res_x = lefts[bit] + bases[bit] + LOSS_GAP + 0.2
        res_y = lane_y + 0.28
        resistor = top.pcell("rppd", {"w": f"{loss_w:.2f}u", "l": f"{loss_l:.2f}u"}, res_x, res_y)
        contacts = [b.moved(db.DVector(res_x, res_y)) for b in shapes_of(layout, resistor, METAL["Metal1"])]
        low, high = min(contacts, key=lambda b: b.bottom), max(contacts, key=lambda b: b.bottom)
        centre_x = snap((low.left + low.right) / 2)
        top.metal("Metal2", box(end_x - 0.3, lane_y - LANE / 2, centre_x, lane_y + LANE / 2))
        top.via("Metal1", "Metal2", centre_x, snap(low.center().y))
        top_y = snap(high.center().y)
        top.via("Metal1", "Metal5", centre_x, top_y)
        for name in ("Metal2", "Metal3", "Metal4"):
            top.metal(name, box(centre_x - 0.2, top_y - 0.25, centre_x + 0.2, top_y + 0.25))
        top.metal("Metal5", box(sheet_right - 0.5, top_y - 0.4, centre_x + 0.4, top_y + 0.4))
    bus_y = units_top + 3.0
    top.metal("TopMetal1", box(lefts[0], bus_y - 1.0, right_edge, bus_y + 1.0))

    # substrate ring
    inner = top.cell.dbbox().enlarged(1.5, 1.5)
    inner_ring, outer_ring = ring(top, box(inner.left - 1.0, inner.bottom - 1.0, inner.right + 1.0, inner.top + 1.0))
    for low, high in (vss_rail, (source_low, source_high)):
        top.metal("Metal1", box(inner_ring.left, low, -0.5, high))
        top.metal("Metal1", box(right_edge + 0.5, low, inner_ring.right, high))

    # code inputs run down on Metal2 past the rails
    for bit, (x, y) in enumerate(code_pads):
        low = outer_ring.bottom - 0.5
        top.wire("Metal2", [(x, y), (x, low)], 0.3)
        top.label("Metal2", f"code{bit}", x, low + 0.2)

    # ports
    top.label("TopMetal1", "top", lefts[0] + 1.0, bus_y)
    top.label("Metal1", "vdd", 0.5, vdd_bottom + 0.6)
    top.label("Metal1", "vss", outer_ring.left + 0.5, outer_ring.bottom + 0.5)
    return top.cell


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, draw in (("core", draw_core), ("bank", draw_bank)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(OUT / f"{name}.gds"))
        print(f"{name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


main()
