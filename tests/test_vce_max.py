import pytest

from decks import run_edited_case


def run_case(tmp_path, replace=(), case="vce_max_pairs.sp", include="vce_max.sp"):
    return run_edited_case(tmp_path, case, include, replace)


def test_largest_of_the_pairs(tmp_path):
    _, fig = run_case(tmp_path)
    assert fig["vce_max_v"] == pytest.approx(1.0, abs=1e-3)


def test_pairs_in_the_other_order(tmp_path):
    _, fig = run_case(tmp_path, replace=[("( v(ca)-v(e) v(cb)-v(e) )", "( v(cb)-v(e) v(ca)-v(e) )")])
    assert fig["vce_max_v"] == pytest.approx(1.0, abs=1e-3)


def test_sign_of_the_pair(tmp_path):
    # emitter above collector: the larger of the two pairs is the one whose peak comes first
    _, fig = run_case(tmp_path, replace=[("ve e 0 0.1", "ve e 0 -0.4")])
    assert fig["vce_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_missing_probe_fails(tmp_path):
    result, fig = run_case(tmp_path, replace=[("v(cb)-v(e) )", "v(nowhere)-v(e) )")])
    assert "vce_max_v" not in fig
    assert "vce_max_v: error" in result.stdout
    assert result.returncode != 0


def run_magnitudes(tmp_path, replace=()):
    return run_case(tmp_path, replace, "largest_magnitudes.sp", "largest.sp")


def test_largest_magnitude_below_ground(tmp_path):
    _, fig = run_magnitudes(tmp_path)
    assert fig["lv_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_largest_magnitude_in_the_other_order(tmp_path):
    _, fig = run_magnitudes(tmp_path, replace=[("( abs(v(a)-v(b)) abs(v(c)-0) )", "( abs(v(c)-0) abs(v(a)-v(b)) )"),
                                               ("vc c 0 pwl(0 0 1n -1.3 2n 0)", "vc c 0 pwl(0 0 1n -0.2 2n 0)")])
    assert fig["lv_max_v"] == pytest.approx(0.8, abs=1e-3)


def test_largest_magnitude_missing_probe_fails(tmp_path):
    result, fig = run_magnitudes(tmp_path, replace=[("abs(v(c)-0)", "abs(v(nowhere)-0)")])
    assert "lv_max_v" not in fig
    assert result.returncode != 0
