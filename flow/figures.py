"""Routing and timing figures of one ORFS run of the sequencer."""

import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The per-corner metrics must agree with the flow's own worst slack to this (ns).
AGREEMENT_NS = 0.001


def fail(message):
    sys.exit(f"flow/figures.py: {message}")


def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        fail(f"{path} is missing")
    except json.JSONDecodeError as error:
        fail(f"{path} is not valid JSON ({error})")


def figure(metrics, key, path):
    if key not in metrics:
        fail(f"{path.name} has no {key}")
    value = metrics[key]
    # An unconstrained design reports an infinite slack, which is no pass.
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{path.name} gives {key} as {value!r}")
    return float(value)


def route_violations(logs, reports):
    path = logs / "5_2_route.json"
    counted = figure(read_metrics(path), "detailedroute__route__drc_errors", path)
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"{report} is missing")
    listed = sum(1 for line in report.read_text().splitlines()
                 if line.strip().startswith("violation type"))
    if listed != counted:
        fail(f"{report.name} lists {listed} violations, the route metrics {counted:g}")
    return listed


def worst_slacks(logs):
    path = logs / "6_report.json"
    metrics = read_metrics(path)
    worst = {}
    for check in CHECKS:
        per_corner = {corner: figure(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
                      for corner in CORNERS}
        worst[check] = min(per_corner.values())
        overall = figure(metrics, f"finish__timing__{check}__ws", path)
        if abs(worst[check] - overall) > AGREEMENT_NS:
            fail(f"worst {check} slack over the corners is {worst[check]:.4f} ns, "
                 f"the flow's own {overall:.4f} ns")
        for corner, slack in per_corner.items():
            print(f"{corner} corner: worst {check} slack {slack:.4f} ns")
    cells = figure(metrics, "finish__design__instance__count__stdcell", path)
    taps = figure(metrics, "finish__design__instance__count__class:tap_cell", path)
    print(f"placed cells: {cells - taps:.0f}, plus {taps:.0f} tap cells")
    return worst


def main():
    if len(sys.argv) != 3:
        fail("usage: figures.py LOG_DIR REPORTS_DIR")
    logs, reports = Path(sys.argv[1]), Path(sys.argv[2])

    violations = route_violations(logs, reports)
    worst = worst_slacks(logs)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    main()
