import pytest

from decks import case_text, run_deck

W0C = 1.4e-12 / (3e-9 * 1.4e-12) ** 0.5


def run_case(tmp_path, dg=None, drop=None):
    text = case_text("search_rlc.sp", "search.sp")
    if dg is not None:
        text = text.replace(".param dg=0.055m", f".param dg={dg}")
    if drop is not None:
        text = text.replace(drop, "")
    return run_deck(tmp_path, text)


def q_of(code, dg):
    return W0C / (2.94e-3 - code * dg)


def test_nearest_code_above(tmp_path):
    _, fig = run_case(tmp_path)
    assert fig["code40"] == 44
    assert fig["q40"] == pytest.approx(q_of(44, 0.055e-3), rel=0.01)
    assert fig["q_code0"] == pytest.approx(q_of(0, 0.055e-3), rel=0.01)
    assert fig["code_max"] == 53
    assert fig["gain40"] == pytest.approx(20 * __import__("math").log10(2 * 1e-3 / (2.94e-3 - 44 * 0.055e-3)), abs=0.05)


def test_nearest_code_below(tmp_path):
    # here code 43 gives Q = 39.0 and code 44 gives Q = 42.8, so the lower one is nearer
    _, fig = run_case(tmp_path, dg="0.0559m")
    assert abs(q_of(43, 0.0559e-3) - 40) < abs(q_of(44, 0.0559e-3) - 40)
    assert fig["code40"] == 43
    assert fig["q40"] == pytest.approx(q_of(43, 0.0559e-3), rel=0.01)


def test_unstable_codes_are_refused(tmp_path):
    # the net conductance turns negative above code 26
    _, fig = run_case(tmp_path, dg="0.112m")
    assert fig["code_max"] == 26
    assert q_of(27, 0.112e-3) < 0
    assert fig["code40"] <= 26


def test_falling_q_is_not_taken_for_rising(tmp_path):
    # a conductance that grows with code: Q falls, every code is stable, code 0 is nearest
    _, fig = run_case(tmp_path, dg="-0.01m")
    assert fig["code_max"] == 63
    assert fig["code40"] == 0
    assert fig["q_code0"] == pytest.approx(q_of(0, 0), rel=0.01)


def test_missing_output_fails(tmp_path):
    result, fig = run_case(tmp_path, drop="c1 outp outn 1.4p\n")
    assert result.returncode != 0
    assert "code40" not in fig
