"""Places the drawn leaves of the amplifier as a chip team would floorplan the macro, and sizes the
wire estimates of the nets between leaves from it. Writes doc/placement.rst and doc/placement.png
(generated, run by make placement)."""

import os
import re
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# rows from the bottom up, leaves from left to right, each row's first starred leaf on the
# macro's axis. the sense cell lies under the input stage, turned so that its sp and sn reach
# the summing-node trunks at the stage's sides, and the trim DAC above it, between the M-node
# trunks and the output stage; ":flip" turns a leaf upside down, ":mirror" left to right
ROWS = [
    (["bias", "*trim_sense:flip"], "top"),
    (["aux_n", "*input_stage", "aux_p"], "bottom"),
    (["*trim_dac"], "bottom"),
    (["cmfb", "*output_stage"], "bottom"),
]
GAP_UM = 10.0

# a met3 trunk of 0.4 um over the substrate: 12.37 aF/um2 of area and 40.99 aF/um of fringe a side
# (Magic's sky130A rules), rounded up to 0.1 fF/um for the vias and the neighbours
WIRE_FF_PER_UM = 0.1
SUPPLIES = {"vdd", "vss"}
# pairs of amplifier ports that the driver joins, opened by the loop testbenches
JOINED = {"cm_out": "cm_ctrl", "gcn_n_gate": "gcn_n", "gcp_n_gate": "gcp_n"}

LABEL = (70, 5)
M3 = (70, 20)


def trunks(path):
    """the cell's bounding box and, for each labelled port, the met3 trunk under its label"""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    scale = layout.dbu
    box = cell.bbox()
    metal = layout.layer(*M3)
    found = {}
    for text in cell.shapes(layout.layer(*LABEL)).each():
        if not text.is_text():
            continue
        point = text.text_trans.disp
        for shape in cell.shapes(metal).each_overlapping(db.Box(point, point)):
            trunk = shape.bbox()
            found[text.text_string] = (trunk.center().x * scale, trunk.bottom * scale, trunk.top * scale)
            break
        else:
            raise SystemExit(f"{path}: label {text.text_string} lies on no met3 trunk")
    return (box.left * scale, box.bottom * scale, box.width() * scale, box.height() * scale), found


def ports_of(leaf):
    with open(os.path.join(ROOT, "circuits", f"{leaf}.spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == leaf:
            return words[2:]
    raise SystemExit(f"circuits/{leaf}.spice has no subcircuit {leaf}")


def instances():
    """leaf name and its nets, in port order, from the amplifier's netlist"""
    with open(os.path.join(ROOT, "circuits", "amplifier.spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    leaves = [entry.strip("*").partition(":")[0] for row, _ in ROWS for entry in row]
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in leaves:
            found[words[-1]] = words[1:-1]
    return found


def read(source, leaf):
    path = os.path.join(source, f"{leaf}.gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing; make layout draws it")
    return trunks(path)


def mirrored(shape):
    """the leaf turned about its vertical axis"""
    (left, bottom, w, h), ports = shape
    return (left, bottom, w, h), {name: (2 * left + w - px, low, high) for name, (px, low, high) in ports.items()}


def flipped(shape):
    """the leaf turned about its horizontal axis"""
    (left, bottom, w, h), ports = shape
    top = 2 * bottom + h
    return (left, bottom, w, h), {name: (px, top - high, top - low) for name, (px, low, high) in ports.items()}


def moved(shape, x, y):
    (left, bottom, w, h), ports = shape
    dx, dy = x - left, y - bottom
    return (x, y, w, h), {name: (px + dx, low + dy, high + dy) for name, (px, low, high) in ports.items()}


def leaf_shape(source, entry):
    leaf, _, turn = entry.strip("*").partition(":")
    shape = read(source, leaf)
    turns = {"": lambda found: found, "mirror": mirrored, "flip": flipped}
    if turn not in turns:
        raise SystemExit(f"{entry}: no such turn")
    return leaf, turns[turn](shape)


def place(source):
    placed = {}
    y = 0.0
    for row, align in ROWS:
        shapes = [leaf_shape(source, entry) for entry in row]
        anchor = [entry.startswith("*") for entry in row].index(True)
        widths = [shape[0][2] for _, shape in shapes]
        x = -widths[anchor] / 2 - sum(widths[:anchor]) - GAP_UM * anchor
        height = max(shape[0][3] for _, shape in shapes)
        for (leaf, shape), width in zip(shapes, widths):
            lift = height - shape[0][3] if align == "top" else 0.0
            placed[leaf] = moved(shape, x, y + lift)
            x += width + GAP_UM
        y += height + GAP_UM
    return placed


def span(pins):
    """half perimeter of the box that joins vertical trunks, each tapped at its best height"""
    xs = [pin[0] for pin in pins]
    lows = [pin[1] for pin in pins]
    highs = [pin[2] for pin in pins]
    return (max(xs) - min(xs)) + max(0.0, max(lows) - min(highs))


def nets(placed):
    joined = {}
    for leaf, connected in instances().items():
        names = ports_of(leaf)
        if len(names) != len(connected):
            raise SystemExit(f"{leaf}: {len(connected)} nets in the amplifier, {len(names)} ports")
        ports = placed[leaf][1]
        for port, net in zip(names, connected):
            if net in SUPPLIES:
                continue
            if port not in ports:
                raise SystemExit(f"{leaf}: port {port} has no labelled trunk")
            joined.setdefault(JOINED.get(net, net), []).append((leaf, ports[port]))
    return {net: pins for net, pins in joined.items() if len(pins) > 1}


def picture(placed, extent, target):
    figure, axes = plt.subplots(figsize=(6.4, 6.4 * extent[3] / extent[2] + 0.6), dpi=100)
    for leaf, ((x, y, w, h), _) in placed.items():
        axes.add_patch(plt.Rectangle((x, y), w, h, fill=True, facecolor="#dde6f0", edgecolor="#1f3b5c"))
        axes.text(x + w / 2, y + h / 2, f"{leaf}\n{w:.0f} x {h:.0f}", ha="center", va="center", fontsize=8)
    left, bottom, width, height = extent
    axes.add_patch(plt.Rectangle((left, bottom), width, height, fill=False, edgecolor="black", linestyle="--"))
    axes.set_xlim(left - 10, left + width + 10)
    axes.set_ylim(bottom - 10, bottom + height + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"amplifier placement, {width:.0f} x {height:.0f} um = {width * height / 1e6:.3f} mm2", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds")
    placed = place(source)
    boxes = [shape[0] for shape in placed.values()]
    left = min(b[0] for b in boxes)
    bottom = min(b[1] for b in boxes)
    right = max(b[0] + b[2] for b in boxes)
    top = max(b[1] + b[3] for b in boxes)
    extent = (left, bottom, right - left, top - bottom)
    picture(placed, extent, os.path.join(ROOT, "doc", "placement.png"))

    lines = [
        ".. generated by layout/place_driver.py (make placement); do not edit",
        "",
        "Placement of the leaves",
        "=======================",
        "",
        f"The leaves are placed in rows with {GAP_UM:.0f} um between them for the wiring. The amplifier takes "
        f"{extent[2]:.0f} x {extent[3]:.0f} um ({extent[2] * extent[3] / 1e6:.3f} mm2).",
        "",
        "Each net between leaves is estimated as the half perimeter of the box that joins its met3 trunks, "
        f"at {WIRE_FF_PER_UM} fF/um, and circuits/amplifier.spice carries that capacitance on the net.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Net",
        "     - Leaves",
        "     - Length (um)",
        "     - Estimate (fF)",
    ]
    for net, pins in sorted(nets(placed).items()):
        length = span([pin for _, pin in pins])
        lines += [f"   * - {net}", f"     - {', '.join(sorted({leaf for leaf, _ in pins}))}",
                  f"     - {length:.0f}", f"     - {max(1, round(length * WIRE_FF_PER_UM))}"]
    with open(os.path.join(ROOT, "doc", "placement.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
