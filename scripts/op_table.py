"""Runs the op bench at each corner given and prints the headroom table as reStructuredText."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
from make_nodesets import last_point, rest_point  # noqa: E402
from make_op_bench import DEVICES, NODES, OFF_DEVICES  # noqa: E402
from signoff_sim import sim  # noqa: E402

FIGURE = re.compile(r"^(op_\w+) = (-?[0-9.eE+-]+)$")


def run(corner):
    _, folder = sim("design/design.toml", "op", corner, schematic=True)
    log = os.path.join(folder, "run.log")
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    expected = [f"op_{path.replace('.', '_')}_margin_mv" for path, _, _ in DEVICES]
    expected += [f"op_{path.replace('.', '_')}_off_na" for path, _, _ in OFF_DEVICES]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SystemExit(f"{corner}: missing {', '.join(missing)} in {log}")
    with open(log) as handle:
        figures["fallback"] = "Transient op started" in handle.read()
    operating = last_point(os.path.join(folder, "op.raw"))

    # the same nodes after 10 us of transient at rest
    settled = rest_point(corner, schematic=True)
    nodes = [name for name in settled if name.startswith("v(xdut.") and "#" not in name and name in operating]
    if len(nodes) < 50:
        raise SystemExit(f"{corner}: only {len(nodes)} driver nodes in both the op and the rest bench")
    worst = max(nodes, key=lambda name: abs(operating[name] - settled[name]))
    figures["nodes"] = len(nodes)
    figures["worst_node"] = worst[7:-1]
    figures["worst_mv"] = abs(operating[worst] - settled[worst]) * 1000
    return figures


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main(corners):
    results = {corner: run(corner) for corner in corners}
    print("Operating point")
    print("===============")
    print()
    print("Made by ``make op-table``, which runs ``signoff sim design/design.toml op --corner CORNER --schematic``")
    print("on the schematic at each corner. Margin is abs(VDS) - VDSsat of one device of each kind, in mV,")
    print("with VT beside it.")
    print()
    header = ["device"] + [f"{corner} margin / VT" for corner in corners]
    rows = []
    for path, _, label in DEVICES:
        name = path.replace(".", "_")
        rows.append([label] + [f"{results[c][f'op_{name}_margin_mv']:.0f} / {results[c][f'op_{name}_vth_mv']:.0f}" for c in corners])
    print(table(header, rows))
    print()
    header = ["node (mV)"] + list(corners)
    rows = [[label] + [f"{results[c].get(f'op_{label}_mv', float('nan')):.0f}" for c in corners] for _, label in NODES]
    print(table(header, rows))
    print()
    print("Devices that are off in normal operation and touch a high-impedance node are drawn at l = 0.5")
    print("or more, because a short device leaks across the node at ff and 125 C and the gain boost")
    print("multiplies the loss. Their drain currents at the operating point, in nA:")
    print()
    header = ["off device (nA)"] + list(corners)
    rows = []
    for path, _, label in OFF_DEVICES:
        name = path.replace(".", "_")
        rows.append([label] + [f"{results[c][f'op_{name}_off_na']:.3g}" for c in corners])
    print(table(header, rows))
    print()
    print("The operating point starts from the nodesets of ``benches/nodesets.inc``. The table below compares")
    print("every node of the driver with the same node after 10 us of transient at rest (the rest bench of")
    print("``design/design.toml``), and says whether ngspice fell back to its transient operating point.")
    print()
    header = ["corner", "nodes", "worst node", "difference (mV)", "transient fallback"]
    rows = [[c, results[c]["nodes"], results[c]["worst_node"], f"{results[c]['worst_mv']:.3f}",
             "yes" if results[c]["fallback"] else "no"] for c in corners]
    print(table(header, rows))


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
