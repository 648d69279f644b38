import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=1u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X3 a b g vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X5 a g vss cap_cmim l=11.52u w=11.52u
Cw0 a b 1.5e-15
.ends cell
"""


def devices(text):
    found = {}
    for line in merge_fingers.joined_lines(text):
        device = merge_fingers.mos_device(line)
        if device:
            name, nets, model, params = device
            found[name] = (nets, model, params)
    return found


def test_parallel_fingers_merge_with_summed_sizes():
    merged = devices(merge_fingers.merge(NETLIST))
    nets, model, params = merged["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert params["ng"] == "3"
    assert merge_fingers.value(params["w"]) == pytest.approx(12e-6)
    # X1 is turned round: its drain area 0.76p lies on net b, the group's source
    assert merge_fingers.value(params["ad"]) == pytest.approx(2.26e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(2.26e-12)
    assert merge_fingers.value(params["ps"]) == pytest.approx(12.38e-6)
    assert "X1" not in merged and "X2" not in merged


FINGERS = ["X0 a g b vss sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=4u l=1u",
           "X1 b g a vss sg13_hv_nmos ad=5p pd=5u as=7p ps=7u w=4u l=1u"]


@pytest.mark.parametrize("first", [0, 1])
def test_turned_finger_keeps_its_junctions_on_their_nets(first):
    body = [FINGERS[first], FINGERS[1 - first]]
    text = "\n".join([".subckt cell a b g vss", *body, ".ends cell"]) + "\n"
    (nets, model, params), = devices(merge_fingers.merge(text)).values()
    get = lambda key: merge_fingers.value(params[key])  # noqa: E731
    found = {nets[0]: (get("ad"), get("pd")), nets[2]: (get("as"), get("ps"))}
    # net a: X0's drain (1p) and X1's source (7p); net b: X0's source (2p) and X1's drain (5p)
    assert found["a"] == (pytest.approx(8e-12), pytest.approx(8e-6))
    assert found["b"] == (pytest.approx(7e-12), pytest.approx(7e-6))


def test_other_gate_or_model_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert merged["X3"][2]["ng"] == "1"
    assert merge_fingers.value(merged["X3"][2]["w"]) == pytest.approx(4e-6)
    assert merged["X4"][1] == "sg13_lv_nmos"
    assert len(merged) == 3


def test_other_lines_are_copied():
    text = merge_fingers.merge(NETLIST)
    assert "X5 a g vss cap_cmim l=11.52u w=11.52u" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt cell a b g vss"


def test_continuation_lines_are_joined():
    text = "X0 a g b vss sg13_lv_pmos w=2u\n+ l=0.13u\n"
    merged = devices(merge_fingers.merge(text))
    assert merge_fingers.value(merged["X0"][2]["l"]) == pytest.approx(0.13e-6)


@pytest.mark.parametrize("line", [
    "X0 a g b sg13_hv_nmos w=4u l=1u",
    "X0 a g b vss sg13_hv_nmos w=4q l=1u",
    "X0 a g b vss sg13_hv_nmos l=1u",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(line + "\n")


def test_missing_or_empty_file_fails(tmp_path):
    out = tmp_path / "out.spice"
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(out)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert merge_fingers.main(["merge_fingers.py", str(empty), str(out)]) == 1
    assert not out.exists()
