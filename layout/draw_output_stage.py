from draw_core import (CAPM, M3, M4, VIA3, Floorplan, Pin, Row, M1, NPC, NWELL, PSDM, RPM, ROW_GAP, TRACK_PITCH,
                       centroid_order, half, interleaved, nm, resistor_unit, write_cells)

# device sizes, equal to circuits/output_stage.spice: mos (w, l, nf), resistor (w, l), mim (w, l)
SIZES = {
    "xmb1n": (1, 0.15, 1),
    "xmb1p": (2, 0.15, 1),
    "xmb2n": (2, 0.15, 1),
    "xmb2p": (4, 0.15, 1),
    "xmb3n": (1, 0.15, 1),
    "xmb3p": (2, 0.15, 1),
    "xmb4n": (2, 0.15, 1),
    "xmb4p": (4, 0.15, 1),
    "xmopp": (160, 0.25, 16),
    "xmopn": (160, 0.25, 16),
    "xmonp": (120, 0.5, 12),
    "xmonn": (120, 0.5, 12),
    "xcbp": (34, 34),
    "xcbn": (34, 34),
    "xrlp": (0.35, 61),     # each of the twelve units in series
    "xrln": (0.35, 61),
    "xccp": (44, 44),
    "xccn": (44, 44),
    "xrcp": (2.85, 12),
    "xrcn": (2.85, 12),
    "xmrsp": (4, 0.5, 1),
    "xmrsn": (4, 0.5, 1),
    "xmo1pn": (96, 0.5, 24),
    "xmo1pp": (192, 0.5, 48),
    "xmo1nn": (96, 0.5, 24),
    "xmo1np": (192, 0.5, 48),
    "xmbstp": (160, 0.25, 16),
    "xmbstn": (120, 0.5, 16),
    "xmbspn": (32, 0.15, 8),
    "xmbspp": (64, 0.15, 16),
    "xmbsnn": (32, 0.15, 8),
    "xmbsnp": (64, 0.15, 16),
    "xmvpn": (192, 0.15, 48),
    "xmvpp": (16, 0.15, 4),
    "xmvnn": (192, 0.15, 48),
    "xmvnp": (16, 0.15, 4),
    "xmpdop": (2, 1, 1),
    "xmpdon": (2, 1, 1),
    "xmpdgp": (2, 1, 1),
    "xmpdgn": (2, 1, 1),
    "xmpdbp": (1, 0.15, 1),
    "xmpdbn": (1, 0.15, 1),
}

PORTS = "vdd vss o1p o1n vop von vbn vpre vocm preset power_on"

RLARGE_UNITS = 12


def serpentine_row(plan, width, length, chains, pitch=1600):
    """chains of (first net, last net, units, dummy net), the units of a chain joined alternately
    at the top and the bottom by met1, with a dummy at each end"""
    cell = plan.cell
    row = Row()
    units = []
    for first, last, count, dummy in chains:
        if count % 2:
            raise ValueError("a serpentine with both ends below needs an even number of units")
        units.append(("dummy", dummy))
        units.extend(("unit", k, first, last, count) for k in range(count))
        units.append(("dummy", dummy))

    below_nets = []
    for first, last, count, dummy in chains:
        for net in (dummy, first, last):
            if net not in below_nets:
                below_nets.append(net)
    below_y = plan.y + (len(below_nets) - 1) * TRACK_PITCH
    body_y = plan.y + len(below_nets) * TRACK_PITCH + 2200
    span = (len(units) - 1) * pitch + width
    x0 = -half(span)
    ends = []
    for i, unit in enumerate(units):
        x = x0 + i * pitch + width // 2
        low, high = resistor_unit(cell, x, body_y, width, length)
        ends.append((x, low, high))
        if unit[0] == "dummy":
            row.pins.append(Pin(x, high - 300, unit[1]))
            row.pins_below.append(Pin(x, low + 300, unit[1], up=False))
            continue
        _, k, first, last, count = unit
        if k == 0:
            row.pins_below.append(Pin(x, low + 300, first, up=False))
        if k == count - 1:
            row.pins_below.append(Pin(x, low + 300, last, up=False))

    # links between neighbours, alternately over the top and under the bottom
    for i, unit in enumerate(units):
        if unit[0] != "unit" or unit[1] == unit[4] - 1:
            continue
        x, low, high = ends[i]
        x_next = ends[i + 1][0]
        if unit[1] % 2 == 0:
            cell.box(M1, x - 125, high - 2135, x_next + 125, high - 30)
        else:
            cell.box(M1, x - 125, low + 30, x_next + 125, low + 2130)

    x1 = x0 + span
    cell.box(PSDM, x0 - 110, low - 110, x1 + 110, high + 110)
    cell.box(NPC, x0 - 95, low - 95, x1 + 95, high + 95)
    cell.box(RPM, x0 - 290, low - 200, x1 + 290, high + 200)
    plan.channel(below_y, row.pins_below, up=False)
    channel_y = high + 800
    count = plan.channel(channel_y, row.pins)
    plan.x_min = min(plan.x_min, x0 - 290)
    plan.x_max = max(plan.x_max, x1 + 290)
    plan.y = channel_y + (count - 1) * TRACK_PITCH + ROW_GAP


def mim(plan, x, y, width, length, top_net, bottom_net, side):
    """kit cap_mim_m3_1 as Floorplan.mim draws it, with the top plate contacted along its top edge only"""
    cell = plan.cell
    w, l = nm(width), nm(length)
    cell.box(CAPM, x, y, x + w, y + l)

    # magic extracts met4 over the capm as met4 to met3 overlap, although the top plate shields
    # it, which put 4% of phantom capacitance across Cc and Cbat. contact the top plate with a
    # via3 strip under its strap to keep the met4 small. the spreading resistance this leaves in
    # the top plate is far below either capacitor's impedance at the loop crossover
    cell.cuts(VIA3, 200, 200, x + 300, y + l - 1300, x + w - 300, y + l - 300)
    cell.box(M4, x + 195, y + l - 1405, x + w - 195, y + l - 195)

    reach = 1600
    if side == "left":
        cell.box(M3, x - reach, y - 200, x + w + 200, y + l + 200)
        via_x = x - reach + 500
    else:
        cell.box(M3, x - 200, y - 200, x + w + reach, y + l + 200)
        via_x = x + w + reach - 500
    cell.box(VIA3, via_x - 100, y + 300, via_x + 100, y + 500)
    cell.box(M4, via_x - 300, y + 100, via_x + 300, y + 700)
    plan.straps.append((y + 400, via_x, bottom_net, side))
    plan.straps.append((y + l - 400, x + w // 2, top_net, side))
    plan.x_min = min(plan.x_min, x - reach - 200)
    plan.x_max = max(plan.x_max, x + w + reach + 200)


def draw_output_stage(layout):
    plan = Floorplan(layout, "output_stage", SIZES, PORTS, {})
    sizes = plan.sizes
    cell = plan.cell

    # control buffers in the middle, power-down pulls and battery shorts on their own sides
    plan.mos_row("n", [
        ([plan.device("xmrsp", "vbn", "gnp", "preset_on")], "left"),
        ([plan.device("xmpdgp", "vss", "gnp", "power_b")], "left"),
        ([plan.device("xmb1n", "vss", "preset_b", "preset")], "left"),
        ([plan.device("xmb2n", "vss", "preset_on", "preset_b")], "left"),
        ([plan.device("xmb3n", "power_b", "vss", "power_on")], "right"),
        ([plan.device("xmb4n", "power_ok", "vss", "power_b")], "right"),
        ([plan.device("xmpdgn", "gnn", "vss", "power_b")], "right"),
        ([plan.device("xmrsn", "gnn", "vbn", "preset_on")], "right"),
    ], "vss")

    # output nmos of both sides interleaved in abba two-finger units on the shared vss source, so
    # that a gradient shifts both sides alike. l = 0.5 leaves room for the gate contacts between
    dummy = ("dummy", 1, "vss", "vss", "vss")
    order = centroid_order(plan.count("xmonp") // 2)
    mon = [dummy] + interleaved("xmonp", "xmonn", "vss", "vop", "von", "gnp", "gnn", order) + [dummy]
    plan.mos_row("n", [(mon, "mid")], "vss")

    # preset switches to vocm and vpre, the booster sink in the middle
    plan.mos_row("n", [
        ([plan.device("xmvpn", "vocm", "vop", "preset_on")], "left"),
        ([plan.device("xmo1pn", "vpre", "o1p", "preset_on")], "left"),
        ([plan.device("xmbspn", "vpre", "bst_p", "preset_on")], "left"),
        ([plan.device("xmbstn", "vss", "bst_n", "vbn")], "left"),
        ([plan.device("xmbsnn", "vpre", "bst_n", "preset_on")], "right"),
        ([plan.device("xmo1nn", "vpre", "o1n", "preset_on")], "right"),
        ([plan.device("xmvnn", "vocm", "von", "preset_on")], "right"),
    ], "vss")

    # large bias resistors, a serpentine each with a dummy at both ends, so that every unit sees
    # the same neighbours. the schematic has the same twelve units in series
    w, l = sizes["xrlp"]
    if sizes["xrln"] != (w, l):
        raise ValueError("xrlp and xrln must be equal")
    serpentine_row(plan, nm(w), nm(l), [("gnp", "vbn", RLARGE_UNITS, "vss"), ("vbn", "gnn", RLARGE_UNITS, "vss")])
    plan.used["xrlp"] = plan.used["xrln"] = 1

    # miller resistors
    w, l = sizes["xrcp"]
    if sizes["xrcn"] != (w, l):
        raise ValueError("xrcp and xrcn must be equal")
    plan.resistor_row(nm(w), nm(l), [("ccp", "vop"), ("ccn", "von")], pitch=16000)

    # pmos rows share one well tied to vdd
    well_y0 = plan.y

    # preset transmission halves
    plan.mos_row("p", [
        ([plan.device("xmvpp", "vocm", "vop", "preset_b")], "left"),
        ([plan.device("xmo1pp", "vpre", "o1p", "preset_b")], "left"),
        ([plan.device("xmbspp", "vpre", "bst_p", "preset_b")], "left"),
        ([plan.device("xmbsnp", "bst_n", "vpre", "preset_b")], "right"),
        ([plan.device("xmo1np", "o1n", "vpre", "preset_b")], "right"),
        ([plan.device("xmvnp", "von", "vocm", "preset_b")], "right"),
    ], "vdd")

    # output pmos as two-finger units in abba order, mirrored about the booster leg. an l = 0.25
    # finger leaves no room for a gate contact between the stripes, so every unit is its own
    # segment with the gate contact on the outer end
    if plan.count("xmopp") != plan.count("xmopn") or plan.count("xmopp") % 4:
        raise ValueError("the output pmos need equal devices in multiples of four fingers")
    units = {"a": ("xmopp", "vop", "o1p"), "b": ("xmopn", "von", "o1n")}
    order = centroid_order(plan.count("xmopp") // 4)
    outer = [plan.device(units[side][0], "vdd", units[side][1], units[side][2], 2) for side in order]
    booster = plan.device("xmbstp", "vdd", "bst_p", "vpre")
    segments = [([unit], "left") for unit in outer] + [([booster], "left")]
    segments += [([unit], "right") for unit in reversed(outer)]
    plan.mos_row("p", segments, "vdd")

    # control buffers and power-down pulls
    plan.mos_row("p", [
        ([plan.device("xmpdop", "vdd", "o1p", "power_ok")], "left"),
        ([plan.device("xmpdbp", "vdd", "bst_p", "power_ok")], "left"),
        ([plan.device("xmb1p", "vdd", "preset_b", "preset")], "left"),
        ([plan.device("xmb2p", "vdd", "preset_on", "preset_b")], "left"),
        ([plan.device("xmb3p", "power_b", "vdd", "power_on")], "right"),
        ([plan.device("xmb4p", "power_ok", "vdd", "power_b")], "right"),
        ([plan.device("xmpdbn", "bst_n", "vdd", "power_ok")], "right"),
        ([plan.device("xmpdon", "o1n", "vdd", "power_ok")], "right"),
    ], "vdd")
    well_y1 = plan.y - ROW_GAP
    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, well_y1 + 200)

    # top plates on o1, bottom plates on the Rc node (Cc) and on the MON gate (Cbat). the met3
    # bottom plate carries the substrate capacitance, which the Rc node behind the low-impedance
    # output and the MON gate's own large capacitance hardly notice, while on o1 it would load the
    # high-impedance node and lower the loop's second pole
    for left, right in (("xccp", "xccn"), ("xcbp", "xcbn")):
        if sizes[left] != sizes[right]:
            raise ValueError(f"{left} and {right} must be equal")
    y = plan.y + 1000
    w, l = sizes["xccp"]
    mim(plan, -3000 - nm(w), y, w, l, "o1p", "ccp", "left")
    mim(plan, 3000, y, w, l, "o1n", "ccn", "right")
    y += nm(l) + 2500
    w, l = sizes["xcbp"]
    mim(plan, -3000 - nm(w), y, w, l, "o1p", "gnp", "left")
    mim(plan, 3000, y, w, l, "o1n", "gnn", "right")
    plan.y = y + nm(l) + 1000

    # trunks from the cell edge outwards, each side's nets on its own edge with supplies between
    plan.left = ["vss", "vop", "vdd", "o1p", "vss", "gnp", "ccp", "vbn", "vdd", "bst_p", "vpre", "vocm",
                 "preset_on", "preset_b", "preset"]
    plan.right = ["vss", "von", "vdd", "o1n", "vss", "gnn", "ccn", "vbn", "vdd", "bst_n", "vpre", "vocm",
                  "power_ok", "power_b", "power_on"]
    return plan.finish()


def main():
    write_cells((("output_stage", draw_output_stage),))


if __name__ == "__main__":
    main()
