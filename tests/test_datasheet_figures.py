import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_figures as sheet  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "datasheet_figures.py")
HEADER = "row,where,value,unit,netlist\n"


def test_values_are_read_by_row():
    text = HEADER + "settling,tt,99.274,ns,schematic\nsettling,ss_cold,121.794,ns,schematic\n" \
        'offset_sigma,"tt, sigma of 30 samples",2.08,mV,schematic\n'
    values = sheet.read_values(text)
    assert values["settling"] == [("tt", 99.274, "ns"), ("ss_cold", 121.794, "ns")]
    assert values["offset_sigma"] == [("tt, sigma of 30 samples", 2.08, "mV")]


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nsettling,tt,99.2,ns\n",
    HEADER + "settling,tt,fast,ns,schematic\n",
    HEADER + "settling,tt,99.2,ns\n",
    HEADER + ",tt,99.2,ns,schematic\n",
    "",
])
def test_garbled_values_fail(text):
    with pytest.raises(sheet.DatasheetError):
        sheet.read_values(text)


@pytest.mark.parametrize("first, second", [(121.8, 93.9), (93.9, 121.8)])
def test_worst_of_a_max_row_in_both_orders(first, second):
    figures = [("a", first, "ns"), ("b", second, "ns")]
    assert sheet.worst({"max": 200}, figures)[1] == 121.8
    assert sheet.worst({}, figures)[1] == 121.8


@pytest.mark.parametrize("first, second", [(64.9, 71.4), (71.4, 64.9)])
def test_worst_of_a_min_row_in_both_orders(first, second):
    figures = [("a", first, "deg"), ("b", second, "deg")]
    where, value, _ = sheet.worst({"min": 60}, figures)
    assert value == 64.9
    assert where == ("a" if first == 64.9 else "b")


def test_limits_and_classes():
    assert sheet.limit_text({"max": 200, "unit": "ns"}) == "at most 200 ns"
    assert sheet.limit_text({"min": -1.5, "unit": "dB"}) == "at least -1.5 dB"
    assert sheet.limit_text({"unit": "uVrms"}) == "none, reported"
    assert sheet.row_class({"max": -80, "stretch": True}) == "stretch"
    assert sheet.row_class({"max": 5}) == "binding"


def report(items, notes=()):
    return {"checks": {"spec": {"items": items, "notes": list(notes)}}}


def test_verdicts_from_items_and_stretch_notes():
    found = sheet.verdicts(report(
        [{"name": "settling", "status": "pass", "text": ""},
         {"name": "model_settling_agreement", "status": "fail", "text": "", "pending": "not built"}],
        ["stretch row thd, missed on the schematic: -70 dBc (at most -80) at tt",
         "stretch row input_noise, measured on the schematic: 66.5 nV/rtHz (no limit) at tt",
         "quiescent_current: the specification sets quiescent current at typical"]))
    assert found["settling"][:2] == ("met", None)
    assert found["model_settling_agreement"][:2] == ("missed", "not built")
    assert found["thd"][0] == "missed"
    assert found["input_noise"][0] == "no limit"
    assert "quiescent_current" not in found


def test_unknown_item_status_fails():
    with pytest.raises(sheet.DatasheetError):
        sheet.verdicts(report([{"name": "settling", "status": "maybe"}]))
    with pytest.raises(sheet.DatasheetError):
        sheet.verdicts({"checks": {}})


def test_printed_figures():
    text = "vn_nv = 66.5\nvn_feedback_nv = 36.5\nnoise of the driver\n"
    assert sheet.read_printed(text, ["vn_nv", "vn_feedback_nv"], "run.log") == {"vn_nv": 66.5, "vn_feedback_nv": 36.5}
    with pytest.raises(sheet.DatasheetError):
        sheet.read_printed(text, ["vn_nv", "vn_amplifier_nv"], "run.log")
    with pytest.raises(sheet.DatasheetError):
        sheet.read_printed("vn_nv = nan?\n", ["vn_nv"], "run.log")


FILES = {
    "benches/settle.sp": ".include $ROOT/circuits/driver.spice\nxdut vdd 0 a b c d e f g driver\n",
    "benches/startup.sp": ".include $ROOT/circuits/bias.spice\nxbias vdd 0 en n p bias\n",
    "circuits/driver.spice": ".subckt driver a b\n.include $ROOT/circuits/amplifier.spice\nxamp a b amplifier\n.ends\n",
    "circuits/amplifier.spice": ".subckt amplifier a b\nxbias a b bias\nxinput a b input_stage w=1\n.ends\n",
    "circuits/bias.spice": ".subckt bias a b\nxm1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
}
CONFIG = {
    "library": {"cells": ["bias", "input_stage"]},
    "cell": [{"name": "input_stage", "layout": "build/gds/input_stage.gds"}],
    "bench": [{"name": "settle", "deck": "benches/settle.sp"}, {"name": "startup", "deck": "benches/startup.sp"},
              {"name": "odd", "command": "bash odd.sh"}],
}


def read_files(name):
    if name not in FILES:
        raise sheet.DatasheetError(f"no file {name}")
    return FILES[name]


def test_cells_through_included_circuits():
    cells = {"bias", "input_stage"}
    assert sheet.deck_cells("benches/settle.sp", cells, read_files) == {"bias", "input_stage"}
    assert sheet.deck_cells("benches/startup.sp", cells, read_files) == {"bias"}


def test_sources_from_the_configuration():
    rows = [{"name": "settling", "figure": "settle.settle_ns"}, {"name": "start", "figure": "startup.enable_start_ns"},
            {"name": "agreement", "figure": "model.settle_error_pct"},
            {"name": "reset", "figure": "sequencer.reset_unknowns"},
            {"name": "route", "figure": "sequencer_flow.route_violations"},
            {"name": "record", "figure": "model_record.error_lsb"}]
    found = sheet.sources(CONFIG, rows, read_files)
    assert found == {"settle": "partly extracted", "startup": "schematic", "model": "model",
                     "sequencer": "RTL in Icarus", "sequencer_flow": "routed netlist", "model_record": "model"}


def test_sources_all_drawn():
    config = dict(CONFIG, cell=[{"name": "input_stage", "layout": "build/gds/input_stage.gds"},
                                {"name": "bias", "layout": "build/gds/bias.gds"}])
    rows = [{"name": "settling", "figure": "settle.settle_ns"}, {"name": "start", "figure": "startup.enable_start_ns"}]
    assert sheet.sources(config, rows, read_files) == {"settle": "extracted", "startup": "extracted"}


@pytest.mark.parametrize("figure", ["absent.x_ns", "odd.x_ns"])
def test_unknown_benches_fail(figure):
    with pytest.raises(sheet.DatasheetError):
        sheet.sources(CONFIG, [{"name": "row", "figure": figure}], read_files)


def test_missing_deck_fails():
    config = dict(CONFIG, bench=[{"name": "settle", "deck": "benches/absent.sp"}])
    with pytest.raises(sheet.DatasheetError):
        sheet.sources(config, [{"name": "settling", "figure": "settle.settle_ns"}], read_files)


ROWS = [{"name": "settling", "figure": "settle.settle_ns", "max": 200, "unit": "ns", "about": "settling"},
        {"name": "agreement", "figure": "model.settle_error_pct", "max": 15, "unit": "%", "about": "model"}]
SOURCES = {"settle": "extracted", "model": "model"}


def test_table_shows_worst_and_pending():
    values = {"settling": [("tt", 99.3, "ns"), ("ss_cold", 121.8, "ns")]}
    judged = {"settling": ("met", None, ""), "agreement": ("missed", "the model is not built yet", "")}
    text = "\n".join(sheet.figure_table(ROWS, values, judged, SOURCES))
    assert "     - 121.8 ns\n     - ss_cold\n     - met\n     - binding\n     - extracted" in text
    assert "     - not in this run\n     - \n     - pending: the model is not built yet" in text


def test_row_without_figure_or_verdict_fails():
    judged = {"settling": ("met", None, ""), "agreement": ("missed", None, "")}
    with pytest.raises(sheet.DatasheetError):
        sheet.figure_table(ROWS, {"settling": [("tt", 99.3, "ns")]}, judged, SOURCES)
    with pytest.raises(sheet.DatasheetError):
        sheet.figure_table(ROWS, {"settling": [("tt", 99.3, "ns")]}, {"settling": ("met", None, "")}, SOURCES)


def test_unknown_row_in_values_fails():
    judged = {"settling": ("met", None, ""), "agreement": ("missed", "not built", "")}
    values = {"settling": [("tt", 99.3, "ns")], "stray": [("tt", 1.0, "")]}
    with pytest.raises(sheet.DatasheetError):
        sheet.figure_table(ROWS, values, judged, SOURCES)


def test_noise_table_needs_every_share():
    complete = "\n".join(f"{name} = 1.5" for name in sheet.NOISE_FIGURES)
    lines = sheet.noise_table(["tt"], lambda name: complete)
    assert lines.count("     - 1.5") == len(sheet.NOISE_FIGURES)
    with pytest.raises(sheet.DatasheetError):
        sheet.noise_table(["tt"], lambda name: complete.replace("vn_feedback_nv", "vn_other_nv"))


def test_missing_run_fails_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "ROOT", str(tmp_path))
    output = tmp_path / "figures.rst"
    assert sheet.main(["datasheet_figures.py", str(output)]) == 1
    assert not output.exists()


def test_command_line_needs_an_output():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert result.returncode != 0


def test_rows_that_gave_no_value():
    found = sheet.verdicts(report(
        [{"name": "trim_range", "status": "error", "text": "5 of 5 runs gave no value"}],
        ["stretch row trim_drift_hot, not measured: 5 of 5 runs gave no value: at tt"]))
    assert found["trim_range"][0] == "not measured"
    assert found["trim_drift_hot"][0] == "not measured"
    judged = {"settling": ("met", None, ""), "agreement": ("not measured", None, "")}
    text = "\n".join(sheet.figure_table(ROWS, {"settling": [("tt", 99.3, "ns")]}, judged, SOURCES))
    assert "     - not measured\n     - \n     - not measured" in text


def netlists(first_line):
    return lambda name: f"{first_line}\n.subckt bias vdd vss\n.ends\n"


def test_merged_extraction_counts_as_extracted():
    cell = {"name": "bias", "layout": "build/gds/bias.gds", "extracted": "build/merged/bias.spice"}
    sheet.check_extracted({"cell": [cell]}, read=netlists("* bias, extracted by the project"))
    plain = {"name": "bias", "layout": "build/gds/bias.gds"}
    sheet.check_extracted({"cell": [plain]}, read=netlists("* bias, extracted by Magic"))


@pytest.mark.parametrize("cell, first_line", [
    ({"name": "bias", "layout": "build/gds/bias.gds", "extracted": "build/merged/bias.spice"},
     "* bias, extracted by Magic"),
    ({"name": "bias", "layout": "build/gds/bias.gds", "extracted": "netlists/bias_by_hand.spice"},
     "* bias, extracted by the project"),
    ({"name": "bias", "layout": "build/gds/bias.gds"}, "* bias, extracted by the project"),
    ({"name": "bias", "layout": "build/gds/bias.gds"}, "* bias"),
])
def test_other_netlists_are_not_extracted(cell, first_line):
    with pytest.raises(sheet.DatasheetError):
        sheet.check_extracted({"cell": [cell]}, read=netlists(first_line))
