import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers", "fingers.spice")


def merged_case():
    with open(CASE) as source:
        return list(merge_fingers.merge(source.read().splitlines()))


def transistors(lines):
    return [line.split() for line in lines if merge_fingers.is_transistor(line.split())]


def parameters(fields):
    return dict(item.split("=") for item in fields[6:])


def test_fingers_become_one_instance():
    devices = transistors(merged_case())
    assert [fields[0] for fields in devices] == ["X0", "X3", "X4"]
    fingers = parameters(devices[0])
    assert devices[0][1:6] == ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert fingers["m"] == "3" and fingers["mult"] == "3"
    assert float(fingers["ad"]) == pytest.approx((0.29 + 0.29 + 0.58) / 3)
    assert float(fingers["as"]) == pytest.approx((0.58 + 0.29 + 0.29) / 3)
    assert float(fingers["pd"]) == pytest.approx((2.58 + 2.58 + 5.16) / 3)


def test_other_lines_pass_through():
    lines = merged_case()
    assert "Cw0 out vss 5e-15" in lines
    assert lines[-1] == ".ends"
    assert parameters(transistors(lines)[2])["m"] == "1"


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="nf"):
        list(merge_fingers.merge([
            ".subckt one d g s b",
            "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2",
            ".ends",
        ]))


def operating_point(netlist, folder):
    deck = os.path.join(folder, "op.sp")
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    with open(deck, "w") as out:
        out.write("merged fingers against Magic's\n")
        out.write(f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt\n")
        out.write(f".include {netlist}\n")
        out.write("vdd vdd 0 1.8\nvin in 0 0.8\nxpair vdd 0 in out pair\n")
        out.write(".control\nop\nprint -i(vdd) v(out)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder,
                            timeout=300, check=True)
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    return float(values["-i(vdd)"]), float(values["v(out)"])


def test_merged_netlist_draws_the_same_current(tmp_path):
    merged = tmp_path / "merged.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_fingers.py"), CASE, str(merged)],
                   check=True)
    current, output = operating_point(CASE, str(tmp_path))
    merged_current, merged_output = operating_point(str(merged), str(tmp_path))
    assert current > 1e-6
    assert merged_current == pytest.approx(current, rel=1e-6)
    assert merged_output == pytest.approx(output, abs=1e-6)
