"""Every row of signoff/driver.toml, its worst figure with the leaves extracted (from the values of
the last signoff run, build/signoff/driver) beside the same row with every leaf on its schematic
(signoff sim ... --schematic of every transistor bench). Prints the README's side-by-side table."""

import csv
import os
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/driver.toml"
EXTRACTED = "build/signoff/driver"
SCHEMATIC = "build/signoff/driver_schematic"
# benches of the logic alone, which no netlist changes
LOGIC = {"sequencer", "sequencer_flow"}


def read_toml(name):
    with open(os.path.join(ROOT, name), "rb") as handle:
        return tomllib.load(handle)


def read_values(folder):
    name = os.path.join(ROOT, folder, "spec", "values.csv")
    if not os.path.exists(name):
        raise SystemExit(f"{name} is missing; run signoff run {CONFIG} (make signoff) first")
    found = {}
    with open(name, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{name}: row {record['row']} has no number ({record['value']})") from None
            found.setdefault(record["row"], []).append((value, record["where"], record["unit"]))
    return found


def worst(row, found):
    """the figure that stands nearest its limit, or the range of a row without one"""
    if row["name"] not in found:
        return "not run"
    values = found[row["name"]]
    unit = values[0][2]
    if "max" in row:
        value, where, _ = max(values)
    elif "min" in row:
        value, where, _ = min(values)
    else:
        low, high = min(values)[0], max(values)[0]
        return f"{low:.4g} to {high:.4g} {unit}"
    return f"{value:.4g} {unit} ({where})"


def limit(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "max" in row:
        return f"at most {row['max']} {unit}"
    if "min" in row:
        return f"at least {row['min']} {unit}"
    return "reported"


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "8"
    config = read_toml(CONFIG)
    rows = read_toml(config["include"]).get("spec", []) + config.get("spec", [])
    extracted = read_values(EXTRACTED)

    benches = [bench["name"] for bench in config["bench"] if bench["name"] not in LOGIC]
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "-j", jobs, "--out", SCHEMATIC]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    schematic = read_values(SCHEMATIC)
    if result.returncode != 0 and not schematic:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")

    print("| Row | Limit | Schematic, worst | Extracted, worst |")
    print("|---|---|---|---|")
    for row in rows:
        figure = row.get("figure", "")
        if figure.split(".")[0] in LOGIC or not figure:
            side = "logic, no netlist"
            print(f"| {row['name']} | {limit(row)} | {side} | {side} |")
            continue
        print(f"| {row['name']} | {limit(row)} | {worst(row, schematic)} | {worst(row, extracted)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
