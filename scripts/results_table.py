"""Runs the settle, loop and aux benches at the four corners, once with the drawn cells extracted and
once on the schematic (signoff sim ... --schematic), and prints the README's side-by-side table of
the worst figure of each row."""

import re
import sys

from signoff_sim import sim
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
ROWS = [
    ("settle", "settling", "settling, 1.6 V step", "ns", max),
    ("loop", "open_loop_gain", "DC open-loop gain", "dB", min),
    ("loop", "phase_margin_diff", "differential phase margin", "deg", min),
    ("loop", "phase_margin_cm", "common-mode phase margin", "deg", min),
    ("aux", "aux_n_phase_margin", "AuxN loop phase margin", "deg", min),
    ("aux", "aux_p_phase_margin", "AuxP loop phase margin", "deg", min),
    ("aux", "aux_n_doublet", "AuxN doublet settling", "ns", max),
    ("aux", "aux_p_doublet", "AuxP doublet settling", "ns", max),
]
ROW = re.compile(r"^row (\w+), \w[^:]*: (-?[0-9.eE+-]+) ")


def figures(bench, corner, schematic):
    result, _ = sim("signoff/driver.toml", bench, corner, schematic, check=False)
    found = {}
    for line in result.stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or not found:
        raise SystemExit(f"{' '.join(result.args)} gave no rows:\n{result.stdout}{result.stderr}")
    return found


def main():
    runs = {}
    for bench in sorted({row[0] for row in ROWS}):
        for corner in CORNERS:
            for schematic in (True, False):
                runs[bench, corner, schematic] = figures(bench, corner, schematic)
    print("| Figure | Limit | Schematic, worst (corner) | Extracted core, worst (corner) |")
    print("|---|---|---|---|")
    limits = {"settling": "200 ns", "open_loop_gain": "105 dB", "phase_margin_diff": "60 deg", "phase_margin_cm": "60 deg",
              "aux_n_phase_margin": "45 deg", "aux_p_phase_margin": "45 deg", "aux_n_doublet": "100 ns", "aux_p_doublet": "100 ns"}
    for bench, row, label, unit, worst in ROWS:
        cells = []
        for schematic in (True, False):
            values = {corner: runs[bench, corner, schematic][row] for corner in CORNERS}
            corner = worst(values, key=values.get)
            cells.append(f"{values[corner]:.1f} {unit} ({corner})")
        print(f"| {label} | {limits[row]} | {cells[0]} | {cells[1]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
