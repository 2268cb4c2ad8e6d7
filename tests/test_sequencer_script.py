"""benches/sequencer.sh on stand-in testbenches in a temporary project root."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCH_SUMMARY = "sequencer_tb: 12 passed, 3 failed"
RESET_SUMMARY = "sequencer_reset_tb: 5 unknown output bits over 100 clock edges"


@pytest.fixture(scope="module", autouse=True)
def icarus():
    # A missing simulator must fail every case here, never let a failure case pass.
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "root"
    for folder in ("benches", "rtl", "tests"):
        (root / folder).mkdir(parents=True)
    shutil.copy(ROOT / "benches/sequencer.sh", root / "benches")
    shutil.copy(ROOT / "rtl/sequencer.sv", root / "rtl")
    return root


def write_testbench(root, top, *statements):
    body = "\n".join(f"    {statement}" for statement in statements)
    (root / "tests" / f"{top}.sv").write_text(
        f"`timescale 1ns / 1ps\n\nmodule {top};\n  initial begin\n    #10;\n{body}\n  end\nendmodule\n")


def display(line):
    return f'$display("{line}");'


def run(root, *arguments, signoff_dir=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        run_dir = root.parent / "run"
        run_dir.mkdir(exist_ok=True)
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run(["bash", "benches/sequencer.sh", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def figure_lines(result):
    return [line for line in (result.stdout + result.stderr).splitlines() if "=" in line]


def assert_fails(result):
    assert result.returncode != 0
    assert figure_lines(result) == []


# figures

def test_bench_failures(project):
    write_testbench(project, "sequencer_tb", display(BENCH_SUMMARY), "$finish;")
    result = run(project, "bench")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["failures = 3"]
    assert BENCH_SUMMARY in result.stdout


def test_reset_unknown_outputs(project):
    write_testbench(project, "sequencer_reset_tb", display(RESET_SUMMARY), "$finish;")
    result = run(project, "reset")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["unknown_outputs = 5"]


@pytest.mark.parametrize("mode, top, summary, figure", [
    ("bench", "sequencer_tb", "sequencer_tb: 20 passed, 0 failed", "failures = 0"),
    ("reset", "sequencer_reset_tb", "sequencer_reset_tb: 0 unknown output bits over 100 clock edges",
     "unknown_outputs = 0"),
])
def test_zero(project, mode, top, summary, figure):
    write_testbench(project, top, display(summary), "$finish;")
    result = run(project, mode)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == [figure]


def test_testbench_figure_lines_are_not_repeated(project):
    write_testbench(project, "sequencer_tb", display(BENCH_SUMMARY), display("failures = 9"),
              display("unknown_outputs = 4"), "$finish;")
    result = run(project, "bench")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["failures = 3"]
    assert "failures : 9" in result.stdout


# The last summary counts, whichever of the two is larger
@pytest.mark.parametrize("first, last", [(7, 2), (2, 7)])
def test_last_summary_counts(project, first, last):
    write_testbench(project, "sequencer_tb", display(f"sequencer_tb: 10 passed, {first} failed"),
              display(f"sequencer_tb: 10 passed, {last} failed"), "$finish;")
    result = run(project, "bench")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == [f"failures = {last}"]


# failures

def test_fatal_fails(project):
    # The summary is printed before the fatal error, so only the exit status can catch it.
    write_testbench(project, "sequencer_tb", display("sequencer_tb: 12 passed, 0 failed"),
              '$fatal(1, "sequencer_tb did not finish");')
    result = run(project, "bench")
    assert_fails(result)
    assert "vvp exited with status" in result.stderr


@pytest.mark.parametrize("mode, top, statements", [
    ("bench", "sequencer_tb", []),
    ("bench", "sequencer_tb", [display(BENCH_SUMMARY + ".")]),
    ("bench", "sequencer_tb", [display("sequencer_tb: 12 passed, x failed")]),
    ("bench", "sequencer_tb", [display(RESET_SUMMARY)]),
    ("reset", "sequencer_reset_tb", [display(BENCH_SUMMARY)]),
    ("reset", "sequencer_reset_tb", [display("sequencer_reset_tb: 5 unknown output bits")]),
], ids=["none", "trailing-text", "not-a-number", "reset-summary-in-bench", "bench-summary-in-reset", "cut-short"])
def test_missing_summary_fails(project, mode, top, statements):
    write_testbench(project, top, *statements, "$finish;")
    result = run(project, mode)
    assert_fails(result)
    assert "no summary line" in result.stderr


def test_compile_error_fails(project):
    write_testbench(project, "sequencer_tb", display(BENCH_SUMMARY), "$finish", "oops;")
    result = run(project, "bench")
    assert_fails(result)
    assert "compile failed" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["signoff"]], ids=["none", "unknown"])
def test_bad_argument_fails(project, arguments):
    write_testbench(project, "sequencer_tb", display(BENCH_SUMMARY), "$finish;")
    result = run(project, *arguments)
    assert_fails(result)
    assert "usage" in result.stderr


def test_unset_signoff_dir_fails(project):
    write_testbench(project, "sequencer_tb", display(BENCH_SUMMARY), "$finish;")
    result = run(project, "bench", signoff_dir=False)
    assert_fails(result)
    assert "SIGNOFF_DIR" in result.stderr
