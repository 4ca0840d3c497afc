import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import make_trim_dac  # noqa: E402


def test_committed_netlist_is_the_generated_one():
    with open(os.path.join(ROOT, "circuits", "trim_dac.spice")) as handle:
        assert handle.read() == make_trim_dac.netlist()


def half_lsb_weights(text):
    """half-LSB fingers or units behind each steered node, one unit being 32 fingers"""
    weights = {}
    for node in re.findall(r"^x\w+_0 (b\d|bfix) ng ", text, re.M):
        weights[node] = weights.get(node, 0) + 32
    for node in re.findall(r"^xmf_\w+ (b\d|bfix) ng lsb ", text, re.M):
        weights[node] = weights.get(node, 0) + 1
    return weights


def test_binary_weights_and_balanced_mid_scale():
    weights = half_lsb_weights(make_trim_dac.netlist())
    assert weights["b0"] == 1
    assert [weights[f"b{bit}"] for bit in range(1, 10)] == [2 ** bit for bit in range(1, 10)]
    # mid-scale: t9 alone on m_n, the rest and the fixed half LSB on m_p
    assert weights["b9"] == sum(weights[f"b{bit}"] for bit in range(9)) + weights["bfix"]


def test_every_steered_node_has_one_switch_per_m_node():
    text = make_trim_dac.netlist()
    for node in ["b0", "b5", "b9", "bfix"]:
        drains = re.findall(rf"^xms\w+ (m_p|m_n) \S+ {node} ", text, re.M)
        assert sorted(drains) == ["m_n", "m_p"]


def test_a_missing_unit_changes_the_weights():
    text = make_trim_dac.netlist().replace("xmu9_16_0 b9 ng", "xmu9_16_0 bx ng")
    weights = half_lsb_weights(text)
    assert weights["b9"] != 512
