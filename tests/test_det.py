import pytest

from decks import run_edited_case


def run_case(tmp_path, replace=()):
    return run_edited_case(tmp_path, "det_known.sp", "det_measure.sp", replace)


def test_known_threshold_delays_and_currents(tmp_path):
    result, fig = run_case(tmp_path)
    assert result.returncode == 0, result.stdout
    # the ramp runs from 10 mV at 380 ns to 40 mV at 515 ns; osc rises at 420 ns
    assert fig["threshold_mv"] == pytest.approx(10 + 40 / 135 * 30, abs=0.05)
    assert fig["release_ramp_ns"] == pytest.approx(9, abs=0.05)
    assert fig["trip_ns"] == pytest.approx(11, abs=0.05)
    assert fig["release_ns"] == pytest.approx(20, abs=0.05)
    assert fig["idd_on_ua"] == pytest.approx(300, rel=1e-3)
    assert fig["idd_off_ua"] == pytest.approx(0.2, rel=1e-3)
    assert fig["idd_pd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert fig["iddd_on_ua"] == pytest.approx(10, rel=1e-3)
    assert fig["iddd_off_ua"] == pytest.approx(0.01, rel=1e-3)
    assert fig["iddd_pd_ua"] == pytest.approx(0.02, rel=1e-3)
    assert fig["osc_quiet_max_v"] == pytest.approx(0.005, abs=1e-4)
    assert fig["osc_off_max_v"] == pytest.approx(0, abs=1e-6)


def test_currents_into_the_supplies_are_negative(tmp_path):
    # a block that returned current into vdd must not read as drawing it
    _, fig = run_case(tmp_path, replace=[("idd vdd_det 0 pwl(0 300u", "idd 0 vdd_det pwl(0 300u")])
    assert fig["idd_on_ua"] == pytest.approx(-300, rel=1e-3)


def test_osc_high_while_disabled_is_reported(tmp_path):
    _, fig = run_case(tmp_path, replace=[("+ 555.9n 0 556.1n 1.2 624.9n 1.2 625.1n 0)",
                                          "+ 555.9n 0 556.1n 1.2 624.9n 1.2 625.1n 0 665n 0 665.1n 1.2)")])
    assert fig["osc_off_max_v"] == pytest.approx(1.2, abs=1e-3)


def test_osc_that_never_trips_fails(tmp_path):
    result, fig = run_case(tmp_path, replace=[("419.9n 0 420.1n 1.2 523.9n 1.2 524.1n 0", "524.1n 0")])
    assert "threshold_mv" not in fig
    assert "osc does not rise on the ramp" in result.stdout
    assert result.returncode != 0


def test_osc_stuck_high_after_the_limit_cycle_fails(tmp_path):
    result, fig = run_case(tmp_path, replace=[("624.9n 1.2 625.1n 0)", "624.9n 1.2 705n 1.2)")])
    assert "release_ns" not in fig
    assert "osc does not fall within 40 ns after the limit cycle" in result.stdout
    assert result.returncode != 0


def test_missing_ammeter_fails(tmp_path):
    result, fig = run_case(tmp_path, replace=[("vdetd vddd vddd_det 0\n", "rdetd vddd vddd_det 1m\n")])
    assert "idd_on_ua" not in fig
    assert result.returncode != 0
