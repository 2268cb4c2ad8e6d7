"""Erase-bench figures on a synthetic erase with known answers."""

import math

import numpy as np
import pytest

from measure.erase import figures, main, rewrite_figures
from measure.waves import WaveError, Waves

VDD = 1.8
PARKED = -0.019
ERASE = (15e-6, 1.000015)


def synthetic(written=(0.9, 1.2), lost=(0.3, 0.5), tau=(0.3, 0.2), vtun=10.0, stopped_at_preset=False):
    """Cells 2 and 5 written and read back, erased with the charge falling as 1 - exp(-t / tau),
    then read again: the bench's three tables."""
    time = np.arange(0, 18e-6, 5e-9)
    write = {"time": time, "vdd": np.full_like(time, VDD), "cgbus": np.zeros_like(time),
             "inj_en": np.zeros_like(time), "stopped": np.zeros_like(time)}
    sleep_time = np.linspace(0, 1.00005, 20001)
    sleep = {"time": sleep_time, "vdd": np.full_like(sleep_time, VDD),
             "vtun": np.where((sleep_time > ERASE[0]) & (sleep_time < ERASE[1]), vtun, 0.0)}
    read_time = np.arange(0, 15e-6, 5e-9)
    read = {"time": read_time, "vdd": np.full_like(read_time, VDD), "cgbus": np.zeros_like(read_time)}
    windows = {2: ((1e-6, 8e-6), (1e-6, 7e-6)), 5: ((9e-6, 16e-6), (8e-6, 14e-6))}
    for index, cell in enumerate((2, 5)):
        (written_window, read_window) = windows[cell]
        selected = (time >= written_window[0]) & (time < written_window[1])
        write[f"sel{cell}"] = np.where(selected, VDD, 0.0)
        disarm = written_window[0] + 3.81e-6
        write["inj_en"][(time >= written_window[0] + 2.2e-6) & (time < disarm)] = VDD
        if stopped_at_preset:
            write["stopped"][(time >= written_window[0] + 3e-6) & (time < disarm)] = VDD
        write["cgbus"][selected & (time < disarm)] = written[index]
        write["cgbus"][selected & (time >= disarm)] = written[index] + PARKED

        during = np.clip(sleep_time - ERASE[0], 0, ERASE[1] - ERASE[0])
        share = (1 - np.exp(-during / tau[index])) / (1 - math.exp(-(ERASE[1] - ERASE[0]) / tau[index]))
        sleep[f"qmon{cell}"] = 3.0 - 12.0 * share

        selected = (read_time >= read_window[0]) & (read_time < read_window[1])
        read[f"sel{cell}"] = np.where(selected, VDD, 0.0)
        read["cgbus"][selected] = written[index] + PARKED - lost[index]
    return Waves(write), Waves(sleep), Waves(read)


def expected_ms(tau, lost=0.5):
    """1.2 V down to 0.85 V is 0.35 V of the level lost, reached as the charge does."""
    share = 0.35 / lost * (1 - math.exp(-(ERASE[1] - ERASE[0]) / tau))
    return 1e3 * tau * math.log(1 / (1 - share))


def test_known_levels_and_time():
    found = figures(*synthetic())
    assert found["written_2_mv"] == pytest.approx(900, abs=0.01)
    assert found["written_5_mv"] == pytest.approx(1200, abs=0.01)
    assert found["lost_2_mv"] == pytest.approx(300, abs=0.01)
    assert found["lost_5_mv"] == pytest.approx(500, abs=0.01)
    assert found["level_2_mv"] == pytest.approx(600, abs=0.01)
    assert found["level_5_mv"] == pytest.approx(700, abs=0.01)
    assert found["erase_ms"] == pytest.approx(expected_ms(0.2), rel=2e-3)
    assert found["vtun_v"] == pytest.approx(10.0, rel=1e-3)
    assert found["erase_window_ms"] == pytest.approx(1000, rel=1e-4)


def test_level_is_the_higher_cell_either_way():
    assert figures(*synthetic(lost=(0.3, 0.5)))["level_mv"] == pytest.approx(700, abs=0.01)
    assert figures(*synthetic(lost=(0.01, 0.5)))["level_mv"] == pytest.approx(890, abs=0.01)


def test_slower_erase_takes_longer():
    fast = figures(*synthetic(tau=(0.3, 0.1)))["erase_ms"]
    slow = figures(*synthetic(tau=(0.3, 0.2)))["erase_ms"]
    assert fast == pytest.approx(expected_ms(0.1), rel=2e-3)
    assert slow == pytest.approx(expected_ms(0.2), rel=2e-3)


def test_erase_that_stops_short_fails():
    with pytest.raises(WaveError, match="above 0.85 V"):
        figures(*synthetic(lost=(0.3, 0.2)))


def test_no_erase_fails():
    with pytest.raises(WaveError, match="vtun never rises"):
        figures(*synthetic(vtun=0.0))


def test_stop_latch_set_in_preset_fails():
    with pytest.raises(WaveError, match="stop latch"):
        figures(*synthetic(stopped_at_preset=True))


def test_missing_column_fails():
    write, sleep, read = synthetic()
    del sleep.columns["qmon5"]
    with pytest.raises(WaveError, match="no column qmon5"):
        figures(write, sleep, read)


def write_tables(folder, phases):
    for name, waves in zip(("write", "sleep", "read"), phases):
        names = list(waves.columns)
        rows = np.column_stack([waves.columns[column] for column in names])
        np.savetxt(folder / f"erase_{name}.txt", rows, header=" ".join(names), comments="")


def test_tables_from_a_folder(tmp_path, capsys):
    write_tables(tmp_path, synthetic())
    assert main([str(tmp_path)]) == 0
    assert "level_mv = 700" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, capsys):
    write_tables(tmp_path, synthetic())
    (tmp_path / "erase_sleep.txt").write_text("time vtun qmon2 qmon5 vdd\n0 0 0 0 1.8\n1e-6 oops 0 0 1.8\n")
    assert main([str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    write_tables(tmp_path, synthetic())
    (tmp_path / "erase_read.txt").unlink()
    assert main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def rewrite(error=0.3e-3, start=0.66, ramp=2e3, gain=0.25):
    """A write of cell 5 from its erased level to 1.2 V, stopped error above the target."""
    time = np.arange(0, 405e-6, 20e-9)
    arm = 3.2e-6
    reach = arm + (1.2 + error - start) / ramp
    trip = reach + 0.1e-6
    ramping = np.clip(time - arm, 0, reach - arm)
    charge = ramp * ramping / gain
    columns = {"time": time, "vdd": np.full_like(time, VDD), "vtarg": np.full_like(time, 1.2),
               "sel5": np.where((time >= 1e-6) & (time < 403e-6), VDD, 0.0),
               "inj_en": np.where((time >= arm) & (time < 400e-6), VDD, 0.0),
               "stopped": np.where((time >= trip) & (time < 400e-6), VDD, 0.0),
               "qmon5": charge, "cgbus": start + gain * charge}
    return Waves(columns), (trip - arm)


def test_write_after_erase():
    waves, duration = rewrite()
    found = rewrite_figures(waves)
    assert found["error_12_mv"] == pytest.approx(0.3, abs=0.02)
    assert found["stop_error_mv"] == pytest.approx(0.3, abs=0.02)
    assert found["write_us"] == pytest.approx(1e6 * duration, rel=1e-3)
    assert found["ramp_v_per_ms"] == pytest.approx(2.0, rel=0.01)
    assert found["start_mv"] == pytest.approx(662, abs=0.5)
    assert found["margin_pct"] == pytest.approx(100 * ((400e-6 - 3.2e-6) / duration - 1), rel=1e-3)


def test_write_after_erase_below_target():
    found = rewrite_figures(rewrite(error=-0.7e-3)[0])
    assert found["error_12_mv"] == pytest.approx(-0.7, abs=0.02)
    assert found["stop_error_mv"] == pytest.approx(0.7, abs=0.02)


def test_write_after_erase_without_a_stop_fails():
    waves, _ = rewrite()
    waves.columns["stopped"][:] = 0.0
    with pytest.raises(WaveError, match="stopped does not rise"):
        rewrite_figures(waves)
