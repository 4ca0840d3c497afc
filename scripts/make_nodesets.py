"""Types out benches/nodesets.inc from the last point of the rest bench, a 10 us transient of the
driver at rest with its drawn cells extracted, at three corners of different supply. Every bench that instantiates the driver as
xdut includes it, so that its operating point starts near the settled state and converges without
ngspice's transient fallback. Each nodeset picks its value by the supply."""

import concurrent.futures
import os
import sys

from signoff_sim import ROOT, sim

CORNERS = ["ss_cold", "tt", "ff_cold"]



def last_point(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
    block = values[(points - 1) * count: points * count]
    if len(block) != count:
        raise SystemExit(f"{path}: expected {count} values at the last point, found {len(block)}")
    values = [float(block[0].split()[1])] + [float(line.split()[0]) for line in block[1:]]
    return dict(zip(names, values))


def kept(name):
    # nets of the driver, the amplifier and each leaf, not the inner nodes of kit devices
    if not name.startswith("v(xdut.") or "#" in name:
        return False
    path = name[2:-1].split(".")
    return len(path) == 2 or (path[1] == "xamp" and len(path) in (3, 4))


def rest_point(corner, schematic=False):
    """every node voltage at the end of the rest bench"""
    out = os.path.join("build", "signoff", f"nodesets.{corner}{'.schematic' if schematic else ''}")
    _, folder = sim("design/design.toml", "rest", corner, schematic, out=out)
    return last_point(os.path.join(folder, "rest.raw"))


def settled(corner, schematic=False):
    nodes = {name: value for name, value in rest_point(corner, schematic).items() if kept(name)}
    if len(nodes) < 40:
        raise SystemExit(f"rest bench at {corner}: only {len(nodes)} driver nodes")
    return nodes


def main():
    # only nets that the schematic and the extracted cells both have, because a nodeset on a missing
    # node is an error
    # the six runs are independent, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        extracted = {corner: pool.submit(settled, corner) for corner in CORNERS}
        plain = [pool.submit(settled, corner, True) for corner in CORNERS]
        states = {corner: future.result() for corner, future in extracted.items()}
        schematic = [future.result() for future in plain]
    names = sorted(set.intersection(*(set(state) for state in list(states.values()) + schematic)))
    # the driver as xdut, and its amplifier and feedback network as xamp and xfeedback in the loop and
    # aux benches, which open one pair of the amplifier's ports
    for filename, prefix, keep in (("nodesets.inc", "xdut.", lambda name: True),
                                   ("nodesets_amplifier.inc", "", lambda name: name.startswith("v(xdut.x"))):
        with open(os.path.join(ROOT, "benches", filename), "w") as handle:
            handle.write("* typed out by scripts/make_nodesets.py from the rest bench after 10 us at ss_cold, tt and ff_cold\n")
            handle.write("* the supply picks the set, and at 1.62 V the cold set serves the hot corner too\n")
            for name in filter(keep, names):
                low, typical, high = (states[corner][name] for corner in CORNERS)
                node = "v(" + prefix + name[len("v(xdut."):]
                handle.write(f".nodeset {node}={{vdd < 1.71 ? {low:.5f} : vdd < 1.89 ? {typical:.5f} : {high:.5f}}}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
