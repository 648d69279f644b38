"""Routing violations, worst slack and q drivers from qctl's flow run."""

import json
import re
import sys
from pathlib import Path


class FlowError(Exception):
    pass


def violations(route_json, drc_report, route_log):
    """Detailed-routing DRC errors plus antenna violations left after routing."""
    try:
        metrics = json.loads(Path(route_json).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {route_json}: {error}")
    drc = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(drc, int) or drc < 0:
        raise FlowError(f"{route_json} has no detailedroute__route__drc_errors")

    # the router's own report must agree with its metric
    report = Path(drc_report)
    if not report.is_file():
        raise FlowError(f"{drc_report} not found")
    text = report.read_text()
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if listed != drc or (listed == 0 and text.strip()):
        raise FlowError(f"{drc_report} lists {listed} violations, the metric {drc}")

    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", Path(route_log).read_text())
    if not antenna:
        raise FlowError(f"{route_log} has no antenna check")
    return drc + int(antenna[-1])


def slack(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing report."""
    values = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner {corner} {kind}_ns (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one {kind} slack at {corner}, found {len(found)}")
        try:
            values[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} is not a number: {found[0]}")
        if values[kind] != values[kind] or abs(values[kind]) > 1e3:
            raise FlowError(f"{kind} slack at {corner} is {found[0]}")
    return values["setup"], values["hold"]


def drivers(text):
    found = {port: f"{cell} ({instance})" for port, cell, instance
             in re.findall(r"^driver (\S+) (\S+) (\S+)$", text, re.MULTILINE)}
    missing = [f"q[{bit}]" for bit in range(6) if f"q[{bit}]" not in found]
    if missing:
        raise FlowError(f"no driver found for {' '.join(missing)}")
    return found


def main(argv):
    if len(argv) != 6:
        print("usage: figures.py ROUTE_JSON DRC_REPORT ROUTE_LOG SLOW_LOG FAST_LOG", file=sys.stderr)
        return 2
    route_json, drc_report, route_log, slow_log, fast_log = argv[1:]
    try:
        count = violations(route_json, drc_report, route_log)
        reports = {"slow": Path(slow_log).read_text(), "fast": Path(fast_log).read_text()}
        worst = {}
        for corner, text in reports.items():
            setup, hold = slack(text, corner)
            print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            worst[corner] = min(setup, hold)
        for port, cell in sorted(drivers(reports["slow"]).items()):
            print(f"{port} is driven by {cell}")
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"slack_slow_ns = {worst['slow']:.3f}")
    print(f"slack_fast_ns = {worst['fast']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
