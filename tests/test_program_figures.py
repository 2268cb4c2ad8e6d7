"""Program-bench figures on synthetic writes with known answers."""

import numpy as np
import pytest

from measure.program import figures, main, parse_plan
from measure.waves import WaveError, Waves

VDD = 1.8
STEP = 10e-9


def synthetic(writes, gain=0.25, ramp=2e3, extra_charge=(), end=None):
    """writes: (cell, start, target, error) with the cell's V_cg starting 40 mV below target.

    Injection stops at the trip; extra_charge adds charge after the trip, as the stop delay would.
    """
    total = end or writes[-1][1] + 40e-6
    time = np.arange(0, total, STEP)
    columns = {"time": time, "vdd": np.full_like(time, VDD), "cgbus": np.zeros_like(time), "vtarg": np.zeros_like(time),
               "inj_en": np.zeros_like(time), "stopped": np.zeros_like(time), "done": np.zeros_like(time),
               "at_target": np.zeros_like(time), "timeout": np.zeros_like(time), "supply_current": np.full_like(time, 250e-6)}
    # vcg_read 1 mV up for the last 1.5 us, and every read 2 % lower for it
    stepped = time > total - 1.5e-6
    columns["vcg_read"] = np.where(stepped, 1.501, 1.5)
    for cell in range(8):
        columns[f"sel{cell}"] = np.zeros_like(time)
        columns[f"qmon{cell}"] = np.zeros_like(time)
        columns[f"iout{cell}"] = 1e-9 * (cell + 1) * np.where(stepped, np.exp(-0.02), 1.0)
    for index, (cell, start, target, error) in enumerate(writes):
        arm = start + 2.2e-6
        reach = arm + (0.040 + error) / ramp
        trip = reach + 0.1e-6
        stop = start + 26e-6
        after = extra_charge[index] if extra_charge else 0.0
        inside = (time >= start) & (time < stop)
        columns[f"sel{cell}"][inside] = VDD
        columns["inj_en"][(time >= arm) & (time < trip + 0.2e-6)] = VDD
        columns["stopped"][(time >= trip) & (time < trip + 0.2e-6)] = VDD
        columns["done"][(time >= trip + 0.2e-6) & (time < stop + 1e-6)] = VDD
        columns["vtarg"][time >= start] = target
        ramping = np.clip(time - arm, 0, reach - arm)
        charge = columns[f"qmon{cell}"]
        charge[time >= arm] = ramp * ramping[time >= arm] / gain
        charge[time >= trip] += after / gain
        charge[time >= stop] = charge[time >= stop][0] if np.any(time >= stop) else 0
        columns["cgbus"][inside] = (target - 0.040 + gain * charge)[inside]
    return Waves(columns)


def test_known_errors_and_signs():
    waves = synthetic([(2, 1e-6, 0.9, 0.4e-3), (5, 40e-6, 1.2, -0.9e-3)], end=80e-6)
    found = figures(waves, parse_plan(["2:09", "5:12"]))
    assert found["error_09_mv"] == pytest.approx(0.4, abs=0.02)
    assert found["error_12_mv"] == pytest.approx(-0.9, abs=0.02)
    assert found["stop_error_mv"] == pytest.approx(0.9, abs=0.02)
    assert found["ramp_v_per_ms"] == pytest.approx(2.0, rel=0.01)
    assert found["writes_done"] == 2 and found["timeouts"] == 0
    assert found["iread2_na"] == pytest.approx(3.0, rel=1e-3)
    assert found["read_slope5_pct_per_mv"] == pytest.approx(-2.0, rel=0.01)


def test_target_kick_at_the_trip_is_not_error():
    waves = synthetic([(2, 1e-6, 0.9, 0.4e-3), (5, 40e-6, 1.2, -0.9e-3)], end=80e-6)
    for cell, start, target, error in [(2, 1e-6, 0.9, 0.4e-3), (5, 40e-6, 1.2, -0.9e-3)]:
        trip = start + 2.2e-6 + (0.040 + error) / 2e3 + 0.1e-6
        kicked = (waves.time > trip - 30e-9) & (waves.time < trip + 30e-9)
        waves.columns["vtarg"][kicked] -= 0.3e-3
    found = figures(waves, parse_plan(["2:09", "5:12"]))
    assert found["error_09_mv"] == pytest.approx(0.4, abs=0.02)
    assert found["error_12_mv"] == pytest.approx(-0.9, abs=0.02)


def test_worst_in_both_orders():
    first = synthetic([(2, 1e-6, 0.9, 1.0e-3), (5, 40e-6, 1.2, -2.5e-3)], end=80e-6)
    second = synthetic([(2, 1e-6, 0.9, -2.5e-3), (5, 40e-6, 1.2, 1.0e-3)], end=80e-6)
    assert figures(first, parse_plan(["2:09", "5:12"]))["stop_error_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures(second, parse_plan(["2:09", "5:12"]))["stop_error_mv"] == pytest.approx(2.5, abs=0.02)


def test_charge_after_trip_counts_at_the_ramp_gain():
    # 0.6 mV of charge after the trip must appear once, not twice and not with the wrong sign
    waves = synthetic([(2, 1e-6, 0.9, 0.0), (5, 40e-6, 1.2, 0.0)], extra_charge=(0.6e-3, 0.0), end=80e-6)
    found = figures(waves, parse_plan(["2:09", "5:12"]))
    assert found["error_09_mv"] == pytest.approx(0.6, abs=0.02)


def test_parking_shift_is_readback_not_error():
    # V_cg drops 20 mV when the drain parks, with no charge moved
    waves = synthetic([(2, 1e-6, 0.9, 0.3e-3)], end=40e-6)
    parked = (waves.time > 1e-6 + 2.2e-6 + 0.0403 / 2e3 + 0.3e-6) & (waves["sel2"] > 0.9)
    waves.columns["cgbus"][parked] -= 0.020
    found = figures(waves, parse_plan(["2:09"]))
    assert found["error_09_mv"] == pytest.approx(0.3, abs=0.02)
    assert found["readback_offset_mv"] == pytest.approx(-20.0, abs=0.05)


def test_gain_taken_from_the_ramp():
    # the same voltages with half the charge per volt must give the same error
    one = figures(synthetic([(2, 1e-6, 0.9, 0.5e-3)], gain=0.25, end=40e-6), parse_plan(["2:09"]))
    two = figures(synthetic([(2, 1e-6, 0.9, 0.5e-3)], gain=0.5, end=40e-6), parse_plan(["2:09"]))
    assert one["error_09_mv"] == pytest.approx(two["error_09_mv"], abs=0.01)


def test_missing_trip_fails():
    waves = synthetic([(2, 1e-6, 0.9, 0.0)], end=40e-6)
    waves.columns["stopped"][:] = 0
    with pytest.raises(WaveError, match="stopped does not rise"):
        figures(waves, parse_plan(["2:09"]))


def test_missing_column_fails():
    waves = synthetic([(2, 1e-6, 0.9, 0.0)], end=40e-6)
    del waves.columns["qmon2"]
    with pytest.raises(WaveError, match="no column qmon2"):
        figures(waves, parse_plan(["2:09"]))


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "program.txt"
    path.write_text("time cgbus\n0 0.9\n1e-9 oops\n")
    assert main([str(path), "--write", "2:09"]) == 1
    assert "not numbers" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.txt"), "--write", "2:09"]) == 1


def test_read_without_step_fails():
    waves = synthetic([(2, 1e-6, 0.9, 0.0)], end=40e-6)
    waves.columns["vcg_read"][:] = 1.5
    with pytest.raises(WaveError, match="does not step up"):
        figures(waves, parse_plan(["2:09"]))


def test_bad_plan_fails():
    with pytest.raises(WaveError):
        parse_plan(["9:09"])
