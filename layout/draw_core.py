import os
import sys

import klayout.db as db

# device sizes, equal to circuits/*.spice: mos (w, l, nf), resistor (w, l), mim (w, l)
SIZES = {
    "input_stage": {
        "xmtail": (60, 0.5, 6),
        "xminp": (160, 0.5, 16),
        "xminm": (160, 0.5, 16),
        "xminl1": (40, 1, 4),
        "xminl2": (40, 1, 4),
        "xrcm1": (0.69, 7.6),   # each of the four units
        "xrcm2": (0.69, 7.6),
        "xmnp": (40, 1, 4),
        "xmnn": (40, 1, 4),
        "xmcnp": (80, 0.25, 8),
        "xmcnn": (80, 0.25, 8),
        "xmcpp": (20, 0.35, 2),
        "xmcpn": (20, 0.35, 2),
        "xmpp": (60, 1, 6),
        "xmpn": (60, 1, 6),
        "xmdp": (60, 1, 6),
        "xmdn": (60, 1, 6),
        "xmncp": (20, 1, 2),
        "xmncn": (20, 1, 2),
        "xmcmp": (40, 0.5, 4),
        "xmcmn": (40, 0.5, 4),
        "xmi1n": (1, 0.15, 1),
        "xmi1p": (2, 0.15, 1),
        "xmi2n": (1, 0.15, 1),
        "xmi2p": (2, 0.15, 1),
        "xmshn": (10, 0.5, 2),
        "xmshp": (10, 0.5, 2),
        "xmshm": (10, 0.5, 2),
    },
    "aux_n": {
        "xmfol": (10, 1, 1),
        "xmfsrc": (24, 1, 1),
        "xmfcas": (16.5, 0.35, 1),
        "xmfsink": (6, 1, 1),
        "xmshunt": (10, 0.5, 1),
        "xcgs": (35, 35),
        "xminp": (10, 1, 1),
        "xmsrcp": (24, 1, 1),
        "xmc1p": (16.5, 0.35, 1),
        "xmc2p": (3, 0.35, 1),
        "xmncp": (1.8, 1, 1),
        "xmnbp": (6, 1, 1),
        "xrcp": (0.35, 2.5),
        "xccp": (4, 4),
        "xminn": (10, 1, 1),
        "xmsrcn": (24, 1, 1),
        "xmc1n": (16.5, 0.35, 1),
        "xmc2n": (3, 0.35, 1),
        "xmncn": (1.8, 1, 1),
        "xmnbn": (6, 1, 1),
        "xrcn": (0.35, 2.5),
        "xccn": (4, 4),
    },
    "aux_p": {
        "xmfol": (20, 1, 1),
        "xmfsink": (12, 1, 1),
        "xmfcas": (4.5, 0.5, 1),
        "xmfsrc": (12, 1, 1),
        "xmshunt": (40, 0.5, 4),
        "xcgs": (40, 40),
        "xminp": (20, 1, 1),
        "xmsinkp": (12, 1, 1),
        "xmc1p": (4.5, 0.5, 1),
        "xmc2p": (2, 0.5, 1),
        "xmpcp": (16, 1, 1),
        "xmpbp": (12, 1, 1),
        "xrcp": (0.35, 2.5),
        "xccp": (4, 4),
        "xminn": (20, 1, 1),
        "xmsinkn": (12, 1, 1),
        "xmc1n": (4.5, 0.5, 1),
        "xmc2n": (2, 0.5, 1),
        "xmpcn": (16, 1, 1),
        "xmpbn": (12, 1, 1),
        "xrcn": (0.35, 2.5),
        "xccn": (4, 4),
        "xmvsrc": (8, 1, 1),
        "xmvtop": (2, 0.5, 1),
        "xmvbot": (20, 1, 1),
    },
}

# devices drawn as parallel fingers of their schematic fingers
FOLD = {
    "aux_p": {"xminp": 2, "xmfol": 2, "xminn": 2},
}

PORTS = {
    "input_stage": "vdd vss vip vin o1p o1n xp xn yp yn gcn_p gcn_n gcp_p gcp_n cm_ctrl nbias pbias preset m_p m_n",
    "aux_n": "vdd vss xp xn vref_hi gcn_p gcn_n ncas pcas naux paux",
    "aux_p": "vdd vss yp yn vref_lo gcp_p gcp_n ncas pcas naux paux",
}

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# geometry in nm
SD = 290            # source/drain stripe between gates
STRAP_GAP = 250     # diffusion to gate strap
STRAP = 350
TRACK = 300         # met2 track width
TRACK_PITCH = 600
TRUNK = 400         # met3 trunk width
TRUNK_PITCH = 1600
SEGMENT_GAP = 1400
ROW_GAP = 700


def nm(value, grid=5):
    return int(round(value * 1000 / grid)) * grid


def half(value):
    """half of a length, on the 5 nm grid"""
    return value // 10 * 5


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        pin = self.layout.layer(layer[0], 16)
        self.cell.shapes(pin).insert(db.Box(x - 50, y - 50, x + 50, y + 50))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        # centred array of square cuts inside the box
        pitch = size + space
        nx = max(1, (x2 - x1 - size) // pitch + 1)
        ny = max(1, (y2 - y1 - size) // pitch + 1)
        ox = x1 + half(x2 - x1 - (nx - 1) * pitch - size)
        oy = y1 + half(y2 - y1 - (ny - 1) * pitch - size)
        for i in range(nx):
            for j in range(ny):
                x = ox + i * pitch
                y = oy + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.box(VIA1, x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.box(VIA2, x - 100, y - 100, x + 100, y + 100)
        self.box(M2, x - 140, y - 185, x + 140, y + 185)
        self.box(M3, x - 170, y - 170, x + 170, y + 170)


class Pin:
    """a met1 stub that reaches a track of its net, up or down from y"""

    def __init__(self, x, y, net, up=True, width=230):
        self.x, self.y, self.net, self.up, self.width = x, y, net, up, width


class Row:
    def __init__(self):
        self.pins = []          # connections into the channel above
        self.pins_below = []    # connections into a channel below
        self.rails = []


def blocks_to_stripes(blocks):
    """device blocks laid along one diffusion: stripe nets, gate nets and finger owners"""
    stripes, gates, owners = [], [], []
    for device, count, source, drain, gate in blocks:
        if stripes and stripes[-1] != source:
            raise ValueError(f"{device}: diffusion net {stripes[-1]} meets {source}")
        if not stripes:
            stripes.append(source)
        for finger in range(count):
            stripes.append(drain if finger % 2 == 0 else source)
            gates.append(gate)
            owners.append(device)
    return stripes, gates, owners


def mos_segment(cell, row, kind, x0, y0, width, length, blocks, gate_contact, used):
    stripes, gates, owners = blocks_to_stripes(blocks)
    count = len(gates)
    pitch = SD + length
    x1 = x0 + (count + 1) * SD + count * length
    y1 = y0 + width
    for owner in owners:
        used[owner] = used.get(owner, 0) + 1

    cell.box(DIFF, x0, y0, x1, y1)
    implant = NSDM if kind == "n" else PSDM
    cell.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)

    # source and drain stripes
    for i, net in enumerate(stripes):
        sx = x0 + i * pitch
        cell.cuts(LICON, 170, 170, sx + 60, y0 + 60, sx + 230, y1 - 60)
        cell.box(LI, sx + 60, y0 - 30, sx + 230, y1 + 30)
        cell.cuts(MCON, 170, 190, sx + 60, y0 + 60, sx + 230, y1 - 60)
        row.pins.append(Pin(sx + 145, y0, net))

    # gates and their straps
    strap_y = y1 + STRAP_GAP
    for j in range(count):
        gx = x0 + SD + j * pitch
        cell.box(POLY, gx, y0 - 130, gx + length, strap_y + STRAP)
    groups = []
    for j, net in enumerate(gates):
        if groups and groups[-1][2] == net and groups[-1][1] == j - 1:
            groups[-1][1] = j
        else:
            groups.append([j, j, net])
    if gate_contact == "mid" and length < 500:
        raise ValueError("gate contacts between the stripes need a gate of at least 0.5 um")
    if gate_contact != "mid" and len(groups) > 1:
        raise ValueError("end gate contacts need one gate net per segment")
    for first, last, net in groups:
        gx0 = x0 + SD + first * pitch
        gx1 = x0 + SD + last * pitch + length
        if gate_contact == "left":
            cx = x0 - 500
            gx0 = cx - 165
        elif gate_contact == "right":
            cx = x1 + 500
            gx1 = cx + 165
        else:
            middle = (first + last) // 2
            cx = x0 + SD + middle * pitch + length // 2
        cell.box(POLY, gx0, strap_y, gx1, strap_y + STRAP)
        cell.box(POLY, cx - 165, strap_y, cx + 165, strap_y + STRAP)
        cy = strap_y + STRAP // 2
        cell.box(LICON, cx - 85, cy - 85, cx + 85, cy + 85)
        cell.box(NPC, cx - 185, cy - 185, cx + 185, cy + 185)
        cell.box(LI, cx - 165, cy - 165, cx + 165, cy + 165)
        cell.box(MCON, cx - 85, cy - 85, cx + 85, cy + 85)
        row.pins.append(Pin(cx, cy - 145, net))
    return x1, strap_y + STRAP


def tap_strip(cell, kind, x0, x1, y0, net, row):
    """substrate or well tie under a row"""
    cell.box(TAP, x0, y0, x1, y0 + 410)
    implant = PSDM if kind == "n" else NSDM
    cell.box(implant, x0 - 125, y0 - 125, x1 + 125, y0 + 535)
    cell.cuts(LICON, 170, 170, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
    cell.box(LI, x0 + 40, y0 + 40, x1 - 40, y0 + 370)
    cell.cuts(MCON, 170, 190, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
    row.rails.append((y0 + 205, net, x0, x1))
    return y0 + 410


def resistor_unit(cell, x, y, width, length):
    """kit res_high_po unit with its body from y to y + length, centred on x"""
    edge = width // 2
    head = 2080
    top = y + length
    cell.box(POLY, x - edge, y - head, x + edge, top + head)
    cell.box(POLYRES, x - edge, y, x + edge, top)
    for end_low, end_high in ((y - 2000, y), (top, top + 2000)):
        cell.box(LICON, x - 95, end_low, x + 95, end_high)
        cell.box(LI, x - edge, end_low - 80, x + edge, end_high + 80)
        columns = 2 if width >= 690 else 1
        mcon_x = [x - 265, x + 95] if columns == 2 else [x - 85]
        for mx in mcon_x:
            cell.cuts(MCON, 170, 190, mx, end_low, mx + 170, end_high)
        cell.box(M1, x - max(edge - 50, 125), end_low - 55, x + max(edge - 50, 125), end_high + 50)
    return y - head, top + head


class Floorplan:
    """rows stacked upwards from y = 0, each centred on x = 0 with its channel of tracks above"""

    def __init__(self, layout, name, sizes=None, ports=None, fold=None):
        self.sizes = SIZES[name] if sizes is None else sizes
        self.fold = FOLD.get(name, {}) if fold is None else fold
        self.cell = Cell(layout, name)
        self.ports = (PORTS[name] if ports is None else ports).split()
        self.channels = []
        self.rails = []
        self.straps = []
        self.end_rails = []
        self.used = {}
        self.x_min = self.x_max = 0
        self.y = 0
        self.left = []
        self.right = []

    def finger(self, name):
        w, l, nf = self.sizes[name]
        return nm(w / (nf * self.fold.get(name, 1)), 10), nm(l)

    def count(self, name):
        return self.sizes[name][2] * self.fold.get(name, 1)

    def device(self, name, source, drain, gate, count=None):
        return (name, self.count(name) if count is None else count, source, drain, gate)

    def channel(self, y, pins, up=True):
        self.channels.append([y, pins, up])
        nets = []
        for pin in pins:
            if pin.net not in nets:
                nets.append(pin.net)
        return len(nets)

    def mos_row(self, kind, segments, tie):
        """segments are (blocks, gate contact) or (blocks, gate contact, own well net)"""
        cell = self.cell
        y = self.y
        row = Row()
        shapes = []
        for segment in segments:
            blocks, contact = segment[0], segment[1]
            well = segment[2] if len(segment) > 2 else None
            names = [b[0] for b in blocks if b[0] != "dummy"]
            width, length = self.finger(names[0])
            for name in names:
                if self.finger(name) != (width, length):
                    raise ValueError(f"{name} does not match its row")
            count = sum(b[1] for b in blocks)
            span = (count + 1) * SD + count * length
            shapes.append((blocks, contact, well, width, length, span))
        gaps = [SEGMENT_GAP + (1500 if a[2] or b[2] else 0) for a, b in zip(shapes, shapes[1:])] + [0]
        total = sum(shape[5] + (700 if shape[1] != "mid" else 0) for shape in shapes) + sum(gaps)
        x = -half(total)
        x_start = x
        device_y = y + 410 + 400
        top = device_y
        for (blocks, contact, well, width, length, span), gap in zip(shapes, gaps):
            if contact == "left":
                x += 700
            x1, strap_top = mos_segment(cell, row, kind, x, device_y, width, length, blocks, contact, self.used)
            top = max(top, strap_top)
            if well:
                # own well, tied to the stripe of its net
                pad_low = x - 1000 if contact == "left" else x - 300
                pad_high = x1 + 1000 if contact == "right" else x1 + 300
                tap_strip(cell, kind, x, x1, y, well, row)
                row.rails.pop()
                cell.box(M1, x, y + 55, x1, y + 355)
                stripes = blocks_to_stripes(blocks)[0]
                sx = x + stripes.index(well) * (SD + length) + 145
                cell.box(M1, sx - 115, y + 55, sx + 115, device_y + 200)
                cell.box(NWELL, pad_low, y - 300, pad_high, device_y + width + 400)
            x = x1 + (700 if contact == "right" else 0) + gap
        x_end = x
        if tie:
            tap_strip(cell, kind, x_start, x_end, y, tie, row)
        self.rails.extend(row.rails)
        if tie and max(shape[3] for shape in shapes) > 12000:
            # tall fingers: a second tie above the gate straps, reached from the row ends,
            # because every diffusion must lie within 15 um of a tie (LU.3)
            top = self.top_tie(kind, x_start, x_end, top + 300, tie)
        channel_y = top + 600
        count = self.channel(channel_y, row.pins)
        self.x_min = min(self.x_min, x_start)
        self.x_max = max(self.x_max, x_end)
        self.extent = (x_start, x_end)
        self.diffusion_top = device_y + max(shape[3] for shape in shapes)
        self.y = channel_y + (count - 1) * TRACK_PITCH + ROW_GAP
        return y

    def top_tie(self, kind, x0, x1, y0, net):
        cell = self.cell
        cell.box(TAP, x0 - 600, y0, x1 + 600, y0 + 410)
        implant = PSDM if kind == "n" else NSDM
        cell.box(implant, x0 - 725, y0 - 125, x1 + 725, y0 + 535)
        cell.cuts(LICON, 170, 170, x0 - 480, y0 + 120, x1 + 480, y0 + 290)
        cell.box(LI, x0 - 560, y0 + 40, x1 + 560, y0 + 370)
        for end in (x0 - 600, x1 + 200):
            cell.cuts(MCON, 170, 190, end + 80, y0 + 120, end + 320, y0 + 290)
        self.end_rails.append((y0 + 205, net, x0, x1))
        return y0 + 410

    def resistor_row(self, width, length, pattern, pitch=1600):
        """units side by side, each with its top net and bottom net; tracks below and above"""
        cell = self.cell
        below = {bottom for _, bottom in pattern}
        below_y = self.y + (len(below) - 1) * TRACK_PITCH
        res_y = self.y + len(below) * TRACK_PITCH
        span = (len(pattern) - 1) * pitch + width
        x0 = -half(span)
        row = Row()
        body_y = res_y + 2200
        for i, (top_net, bottom_net) in enumerate(pattern):
            x = x0 + i * pitch + width // 2
            low, high = resistor_unit(cell, x, body_y, width, length)
            row.pins.append(Pin(x, high - 300, top_net))
            row.pins_below.append(Pin(x, low + 300, bottom_net, up=False))
        x1 = x0 + span
        cell.box(PSDM, x0 - 110, low - 110, x1 + 110, high + 110)
        cell.box(NPC, x0 - 95, low - 95, x1 + 95, high + 95)
        cell.box(RPM, x0 - 290, low - 200, x1 + 290, high + 200)
        self.channel(below_y, row.pins_below, up=False)
        channel_y = high + 800
        count = self.channel(channel_y, row.pins)
        self.x_min = min(self.x_min, x0 - 290)
        self.x_max = max(self.x_max, x1 + 290)
        self.y = channel_y + (count - 1) * TRACK_PITCH + ROW_GAP

    def mim(self, x, y, width, length, top_net, bottom_net, side):
        """kit cap_mim_m3_1 with its lower left corner at (x, y); both plates leave on one side"""
        cell = self.cell
        w, l = nm(width), nm(length)
        cell.box(CAPM, x, y, x + w, y + l)
        cell.cuts(VIA3, 200, 200, x + 300, y + 300, x + w - 300, y + l - 300)
        cell.box(M4, x + 195, y + 195, x + w - 195, y + l - 195)
        reach = 1600
        if side == "left":
            cell.box(M3, x - reach, y - 200, x + w + 200, y + l + 200)
            via_x = x - reach + 500
        else:
            cell.box(M3, x - 200, y - 200, x + w + reach, y + l + 200)
            via_x = x + w + reach - 500
        # bottom plate through via3 beside the top plate, low; top plate strap high
        cell.box(VIA3, via_x - 100, y + 300, via_x + 100, y + 500)
        cell.box(M4, via_x - 300, y + 100, via_x + 300, y + 700)
        self.straps.append((y + 400, via_x, bottom_net, side))
        top_y = y + l - 400
        self.straps.append((top_y, x + w // 2, top_net, side))
        self.x_min = min(self.x_min, x - reach - 200)
        self.x_max = max(self.x_max, x + w + reach + 200)

    def finish(self):
        finish(self, self.x_min - 1000, self.x_max + 1000)
        check_used(self.sizes, self.used, self.fold)
        return self.cell


def centroid_order(units):
    """a and b units in repeated abba, so that both share one centre"""
    return ("abba" * ((units + 1) // 2))[:2 * units]


def interleaved(a, b, s, da, db, ga, gb, order):
    """two-finger units of devices a and b on a shared source, in the order given"""
    blocks = []
    for side in order:
        if side == "a":
            blocks.append((a, 2, s, da, ga))
        else:
            blocks.append((b, 2, s, db, gb))
    return blocks


def finish(plan, x_left, x_right):
    """tracks, trunks, rails and labels; trunks stand left and right in the given order"""
    trunk_x = {}
    for i, net in enumerate(plan.left):
        trunk_x.setdefault(net, []).append(x_left - 1000 - i * TRUNK_PITCH)
    for i, net in enumerate(plan.right):
        trunk_x.setdefault(net, []).append(x_right + 1000 + i * TRUNK_PITCH)
    return route(plan, trunk_x)


def route(plan, trunk_x):
    """tracks, rails, straps and labels onto trunks that stand where trunk_x says"""
    cell = plan.cell
    reach = {net: [] for net in trunk_x}
    crossings = {net: 0 for net in plan.ports}

    for y, pins, up in plan.channels:
        nets = []
        for pin in pins:
            if pin.net not in nets:
                nets.append(pin.net)
        for net in nets:
            crossings[net] = crossings.get(net, 0) + 1
        sign = 1 if up else -1
        track_y = {net: y + sign * k * TRACK_PITCH for k, net in enumerate(nets)}
        for net in nets:
            ty = track_y[net]
            xs = [pin.x for pin in pins if pin.net == net]
            for x in trunk_x.get(net, []):
                xs.append(x)
                cell.via2(x, ty)
                reach[net].append(ty)
            cell.box(M2, min(xs) - 200, ty - TRACK // 2, max(xs) + 200, ty + TRACK // 2)
            # close the notch between landing pads that nearly touch
            pads = sorted(pin.x for pin in pins if pin.net == net)
            for left, right in zip(pads, pads[1:]):
                if right - left < 500:
                    cell.box(M1, left, ty - 160, right, ty + 160)
        for pin in pins:
            ty = track_y[pin.net]
            edge = pin.width // 2
            end = ty + 160 if pin.up else ty - 160
            cell.box(M1, pin.x - edge, min(pin.y, end), pin.x + edge, max(pin.y, end))
            cell.box(M1, pin.x - 130, ty - 160, pin.x + 130, ty + 160)
            cell.via1(pin.x, ty)

    for y, net, x0, x1 in plan.rails:
        xs = trunk_x[net]
        cell.box(M1, min(xs + [x0]) - 200, y - 150, max(xs + [x1]) + 200, y + 150)
        for x in xs:
            cell.via1(x, y)
            cell.box(M2, x - 140, y - 185, x + 140, y + 185)
            cell.via2(x, y)
            reach[net].append(y)

    for y, net, x0, x1 in plan.end_rails:
        left, right = min(trunk_x[net]), max(trunk_x[net])
        if left > x0 or right < x1:
            raise ValueError(f"{net} needs a trunk on each side")
        for xa, xb, x in ((left, x0 - 400, left), (x1 + 400, right, right)):
            cell.box(M1, xa - 200, y - 150, xb + 200, y + 150)
            cell.via1(x, y)
            cell.box(M2, x - 140, y - 185, x + 140, y + 185)
            cell.via2(x, y)
        reach[net].append(y)

    for y, x_from, net, side in plan.straps:
        x = trunk_x[net][0] if side == "left" or len(trunk_x[net]) == 1 else trunk_x[net][-1]
        if (side == "left") != (x < x_from):
            raise ValueError(f"{net} has no trunk on the {side}")
        cell.box(M4, min(x, x_from) - 300, y - 300, max(x, x_from) + 300, y + 300)
        cell.box(VIA3, x - 100, y - 100, x + 100, y + 100)
        reach[net].append(y)

    for net, count in crossings.items():
        if (count > 1 or net in plan.ports) and net not in trunk_x:
            raise ValueError(f"{net} needs a trunk")
    for net, xs in trunk_x.items():
        if not reach[net]:
            reach[net] = [plan.y - 2000]
        low = min(reach[net]) - 500
        high = max(reach[net]) + 500
        for x in xs:
            cell.box(M3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        if net in plan.ports:
            cell.label(M3, xs[0], high - 300, net)
    return trunk_x


def draw_input_stage(layout):
    plan = Floorplan(layout, "input_stage")
    sizes = plan.sizes
    cell = plan.cell

    # tail, preset inverter and preset switches
    plan.mos_row("n", [
        ([plan.device("xmi1n", "vss", "preset_b", "preset")], "left"),
        ([plan.device("xmi2n", "vss", "preset_on", "preset_b")], "left"),
        ([plan.device("xmshn", "vip", "vin", "preset_on")], "left"),
        ([plan.device("xmtail", "vss", "tail", "nbias")], "left"),
        ([plan.device("xmshm", "m_p", "m_n", "preset_on")], "right"),
    ], "vss")

    # input pair, a cross-quad of two-finger units with a dummy at each end
    dummy = ("dummy", 1, "tail", "tail", "tail")
    if plan.count("xminp") != plan.count("xminm") or plan.count("xminp") % 4:
        raise ValueError("the cross-quad needs equal pair devices in multiples of four fingers")
    order = centroid_order(plan.count("xminp") // 4)
    swapped = order.translate(str.maketrans("ab", "ba"))
    first = [dummy] + interleaved("xminp", "xminm", "tail", "m_n", "m_p", "vip", "vin", order) + [dummy]
    second = [dummy] + interleaved("xminp", "xminm", "tail", "m_n", "m_p", "vip", "vin", swapped) + [dummy]
    plan.mos_row("n", [(first, "mid")], "vss")
    plan.mos_row("n", [(second, "mid")], "vss")

    # nmos cascodes, class-AB sinks and their diodes, mirrored about the centre
    plan.mos_row("n", [
        ([plan.device("xmcpp", "yp", "o1p", "gcp_p")], "left"),
        ([plan.device("xmpp", "vss", "yp", "dp")], "left"),
        ([plan.device("xmdp", "vss", "dp", "dp")], "left"),
        ([plan.device("xmdn", "vss", "dn", "dn")], "right"),
        ([plan.device("xmpn", "vss", "yn", "dn")], "right"),
        ([plan.device("xmcpn", "yn", "o1n", "gcp_n")], "right"),
    ], "vss")

    # local common-mode resistors, each two parallel pairs of units in series, interdigitated
    w, l = sizes["xrcm1"]
    if sizes["xrcm2"] != (w, l):
        raise ValueError("xrcm1 and xrcm2 must be equal")
    unit = {"a_outer": ("m_n", "rcm_a"), "a_inner": ("cm1", "rcm_a"),
            "b_outer": ("m_p", "rcm_b"), "b_inner": ("cm1", "rcm_b")}
    order = ["a_outer", "b_outer", "b_inner", "a_inner", "a_inner", "b_inner", "b_outer", "a_outer"]
    plan.resistor_row(nm(w), nm(l), [("vss", "vss")] + [unit[name] for name in order] + [("vss", "vss")])
    plan.used["xrcm1"] = plan.used["xrcm2"] = 1

    # pmos rows share one well tied to vdd
    well_y0 = plan.y

    # class-AB copies, common-mode sources and the preset pmos
    plan.mos_row("p", [
        ([plan.device("xmi1p", "vdd", "preset_b", "preset")], "left"),
        ([plan.device("xmi2p", "vdd", "preset_on", "preset_b")], "left"),
        ([plan.device("xmshp", "vip", "vin", "preset_b")], "left"),
        ([plan.device("xmncp", "vdd", "dp", "m_n")], "left"),
        ([plan.device("xmcmp", "vdd", "dp", "cm_ctrl")], "left"),
        ([plan.device("xmcmn", "vdd", "dn", "cm_ctrl")], "right"),
        ([plan.device("xmncn", "vdd", "dn", "m_p")], "right"),
    ], "vdd")

    # loads, interleaved for offset
    order = centroid_order(plan.count("xminl1") // 2)
    loads = interleaved("xminl1", "xminl2", "vdd", "m_n", "m_p", "cm1", "cm1", order)
    plan.mos_row("p", [(loads, "left")], "vdd")

    # stage 2 drivers, copies of the loads
    order = centroid_order(plan.count("xmnn") // 2)
    drivers = interleaved("xmnn", "xmnp", "vdd", "xn", "xp", "m_n", "m_p", order)
    plan.mos_row("p", [(drivers, "mid")], "vdd")

    # pmos cascodes
    plan.mos_row("p", [
        ([plan.device("xmcnp", "xp", "o1p", "gcn_p")], "left"),
        ([plan.device("xmcnn", "xn", "o1n", "gcn_n")], "right"),
    ], "vdd")
    well_y1 = plan.y - ROW_GAP

    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, well_y1 + 200)

    # trunks from the cell edge outwards; supplies shield the signals, the halves sit on their own sides
    plan.left = ["vss", "m_p", "vdd", "xp", "tail", "o1p", "vss", "yp", "dp", "gcn_p", "vdd",
                 "gcp_p", "cm1", "vss", "vin", "vdd", "preset_b", "cm_ctrl", "pbias"]
    plan.right = ["vss", "m_n", "vdd", "xn", "nbias", "o1n", "vss", "yn", "dn", "gcn_n", "vdd",
                  "gcp_n", "preset_on", "vss", "vip", "vdd", "preset"]
    return plan.finish()


def compensation(plan, out_p, out_n):
    """both compensation resistors, and their capacitors right above, which keeps rcp and rcn short"""
    sizes = plan.sizes
    w, l = sizes["xrcp"]
    if sizes["xrcn"] != (w, l):
        raise ValueError("xrcp and xrcn must be equal")
    plan.resistor_row(nm(w), nm(l), [(out_p, "rcp"), (out_n, "rcn")])

    w, l = sizes["xccp"]
    if sizes["xccn"] != (w, l):
        raise ValueError("xccp and xccn must be equal")
    y = plan.y
    plan.mim(-3000 - nm(w), y, w, l, "rcp", "vss", "left")
    plan.mim(3000, y, w, l, "rcn", "vss", "right")
    plan.y = y + nm(l) + 1500


def follower_capacitor(plan, rail):
    """the follower's capacitor on top of the cell"""
    y = plan.y + 1000
    w_gs, l_gs = plan.sizes["xcgs"]
    plan.mim(-half(nm(w_gs)), y, w_gs, l_gs, "gs", rail, "right")
    plan.y = y + nm(l_gs) + 1000


def draw_aux_n(layout):
    plan = Floorplan(layout, "aux_n")
    cell = plan.cell

    # nmos: side p, the follower in the middle, side n mirrored
    plan.mos_row("n", [
        ([plan.device("xmnbp", "vss", "tp", "naux")], "left"),
        ([plan.device("xmncp", "tp", "gcn_p", "ncas")], "left"),
        ([plan.device("xminp", "p", "fnp", "xp")], "left"),
        ([plan.device("xmfsink", "vss", "gs", "naux")], "left"),
        ([plan.device("xmfol", "p", "d1", "vref_hi")], "left"),
        ([plan.device("xmshunt", "p", "vss", "gs")], "right"),
        ([plan.device("xminn", "fnn", "p", "xn")], "right"),
        ([plan.device("xmncn", "gcn_n", "tn", "ncas")], "right"),
        ([plan.device("xmnbn", "tn", "vss", "naux")], "right"),
    ], "vss")

    # second cascodes, each in its own well on its source
    plan.mos_row("p", [
        ([plan.device("xmc2p", "qp", "gcn_p", "vss")], "left", "qp"),
        ([plan.device("xmc2n", "gcn_n", "qn", "vss")], "right", "qn"),
    ], None)

    compensation(plan, "gcn_p", "gcn_n")

    # pmos sources and cascodes in one well on vdd
    well_y0 = plan.y
    plan.mos_row("p", [
        ([plan.device("xmsrcp", "vdd", "fnp", "paux")], "left"),
        ([plan.device("xmc1p", "fnp", "qp", "pcas")], "left"),
        ([plan.device("xmfsrc", "vdd", "d1", "paux")], "left"),
        ([plan.device("xmfcas", "d1", "gs", "pcas")], "right"),
        ([plan.device("xmc1n", "qn", "fnn", "pcas")], "right"),
        ([plan.device("xmsrcn", "fnn", "vdd", "paux")], "right"),
    ], "vdd")
    well_y1 = plan.y - ROW_GAP
    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, well_y1 + 200)

    follower_capacitor(plan, "vss")

    plan.left = ["vss", "fnp", "vdd", "qp", "gcn_p", "vss", "xp", "rcp", "d1", "vdd", "ncas", "naux",
                 "vref_hi"]
    plan.right = ["vss", "fnn", "vdd", "qn", "gcn_n", "vss", "xn", "rcn", "gs", "vdd", "pcas", "paux"]
    return plan.finish()


def draw_aux_p(layout):
    plan = Floorplan(layout, "aux_p")
    cell = plan.cell

    # input pair and follower on one diffusion in a small well on p, flanked by the shunt halves
    # in their own wells on vdd, so that the follower node p stays short and light; the nmos row
    # sits next, so that the aux outputs gcp_p and gcp_n, which the follower loop feels, stay short
    shunt_half = plan.device("xmshunt", "vdd", "p", "gs", plan.count("xmshunt") // 2)
    follower = [plan.device("xminp", "p", "fnp", "yp"), plan.device("xmfol", "p", "d1", "vref_lo"),
                plan.device("xminn", "p", "fnn", "yn")]
    plan.mos_row("p", [([shunt_half], "left", "vdd"), (follower, "mid", "p"), ([shunt_half], "right", "vdd")], None)

    # nmos: side p, the follower and the second cascode bias in the middle, side n mirrored
    plan.mos_row("n", [
        ([plan.device("xmsinkp", "vss", "fnp", "naux")], "left"),
        ([plan.device("xmc1p", "fnp", "qp", "ncas")], "left"),
        ([plan.device("xmc2p", "qp", "gcp_p", "vc2")], "left"),
        ([plan.device("xmvbot", "vss", "vm", "vm")], "left"),
        ([plan.device("xmvtop", "vm", "vc2", "vc2")], "left"),
        ([plan.device("xmfsink", "vss", "d1", "naux")], "right"),
        ([plan.device("xmfcas", "d1", "gs", "ncas")], "right"),
        ([plan.device("xmc2n", "gcp_n", "qn", "vc2")], "right"),
        ([plan.device("xmc1n", "qn", "fnn", "ncas")], "right"),
        ([plan.device("xmsinkn", "fnn", "vss", "naux")], "right"),
    ], "vss")

    compensation(plan, "gcp_p", "gcp_n")

    # pmos on vdd
    well_y0 = plan.y
    plan.mos_row("p", [
        ([plan.device("xmpbp", "vdd", "tp", "paux")], "left"),
        ([plan.device("xmpcp", "tp", "gcp_p", "pcas")], "left"),
        ([plan.device("xmvsrc", "vdd", "vc2", "paux")], "left"),
        ([plan.device("xmfsrc", "vdd", "gs", "paux")], "left"),
        ([plan.device("xmpcn", "gcp_n", "tn", "pcas")], "right"),
        ([plan.device("xmpbn", "tn", "vdd", "paux")], "right"),
    ], "vdd")
    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, plan.y - ROW_GAP + 200)

    follower_capacitor(plan, "vdd")

    plan.left = ["vss", "fnp", "vdd", "gcp_p", "vss", "yp", "rcp", "d1", "vdd", "vc2", "ncas",
                 "naux", "vref_lo"]
    plan.right = ["vss", "fnn", "vdd", "gcp_n", "vss", "yn", "rcn", "gs", "vdd", "pcas", "paux"]
    return plan.finish()


def check_used(sizes, used, fold):
    for name, size in sizes.items():
        wanted = size[2] * fold.get(name, 1) if len(size) == 3 else 0
        if len(size) == 3 and used.get(name, 0) != wanted:
            raise ValueError(f"{name}: {used.get(name, 0)} fingers drawn, {wanted} wanted")


def write_cells(cells):
    """draws each (name, function) into its own GDS, in the folder that the command line names"""
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for name, draw in cells:
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(os.path.join(out, f"{name}.gds"))


def main():
    write_cells((("input_stage", draw_input_stage), ("aux_n", draw_aux_n), ("aux_p", draw_aux_p)))


if __name__ == "__main__":
    main()
