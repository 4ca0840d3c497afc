"""Merge the parallel fingers of a Magic-extracted netlist into one instance each.

Magic writes every finger of a drawn transistor as a device of its own, so the output stage's
384 fingers cost 384 model evaluations a time step. Fingers with the same model, width, length
and nets are one device with m set to their count, and mult set alike, so that the kit's
mismatch term, which scales with 1/sqrt(l*w*mult), draws once with the spread of the whole
device. Drain and source are ordered by net name, their areas and perimeters follow them, and
the merged device takes the mean of each. Wiring capacitors, resistors and MIM capacitors pass
through unchanged.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import sys
from collections import OrderedDict

GEOMETRY = ("ad", "pd", "as", "ps")


def is_transistor(fields):
    return len(fields) > 5 and fields[0][0] in "Xx" and "fet_" in fields[5]


def parse(fields):
    values = dict(item.split("=", 1) for item in fields[6:])
    unknown = set(values) - set(GEOMETRY) - {"w", "l", "m"}
    if unknown:
        raise ValueError(f"unexpected parameters {sorted(unknown)} in: {' '.join(fields)}")
    drain, gate, source, bulk = fields[1:5]
    geometry = {key: float(values[key]) for key in GEOMETRY}
    if source < drain:
        drain, source = source, drain
        geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
        geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
    key = (fields[5], drain, gate, source, bulk, values["w"], values["l"])
    return key, fields[0], int(values.get("m", "1")), geometry


def merged_lines(groups):
    for (model, drain, gate, source, bulk, width, length), devices in groups.items():
        count = sum(multiple for _, multiple, _ in devices)
        mean = {key: sum(multiple * geometry[key] for _, multiple, geometry in devices) / count
                for key in GEOMETRY}
        name = devices[0][0]
        geometry = " ".join(f"{key}={mean[key]:.6g}" for key in GEOMETRY)
        yield (f"{name} {drain} {gate} {source} {bulk} {model} {geometry} "
               f"w={width} l={length} m={count} mult={count}")


def merge(lines):
    groups = OrderedDict()
    for line in lines:
        fields = line.split()
        if is_transistor(fields):
            key, name, multiple, geometry = parse(fields)
            groups.setdefault(key, []).append((name, multiple, geometry))
            continue
        if fields and fields[0].lower() == ".ends":
            yield from merged_lines(groups)
            groups = OrderedDict()
        yield line
    if groups:
        raise ValueError("transistors after the last .ends")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    with open(sys.argv[2], "w") as target:
        target.write(f"* {sys.argv[1]} with parallel fingers merged, written by scripts/merge_fingers.py\n")
        for line in merge(lines):
            target.write(line + "\n")


if __name__ == "__main__":
    main()
