"""Types out benches/op.sp: ngspice does not expand variables inside @device[param] probes."""

import os
import sys

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# stacked devices: (instance path under the amplifier, model, table label)
DEVICES = [
    ("xinput.xmtail", NFET, "input tail (R6)"),
    ("xinput.xminp", NFET, "input pair"),
    ("xinput.xminl1", PFET, "input load"),
    ("xinput.xmnp", PFET, "MN"),
    ("xinput.xmcnp", PFET, "MCN"),
    ("xinput.xmcpp", NFET, "MCP"),
    ("xinput.xmpp", NFET, "MP"),
    ("xinput.xmdp", NFET, "MP diode"),
    ("xinput.xmncp", PFET, "MN copy"),
    ("xinput.xmcmp", PFET, "CM current"),
    ("xoutput.xmopp", PFET, "MOP"),
    ("xoutput.xmonp", NFET, "MON"),
    ("xcmfb.xmtail", NFET, "CMFB tail"),
    ("xcmfb.xmcs", NFET, "CMFB pair"),
    ("xcmfb.xml1", PFET, "CMFB load"),
    ("xauxn.xmfol", NFET, "AuxN follower (R2)"),
    ("xauxn.xmfcas", PFET, "AuxN follower cascode (R2)"),
    ("xauxn.xmshunt", NFET, "AuxN shunt"),
    ("xauxn.xminp", NFET, "AuxN input"),
    ("xauxn.xmncp", NFET, "AuxN output cascode (R8)"),
    ("xauxn.xmnbp", NFET, "AuxN output sink (R8)"),
    ("xauxp.xmfol", PFET, "AuxP follower (R2)"),
    ("xauxp.xmfcas", NFET, "AuxP follower cascode (R2)"),
    ("xauxp.xmshunt", PFET, "AuxP shunt"),
    ("xauxp.xminp", PFET, "AuxP input"),
    ("xauxp.xmpcp", PFET, "AuxP output cascode (R8)"),
    ("xauxp.xmpbp", PFET, "AuxP output source (R8)"),
    ("xdac.xmcas_p", PFET, "trim DAC cascode (T7)"),
    ("xdac.xmu9", PFET, "trim DAC t9 source"),
]

# devices that are off in normal operation on a high-impedance node: (path, model, table label)
OFF_DEVICES = [
    ("xoutput.xmpdop", PFET, "o1 power-down pull-up"),
    ("xoutput.xmpdgp", NFET, "MON gate power-down pull-down"),
    ("xoutput.xmrsp", NFET, "Rlarge preset short"),
    ("xoutput.xmo1pn", NFET, "o1 preset switch, nfet"),
    ("xoutput.xmo1pp", PFET, "o1 preset switch, pfet"),
    ("xinput.xmshm", NFET, "M-node preset short"),
    ("xinput.xmshn", NFET, "input preset short, nfet"),
    ("xinput.xmshp", PFET, "input preset short, pfet"),
    ("xsense.xmin_pa", NFET, "sense input chopper switch"),
]

# nodes of the headroom table
NODES = [
    ("o1p", "o1p"),
    ("xp", "xp"),
    ("yp", "yp"),
    ("gcn_p", "gcn_p"),
    ("gcp_p", "gcp_p"),
    ("vref_hi", "vref_hi"),
    ("vref_lo", "vref_lo"),
    ("vpre", "vpre"),
    ("m_p", "m_p"),
    ("xinput.tail", "tail"),
    ("xauxn.p", "auxn_p"),
    ("xauxn.gs", "auxn_shunt_gate"),
    ("xauxp.p", "auxp_p"),
    ("xauxp.gs", "auxp_shunt_gate"),
]

HEAD = """operating point of the driver at rest, headroom of every stacked device
* typed out by scripts/make_op_bench.py
.include $ROOT/circuits/amplifier.spice
.include $ROOT/circuits/driver.spice
.include $ROOT/benches/trim_idle.inc
.include $ROOT/benches/nodesets.inc

vdd vdd 0 {vdd}
vpon pon 0 {vdd}
vpre pre 0 0

vcm src_cm 0 {vdd/2}
rsp src_cm inp 100
rsn src_cm inn 100

vocm ocm_src 0 {vdd/2}
rocm ocm_src vocm 1k

xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver

rswp outp samp 100
csp samp 0 10p
rswn outn samn 100
csn samn 0 10p

.control
op
set filetype=ascii
write op.raw
"""


def device_lines(path, model):
    name = path.replace(".", "_")
    probe = f"@m.xdut.xamp.{path}.m{model}"
    return [
        f"let vds = abs({probe}[vds])",
        f"let vdsat = abs({probe}[vdsat])",
        f"let {name}_margin_mv = (vds - vdsat) * 1000",
        f"let {name}_vth_mv = abs({probe}[vth]) * 1000",
        f'echo "op_{name}_margin_mv = ${name}_margin_mv"'.replace("$", "$&"),
        f'echo "op_{name}_vth_mv = ${name}_vth_mv"'.replace("$", "$&"),
    ]


def off_lines(path, model):
    name = path.replace(".", "_")
    return [
        f"let {name}_off_na = abs(@m.xdut.xamp.{path}.m{model}[id]) * 1e9",
        f'echo "op_{name}_off_na = $&{name}_off_na"',
    ]


def main(out):
    lines = [HEAD]
    for path, model, _ in DEVICES:
        lines += device_lines(path, model)
    for path, model, _ in OFF_DEVICES:
        lines += off_lines(path, model)
    for path, label in NODES:
        variable = "node_" + label
        lines.append(f"let {variable} = v(xdut.xamp.{path}) * 1000")
        lines.append(f'echo "op_{label}_mv = $&{variable}"')
    lines += [".endc", ".end", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "benches", "op.sp"))
