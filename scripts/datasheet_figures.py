"""Writes the datasheet's generated tables from the last `signoff run signoff/driver.toml`."""

import csv
import datetime
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/driver.toml"
RUN = "build/signoff/driver"
FLOOR_RUN = "build/signoff/design.sim.thd_floor/spec/thd_floor/tt"
FLOOR_INPUTS = ["benches/thd_floor.sp", "benches/measure.py", "design/design.toml"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# by bench name prefix, first match wins
COMMAND_SOURCES = [("sequencer_flow", "routed netlist"), ("sequencer", "RTL in Icarus"), ("model", "model"),
                   ("trim_record", "model")]
# what the project's own commands read besides the words of their command lines: the model, the logic
# and its flow, the decks of the model and trim-record benches, their testbenches and the model bench,
# which the trim record imports
COMMAND_READS = ["model", "logic", "flow", "benches/model", "benches/trim_record", "tests/cases",
                 "tests/sequencer_bench.sh", "scripts/model_bench.py"]
# what make merged reads to write the merged netlists, besides each merged leaf's own configuration
LAYOUT_READS = ["layout", "Makefile", "scripts/merge_fingers.py"]
NOISE_FIGURES = ["vn_nv", "vn_feedback_nv", "vn_amplifier_nv", "vn_bench_nv",
                 "vout_uv", "vout_feedback_uv", "vout_amplifier_uv", "vout_bench_uv"]
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)\b")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(Exception):
    pass


def path_of(name):
    return os.path.join(ROOT, name)


def read_text(name):
    path = path_of(name)
    if not os.path.isfile(path):
        raise DatasheetError(f"no file {name}")
    with open(path) as handle:
        return handle.read()


def read_toml(name):
    try:
        return tomllib.loads(read_text(name))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{name}: {error}") from None


def read_values(text, name="values.csv"):
    """Figures of each row as (where, value, unit) in the order of the file."""
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{name}: expected the columns {VALUES_HEADER}, found {header}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{name}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{name}:{number}: value {value!r} is not a number") from None
        if not row or not where:
            raise DatasheetError(f"{name}:{number}: empty row or corner")
        values.setdefault(row, []).append((where, number_value, unit))
    return values


def read_printed(text, names, name):
    """Figures that a run printed as 'name = number', all of names required."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{name}: {line.strip()!r} is not a number") from None
    missing = [figure for figure in names if figure not in found]
    if missing:
        raise DatasheetError(f"{name}: no {', '.join(missing)}")
    return found


def verdicts(report):
    """Verdict and pending reason of every row that the run judged, as signoff gave them."""
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError):
        raise DatasheetError("report.json has no spec check with items and notes") from None
    found = {}
    for item in items:
        status = {"pass": "met", "fail": "missed", "error": "not measured"}.get(item.get("status"))
        if status is None or "name" not in item:
            raise DatasheetError(f"report.json: unread spec item {item}")
        found[item["name"]] = (status, item.get("pending"), item.get("text", ""))
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            status = {"measured": "no limit"}.get(match.group(2), match.group(2))
            found[match.group(1)] = (status, None, note)
    return found


def worst(row, figures):
    """The worst (where, value, unit) by the row's sense; a reported row's worst is its largest."""
    if "min" in row and "max" not in row:
        return min(figures, key=lambda figure: figure[1])
    return max(figures, key=lambda figure: figure[1])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "none, reported"


def row_class(row):
    return "stretch" if row.get("stretch") else "binding"


def deck_cells(deck, cells, read=read_text):
    """Library cells that a deck instantiates, through the circuits it includes."""
    seen, pending, used = set(), [deck], set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        for line in read(name).splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include" and len(words) > 1:
                included = words[1].strip("\"'").replace("$ROOT/", "")
                if included.startswith("circuits/"):
                    pending.append(included)
            elif words[0][0].lower() == "x":
                names = [word for word in words[1:] if "=" not in word]
                if names and names[-1] in cells:
                    used.add(names[-1])
    return used


def sources(config, rows, read=read_text):
    """Where each bench's figures come from: the model, the logic, or the transistors of the
    configured cells, extracted where a cell has a layout."""
    cells = set(config.get("library", {}).get("cells", []))
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    found = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        command = [source for prefix, source in COMMAND_SOURCES if bench.startswith(prefix)]
        if command:
            found[bench] = command[0]
        elif bench not in benches:
            raise DatasheetError(f"row {row['name']}: no bench {bench} in {CONFIG}")
        elif "deck" not in benches[bench]:
            raise DatasheetError(f"row {row['name']}: bench {bench} is a command of unknown kind")
        else:
            used = deck_cells(benches[bench]["deck"], cells, read)
            if used and used <= drawn:
                found[bench] = "extracted"
            elif used & drawn:
                found[bench] = "partly extracted"
            else:
                found[bench] = "schematic"
    return found


def check_extracted(config, read=read_text):
    """The source column rests on the configuration, so the run's own netlists must show that each
    drawn cell was simulated as Magic extracted it, or with Magic's fingers merged by make merged."""
    for cell in config.get("cell", []):
        if not cell.get("layout"):
            continue
        name = f"{RUN}/netlists/{cell['name']}.spice"
        lines = read(name).splitlines()
        merged = f"build/merged/{cell['name']}.spice"
        if cell.get("extracted") not in (None, merged):
            raise DatasheetError(f"{cell['name']}: the extraction {cell['extracted']} is not the merged one, {merged}")
        mark = "extracted by the project" if cell.get("extracted") else "extracted by Magic"
        if not lines or mark not in lines[0]:
            raise DatasheetError(f"{name}: not an extracted netlist, so the mark 'extracted' would be wrong")


def file_hash(name):
    digest = hashlib.sha256()
    with open(path_of(name), "rb") as handle:
        digest.update(handle.read())
    return digest.hexdigest()


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def commit_of(paths):
    """The last commit that changed any of the paths, which must be unchanged since."""
    changed = git("status", "--porcelain", "--", *paths)
    if changed:
        raise DatasheetError(f"the run's inputs differ from the last commit:\n{changed}")
    commit = git("log", "-1", "--format=%h", "--", *paths)
    if not commit:
        raise DatasheetError(f"no commit holds {', '.join(paths)}")
    return commit


def run_inputs(report, config):
    """Tracked inputs of the run, checked against the hashes that signoff recorded."""
    try:
        recorded = report["inputs"]
    except KeyError:
        raise DatasheetError("report.json lists no inputs") from None
    paths = [CONFIG, "signoff/driver.limits.toml", "signoff/pending"]
    for name, digest in recorded.items():
        if name.startswith("build/"):
            continue
        if not os.path.isfile(path_of(name)) or file_hash(name) != digest:
            raise DatasheetError(f"{name} has changed since the run: run signoff run {CONFIG} again")
        paths.append(name)
    for bench in config.get("bench", []):
        for word in shlex.split(bench.get("post", "") + " " + bench.get("command", "")):
            if os.path.isfile(path_of(word)) and word not in paths:
                paths.append(word)
    merged = [f"signoff/{cell['name']}.toml" for cell in config.get("cell", []) if cell.get("extracted")]
    return paths + COMMAND_READS + (LAYOUT_READS + merged if merged else [])


def figure_table(rows, values, judged, source_of):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 34 12 10 12 16 9 12", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Corner", "     - Verdict",
             "     - Class", "     - Source"]
    for row in rows:
        name = row["name"]
        if name not in judged:
            raise DatasheetError(f"row {name} has no verdict in report.json")
        status, pending, _ = judged[name]
        figures = values.get(name, [])
        if figures:
            where, value, unit = worst(row, figures)
            shown = f"{value:.5g} {unit}".strip()
        elif pending:
            where, shown = "", "not in this run"
        elif status == "not measured":
            where, shown = "", "not measured"
        else:
            raise DatasheetError(f"row {name} has no figure in values.csv and is not pending")
        verdict = f"pending: {pending}" if pending else status
        lines += [f"   * - ``{name}``", f"     - {row.get('about', '')}", f"     - {limit_text(row)}",
                  f"     - {shown}", f"     - {where}", f"     - {verdict}", f"     - {row_class(row)}",
                  f"     - {source_of[row['figure'].split('.')[0]]}"]
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv has rows that no configuration holds: {', '.join(unknown)}")
    return lines


def noise_table(corners, read=read_text):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Input, total (nV/rtHz)", "     - Rin and Rf", "     - Amplifier",
             "     - Testbench resistors", "     - Output, total (uVrms)", "     - Rin and Rf", "     - Amplifier",
             "     - Testbench resistors"]
    for corner in corners:
        name = f"{RUN}/spec/noise/{corner}/run.log"
        found = read_printed(read(name), NOISE_FIGURES, name)
        lines.append(f"   * - {corner}")
        lines += [f"     - {found[figure]:.1f}" for figure in NOISE_FIGURES]
    return lines


def generate():
    config = read_toml(CONFIG)
    limits = read_toml(config.get("include", ""))
    rows = limits.get("spec", []) + config.get("spec", [])
    corners = [corner["name"] for corner in limits.get("corner", [])]
    values_name = f"{RUN}/spec/values.csv"
    values = read_values(read_text(values_name), values_name)
    try:
        report = json.loads(read_text(f"{RUN}/report.json"))
    except ValueError as error:
        raise DatasheetError(f"{RUN}/report.json: {error}") from None
    judged = verdicts(report)
    check_extracted(config)
    source_of = sources(config, rows)
    commit = commit_of(run_inputs(report, config))
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path_of(values_name)), datetime.timezone.utc)
    run = f"``signoff run {CONFIG}`` on {stamp:%Y-%m-%d} with the inputs of commit {commit}"

    floor_name = f"{FLOOR_RUN}/post.log"
    floor = read_printed(read_text(floor_name), ["thd_dbc", "fundamental_vpp"], floor_name)
    floor_commit = commit_of(FLOOR_INPUTS)
    if "thd" not in values:
        raise DatasheetError("values.csv has no thd row")
    thd_where, thd_value, _ = values["thd"][0]

    lines = [f".. generated by scripts/datasheet_figures.py (make datasheet) from {values_name} of "
             f"signoff run {CONFIG}, inputs of commit {commit}; do not edit", "",
             ".. figures-start", "",
             f"Figures from {run} (``{values_name}``).", ""]
    lines += figure_table(rows, values, judged, source_of)
    lines += ["", ".. figures-end", "", ".. noise-start", "",
              f"Noise from the noise bench of the same run, {run}.", ""]
    lines += noise_table(corners)
    lines += ["", ".. noise-end", "", ".. thd-start", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - THD", "     - Corner", "     - Run",
              "   * - driver (thd)", f"     - {thd_value:.1f} dBc", f"     - {thd_where}", f"     - {run}",
              "   * - linear network (thd_floor)", f"     - {floor['thd_dbc']:.1f} dBc", "     - tt",
              f"     - ``signoff sim design/design.toml thd_floor --corner tt`` with the inputs of commit {floor_commit}",
              "", ".. thd-end", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: datasheet_figures.py OUTPUT.rst", file=sys.stderr)
        return 2
    try:
        text = generate()
    except DatasheetError as error:
        print(f"datasheet_figures.py: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
