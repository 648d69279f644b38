import re

import pytest

from decks import case_text, run_deck


PINS = ["q0", "q1", "q2", "q3", "q4", "q5", "qf0", "qf1", "kick"]


def run_case(tmp_path, delays=None, drop=None):
    text = case_text("gate_skew_lines.sp", "gate_skew.sp")
    if delays is not None:
        text = re.sub(r"^\.param td0=.*$", ".param " + " ".join(f"td{i}={d}p" for i, d in enumerate(delays)),
                      text, flags=re.M)
    for line in drop or ():
        assert line in text
        text = text.replace(line, "")
    return run_deck(tmp_path, text)


def test_pin_capacitance_is_charge_over_swing(tmp_path):
    result, fig = run_case(tmp_path)
    assert result.returncode == 0
    for k, pin in enumerate(PINS):
        assert fig[f"cin_{pin}_ff"] == pytest.approx(10 * (k + 1), rel=0.02)
    assert fig["cin_max_ff"] == pytest.approx(90, rel=0.02)


# the skew spans the eight code gates (g0 to g5, gf0, gf1), wherever the earliest and latest
# fall; the kick's gate (last) gives its own delay and stays out of the skew
@pytest.mark.parametrize("delays", [(150, 100, 200, 120, 180, 130, 160, 110, 300),
                                    (200, 180, 150, 130, 120, 110, 140, 100, 40),
                                    (150, 120, 130, 140, 160, 170, 200, 100, 250)])
def test_skew_is_spread_of_gate_crossings_in_any_order(tmp_path, delays):
    _, fig = run_case(tmp_path, delays=delays)
    for edge in ("rise", "fall"):
        assert fig[f"skew_{edge}_ps"] == pytest.approx(100, abs=2)
        assert fig[f"delay_{edge}_ps"] == pytest.approx(200, abs=2)
        assert fig[f"delay_kick_{edge}_ps"] == pytest.approx(delays[8], abs=2)


def test_missing_gate_fails(tmp_path):
    result, fig = run_case(tmp_path, drop=["t3 a3 0 g3 0 z0=50 td={td3}\n", "r3 g3 0 50\n"])
    assert "skew_rise_ps" not in fig
    assert "gate g3 does not cross" in result.stdout


def test_gate_that_never_switches_fails(tmp_path):
    result, fig = run_case(tmp_path, drop=["e3 a3 0 qsrc 0 1\n"])
    assert "skew_rise_ps" not in fig
    assert "gate g3 does not cross" in result.stdout


def test_missing_kick_gate_fails(tmp_path):
    result, fig = run_case(tmp_path, drop=["t8 a8 0 gk 0 z0=50 td={td8}\n", "r8 gk 0 50\n"])
    assert "delay_kick_rise_ps" not in fig
    assert "gate gk does not cross" in result.stdout
