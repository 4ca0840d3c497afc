import os
import sys

import klayout.db as db

# device sizes, equal to circuits/*.spice: mos (w, l, nf), resistor (w, l), mim (w, l)
SIZES = {
    "input_stage": {
        "xmtail": (60, 0.5, 6),
        "xminp": (80, 0.5, 8),
        "xminm": (80, 0.5, 8),
        "xminl1": (80, 0.5, 8),
        "xminl2": (80, 0.5, 8),
        "xrcm1": (0.69, 7.6),
        "xrcm2": (0.69, 7.6),
        "xmnp": (80, 0.5, 8),
        "xmnn": (80, 0.5, 8),
        "xmcnp": (80, 0.25, 8),
        "xmcnn": (80, 0.25, 8),
        "xmcpp": (20, 0.35, 2),
        "xmcpn": (20, 0.35, 2),
        "xmpp": (30, 0.5, 3),
        "xmpn": (30, 0.5, 3),
        "xmdp": (30, 0.5, 3),
        "xmdn": (30, 0.5, 3),
        "xmncp": (40, 0.5, 4),
        "xmncn": (40, 0.5, 4),
        "xmcmp": (40, 0.5, 4),
        "xmcmn": (40, 0.5, 4),
        "xmi1n": (1, 0.15, 1),
        "xmi1p": (2, 0.15, 1),
        "xmi2n": (1, 0.15, 1),
        "xmi2p": (2, 0.15, 1),
        "xmshn": (10, 0.15, 2),
        "xmshp": (10, 0.15, 2),
        "xmshm": (10, 0.15, 2),
    },
}

PORTS = {
    "input_stage": "vdd vss vip vin o1p o1n xp xn yp yn gcn_p gcn_n gcp_p gcp_n cm_ctrl nbias pbias preset",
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
TRUNK_PITCH = 800
SEGMENT_GAP = 1400
ROW_GAP = 700


def nm(value):
    return int(round(value * 1000))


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
        ox = x1 + (x2 - x1 - (nx - 1) * pitch - size) // 2
        oy = y1 + (y2 - y1 - (ny - 1) * pitch - size) // 2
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
        self.x_min = 0
        self.x_max = 0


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
    """substrate or well tie under a row; its met1 reaches the trunk on the right"""
    cell.box(TAP, x0, y0, x1, y0 + 410)
    implant = PSDM if kind == "n" else NSDM
    cell.box(implant, x0 - 125, y0 - 125, x1 + 125, y0 + 535)
    cell.cuts(LICON, 170, 170, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
    cell.box(LI, x0 + 40, y0 + 40, x1 - 40, y0 + 370)
    cell.cuts(MCON, 170, 190, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
    row.rails.append((y0 + 205, net))
    return y0 + 410


def resistor_unit(cell, x, y, width, length):
    """kit res_high_po unit with its body from y to y + length, centred on x"""
    half = width // 2
    head = 2080
    top = y + length
    cell.box(POLY, x - half, y - head, x + half, top + head)
    cell.box(POLYRES, x - half, y, x + half, top)
    for end_low, end_high in ((y - 2000, y), (top, top + 2000)):
        cell.box(LICON, x - 95, end_low, x + 95, end_high)
        cell.box(LI, x - half, end_low - 80, x + half, end_high + 80)
        columns = 2 if width >= 690 else 1
        mcon_x = [x - 265, x + 95] if columns == 2 else [x - 85]
        for mx in mcon_x:
            cell.cuts(MCON, 170, 190, mx, end_low, mx + 170, end_high)
        cell.box(M1, x - max(half - 50, 125), end_low - 55, x + max(half - 50, 125), end_high + 50)
    return y - head, top + head


def draw_resistors(cell, row, x0, y0, width, length, pattern, ends):
    """units side by side; pattern gives each unit's top and bottom nets"""
    pitch = 1600
    count = len(pattern)
    body_y = y0 + 2200
    for i, (top_net, bottom_net) in enumerate(pattern):
        x = x0 + i * pitch + width // 2
        low, high = resistor_unit(cell, x, body_y, width, length)
        row.pins.append(Pin(x, high - 300, top_net))
        row.pins_below.append(Pin(x, low + 300, bottom_net, up=False))
    x1 = x0 + (count - 1) * pitch + width
    half = width // 2
    cell.box(PSDM, x0 - 110, low - 110, x1 + 110, high + 110)
    cell.box(NPC, x0 - 95, low - 95, x1 + 95, high + 95)
    cell.box(RPM, x0 - 290, low - 200, x1 + 290, high + 200)
    return x1, high + 200


class Floorplan:
    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports.split()
        self.rows = []
        self.channels = []       # (y of first track, pins, up)
        self.rails = []
        self.used = {}

    def channel(self, y, pins, up=True):
        self.channels.append([y, pins, up])


def finish(plan, x_left, x_right):
    """tracks, trunks, rails and labels; trunks stand left and right in the given order"""
    cell = plan.cell
    trunk_x = {}
    for i, net in enumerate(plan.left):
        trunk_x.setdefault(net, []).append(x_left - 1000 - i * TRUNK_PITCH)
    for i, net in enumerate(plan.right):
        trunk_x.setdefault(net, []).append(x_right + 1000 + i * TRUNK_PITCH)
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
            half = pin.width // 2
            end = ty + 160 if pin.up else ty - 160
            cell.box(M1, pin.x - half, min(pin.y, end), pin.x + half, max(pin.y, end))
            cell.box(M1, pin.x - 130, ty - 160, pin.x + 130, ty + 160)
            cell.via1(pin.x, ty)

    for y, net in plan.rails:
        xs = trunk_x[net]
        cell.box(M1, min(xs) - 200, y - 150, max(xs) + 200, y + 150)
        for x in xs:
            cell.via1(x, y)
            cell.box(M2, x - 140, y - 185, x + 140, y + 185)
            cell.via2(x, y)
            reach[net].append(y)

    for net, count in crossings.items():
        if (count > 1 or net in plan.ports) and net not in trunk_x:
            raise ValueError(f"{net} needs a trunk")
    for net, xs in trunk_x.items():
        if not reach[net]:
            reach[net] = [plan.y_top - 2000]
        low = min(reach[net]) - 500
        high = max(reach[net]) + 500
        for x in xs:
            cell.box(M3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        if net in plan.ports:
            cell.label(M3, xs[0], high - 300, net)
    return trunk_x


def draw_input_stage(layout):
    sizes = SIZES["input_stage"]
    cell = Cell(layout, "input_stage")
    plan = Floorplan(cell, PORTS["input_stage"])
    plan.x_min = plan.x_max = 0

    def finger(name):
        w, l, nf = sizes[name]
        return nm(w / nf), nm(l)

    def rows_of(kind, y, segments, tie):
        """one row of segments centred on x = 0 over its tie strip, its channel above"""
        row = Row()
        row.rails = []
        shapes = []
        for blocks, contact in segments:
            names = [b[0] for b in blocks if b[0] != "dummy"]
            width, length = finger(names[0])
            for name in names:
                if finger(name) != (width, length):
                    raise ValueError(f"{name} does not match its row")
            count = sum(b[1] for b in blocks)
            span = (count + 1) * SD + count * length
            shapes.append((blocks, contact, width, length, span))
        total = sum(span + (700 if contact != "mid" else 0) for *_, contact, _, _, span in
                    [(b, c, w, l, sp) for b, c, w, l, sp in shapes])
        total += SEGMENT_GAP * (len(shapes) - 1)
        x = -total // 2
        x_start = x
        device_y = y + 410 + 400
        top = device_y
        for blocks, contact, width, length, span in shapes:
            if contact == "left":
                x += 700
            x1, strap_top = mos_segment(cell, row, kind, x, device_y, width, length, blocks, contact, plan.used)
            top = max(top, strap_top)
            x = x1 + (700 if contact == "right" else 0) + SEGMENT_GAP
        x_end = x - SEGMENT_GAP
        tap_strip(cell, kind, x_start, x_end, y, tie, row)
        plan.rails.extend(row.rails)
        channel_y = top + 600
        nets = []
        for pin in row.pins:
            if pin.net not in nets:
                nets.append(pin.net)
        plan.channel(channel_y, row.pins)
        plan.x_min = min(plan.x_min, x_start)
        plan.x_max = max(plan.x_max, x_end)
        return channel_y + (len(nets) - 1) * TRACK_PITCH + ROW_GAP, x_end

    def interleaved(a, b, s, da, db, ga, gb, order):
        blocks = []
        for side in order:
            if side == "a":
                blocks.append((a, 2, s, da, ga))
            else:
                blocks.append((b, 2, s, db, gb))
        return blocks

    plan.y_bottom = 0
    y = 0

    # tail, preset inverter and preset switches
    y, _ = rows_of("n", y, [
        ([("xmi1n", 1, "vss", "preset_b", "preset")], "left"),
        ([("xmi2n", 1, "vss", "preset_on", "preset_b")], "left"),
        ([("xmshn", 2, "vip", "vin", "preset_on")], "left"),
        ([("xmtail", 6, "vss", "tail", "nbias")], "left"),
        ([("xmshm", 2, "m_p", "m_n", "preset_on")], "right"),
    ], "vss")

    # input pair, a cross-quad of two-finger units with a dummy at each end
    dummy = ("dummy", 1, "tail", "tail", "tail")
    first = [dummy] + interleaved("xminp", "xminm", "tail", "m_n", "m_p", "vip", "vin", "abba") + [dummy]
    second = [dummy] + interleaved("xminp", "xminm", "tail", "m_n", "m_p", "vip", "vin", "baab") + [dummy]
    y, _ = rows_of("n", y, [(first, "mid")], "vss")
    y, _ = rows_of("n", y, [(second, "mid")], "vss")

    # nmos cascodes, class-AB sinks and their diodes, mirrored about the centre
    y, _ = rows_of("n", y, [
        ([("xmcpp", 2, "yp", "o1p", "gcp_p")], "left"),
        ([("xmpp", 3, "vss", "yp", "dp")], "left"),
        ([("xmdp", 3, "vss", "dp", "dp")], "left"),
        ([("xmdn", 3, "vss", "dn", "dn")], "right"),
        ([("xmpn", 3, "vss", "yn", "dn")], "right"),
        ([("xmcpn", 2, "yn", "o1n", "gcp_n")], "right"),
    ], "vss")

    # local common-mode resistors, each two parallel pairs of units in series, interdigitated
    w, l = sizes["xrcm1"]
    if sizes["xrcm2"] != (w, l):
        raise ValueError("xrcm1 and xrcm2 must be equal")
    unit = {"a_outer": ("m_n", "rcm_a"), "a_inner": ("cm1", "rcm_a"),
            "b_outer": ("m_p", "rcm_b"), "b_inner": ("cm1", "rcm_b")}
    order = ["a_outer", "b_outer", "b_inner", "a_inner", "a_inner", "b_inner", "b_outer", "a_outer"]
    pattern = [("vss", "vss")] + [unit[name] for name in order] + [("vss", "vss")]
    span = (len(pattern) - 1) * 1600 + nm(w)
    row = Row()
    below_y = y
    res_y = y + 3 * TRACK_PITCH
    draw_resistors(cell, row, -span // 2, res_y, nm(w), nm(l), pattern, None)
    res_top = res_y + nm(l) + 2 * 2200
    plan.channel(below_y + 2 * TRACK_PITCH, row.pins_below, up=False)
    channel_y = res_top + 600
    plan.channel(channel_y, row.pins)
    y = channel_y + 3 * TRACK_PITCH + ROW_GAP
    plan.used["xrcm1"] = plan.used["xrcm2"] = 1

    # pmos rows share one well tied to vdd
    well_y0 = y

    # class-AB copies, common-mode sources and the preset pmos
    y, _ = rows_of("p", y, [
        ([("xmi1p", 1, "vdd", "preset_b", "preset")], "left"),
        ([("xmi2p", 1, "vdd", "preset_on", "preset_b")], "left"),
        ([("xmshp", 2, "vip", "vin", "preset_b")], "left"),
        ([("xmncp", 4, "vdd", "dp", "m_n")], "left"),
        ([("xmcmp", 4, "vdd", "dp", "cm_ctrl")], "left"),
        ([("xmcmn", 4, "vdd", "dn", "cm_ctrl")], "right"),
        ([("xmncn", 4, "vdd", "dn", "m_p")], "right"),
    ], "vdd")

    # loads, interleaved for offset
    loads = interleaved("xminl1", "xminl2", "vdd", "m_n", "m_p", "cm1", "cm1", "abbaabba")
    y, _ = rows_of("p", y, [(loads, "left")], "vdd")

    # stage 2 drivers, copies of the loads
    drivers = interleaved("xmnn", "xmnp", "vdd", "xn", "xp", "m_n", "m_p", "abbaabba")
    y, _ = rows_of("p", y, [(drivers, "mid")], "vdd")

    # pmos cascodes
    y, _ = rows_of("p", y, [
        ([("xmcnp", 8, "xp", "o1p", "gcn_p")], "left"),
        ([("xmcnn", 8, "xn", "o1n", "gcn_n")], "right"),
    ], "vdd")
    well_y1 = y - ROW_GAP

    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, well_y1 + 200)
    plan.y_top = y

    # trunks from the cell edge outwards; supplies shield the signals, the halves sit on their own sides
    plan.left = ["vss", "m_p", "vdd", "xp", "tail", "o1p", "vss", "yp", "dp", "gcn_p", "vdd",
                 "gcp_p", "cm1", "vss", "vin", "vdd", "preset_b", "cm_ctrl", "pbias"]
    plan.right = ["vss", "m_n", "vdd", "xn", "nbias", "o1n", "vss", "yn", "dn", "gcn_n", "vdd",
                  "gcp_n", "preset_on", "vss", "vip", "vdd", "preset"]
    finish(plan, plan.x_min - 1000, plan.x_max + 1000)
    check_used(sizes, plan.used)
    return cell


def check_used(sizes, used):
    for name, size in sizes.items():
        if len(size) == 3 and used.get(name, 0) != size[2]:
            raise ValueError(f"{name}: {used.get(name, 0)} fingers drawn, {size[2]} wanted")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for name, draw in (("input_stage", draw_input_stage),):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    main()
