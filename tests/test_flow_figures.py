import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

ROUTE_LOG = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 0 net violations.\n"


def route(tmp_path, drc=0, report="", log=ROUTE_LOG, key="detailedroute__route__drc_errors"):
    (tmp_path / "route.json").write_text(json.dumps({key: drc}))
    (tmp_path / "drc.rpt").write_text(report)
    (tmp_path / "route.log").write_text(log)
    return [str(tmp_path / name) for name in ("route.json", "drc.rpt", "route.log")]


def test_clean_route_counts_zero(tmp_path):
    assert figures.violations(*route(tmp_path)) == 0


def test_violations_add_drc_and_antenna(tmp_path):
    report = "violation type: Short\n  bbox\nviolation type: Metal2.Spacing\n  bbox\n"
    log = "[INFO ANT-0002] Found 1 net violations.\n"
    assert figures.violations(*route(tmp_path, drc=2, report=report, log=log)) == 3


@pytest.mark.parametrize("case", [
    dict(drc=2, report=""),
    dict(key="other"),
    dict(log="no antenna check\n"),
    dict(drc=0, report="something unparsed\n"),
])
def test_unreadable_route_fails(tmp_path, case):
    with pytest.raises(figures.FlowError):
        figures.violations(*route(tmp_path, **case))


def report(corner, setup, hold):
    return f"corner {corner} setup_ns {setup}\ncorner {corner} hold_ns {hold}\ndriver q[0] sg13g2_buf_1 output1\n"


def test_slack_reads_setup_and_hold():
    assert figures.slack(report("slow", "4.6139", "0.3870"), "slow") == (4.6139, 0.387)
    assert figures.slack(report("fast", "-0.2500", "1.0"), "fast") == (-0.25, 1.0)


@pytest.mark.parametrize("text", [
    "corner slow setup_ns 4.6\n",
    report("slow", "nan", "0.3"),
    report("slow", "4.6", "abc"),
    report("fast", "4.6", "0.3"),
    report("slow", "4.6", "0.3") + report("slow", "4.6", "0.3"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(figures.FlowError):
        figures.slack(text, "slow")


def drivers_text():
    return "".join(f"driver q[{bit}] sg13g2_buf_{bit % 2 + 1} output{bit}\n" for bit in range(6))


def run_main(tmp_path, capsys, slow, fast):
    paths = route(tmp_path)
    (tmp_path / "slow.log").write_text(slow + drivers_text())
    (tmp_path / "fast.log").write_text(fast)
    code = figures.main(["figures.py", *paths, str(tmp_path / "slow.log"), str(tmp_path / "fast.log")])
    return code, capsys.readouterr().out


def test_row_figure_is_the_worse_of_setup_and_hold_in_either_order(tmp_path, capsys):
    code, out = run_main(tmp_path, capsys, report("slow", "4.0", "0.3"), report("fast", "0.2", "5.0"))
    assert code == 0
    assert "slack_slow_ns = 0.300" in out
    assert "slack_fast_ns = 0.200" in out
    assert "violations = 0" in out
    assert "q[1] is driven by sg13g2_buf_2 (output1)" in out


def test_negative_slack_is_printed_not_hidden(tmp_path, capsys):
    code, out = run_main(tmp_path, capsys, report("slow", "-1.5", "0.3"), report("fast", "2.0", "-0.05"))
    assert code == 0
    assert "slack_slow_ns = -1.500" in out
    assert "slack_fast_ns = -0.050" in out


def test_missing_driver_or_report_fails(tmp_path, capsys):
    paths = route(tmp_path)
    (tmp_path / "slow.log").write_text(report("slow", "4.0", "0.3"))
    (tmp_path / "fast.log").write_text(report("fast", "4.0", "0.3"))
    assert figures.main(["figures.py", *paths, str(tmp_path / "slow.log"), str(tmp_path / "fast.log")]) == 1
    assert figures.main(["figures.py", *paths, str(tmp_path / "none.log"), str(tmp_path / "fast.log")]) == 1
    assert "slack_slow_ns" not in capsys.readouterr().out
