"""Erase-bench figures on a synthetic erase with known answers."""

import math

import numpy as np
import pytest

from measure.erase import figures, main
from measure.waves import WaveError, Waves

VDD = 1.8
PARKED = -0.019
ERASE = (40e-6, 1.00004)


def synthetic(written=(0.9, 1.2), lost=(0.3, 0.5), tau=(0.3, 0.2), vtun=10.0, stopped_at_preset=False):
    """Cells 2 and 5 written, read back, erased with charge falling as 1 - exp(-t / tau), read again."""
    fine = np.arange(0, 20e-6, 5e-9)
    coarse = np.linspace(20e-6, 1.0001, 20001)[1:]
    after = np.arange(1.0001, 1.000115, 5e-9)[1:]
    time = np.concatenate((fine, coarse, after))
    columns = {"time": time, "vdd": np.full_like(time, VDD), "cgbus": np.zeros_like(time),
               "inj_en": np.zeros_like(time), "stopped": np.zeros_like(time),
               "vtun": np.where((time > ERASE[0]) & (time < ERASE[1]), vtun, 0.0)}
    windows = {2: ((1e-6, 8e-6), (1.0001, 1.000106)), 5: ((9e-6, 16e-6), (1.000107, 1.000113))}
    for index, cell in enumerate((2, 5)):
        (write, read) = windows[cell]
        columns[f"sel{cell}"] = np.where(((time >= write[0]) & (time < write[1]))
                                         | ((time >= read[0]) & (time < read[1])), VDD, 0.0)
        disarm = write[0] + 3.81e-6
        columns["inj_en"][(time >= write[0] + 2.2e-6) & (time < disarm)] = VDD
        if stopped_at_preset:
            columns["stopped"][(time >= write[0] + 3e-6) & (time < disarm)] = VDD
        during = np.clip(time - ERASE[0], 0, ERASE[1] - ERASE[0])
        share = (1 - np.exp(-during / tau[index])) / (1 - math.exp(-(ERASE[1] - ERASE[0]) / tau[index]))
        columns[f"qmon{cell}"] = 3.0 - 12.0 * share
        in_write = (time >= write[0]) & (time < write[1])
        columns["cgbus"][in_write & (time < disarm)] = written[index]
        columns["cgbus"][in_write & (time >= disarm)] = written[index] + PARKED
        in_read = (time >= read[0]) & (time < read[1])
        columns["cgbus"][in_read] = written[index] + PARKED - lost[index]
    return Waves(columns)


def expected_ms(tau, lost=0.5):
    """1.2 V down to 0.85 V is 0.35 V of the level lost, reached as the charge does."""
    share = 0.35 / lost * (1 - math.exp(-(ERASE[1] - ERASE[0]) / tau))
    return 1e3 * tau * math.log(1 / (1 - share))


def test_known_levels_and_time():
    found = figures(synthetic())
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
    assert figures(synthetic(lost=(0.3, 0.5)))["level_mv"] == pytest.approx(700, abs=0.01)
    assert figures(synthetic(lost=(0.01, 0.5)))["level_mv"] == pytest.approx(890, abs=0.01)


def test_slower_erase_takes_longer():
    fast = figures(synthetic(tau=(0.3, 0.1)))["erase_ms"]
    slow = figures(synthetic(tau=(0.3, 0.2)))["erase_ms"]
    assert fast == pytest.approx(expected_ms(0.1), rel=2e-3)
    assert slow == pytest.approx(expected_ms(0.2), rel=2e-3)


def test_erase_that_stops_short_fails():
    with pytest.raises(WaveError, match="above 0.85 V"):
        figures(synthetic(lost=(0.3, 0.2)))


def test_no_erase_fails():
    with pytest.raises(WaveError, match="vtun never rises"):
        figures(synthetic(vtun=0.0))


def test_stop_latch_set_in_preset_fails():
    with pytest.raises(WaveError, match="stop latch"):
        figures(synthetic(stopped_at_preset=True))


def test_missing_column_fails():
    waves = synthetic()
    del waves.columns["qmon5"]
    with pytest.raises(WaveError, match="no column qmon5"):
        figures(waves)


def test_garbled_table_fails(tmp_path, capsys):
    table = tmp_path / "erase_waves.txt"
    table.write_text("time cgbus vtun\n0 0.9 0\n1e-6 0.9 oops\n")
    assert main([str(table)]) == 1
    assert "not numbers" in capsys.readouterr().err
