"""Read-curve figures on synthetic sweeps with known answers."""

import numpy as np
import pytest

from measure.read_curve import figures, main, read_plot
from measure.waves import WaveError, Waves


def sweep(start=1.30, stop=1.55, points=2001):
    """I = I_1.5 exp(-k (v - 1.5) / 1 mV): 1 nA at 2.0 %/mV for the 0.9 V cell, 5 nA at 1.7 %/mV for the 1.2 V cell."""
    level = np.linspace(start, stop, points)
    return {"time": np.linspace(20e-6, 1020e-6, points), "vcg_read": level,
            "iout2": 1e-9 * np.exp(-0.020 * (level - 1.5) / 1e-3),
            "iout5": 5e-9 * np.exp(-0.017 * (level - 1.5) / 1e-3)}


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def test_known_reads_and_slopes(tmp_path):
    found = figures(Waves.read(write(tmp_path / "read_curve.txt", sweep())))
    assert found["read_09_na"] == pytest.approx(1.0, rel=1e-3)
    assert found["read_12_na"] == pytest.approx(5.0, rel=1e-3)
    assert found["slope_09_pct_per_mv"] == pytest.approx(-2.0, abs=0.01)
    assert found["slope_12_pct_per_mv"] == pytest.approx(-1.7, abs=0.01)


def test_entry_point_prints_figures(tmp_path, capsys):
    assert main([str(write(tmp_path / "read_curve.txt", sweep()))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_09_pct_per_mv"]) == pytest.approx(-2.0, abs=0.01)
    assert float(printed["read_12_na"]) == pytest.approx(5.0, rel=1e-3)


def test_missing_file(tmp_path, capsys):
    with pytest.raises(WaveError, match="cannot read"):
        Waves.read(tmp_path / "read_curve.txt")
    assert main([str(tmp_path / "read_curve.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column(tmp_path):
    columns = sweep()
    del columns["iout5"]
    with pytest.raises(WaveError, match="no column iout5"):
        figures(Waves.read(write(tmp_path / "read_curve.txt", columns)))


def test_sweep_short_of_read_level(tmp_path):
    with pytest.raises(WaveError, match="does not cover"):
        figures(Waves.read(write(tmp_path / "read_curve.txt", sweep(stop=1.4995))))


def test_plot(tmp_path):
    target = tmp_path / "read_curve.png"
    read_plot(write(tmp_path / "read_curve.txt", sweep()), target)
    assert target.stat().st_size > 0
