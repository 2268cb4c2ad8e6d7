"""Route and timing figures of flow/figures.py on small hand-made ORFS metrics."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"

# One DRC entry as detailed route writes it. Only the first line counts, and the
# bbox line carries an '=' that must not be taken for anything.
VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tcongestion information: 0
\tbbox = ( 21.03, 14.28 ) - ( 21.17, 14.42 ) on Layer met1
"""


def timing(setup=(9.4838, 9.7519), hold=(0.8138, 0.2199), setup_worst=None, hold_worst=None):
    return {
        f"{SETUP}__corner:slow": setup[0],
        f"{SETUP}__corner:fast": setup[1],
        f"{HOLD}__corner:slow": hold[0],
        f"{HOLD}__corner:fast": hold[1],
        SETUP: min(setup) if setup_worst is None else setup_worst,
        HOLD: min(hold) if hold_worst is None else hold_worst,
        "finish__design__instance__count__stdcell": 1200,
        "finish__design__instance__count__class:tap_cell": 200,
    }


def write_run(folder, report=None, drc_errors=0, listed=None):
    logs, reports = folder / "logs", folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    listed = drc_errors if listed is None else listed
    (reports / "5_route_drc.rpt").write_text(VIOLATION * listed)
    (logs / "6_report.json").write_text(json.dumps(timing() if report is None else report))
    return logs, reports


def run(logs, reports):
    return subprocess.run([sys.executable, "flow/figures.py", str(logs), str(reports)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figure_lines(result):
    return [line for line in (result.stdout + result.stderr).splitlines() if " = " in line]


def assert_fails(result, message):
    assert result.returncode != 0
    assert figure_lines(result) == []
    assert message in result.stderr


# known answers

def test_known_answer(tmp_path):
    result = run(*write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["route_violations = 0", "setup_slack_ns = 9.4838", "hold_slack_ns = 0.2199"]
    assert "placed cells: 1000, plus 200 tap cells" in result.stdout


@pytest.mark.parametrize("setup, hold", [
    ((9.4838, 9.7519), (0.8138, 0.2199)),
    ((9.7519, 9.4838), (0.2199, 0.8138)),
], ids=["slow-setup-fast-hold", "fast-setup-slow-hold"])
def test_worst_corner_in_both_orders(tmp_path, setup, hold):
    result = run(*write_run(tmp_path, timing(setup, hold)))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result)[1:] == ["setup_slack_ns = 9.4838", "hold_slack_ns = 0.2199"]


def test_negative_slack_keeps_its_sign(tmp_path):
    result = run(*write_run(tmp_path, timing((-0.1234, 0.5), (0.05, -0.0312))))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result)[1:] == ["setup_slack_ns = -0.1234", "hold_slack_ns = -0.0312"]


def test_route_violations_counted(tmp_path):
    result = run(*write_run(tmp_path, drc_errors=3))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result)[0] == "route_violations = 3"


def test_agreement_within_one_ps_passes(tmp_path):
    result = run(*write_run(tmp_path, timing(setup_worst=9.4843, hold_worst=0.2194)))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result)[1:] == ["setup_slack_ns = 9.4838", "hold_slack_ns = 0.2199"]


# route failures

@pytest.mark.parametrize("drc_errors, listed", [(3, 2), (2, 3), (0, 1)])
def test_drc_report_disagreeing_with_metrics_fails(tmp_path, drc_errors, listed):
    result = run(*write_run(tmp_path, drc_errors=drc_errors, listed=listed))
    assert_fails(result, f"lists {listed} violations")


def test_missing_drc_report_fails(tmp_path):
    logs, reports = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    assert_fails(run(logs, reports), "5_route_drc.rpt is missing")


# missing or garbled metrics

@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_metrics_fail(tmp_path, name):
    logs, reports = write_run(tmp_path)
    (logs / name).unlink()
    assert_fails(run(logs, reports), f"{name} is missing")


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_truncated_metrics_fail(tmp_path, name):
    logs, reports = write_run(tmp_path)
    path = logs / name
    path.write_text(path.read_text()[:-12])
    assert_fails(run(logs, reports), "is not valid JSON")


@pytest.mark.parametrize("key", [f"{check}__corner:{corner}" for check in (SETUP, HOLD) for corner in ("slow", "fast")])
def test_missing_corner_key_fails(tmp_path, key):
    report = timing()
    del report[key]
    assert_fails(run(*write_run(tmp_path, report)), f"has no {key}")


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan"), "9.4838", None, True, 1e9])
@pytest.mark.parametrize("key", [f"{SETUP}__corner:slow", f"{HOLD}__corner:fast", SETUP])
def test_unusable_slack_fails(tmp_path, key, value):
    report = timing()
    report[key] = value
    assert_fails(run(*write_run(tmp_path, report)), f"gives {key} as")


def test_unusable_drc_count_fails(tmp_path):
    assert_fails(run(*write_run(tmp_path, drc_errors="3", listed=3)), "gives detailedroute__route__drc_errors as")


# Per-corner worst against the flow's overall worst, 2 ps off on either side
@pytest.mark.parametrize("setup_worst, hold_worst, check", [
    (9.4818, None, "setup"),
    (9.4858, None, "setup"),
    (None, 0.2179, "hold"),
    (None, 0.2219, "hold"),
])
def test_disagreement_with_overall_worst_fails(tmp_path, setup_worst, hold_worst, check):
    result = run(*write_run(tmp_path, timing(setup_worst=setup_worst, hold_worst=hold_worst)))
    assert_fails(result, f"worst {check} slack over the corners")


def test_wrong_arguments_fail(tmp_path):
    logs, _ = write_run(tmp_path)
    result = subprocess.run([sys.executable, "flow/figures.py", str(logs)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert_fails(result, "usage")
