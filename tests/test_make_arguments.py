"""Make targets refuse a kit or corner that does not exist before anything runs."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*words):
    return subprocess.run(["make", "-s", *words], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_unknown_kit_stops():
    done = make("write", "KIT=nokit")
    assert done.returncode != 0
    assert "no kit 'nokit'" in done.stderr


def test_unknown_corner_stops():
    done = make("bench", "BENCH=wake", "CORNER=nocorner")
    assert done.returncode != 0
    assert "no corner 'nocorner'" in done.stderr
    assert "tt ss_cold ff_hot" in done.stderr



def test_erase_voltage_must_be_a_number():
    done = make("erase-write", "VTUN=high")
    assert done.returncode != 0
    assert "VTUN is the erase voltage in volts, not 'high'" in done.stderr
