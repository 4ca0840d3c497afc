"""Input-referred offset of the driver, split by device.

Types out build/offset_split.sp, which shifts the threshold of every MOS of the core by 1 mV in turn
and prints the change of the input-referred offset. With --report it runs that bench through
signoff sim and weights each sensitivity with the device's threshold mismatch from the kit's
continuous models (delvto of sky130_fd_pr__nfet_01v8 and pfet_01v8), so the split is printed as
reStructuredText.
"""

import math
import os
import re
import sys

from signoff_sim import ROOT, sim
BLOCKS = [("xbias", "bias"), ("xinput", "input_stage"), ("xauxn", "aux_n"), ("xauxp", "aux_p"),
          ("xoutput", "output_stage"), ("xcmfb", "cmfb")]
DEVICE = re.compile(r"^(x\w+)\s.*\b(sky130_fd_pr__[np]fet_01v8)\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", re.I)
FIGURE = re.compile(r"^sens_(\w+) = (-?[0-9.eE+-]+)$")

# threshold mismatch per sqrt(um2), models_global.spice of the kit's continuous models
MISMATCH_MV_UM = {"sky130_fd_pr__nfet_01v8": 3.356, "sky130_fd_pr__pfet_01v8": 5.856}

GROUPS = [
    ("input pair", ["xinput.xminp", "xinput.xminm"]),
    ("first-stage loads", ["xinput.xminl1", "xinput.xminl2"]),
    ("stage-2 copies (MN)", ["xinput.xmnp", "xinput.xmnn"]),
    ("regulated cascodes", ["xinput.xmcnp", "xinput.xmcnn", "xinput.xmcpp", "xinput.xmcpn"]),
    ("class-AB sinks and diodes", ["xinput.xmpp", "xinput.xmpn", "xinput.xmdp", "xinput.xmdn"]),
    ("half copies and CM sources", ["xinput.xmncp", "xinput.xmncn", "xinput.xmcmp", "xinput.xmcmn"]),
]


def devices():
    found = []
    for instance, cell in BLOCKS:
        with open(os.path.join(ROOT, "circuits", f"{cell}.spice")) as handle:
            for line in handle:
                match = DEVICE.match(line.strip())
                if match:
                    name, model, width, length = match.groups()
                    found.append((f"{instance}.{name.lower()}", model, float(width), float(length)))
    return found


def sigma_mv(model, width, length):
    # the nfet's geometry terms scale the whole delvto, mismatch included; the pfet's do not
    sigma = MISMATCH_MV_UM[model] / math.sqrt(width * length)
    if model.startswith("sky130_fd_pr__nfet"):
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def deck():
    lines = [
        "offset of the driver split by device, from a 1 mV threshold shift of each MOS",
        "* typed out by scripts/offset_split.py",
        ".include $ROOT/circuits/amplifier.spice",
        ".include $ROOT/circuits/driver.spice",
        ".include $ROOT/benches/trim_idle.inc",
        ".include $ROOT/benches/nodesets.inc",
        "",
        "vdd vdd 0 {vdd}",
        "vpon pon 0 {vdd}",
        "vpre pre 0 0",
        "",
        "vcm src_cm 0 {vdd/2}",
        "rsp src_cm inp 100",
        "rsn src_cm inn 100",
        "",
        "vocm ocm_src 0 {vdd/2}",
        "rocm ocm_src vocm 1k",
        "",
        "xdut vdd 0 inp inn outp outn vocm pon pre trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 trim_t8 trim_t9 trim_t_half trim_on chop integrate latch decision driver",
        "",
        "rswp outp samp 100",
        "csp samp 0 10p",
        "rswn outn samn 100",
        "csn samn 0 10p",
        "",
        ".control",
        "* every new op opens a new plot, so the reference values are kept in variables",
        "op",
        "let vos0 = -(v(outp) - v(outn))",
        "set vos0 = \"$&vos0\"",
    ]
    for path, model, _, _ in devices():
        probe = f"@m.xdut.xamp.{path}.m{model}[delvto]"
        label = path.replace(".", "_")
        lines += [
            f"let base = {probe}",
            "set base = \"$&base\"",
            "let shifted = base + 1e-3",
            f"alter {probe} = $&shifted",
            "op",
            "let sens = -(v(outp) - v(outn)) - ($vos0)",
            f"echo \"sens_{label} = $&sens\"",
            f"alter {probe} = $base",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def report(corner):
    _, folder = sim("design/design.toml", "offset_split", corner, schematic=True)
    log = os.path.join(folder, "run.log")
    sens = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                sens[match.group(1)] = float(match.group(2)) / 1e-3
    rows = []
    for path, model, width, length in devices():
        label = path.replace(".", "_")
        if label not in sens:
            raise SystemExit(f"{corner}: no sensitivity for {path} in {log}")
        rows.append((path, abs(sens[label]) * sigma_mv(model, width, length)))
    total = math.sqrt(sum(value ** 2 for _, value in rows))
    grouped = {path for _, members in GROUPS for path in members}
    print("Offset split")
    print("============")
    print()
    print(f"Made by ``make offset-split``, which runs ``signoff sim design/design.toml offset_split --corner {corner}")
    print("--schematic`` and weights the change of the output for a 1 mV threshold shift of each MOS with that")
    print("device's threshold mismatch in the kit's continuous models. Figures are the input-referred sigma of")
    print("each group in mV and its share of the variance. Resistor mismatch is not included.")
    print()
    print("=============================  =========  ===========")
    print("devices                        sigma, mV  share, %")
    print("=============================  =========  ===========")
    for label, members in GROUPS:
        value = math.sqrt(sum(v ** 2 for p, v in rows if p in members))
        print(f"{label:<29}  {value:9.3f}  {100 * value ** 2 / total ** 2:11.1f}")
    rest = math.sqrt(sum(v ** 2 for p, v in rows if p not in grouped))
    print(f"{'all other MOS':<29}  {rest:9.3f}  {100 * rest ** 2 / total ** 2:11.1f}")
    print(f"{'total':<29}  {total:9.3f}  {100.0:11.1f}")
    print("=============================  =========  ===========")
    print()
    print("Largest single devices:")
    print()
    for path, value in sorted(rows, key=lambda row: -row[1])[:8]:
        print(f"- {path}: {value:.3f} mV")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--report":
        report(sys.argv[2] if len(sys.argv) > 2 else "tt")
    else:
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        with open(os.path.join(ROOT, "build", "offset_split.sp"), "w") as handle:
            handle.write(deck())
