from draw_core import Floorplan, NWELL, ROW_GAP, nm, write_cells
from draw_bias import dummy, serpentine_row

# device sizes, equal to circuits/trim_dac.spice: mos (w, l, nf), resistor (w, unit l, units), mim (w, l)
SIZES = {
    "xmpon_n": (0.42, 0.5, 1),
    "xmpon_p": (0.84, 0.5, 1),
    "xmota_ref": (4, 1, 1),
    "xmota_fb": (4, 1, 1),
    "xmota_tail": (2, 0.5, 1),
    "xmota_diode": (1, 2, 1),
    "xmota_load": (1, 2, 1),
    "xcota": (8, 8),
    "xmpass": (2, 1, 1),
    "xrref": (1, 15.75, 14),
    "xmdiode": (40.4, 1, 14),
    "xmcas_diode": (0.42, 6, 1),
    "xmcas_sink": (1, 2, 1),
    "xmoff_ota": (0.42, 0.5, 1),
    "xmoff_gate": (0.84, 0.5, 1),
    "xmoff_casg": (0.84, 0.5, 1),
    "xmoff_jp": (0.42, 0.5, 1),
    "xmoff_jn": (0.42, 0.5, 1),
    "xmu9": (19.4, 1, 7),
    "xmu8": (10.4, 1, 4),
    "xmu7a": (10.9, 1, 4),
    "xmu7b": (10.9, 1, 4),
    "xmu6a": (6.26, 1, 2),
    "xmu6b": (6.26, 1, 2),
    "xmu5a": (3.8, 1, 2),
    "xmu5b": (3.8, 1, 2),
    "xmu5c": (3.8, 1, 2),
    "xmudiva": (5.2, 1, 2),
    "xmudivb": (5.2, 1, 2),
    "xmudivc": (5.2, 1, 2),
    "xmf4": (24, 1, 16),
    "xmf3": (13.5, 1, 9),
    "xmf2": (7.5, 1, 5),
    "xmf1": (4.5, 1, 3),
    "xmf0": (3, 1, 2),
    "xmfh": (1.5, 1, 1),
    "xmbleed_pa": (2, 1, 1),
    "xmbleed_pb": (2, 1, 1),
    "xmbleed_na": (2, 1, 1),
    "xmbleed_nb": (2, 1, 1),
    "xmcas_p": (4, 0.5, 1),
    "xmcas_n": (4, 0.5, 1),
}
BITS = ["9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "h"]
PINS = {bit: ("t_half" if bit == "h" else f"t{bit}") for bit in BITS}
for bit in BITS:
    SIZES[f"xmsp{bit}"] = (0.42, 0.15, 1)
    SIZES[f"xmsn{bit}"] = (0.42, 0.15, 1)
    SIZES[f"xminv{bit}_n"] = (0.42, 0.5, 1)
    SIZES[f"xminv{bit}_p"] = (0.84, 0.5, 1)

PORTS = "vdd vss m_p m_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t_half power_on pbias vref_lo"


def pairs(devices):
    """one-finger devices two to a segment on a shared source, gate contacts between"""
    segments = []
    for i in range(0, len(devices), 2):
        name, count, source, drain, gate = devices[i]
        segments.append(([(name, count, drain, source, gate)] + devices[i + 1:i + 2], "mid"))
    return segments


def draw_trim_dac(layout):
    plan = Floorplan(layout, "trim_dac", SIZES, PORTS, {})
    cell = plan.cell
    device = plan.device

    # reference resistor between dummies
    serpentine_row(plan, nm(1), [
        (None, 15.75, None, None),
        ("xrref", 14, "rtop", "vss"),
        (None, 15.75, None, None),
    ])

    # ota mirror, cascode sink, pass device, pin inverters and power-down control
    inverters = [device(f"xminv{bit}_n", "vss", f"{PINS[bit]}_b", PINS[bit]) for bit in BITS]
    inverters += [device("xmpon_n", "vss", "pon_b", "power_on"), device("xmoff_ota", "vss", "ota_out", "pon_b")]
    plan.mos_row("n", [
        ([device("xmota_load", "ota_out", "vss", "ota_mirror"),
          device("xmota_diode", "vss", "ota_mirror", "ota_mirror")], "left"),
        ([device("xmcas_sink", "vss", "casg", "ota_mirror")], "left"),
        ([device("xmpass", "rtop", "gate", "ota_out")], "left"),
    ] + pairs(inverters), "vss")

    # pmos rows in one well on vdd
    well_y0 = plan.y

    # pin inverters, clamps, reference amplifier and cascode diode
    inverters = [device("xmoff_gate", "vdd", "gate", "power_on"), device("xmoff_casg", "vdd", "casg", "power_on")]
    inverters += [device(f"xminv{bit}_p", "vdd", f"{PINS[bit]}_b", PINS[bit]) for bit in BITS]
    inverters += [device("xmpon_p", "vdd", "pon_b", "power_on")]
    plan.mos_row("p", pairs(inverters) + [
        ([device("xmoff_jp", "join_p", "vdd", "power_on"), device("xmoff_jn", "vdd", "join_n", "power_on")],
         "right"),
        ([device("xmota_tail", "vdd", "ota_tail", "pbias")], "right"),
        ([device("xmota_ref", "ota_mirror", "ota_tail", "vref_lo"),
          device("xmota_fb", "ota_tail", "ota_out", "rtop")], "mid"),
        ([device("xmcas_diode", "vdd", "casg", "casg")], "right"),
    ], "vdd")

    # steering switches, side p mirrored into side n about the bleeds, the cascodes at the ends,
    # which keeps the M-node tracks short
    plan.mos_row("p", [([device("xmcas_p", "m_p", "join_p", "casg")], "left")] +
                 [([device(f"xmsp{bit}", f"d{bit}", "join_p", f"{PINS[bit]}_b")], "left") for bit in BITS] + [
        ([device("xmbleed_pa", "join_p", "bleed_p", "gate"), device("xmbleed_pb", "bleed_p", "vdd", "gate"),
          device("xmbleed_nb", "vdd", "bleed_n", "gate"), device("xmbleed_na", "bleed_n", "join_n", "gate")],
         "mid"),
    ] + [([device(f"xmsn{bit}", "join_n", f"d{bit}", PINS[bit])], "right") for bit in reversed(BITS)] +
                 [([device("xmcas_n", "join_n", "m_n", "casg")], "right")], "vdd")

    # bit sources about the master diode: each source split into halves either side of it, and
    # each stack's halves folded back about their drains, a dummy finger at every segment end
    def stack_half(names, nets, mirrored):
        drain = nets[-1]
        fingers = [device(name, nets[i], nets[i + 1], "gate", 1) for i, name in enumerate(names)]
        if mirrored:
            fingers = [(name, count, drain_net, source, gate)
                       for name, count, source, drain_net, gate in reversed(fingers)]
            return [dummy(drain)] + fingers + [dummy("vdd")]
        return [dummy("vdd")] + fingers + [dummy(drain)]

    u5 = (["xmu5c", "xmu5b", "xmu5a"], ["vdd", "u5b", "u5a", "d5"])
    u6 = (["xmu6b", "xmu6a"], ["vdd", "u6", "d6"])
    u7 = (["xmu7b", "xmu7a"], ["vdd", "u7", "d7"])
    udiv = (["xmudivc", "xmudivb", "xmudiva"], ["vdd", "udivb", "udiva", "div"])
    plan.mos_row("p", [
        (stack_half(*u5, False), "mid"),
        (stack_half(*u6, False), "mid"),
        (stack_half(*u7, False)[:-1] + stack_half(*u7, True)[1:], "mid"),
        ([dummy("vdd"), device("xmu8", "vdd", "d8", "gate", 2), dummy("vdd")], "mid"),
        ([dummy("vdd"), device("xmu9", "vdd", "d9", "gate", 4), dummy("vdd")], "mid"),
        ([dummy("vdd"), device("xmdiode", "vdd", "gate", "gate"), dummy("vdd")], "mid"),
        ([dummy("vdd"), device("xmu9", "vdd", "d9", "gate", 3), dummy("d9")], "mid"),
        ([dummy("vdd"), device("xmu8", "vdd", "d8", "gate", 2), dummy("vdd")], "mid"),
        (stack_half(*u7, False)[:-1] + stack_half(*u7, True)[1:], "mid"),
        (stack_half(*u6, True), "mid"),
        (stack_half(*u5, True), "mid"),
    ], "vdd")

    # divider: the 36 identical fingers in two-finger units on the shared source div, mirrored
    # about the array's centre with the single fingers at the segment ends, between the halves
    # of the divider's own source
    units = ["xmf4", "xmf3", "xmf4", "xmf2", "xmf4", "xmf3", "xmf4"]
    left = [device("xmf3", "d3", "div", "gate", 1)]
    left += [device(name, "div", "d" + name[3:], "gate", 2) for name in units + ["xmf0"]]
    left += [device("xmf2", "div", "d2", "gate", 1)]
    right = [device("xmfh", "dh", "div", "gate", 1)]
    right += [device(name, "div", "d" + name[3:], "gate", 2) for name in ["xmf1"] + units]
    right += [device("xmf1", "div", "d1", "gate", 1)]
    plan.mos_row("p", [
        (stack_half(*udiv, False), "mid"),
        ([dummy("d3")] + left + [dummy("d2")], "mid"),
        ([dummy("dh")] + right + [dummy("d1")], "mid"),
        (stack_half(*udiv, True), "mid"),
    ], "vdd")
    cell.box(NWELL, plan.x_min - 800, well_y0 - 400, plan.x_max + 800, plan.y - ROW_GAP + 200)

    # regulation loop's capacitor, its bottom plate and the larger parasitic on vss
    w, l = plan.sizes["xcota"]
    y = plan.y + 1000
    plan.mim(-nm(w) // 2, y, w, l, "ota_out", "vss", "right")
    plan.y = y + nm(l) + 1000

    # the gate line has one trunk, so that its tracks stop at the last device
    plan.left = ["vss", "m_p", "vdd", "join_p", "gate"] + [f"d{bit}" for bit in BITS[:5]]
    plan.left += [f"{PINS[bit]}_b" for bit in BITS] + ["pon_b", "rtop", "ota_mirror", "vss", "vdd"]
    plan.right = ["vss", "m_n", "vdd", "join_n", "casg"] + [f"d{bit}" for bit in BITS[5:]]
    plan.right += [PINS[bit] for bit in BITS] + ["power_on", "vref_lo", "pbias", "ota_out", "div", "vss", "vdd"]
    return plan.finish()


def main():
    write_cells((("trim_dac", draw_trim_dac),))


if __name__ == "__main__":
    main()
