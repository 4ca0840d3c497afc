"""Types out circuits/trim_dac.spice: the unit sinks and the divider fingers are repeated
instances, so that the layout can place them in a common-centroid array."""

import os
import sys

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
BITS = 10

# unit sinks per binary bit above the divider, t5 to t9
UNITS = {5: 1, 6: 2, 7: 4, 8: 8, 9: 16}
# reference diode units that set the gate line
DIODE_UNITS = 4
# series devices of one unit sink
STACK = 4
# divider fingers under the last unit: t0 to t4, then the fixed half LSB
FINGERS = [("b0", 1), ("b1", 2), ("b2", 4), ("b3", 8), ("b4", 16), ("bfix", 1)]
# res_high_po segments of the reference resistor, each the bias core's own
SEGMENTS = 23


def mos(name, drain, gate, source, body, model, width, length):
    diffusion = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} nf=1 "
            f"ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g}")


def unit(name, top):
    """one unit sink, four l = 19 devices in series from top to vss"""
    lines = []
    nodes = [top] + [f"{name}_{index}" for index in range(1, STACK)] + ["vss"]
    for index in range(STACK):
        lines.append(mos(f"x{name}_{index}", nodes[index], "ng", nodes[index + 1], "vss", NFET, 1, 19))
    return lines


def netlist():
    ports = " ".join(f"t{bit}" for bit in range(BITS))
    out = ["* typed out by scripts/make_trim_dac.py",
           f".subckt trim_dac vdd vss m_p m_n {ports} power_on pbias vref_lo", ""]

    out += ["* power-down control",
            "* long channels, because minimum-length inverters leak near 0.2 uA each at ff, 125 C",
            mos("xmpon_n", "pon_b", "power_on", "vss", "vss", NFET, 0.42, 0.5),
            mos("xmpon_p", "pon_b", "power_on", "vdd", "vdd", PFET, 0.84, 0.5),
            "cpon_b pon_b vss 3f", ""]

    out += ["* reference current, vref_lo over a resistor of the bias core's kind, so that the unit",
            "* follows 1/R as the pair's gm does and not kT/q",
            "* pmos pair, weak inversion for a low VSG at the 0.25 V input at ss_cold",
            mos("xmota_ref", "ota_mirror", "vref_lo", "ota_tail", "vdd", PFET, 4, 1),
            mos("xmota_fb", "ota_out", "rtop", "ota_tail", "vdd", PFET, 4, 1),
            "* about 1 uA off the P unit; its offset only scales the LSB",
            mos("xmota_tail", "ota_tail", "pbias", "vdd", "vdd", PFET, 2, 0.5),
            mos("xmota_diode", "ota_mirror", "ota_mirror", "vss", "vss", NFET, 1, 2),
            mos("xmota_load", "ota_out", "ota_mirror", "vss", "vss", NFET, 1, 2),
            "* dominant pole of the regulation loop, ahead of the follower pole at rtop",
            "xcota ota_out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8",
            mos("xmpass", "vp", "ota_out", "rtop", "vss", NFET, 2, 1)]
    nodes = ["rtop"] + [f"r{index}" for index in range(1, SEGMENTS)] + ["vss"]
    out.append("* 23 core segments, about 127 kOhm, 2 uA at 0.25 V")
    for index in range(SEGMENTS):
        out.append(f"xrref{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po w=1 l=15.75")
    out += ["* 4:1 mirror into the gate line; its error only scales the LSB"]
    for index in range(4):
        out.append(mos(f"xmpd{index + 1}", "vp", "vp", "vdd", "vdd", PFET, 2, 2))
    out += [mos("xmpm", "ng", "vp", "vdd", "vdd", PFET, 2, 2),
            "cota_tail ota_tail vss 2f", "cota_mirror ota_mirror vss 2f", "cota_out ota_out vss 2f",
            "crtop rtop vss 5f", "cvp vp vss 3f", ""]

    out += ["* power-down clamps, off in normal operation and on slow nodes, so l = 0.5",
            mos("xmoff_ota", "ota_out", "pon_b", "vss", "vss", NFET, 0.42, 0.5),
            mos("xmoff_ng", "ng", "pon_b", "vss", "vss", NFET, 0.42, 0.5),
            mos("xmoff_vp", "vp", "power_on", "vdd", "vdd", PFET, 0.84, 0.5), ""]

    out += ["* reference diode units, the same stacks as the sinks",
            "* unit sink: four w = 1, l = 19 devices in series, 76 um2 for about 0.3% sigma at 0.25 V",
            "* overdrive; l = 19 is the longest channel with a model bin"]
    for index in range(DIODE_UNITS):
        out += unit(f"mdiode{index + 1}", "ng")
    out.append("cng ng vss 20f")
    out.append("")

    for bit, count in UNITS.items():
        out.append(f"* t{bit}, {count} unit{'s' if count > 1 else ''}")
        for index in range(count):
            out += unit(f"mu{bit}_{index + 1}", f"b{bit}")
        out.append(f"cb{bit} b{bit} vss {2 + count // 2}f")
        out.append("")

    out += ["* the last unit, split by 32 equal fingers on the gate line into t0 to t4 and the fixed",
            "* half LSB; the fingers sum to the unit exactly, so their mismatch moves t0 to t4 alone.",
            "* w = 1, l = 4 puts them in weak inversion with about 5% sigma each"]
    out += unit("mlsb", "lsb")
    out.append("clsb lsb vss 5f")
    for net, count in FINGERS:
        for index in range(count):
            out.append(mos(f"xmf_{net}_{index + 1}", net, "ng", "lsb", "vss", NFET, 1, 4))
    for net, count in FINGERS:
        out.append(f"c{net} {net} vss 2f")
    out.append("")

    out += ["* steering: a high bit sinks from m_n, which lowers V(vip) - V(vin) in the loop",
            "* every switch touches an M node and one of each pair is off, so l = 0.5 at minimum width"]
    for bit in range(BITS):
        out.append(mos(f"xmsn{bit}", "m_n", f"t{bit}", f"b{bit}", "vss", NFET, 0.42, 0.5))
        out.append(mos(f"xmsp{bit}", "m_p", f"t{bit}_b", f"b{bit}", "vss", NFET, 0.42, 0.5))
    out += ["* the fixed half LSB always sinks from m_p, so mid-scale is balanced; the pair matches the",
            "* others so that both M nodes see the same switches",
            mos("xmsfix_p", "m_p", "vdd", "bfix", "vss", NFET, 0.42, 0.5),
            mos("xmsfix_n", "m_n", "vss", "bfix", "vss", NFET, 0.42, 0.5), ""]

    out += ["* bit inverters, long channels for power-down leakage"]
    for bit in range(BITS):
        out.append(mos(f"xminv{bit}_n", f"t{bit}_b", f"t{bit}", "vss", "vss", NFET, 0.42, 0.5))
        out.append(mos(f"xminv{bit}_p", f"t{bit}_b", f"t{bit}", "vdd", "vdd", PFET, 0.84, 0.5))
    for bit in range(BITS):
        out.append(f"ct{bit}_b t{bit}_b vss 2f")
    out += ["", ".ends trim_dac"]
    return "\n".join(out) + "\n"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "circuits", "trim_dac.spice")
    if len(sys.argv) > 1:
        path = sys.argv[1]
    with open(path, "w") as handle:
        handle.write(netlist())


if __name__ == "__main__":
    main()
