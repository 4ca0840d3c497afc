from draw_core import Floorplan, NWELL, ROW_GAP, centroid_order, interleaved, nm, write_cells

# device sizes, equal to circuits/cmfb.spice: mos (w, l, nf), resistor (w, l), mim (w, l)
SIZES = {
    "xrsp": (0.35, 13.75),  # each of the four units in series
    "xrsn": (0.35, 13.75),
    "xcsp": (12, 12),
    "xcsn": (12, 12),
    "xmtail": (60, 0.5, 6),
    "xmcs": (80, 0.5, 8),
    "xmcr": (80, 0.5, 8),
    "xml1": (86, 0.5, 8),
    "xml2": (86, 0.5, 8),
    "xrcm1": (0.69, 7.6),   # each of the four units
    "xrcm2": (0.69, 7.6),
}

PORTS = "vdd vss vop von vocm cm_ctrl nbias pbias"


def draw_cmfb(layout):
    plan = Floorplan(layout, "cmfb", SIZES, PORTS, {})
    sizes = plan.sizes
    cell = plan.cell

    plan.mos_row("n", [([plan.device("xmtail", "vss", "tail", "nbias")], "left")], "vss")

    # sense pair, a cross-quad of two-finger units with a dummy at each end
    dummy = ("dummy", 1, "tail", "tail", "tail")
    if plan.count("xmcs") != plan.count("xmcr") or plan.count("xmcs") % 4:
        raise ValueError("the cross-quad needs equal pair devices in multiples of four fingers")
    order = centroid_order(plan.count("xmcs") // 4)
    swapped = order.translate(str.maketrans("ab", "ba"))
    first = [dummy] + interleaved("xmcs", "xmcr", "tail", "dsense", "cm_ctrl", "vcms", "vocm", order) + [dummy]
    second = [dummy] + interleaved("xmcs", "xmcr", "tail", "dsense", "cm_ctrl", "vcms", "vocm", swapped) + [dummy]
    plan.mos_row("n", [(first, "mid")], "vss")
    plan.mos_row("n", [(second, "mid")], "vss")

    # sense resistors, four series units each in abba order with a dummy at each end
    w, l = sizes["xrsp"]
    if sizes["xrsn"] != (w, l):
        raise ValueError("xrsp and xrsn must be equal")
    chain = {"p": [("vop", "rsp1"), ("rsp2", "rsp1"), ("rsp2", "rsp3"), ("vcms", "rsp3")],
             "n": [("von", "rsn1"), ("rsn2", "rsn1"), ("rsn2", "rsn3"), ("vcms", "rsn3")]}
    pattern = [("vss", "vss")]
    for side in "pnnppnnp":
        pattern.append(chain[side].pop(0))
    plan.resistor_row(nm(w), nm(l), pattern + [("vss", "vss")])
    plan.used["xrsp"] = plan.used["xrsn"] = 1

    # local common-mode resistors, each two parallel pairs of units in series, interdigitated
    w, l = sizes["xrcm1"]
    if sizes["xrcm2"] != (w, l):
        raise ValueError("xrcm1 and xrcm2 must be equal")
    unit = {"a_outer": ("dsense", "rcm_a"), "a_inner": ("cmm", "rcm_a"),
            "b_outer": ("cm_ctrl", "rcm_b"), "b_inner": ("cmm", "rcm_b")}
    order = ["a_outer", "b_outer", "b_inner", "a_inner", "a_inner", "b_inner", "b_outer", "a_outer"]
    plan.resistor_row(nm(w), nm(l), [("vss", "vss")] + [unit[name] for name in order] + [("vss", "vss")])
    plan.used["xrcm1"] = plan.used["xrcm2"] = 1

    # loads, interleaved for offset
    well_y0 = plan.y
    order = centroid_order(plan.count("xml1") // 2)
    loads = interleaved("xml1", "xml2", "vdd", "dsense", "cm_ctrl", "cmm", "cmm", order)
    plan.mos_row("p", [(loads, "left")], "vdd")
    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, plan.y - ROW_GAP + 200)

    # bypass capacitors mirrored, bottom plates on the outputs. the output stage drives them hard,
    # so their met3 substrate capacitance costs nothing there, and the sense node stays light
    w, l = sizes["xcsp"]
    if sizes["xcsn"] != (w, l):
        raise ValueError("xcsp and xcsn must be equal")
    y = plan.y + 1000
    plan.mim(-3000 - nm(w), y, w, l, "vcms", "vop", "left")
    plan.mim(3000, y, w, l, "vcms", "von", "right")
    plan.y = y + nm(l) + 1000

    plan.left = ["vss", "vop", "vdd", "tail", "vcms", "dsense", "vss", "cmm", "vdd", "nbias", "pbias"]
    plan.right = ["vss", "von", "vdd", "cm_ctrl", "vcms", "vss", "vocm", "vdd"]
    return plan.finish()


def main():
    write_cells((("cmfb", draw_cmfb),))


if __name__ == "__main__":
    main()
