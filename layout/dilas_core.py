#!/usr/bin/env python3
"""Layout of dilas_core (dilas_comp and dilas_bias) on SKY130, drawn with klayout.db."""

import itertools
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

# contacts and wires
CONTACT = 0.17
CONTACT_PITCH = 0.36
VIA = 0.15
WIRE = 0.32
TRACK_PITCH = 0.80

# fingers
REGION = 0.32
GATE_PAD = 0.27
GATE_PAD_SPACE = 0.21
ENDCAP = 0.13
PAD_DROP = 0.25
ISLAND_GAP = 0.60

# tap rings
RING = 0.41
RING_GAP = 0.50
RING_TOP_GAP = 0.40
RING_PAD_GAP = 0.30
IMPLANT = 0.125

# as the kit's res_high_po_0p35: 0.19 um by 2 um head contacts
RES_WIDTH = 0.35
RES_HEAD = 2.08
RES_PITCH = 1.00
RES_MARGIN = 1.20

# floorplan
GROUP_SPACE = 1.20
RAIL = 1.00
EDGE = 1.00

NFET = "nfet"
PFET = "pfet"
PFET_LVT = "pfet_lvt"

PORTS = ["VIN", "VSS", "VREF", "VOUT", "UP"]

# signal trunks alternate with bias and supply trunks, to keep the decision nodes apart
FAST = ["A", "B", "Y", "G", "D1", "D2", "UP", "VREF", "VOUT", "TAIL"]

# input pair widths in um, by gate net (xm1 on VREF, xm2 on VOUT)
PAIR_WIDTH = {"VREF": 16.0, "VOUT": 16.0}
PAIR_FINGERS = 8


def snap(value):
    return round(value / 0.005) * 0.005


def island(width, length, pattern):
    """Diffusion regions and gates alternating, as 'D G S G D'. A gate may carry its own length
    as NET@L, and NET^ contacts it above the diffusion, on the side of the drain and source stubs."""
    tokens = pattern.split()
    gates = []
    for token in tokens[1::2]:
        top = token.endswith("^")
        net, _, own = token.rstrip("^").partition("@")
        gates.append((net, float(own) if own else length, width, top))
    return {"regions": tokens[0::2], "gates": gates}


def pair_row(order):
    """One row of the input pair: a unit is two fingers around its drain, and a dummy sits at each end."""
    drains = {"VREF": "D1", "VOUT": "D2"}
    regions = ["TAIL", "TAIL"]
    gates = [("TAIL", 1.0, PAIR_WIDTH[order[0]] / PAIR_FINGERS, False)]
    for gate in order:
        finger = PAIR_WIDTH[gate] / PAIR_FINGERS
        gates += [(gate, 1.0, finger, False), (gate, 1.0, finger, False)]
        regions += [drains[gate], "TAIL"]
    gates.append(("TAIL", 1.0, PAIR_WIDTH[order[-1]] / PAIR_FINGERS, False))
    regions.append("TAIL")
    return {"regions": regions, "gates": gates}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["met2_label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def centres(bottom, top, pitch=CONTACT_PITCH, margin=0.06, size=CONTACT):
    room = top - bottom - 2 * margin
    count = max(1, int((room - size) / pitch + 1e-6) + 1)
    middle = (bottom + top) / 2
    return [snap(middle + (index - (count - 1) / 2) * pitch) for index in range(count)]


def tap_ring(drawing, outer, kind):
    """Tap ring on the outer box; returns its pin for the router."""
    left, bottom, right, top = outer
    inner = (left + RING, bottom + RING, right - RING, top - RING)
    well = "psdm" if kind == NFET else "nsdm"
    for x1, y1, x2, y2 in ((left, bottom, right, inner[1]), (left, inner[3], right, top),
                           (left, inner[1], inner[0], inner[3]), (inner[2], inner[1], right, inner[3])):
        drawing.box(well, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        drawing.box("tap", x1, y1, x2, y2)
    for y in (bottom + RING / 2, top - RING / 2):
        drawing.box("li", left, y - 0.125, right, y + 0.125)
        for x in centres(left, right, 0.40, 0.2):
            drawing.square("licon", x, y, CONTACT)
    for x in (left + RING / 2, right - RING / 2):
        drawing.box("li", x - 0.125, bottom, x + 0.125, top)
        for y in centres(inner[1], inner[3], 0.40, 0.12):
            drawing.square("licon", x, y, CONTACT)
    if kind != NFET:
        drawing.box("nwell", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    x, y = right - RING / 2, top - RING / 2
    drawing.square("mcon", x, y, CONTACT)
    return ("VSS" if kind == NFET else "VIN", x, y - CONTACT / 2 - 0.07)


class Group:
    """Islands of fingers on a common bottom edge, in one tap ring."""

    def __init__(self, kind, islands, flipped=False):
        self.kind = kind
        self.islands = islands
        self.flipped = flipped
        self.region_pins = []
        self.gate_pins = []

    @staticmethod
    def pad_width(length):
        return max(length, GATE_PAD)

    def region_widths(self, gates):
        # a gate contacted above needs its stub clear of the stubs of the regions beside it
        def beside(gate):
            return 2 * (WIRE + 0.14) - gate[1] if gate[3] else 0.0

        widths = [max(REGION, beside(gates[0]))]
        for left, right in zip(gates, gates[1:]):
            need = GATE_PAD_SPACE - (left[1] - self.pad_width(left[1])) / 2 \
                - (right[1] - self.pad_width(right[1])) / 2
            widths.append(max(REGION, need, beside(left), beside(right)))
        widths.append(max(REGION, beside(gates[-1])))
        return [math.ceil(width / 0.01 - 1e-6) * 0.01 for width in widths]

    def gate_nets(self):
        return [gate[0] for item in self.islands for gate in item["gates"]]

    def width(self):
        fingers = sum(sum(self.region_widths(item["gates"])) + sum(gate[1] for gate in item["gates"])
                      for item in self.islands)
        return fingers + ISLAND_GAP * (len(self.islands) - 1) + 2 * (RING + RING_GAP)

    def depth(self):
        return PAD_DROP + CONTACT + 0.08 + RING_PAD_GAP + RING

    def draw(self, drawing, x0, y0):
        """Draws with the ring's outer lower left corner at (x0, y0) and returns the ring's outer box."""
        d = drawing
        self.region_pins, self.gate_pins = [], []
        diff_bottom = y0 + self.depth()
        licon_top = diff_bottom - PAD_DROP
        licon_bottom = licon_top - CONTACT
        pad_y = (licon_bottom + licon_top) / 2
        diff_top = diff_bottom + max(gate[2] for item in self.islands for gate in item["gates"])
        upper_bottom = diff_top + PAD_DROP
        upper_top = upper_bottom + CONTACT
        upper_y = (upper_bottom + upper_top) / 2
        x = x0 + RING + RING_GAP
        pads = []
        upper_pads = []
        for item in self.islands:
            regions, gates = item["regions"], item["gates"]
            widths = self.region_widths(gates)
            for index, net in enumerate(regions):
                neighbours = [gate[2] for gate in gates[max(0, index - 1):index + 1]]
                height = max(neighbours)
                right = x + widths[index]
                centre = snap((x + right) / 2)
                d.box("diff", x, diff_bottom, right, diff_bottom + height)
                rows = centres(diff_bottom, diff_bottom + height)
                for y in rows:
                    d.square("licon", centre, y, CONTACT)
                    d.square("mcon", centre, y, CONTACT)
                middle = (rows[0] + rows[-1]) / 2
                span = max(rows[-1] - rows[0] + CONTACT + 0.16, 0.37)
                d.box("li", centre - CONTACT / 2, middle - span / 2, centre + CONTACT / 2, middle + span / 2)
                self.region_pins.append((net, centre, rows[0] - CONTACT / 2 - 0.07))
                x = right
                if index < len(gates):
                    net, length, width, top = gates[index]
                    pad = self.pad_width(length)
                    middle = snap(x + length / 2)
                    d.box("diff", x, diff_bottom, x + length, diff_bottom + width)
                    if top:
                        d.box("poly", x, diff_bottom - ENDCAP, x + length, upper_top + 0.08)
                        d.box("poly", middle - pad / 2, upper_bottom - 0.08, middle + pad / 2, upper_top + 0.08)
                        d.square("licon", middle, upper_y, CONTACT)
                        d.box("li", middle - CONTACT / 2, upper_bottom - 0.1, middle + CONTACT / 2, upper_top + 0.1)
                        d.square("mcon", middle, upper_y, CONTACT)
                        upper_pads.append(middle)
                        self.region_pins.append((net, middle, upper_bottom - 0.07))
                    else:
                        d.box("poly", x, licon_bottom - 0.08, x + length, diff_bottom + width + ENDCAP)
                        d.box("poly", middle - pad / 2, licon_bottom - 0.08, middle + pad / 2, licon_top + 0.08)
                        d.square("licon", middle, pad_y, CONTACT)
                        d.box("li", middle - CONTACT / 2, licon_bottom - 0.1, middle + CONTACT / 2, licon_top + 0.1)
                        d.square("mcon", middle, pad_y, CONTACT)
                        pads.append(middle)
                        self.gate_pins.append((net, middle, licon_top + 0.07))
                    x += length
            x += ISLAND_GAP
        x -= ISLAND_GAP

        if pads:
            d.box("npc", pads[0] - CONTACT / 2 - 0.1, licon_bottom - 0.1, pads[-1] + CONTACT / 2 + 0.1, licon_top + 0.1)
        ceiling = diff_top + ENDCAP + RING_TOP_GAP
        if upper_pads:
            d.box("npc", upper_pads[0] - CONTACT / 2 - 0.1, upper_bottom - 0.1,
                  upper_pads[-1] + CONTACT / 2 + 0.1, upper_top + 0.1)
            ceiling = upper_top + 0.08 + RING_PAD_GAP
        outer = (x0, y0, x + RING_GAP + RING, ceiling + RING)
        inner = (outer[0] + RING, outer[1] + RING, outer[2] - RING, outer[3] - RING)
        body = "nsdm" if self.kind == NFET else "psdm"
        d.box(body, inner[0] + IMPLANT, inner[1] + IMPLANT, inner[2] - IMPLANT, inner[3] - IMPLANT)
        if self.kind == PFET_LVT:
            d.box("lvtn", inner[0] + 0.25, inner[1] + 0.25, inner[2] - 0.25, inner[3] - 0.25)
        self.region_pins.append(tap_ring(d, outer, self.kind))
        return outer


class ResistorArray:
    """res_high_po strips side by side, joined head to head in local interconnect, in a p+ tap ring."""

    def __init__(self, length, strips):
        self.length = length
        self.strips = strips
        self.flipped = False
        self.region_pins = []
        self.gate_pins = []

    def gate_nets(self):
        return []

    def width(self):
        return self.length + 2 * RES_HEAD + 2 * (RES_MARGIN + RING)

    def draw(self, drawing, x0, y0):
        d = drawing
        self.region_pins, self.gate_pins = [], []
        left = x0 + RING + RES_MARGIN
        right = left + self.length + 2 * RES_HEAD
        bottom = y0 + RING + RES_MARGIN
        count = len(self.strips)
        top = bottom + (count - 1) * RES_PITCH + RES_WIDTH
        outer = (x0, y0, right + RES_MARGIN + RING, top + RES_MARGIN + RING)

        for index, nets in enumerate(self.strips):
            y = bottom + index * RES_PITCH
            d.box("poly", left, y, right, y + RES_WIDTH)
            d.box("poly_res", left + RES_HEAD, y, right - RES_HEAD, y + RES_WIDTH)
            for side, x1, x2 in ((0, left, left + RES_HEAD + 0.08), (1, right - RES_HEAD - 0.08, right)):
                d.box("licon", x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.27)
                d.box("li", x1, y, x2, y + RES_WIDTH)
                net = nets[side]
                below = self.strips[index - 1][side] if index > 0 else None
                above = self.strips[index + 1][side] if index + 1 < count else None

                # heads on VSS go straight to the ring, the rest join the next strip or take a pin
                if net == "VSS":
                    if side == 0:
                        d.box("li", x0 + RING / 2, y, x1 + 0.3, y + RES_WIDTH)
                    else:
                        d.box("li", x2 - 0.3, y, outer[2] - RING / 2, y + RES_WIDTH)
                elif above == net:
                    end = x1 if side == 0 else x2 - RES_WIDTH
                    d.box("li", end, y, end + RES_WIDTH, y + RES_PITCH + RES_WIDTH)
                elif below != net:
                    # stubs of different strips sit at different places along the head, as they all rise
                    centre = x1 + 0.26 + 0.5 * (index % 4)
                    d.square("mcon", centre, y + RES_WIDTH / 2, CONTACT)
                    self.region_pins.append((net, centre, y + RES_WIDTH / 2 - CONTACT / 2 - 0.07))

        d.box("rpm", left - 0.2, bottom - 0.46, right + 0.2, top + 0.46)
        d.box("psdm", left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
        d.box("npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
        self.region_pins.append(tap_ring(d, outer, NFET))
        return outer


class Mirror:
    """Draws into a drawing upside down about the line y = axis / 2."""

    def __init__(self, drawing, axis):
        self.drawing = drawing
        self.axis = axis

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.axis - y1, x2, self.axis - y2)

    def square(self, layer, x, y, size):
        self.drawing.square(layer, x, self.axis - y, size)


def place(group, drawing, x0, y0, height):
    """Draws a group with its outer box from y0 to y0 + height and returns its pins
    as (net, x, y, rising): a rising pin takes a track above the group."""
    if group.flipped:
        flip = snap(2 * y0 + height)
        group.draw(Mirror(drawing, flip), x0, y0)
        return [(net, x, flip - y, False) for net, x, y in group.region_pins] + \
            [(net, x, flip - y, True) for net, x, y in group.gate_pins]
    group.draw(drawing, x0, y0)
    return [(net, x, y, True) for net, x, y in group.region_pins] + \
        [(net, x, y, False) for net, x, y in group.gate_pins]


def alternate(nets):
    """Distinct nets, signal nets alternating with bias and supply nets where there are enough."""
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    fast = [net for net in FAST if net in seen]
    slow = [net for net in seen if net not in fast]
    order = []
    for index in range(max(len(fast), len(slow))):
        order += fast[index:index + 1] + slow[index:index + 1]
    return order


def clashes(lower, upper, rows):
    """Pairs of stubs, one rising from the group below and one falling from the group above,
    that would touch in met1."""
    count = 0
    for net, x, _, _ in lower:
        top = rows[net, True] + VIA / 2 + 0.1
        for other, x_other, _, _ in upper:
            if other == net:
                continue
            bottom = rows[other, False] - VIA / 2 - 0.1
            if abs(x - x_other) < WIRE + 0.14 and bottom < top + 0.14:
                count += 1
    return count


def channel(lower, upper, y):
    """Tracks between two groups from y up: nets of the group below alone, then nets that both
    groups use, which get one track unless their stubs would clash, then nets of the group above
    alone. Nets of the group above are then moved below the shared ones, one at a time, wherever
    that shortens the stubs without a clash. Returns the track heights by (net, rising) and the
    top of the channel."""
    below = alternate(pin[0] for pin in lower)
    above = alternate(pin[0] for pin in upper)
    both = [net for net in below if net in above]

    def rows_of(nets):
        rows = {}
        for index, (net, rising) in enumerate(nets):
            for side in ((True, False) if rising is None else (rising,)):
                rows[net, side] = y + index * TRACK_PITCH
        return rows

    def cost(nets):
        rows = rows_of(nets)
        top = y + (len(nets) - 1) * TRACK_PITCH
        weight = {pin[0]: 5.0 if pin[0] in FAST else 1.0 for pin in lower + upper}
        return sum(weight[pin[0]] * (rows[pin[0], True] - y) for pin in lower) + \
            sum(weight[pin[0]] * (top - rows[pin[0], False]) for pin in upper)

    for apart in range(len(both) + 1):
        for separate in itertools.combinations(both, apart):
            shared = [net for net in both if net not in separate]
            for order in itertools.permutations(shared):
                low = [(net, True) for net in below if net not in shared]
                middle = [(net, None) for net in order]
                high = [(net, False) for net in above if net not in shared]
                if clashes(lower, upper, rows_of(low + middle + high)):
                    continue
                moved = []
                for net in list(high):
                    trial_moved = moved + [net]
                    trial_high = [item for item in high if item != net]
                    trial = low + trial_moved + middle + trial_high
                    if not clashes(lower, upper, rows_of(trial)) and \
                            cost(trial) < cost(low + moved + middle + high) - 1e-9:
                        moved, high = trial_moved, trial_high
                nets = low + moved + middle + high
                return rows_of(nets), y + len(nets) * TRACK_PITCH
    raise ValueError(f"stubs clash in the channel at y = {y:.2f}")


def build(groups, name="dilas_core"):
    """Stacks the groups and runs a met2 channel of tracks between each pair of neighbours, which
    serves the rising stubs of the group below and the falling stubs of the group above. Tracks of
    one net in several channels are joined by a met1 trunk on the right."""
    right = max(group.width() for group in groups)
    lefts = [right - group.width() for group in groups]

    # heights and pins of every group, drawn once at y = 0
    heights = [group.draw(Drawing(name), 0.0, 0.0)[3] for group in groups]
    relative = [place(group, Drawing(name), left, 0.0, height)
                for group, left, height in zip(groups, lefts, heights)]

    # channels and groups from the bottom rail up
    d = Drawing(name)
    tracks = []
    outers = []
    y = RAIL + GROUP_SPACE
    lower = []
    for index in range(len(groups) + 1):
        last = index == len(groups)
        falling = [] if last else [pin for pin in relative[index] if not pin[3]]
        rows, top = channel(lower, falling, y)
        y_group = top - TRACK_PITCH + GROUP_SPACE if rows else y
        pins = lower
        if not last:
            placed = place(groups[index], d, lefts[index], y_group, heights[index])
            outers.append((lefts[index], y_group, right, y_group + heights[index]))
            pins = lower + [pin for pin in placed if not pin[3]]
            lower = [pin for pin in placed if pin[3]]
        vias = []
        for net, x, start, rising in pins:
            track_y = rows[net, rising]
            end = track_y + (VIA / 2 + 0.1 if rising else -VIA / 2 - 0.1)
            d.box("met1", x - WIRE / 2, start, x + WIRE / 2, end)

            # stubs of one net from both sides that nearly meet share one via
            near = [other for other, other_y in vias if other_y == track_y and abs(other - x) < WIRE + 0.14]
            if near:
                d.box("met1", min(x, near[0]) - WIRE / 2, track_y - VIA / 2 - 0.1,
                      max(x, near[0]) + WIRE / 2, track_y + VIA / 2 + 0.1)
                continue
            d.square("via", x, track_y, VIA)
            vias.append((x, track_y))
        for track_y in sorted(set(rows.values())):
            users = [pin for pin in pins if rows[pin[0], pin[3]] == track_y]
            xs = [pin[1] for pin in users]
            tracks.append([users[0][0], track_y, min(xs), max(xs)])
        y = y_group + heights[index] + GROUP_SPACE if not last else y_group

    # trunks for nets with more than one track, and for ports
    counts = {}
    for net, *_ in tracks:
        counts[net] = counts.get(net, 0) + 1
    trunk_nets = alternate(net for net in counts if counts[net] > 1 or net in PORTS)
    trunk_x = {net: right + GROUP_SPACE + index * TRACK_PITCH for index, net in enumerate(trunk_nets)}
    edge = right + GROUP_SPACE + len(trunk_nets) * TRACK_PITCH + EDGE
    top_rail = y
    for net, track_y, low, high in tracks:
        if net in trunk_x:
            high = max(high, trunk_x[net])
            d.square("via", trunk_x[net], track_y, VIA)
        if net in PORTS[2:] and track_y == max(t[1] for t in tracks if t[0] == net):
            high = edge - WIRE / 2
            d.box("met2_pin", edge - 0.6, track_y - WIRE / 2, edge, track_y + WIRE / 2)
            d.label(net, edge - 0.3, track_y)
        d.box("met2", low - WIRE / 2 - 0.05, track_y - WIRE / 2, high + WIRE / 2, track_y + WIRE / 2)
    for net, x in trunk_x.items():
        ys = [t[1] for t in tracks if t[0] == net]
        low, high = min(ys), max(ys)
        if net == "VSS":
            low = RAIL / 2
        if net == "VIN":
            high = top_rail + RAIL / 2
        d.box("met1", x - WIRE / 2, low - VIA / 2 - 0.1, x + WIRE / 2, high + VIA / 2 + 0.1)

    # rails, with their port pads on met2 at the right edge
    for net, bottom in (("VSS", 0.0), ("VIN", top_rail)):
        d.box("met1", min(lefts) - RAIL, bottom, edge, bottom + RAIL)
        d.box("met2", edge - 1.2, bottom, edge, bottom + RAIL)
        d.box("met2_pin", edge - 1.2, bottom, edge, bottom + RAIL)
        for x in (edge - 0.9, edge - 0.5):
            for y_via in (bottom + 0.3, bottom + 0.7):
                d.square("via", x, y_via, VIA)
        d.label(net, edge - 0.6, bottom + RAIL / 2)
    return d


def core_groups():
    """dilas_core from the bottom rail (VSS) up to the top rail (VIN)."""
    return [
        # degeneration, a dummy strip at each end
        ResistorArray(25.0, [("VSS", "VSS"), ("SOURCE", "R1"), ("R2", "R1"), ("R2", "R3"), ("VSS", "R3"),
                             ("VSS", "VSS")]),

        # tail units, bias diode, start-up sense and the bias pair, all w=1 l=4 on NBIAS
        Group(NFET, [
            island(1.0, 4.0, "VSS NBIAS TAIL NBIAS VSS NBIAS TAIL NBIAS VSS"),
            island(1.0, 4.0, "START NBIAS VSS NBIAS NBIAS"),
            island(1.0, 4.0, "PBIAS NBIAS SOURCE NBIAS PBIAS NBIAS SOURCE NBIAS PBIAS"),
        ]),

        # input pair, ABBA over BAAB
        Group(NFET, [pair_row(["VREF", "VOUT", "VOUT", "VREF"])]),
        Group(NFET, [pair_row(["VOUT", "VREF", "VREF", "VOUT"])]),

        # diode loads and mirrors, xm3 xm4 xm3a xm4a xm4a xm3a xm4 xm3, dummies at the ends,
        # with the mirror outputs in the middle to keep the decision nodes short
        Group(PFET_LVT, [
            island(0.7, 3.5, "VIN VIN VIN"),
            island(0.7, 3.5, "D1 D1 VIN D2 D2"),
            island(0.7, 3.5, "A D1 VIN D2 B D2 VIN D1 A"),
            island(0.7, 3.5, "D2 D2 VIN D1 D1"),
            island(0.7, 3.5, "VIN VIN VIN"),
        ]),

        # decision stage (xm5 xm7 xm6 xm8) and buffer inputs under the mirror outputs of the loads,
        # then output inverter, level shift and start-up switch; drawn upside down so that its drains
        # and the gates on A and B face the loads
        Group(NFET, [
            island(0.42, 1.5, "A A^ SHIFT"),
            island(0.47, 1.5, "B A^ SHIFT B^ A"),
            island(0.42, 1.5, "SHIFT B^ B"),
            island(0.42, 0.5, "T B^ G"),
            island(0.42, 0.5, "T A^ Y"),
            island(0.50, 0.15, "VSS Y UP"),
            island(0.42, 4.0, "SHIFT VIN@4 VSS G T"),
            island(0.42, 1.0, "PBIAS START VSS"),
        ], flipped=True),

        # buffer loads, output inverter and the bias mirror pair (xmp1 xmp2 xmp2 xmp1)
        Group(PFET_LVT, [
            island(0.5, 4.0, "NBIAS PBIAS VIN PBIAS PBIAS PBIAS VIN PBIAS NBIAS"),
            island(1.0, 2.0, "G G VIN G Y"),
            island(1.0, 0.35, "VIN Y UP"),
        ]),

        # start-up pull-up stack, regular vt
        Group(PFET, [island(0.42, 20.0, "VIN NBIAS PULL1 NBIAS PULL2 NBIAS START")]),
    ]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: dilas_core.py OUT.gds")
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = build(core_groups())
    drawing.layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
