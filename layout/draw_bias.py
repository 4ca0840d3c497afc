from draw_core import (Floorplan, Pin, Row, NWELL, M1, PSDM, NPC, RPM, TRACK_PITCH, ROW_GAP, nm, half,
                       resistor_unit, write_cells)

# device sizes, equal to circuits/bias.spice: mos (w, l, nf), resistor (w, unit l, units)
SIZES = {
    "xmen_inv_p": (1, 0.5, 1),
    "xmen_inv_n": (0.5, 0.5, 1),
    "xmen_buf_p": (1, 0.5, 1),
    "xmen_buf_n": (0.5, 0.5, 1),
    "xmcore_n1": (10, 0.5, 1),
    "xmcore_ncas1": (10, 0.5, 1),
    "xmcore_n2": (40, 0.5, 4),
    "xrcore": (1, 15.75, 1),
    "xmcore_ncas2": (40, 0.5, 4),
    "xmcore_p1": (20, 0.5, 1),
    "xmcore_pcas1": (20, 0.5, 1),
    "xmcore_p2": (20, 0.5, 1),
    "xmcore_pcas2": (20, 0.5, 1),
    "xmstart_pull_top": (0.42, 20, 1),
    "xmstart_pull_bottom": (0.42, 20, 1),
    "xmstart_sense": (10, 0.5, 1),
    "xmstart_inject": (1, 1, 1),
    "xmstart_off": (0.5, 0.15, 1),
    "xmoff_nbias": (1, 0.15, 1),
    "xmoff_pbias": (1, 0.15, 1),
    "xmoff_core_n1": (0.5, 0.15, 1),
    "xmoff_core_n2": (0.5, 0.15, 1),
    "xmoff_core_p1": (1, 0.15, 1),
    "xmoff_core_p2": (1, 0.15, 1),
    "xmvbn_p": (56, 0.5, 4),
    "xmvbn_n": (28, 0.5, 4),
    "xmoff_vbn": (0.5, 0.15, 1),
    "xmncas_p": (5, 0.5, 1),
    "xrncas": (0.36, 14.755, 4),
    "xmncas_n": (2.5, 0.5, 1),
    "xmoff_ncas": (0.5, 0.15, 1),
    "xmpcas_p": (5, 0.5, 1),
    "xrpcas": (0.36, 15.38, 7),
    "xmpcas_n": (4, 1, 1),
    "xmoff_pcas": (1, 0.15, 1),
    "xmnaux_p": (2.9, 0.5, 1),
    "xmnaux_n": (4, 1, 1),
    "xmoff_naux": (0.5, 0.15, 1),
    "xmpaux_p": (8, 1, 1),
    "xmpaux_n": (4, 1, 1),
    "xmoff_paux": (1, 0.15, 1),
    "xmvpre_p": (20, 0.25, 2),
    "xmvpre_n": (15, 0.5, 2),
    "xmoff_vpre": (1, 0.15, 1),
    "xmlo_p": (7, 0.5, 1),
    "xrlo_series": (0.36, 17.59, 2),
    "xmlo_n": (7, 0.5, 1),
    "xmlo_link": (1, 0.15, 1),
    "xrlo_top": (0.36, 15.735, 20),
    "xrlo_bottom": (0.36, 15.72, 11),
    "xmlo_foot": (1, 0.5, 1),
    "xmoff_lo_top": (0.5, 0.15, 1),
    "xmoff_vref_lo": (1, 0.15, 1),
    "xmhi_n": (7, 2, 1),
    "xmhi_p": (7, 0.5, 1),
    "xmhi_link": (1, 0.15, 1),
    "xrhi_bottom": (0.36, 15.5, 31),
    "xrhi_top": (0.36, 15.525, 3),
    "xmhi_head": (4, 0.5, 1),
    "xmhi_ptat": (7, 4, 1),
    "xmoff_hi_diode": (1, 0.15, 1),
    "xmoff_vref_hi": (0.5, 0.15, 1),
}

PORTS = "vdd vss en nbias pbias ncas pcas vref_hi vref_lo vbn vpre naux paux"

RES_PITCH = 1600


def dummy(net):
    return ("dummy", 1, net, net, net)


def serpentine_row(plan, width, chains):
    """res_high_po units side by side, each chain joined in met1 at alternate ends, so only its
    end nets reach the channels. a chain named None is one dummy unit of that length on vss"""
    cell = plan.cell
    units = []
    for name, count, first, last in chains:
        if name is None:
            units.append((nm(count), "vss", "vss", None))
            continue
        plan.used[name] = plan.used.get(name, 0) + count
        w, length, _ = plan.sizes[name]
        if nm(w) != width:
            raise ValueError(f"{name} does not match its row")
        for k in range(count):
            bottom = first if k == 0 else None
            top = None
            if k == count - 1:
                if k % 2:
                    bottom = last
                else:
                    top = last
            join = None if k == count - 1 else ("top" if k % 2 == 0 else "bottom")
            units.append((nm(length), bottom, top, join))

    row = Row()
    below = {unit[1] for unit in units if unit[1]}
    below_y = plan.y + (len(below) - 1) * TRACK_PITCH
    body_y = plan.y + len(below) * TRACK_PITCH + 2200
    span = (len(units) - 1) * RES_PITCH + width
    x0 = -half(span)
    pad = max(width // 2 - 50, 125)
    lows, highs = [], []
    for i, (length, bottom, top, join) in enumerate(units):
        x = x0 + i * RES_PITCH + width // 2
        low, high = resistor_unit(cell, x, body_y, width, length)
        lows.append(low)
        highs.append(high)
        if top:
            row.pins.append(Pin(x, high - 300, top))
        if bottom:
            row.pins_below.append(Pin(x, low + 300, bottom, up=False))
        if join == "top":
            cell.box(M1, x - pad, high - 2135, x + RES_PITCH + pad, high - 30)
        elif join == "bottom":
            cell.box(M1, x - pad, low + 30, x + RES_PITCH + pad, low + 2135)
    low, high = min(lows), max(highs)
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


def draw_bias(layout):
    plan = Floorplan(layout, "bias", SIZES, PORTS, {})
    cell = plan.cell
    device = plan.device

    # vref_lo divider, the top's units in two halves either side of the bottom's, so both share
    # one centre. the units of a divider differ in length by 15 nm at most, so its ratio holds
    # over process
    serpentine_row(plan, nm(0.36), [
        (None, 15.735, None, None),
        ("xrlo_top", 10, "lo_link", "lo_top_mid"),
        ("xrlo_bottom", 11, "vref_lo", "lo_foot"),
        ("xrlo_top", 10, "lo_top_mid", "vref_lo"),
        (None, 15.735, None, None),
        ("xrlo_series", 2, "lo_top", "lo_diode"),
        ("xrncas", 4, "ncas", "ncas_diode"),
        ("xrpcas", 7, "pcas", "pcas_diode"),
        (None, 15.5, None, None),
    ])

    # vref_hi divider, the top's three units amid the bottom's
    serpentine_row(plan, nm(0.36), [
        (None, 15.5, None, None),
        ("xrhi_bottom", 16, "hi_link", "hi_bottom_mid"),
        ("xrhi_top", 3, "vref_hi", "hi_head"),
        ("xrhi_bottom", 15, "hi_bottom_mid", "vref_hi"),
        (None, 15.5, None, None),
    ])

    # core resistor between dummies
    serpentine_row(plan, nm(1), [
        (None, 15.75, None, None),
        ("xrcore", 1, "core_source", "vss"),
        (None, 15.75, None, None),
    ])

    # enable inverters, clamps and switches
    plan.mos_row("n", [
        ([device("xmen_inv_n", "vss", "en_n", "en")], "left"),
        ([device("xmen_buf_n", "vss", "en_buf", "en_n")], "left"),
        ([device("xmoff_nbias", "vss", "nbias", "en_n")], "left"),
        ([device("xmoff_core_n1", "core_n1", "vss", "en_n"), device("xmoff_core_n2", "vss", "core_n2", "en_n")],
         "left"),
        ([device("xmoff_vbn", "vbn", "vss", "en_n"), device("xmoff_ncas", "vss", "ncas", "en_n")], "left"),
        ([device("xmoff_naux", "naux", "vss", "en_n"), device("xmoff_lo_top", "vss", "lo_top", "en_n")], "right"),
        ([device("xmoff_vref_hi", "vss", "vref_hi", "en_n")], "right"),
        ([device("xmlo_link", "lo_top", "lo_link", "en_buf")], "right"),
        ([device("xmhi_link", "hi_diode", "hi_link", "en_buf")], "right"),
        ([device("xmlo_foot", "vss", "lo_foot", "en_buf")], "right"),
    ], "vss")

    # beta multiplier, the unit between the two halves of the K = 4 device, cascodes likewise
    half_k = plan.count("xmcore_n2") // 2
    plan.mos_row("n", [
        ([dummy("core_source"), device("xmcore_n2", "core_source", "core_n2", "nbias", half_k),
          dummy("core_source")], "mid"),
        ([dummy("vss"), device("xmcore_n1", "vss", "core_n1", "nbias"), dummy("core_n1")], "mid"),
        ([dummy("core_source"), device("xmcore_n2", "core_source", "core_n2", "nbias", half_k),
          dummy("core_source")], "mid"),
    ], "vss")
    plan.mos_row("n", [
        ([dummy("core_n2"), device("xmcore_ncas2", "core_n2", "pbias", "ncas", half_k),
          dummy("core_n2")], "mid"),
        ([dummy("core_n1"), device("xmcore_ncas1", "core_n1", "nbias", "ncas"), dummy("nbias")], "mid"),
        ([dummy("core_n2"), device("xmcore_ncas2", "core_n2", "pbias", "ncas", half_k),
          dummy("core_n2")], "mid"),
    ], "vss")

    # nmos legs, the start-up devices at the left end next to the pull-up above, because every
    # femtofarad on start delays the start-up by about 4 ns
    plan.mos_row("n", [
        ([device("xmstart_sense", "vss", "start", "nbias")], "left"),
        ([device("xmstart_off", "vss", "start", "en_n")], "left"),
        ([device("xmstart_inject", "vss", "pbias", "start")], "left"),
        ([device("xmncas_n", "vss", "ncas_diode", "ncas_diode")], "left"),
        ([device("xmlo_n", "vss", "lo_diode", "lo_diode")], "left"),
        ([device("xmvbn_n", "vss", "vbn", "vbn")], "left"),
        ([device("xmvpre_n", "vss", "vpre", "vbn")], "left"),
        ([device("xmhi_n", "vss", "hi_diode", "nbias")], "right"),
        ([device("xmhi_ptat", "vss", "vref_hi", "nbias")], "right"),
        ([device("xmpcas_n", "pcas", "vss", "naux"), device("xmnaux_n", "vss", "naux", "naux")], "right"),
        ([device("xmpaux_n", "vss", "paux", "naux")], "right"),
    ], "vss")

    # pmos rows in one well on vdd
    well_y0 = plan.y

    # enable inverters, start-up pull-up and clamps
    plan.mos_row("p", [
        ([device("xmstart_pull_bottom", "start", "start_pull", "en_n"),
          device("xmstart_pull_top", "start_pull", "vdd", "en_n")], "left"),
        ([device("xmen_inv_p", "vdd", "en_n", "en")], "left"),
        ([device("xmen_buf_p", "vdd", "en_buf", "en_n")], "left"),
        ([device("xmhi_head", "vdd", "hi_head", "en_n")], "left"),
        ([device("xmoff_pbias", "pbias", "vdd", "en_buf"), device("xmoff_core_p1", "vdd", "core_p1", "en_buf")],
         "right"),
        ([device("xmoff_core_p2", "core_p2", "vdd", "en_buf"), device("xmoff_pcas", "vdd", "pcas", "en_buf")],
         "right"),
        ([device("xmoff_paux", "paux", "vdd", "en_buf"), device("xmoff_vpre", "vdd", "vpre", "en_buf")], "right"),
        ([device("xmoff_vref_lo", "vref_lo", "vdd", "en_buf"),
          device("xmoff_hi_diode", "vdd", "hi_diode", "en_buf")], "right"),
    ], "vdd")

    # core pmos pair on its shared source, the cascodes either side
    # every finger keeps its schematic width (20 um, the vbn source 14 um), because narrower
    # fingers fall into another model bin, which moved vref_lo by 1 %. the row gets a second tie
    plan.mos_row("p", [
        ([device("xmvbn_p", "vdd", "vbn", "pbias")], "left"),
        ([dummy("nbias"), device("xmcore_pcas1", "nbias", "core_p1", "pcas"), dummy("core_p1")], "mid"),
        ([dummy("core_p1"), device("xmcore_p1", "core_p1", "vdd", "pbias"),
          device("xmcore_p2", "vdd", "core_p2", "pbias"), dummy("core_p2")], "mid"),
        ([dummy("core_p2"), device("xmcore_pcas2", "core_p2", "pbias", "pcas"), dummy("pbias")], "mid"),
    ], "vdd")

    # pmos legs
    plan.mos_row("p", [
        ([device("xmlo_p", "lo_top", "vdd", "pbias"), device("xmhi_p", "vdd", "hi_diode", "hi_diode")], "mid"),
        ([device("xmncas_p", "ncas", "vdd", "pbias"), device("xmpcas_p", "vdd", "pcas_diode", "pcas_diode")],
         "mid"),
        ([device("xmnaux_p", "vdd", "naux", "pbias")], "right"),
        ([device("xmpaux_p", "vdd", "paux", "paux")], "right"),
        ([device("xmvpre_p", "vdd", "vpre", "vpre")], "right"),
    ], "vdd")
    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, plan.y - ROW_GAP + 200)

    # inner nets next to the rows, so that the start-up and core nodes stay light; ports outside
    plan.left = ["vss", "start", "core_n1", "core_n2", "core_source", "vdd", "en_n", "lo_top", "lo_link", "lo_foot",
                 "ncas_diode", "lo_diode", "vss", "en", "nbias", "ncas", "vbn", "naux", "vref_lo", "vdd"]
    plan.right = ["vss", "core_p1", "core_p2", "vdd", "en_buf", "hi_diode", "hi_link", "hi_head", "pcas_diode", "vss",
                  "pbias", "pcas", "vpre", "paux", "vref_hi", "vdd"]
    return plan.finish()


def main():
    write_cells((("bias", draw_bias),))


if __name__ == "__main__":
    main()
