"""Runs the shortest bench of each block at the crossing corners of design/design.toml and prints
the rows that each run judged, as reStructuredText. A bench that does not run is reported as such."""

import re
import subprocess
import sys

from signoff_sim import sim
CORNERS = [
    ("ss_cold_1v98", "ss, 1.98 V, -40 C, resistors and capacitors high"),
    ("ff_hot_1v98", "ff, 1.98 V, 125 C, resistors and capacitors low"),
    ("ff_rc_high", "ff, 1.98 V, -40 C, resistors and capacitors high"),
    ("ss_rc_low", "ss, 1.62 V, 125 C, resistors and capacitors low"),
    ("tt_mid", "tt, 1.70 V, 70 C, typical passives"),
]
BENCHES = [
    ("startup", "bias"),
    ("loop", "input stage, output stage and CMFB"),
    ("aux", "AuxN and AuxP"),
    ("settle", "whole driver"),
    ("wake", "sequencer and wake-up"),
    ("model", "real-number model against the transistors"),
]
ROW = re.compile(r"^row (\S+), (met|missed|not met|failed)[^:]*: (.*)$")


def run(bench, corner):
    result, _ = sim("design/design.toml", bench, corner, check=False)
    rows = []
    for line in result.stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows.append((match.group(1), match.group(2), match.group(3).split(" at ")[0]))
        elif line.startswith("row "):
            rows.append((line.split()[1].rstrip(","), "unparsed", line.strip()))
    if result.returncode != 0 or not rows:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        rows.append(("(bench)", "did not run", tail[0][:120]))
    return rows


def tree_commit():
    """The commit that the run simulated, marked when the working tree differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc/crossings.rst"], capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def main():
    print("Crossing corners")
    print("================")
    print()
    print("Made by ``make crossings``, which runs ``signoff sim design/design.toml BENCH --corner CORNER``")
    print("with the drawn cells extracted, for the shortest bench of each block. These runs are outside CI.")
    print(f"This table was made from the tree of commit {tree_commit()}.")
    print()
    print("=============  ==================================================")
    print("corner         process, supply, temperature, passives")
    print("=============  ==================================================")
    for name, text in CORNERS:
        print(f"{name:<13}  {text}")
    print("=============  ==================================================")
    print()
    misses = 0
    lines = []
    for corner, _ in CORNERS:
        for bench, block in BENCHES:
            for row, verdict, figure in run(bench, corner):
                if verdict != "met":
                    misses += 1
                lines.append((corner, bench, row, verdict, figure))
    widths = [max(len(str(line[index])) for line in lines + [("corner", "bench", "row", "verdict", "figure")])
              for index in range(5)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(("corner", "bench", "row", "verdict", "figure"), widths)))
    print(rule)
    for line in lines:
        print("  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    print(rule)
    print()
    print(f"Rows missed or not run: {misses}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
