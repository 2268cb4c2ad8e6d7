import dataclasses
import math
import re
import subprocess
import types

import pytest

from model import bench, error
from model.spice import SimulationError, Setup, figures, run

# 0.8 nA into 400 fF with C_T = 400 / 0.9 fF and a gain of 1e6: 2.000 V/ms
PLAIN = error.Blocks(
    offset=(0.1e-3, 0.1e-3), delay_nominal=(100e-9, 100e-9), delay_fast=(100e-9, 100e-9), slope_fast=5e3,
    stop_delay=20e-9, gain=(1e6, 1e6), crossover=1e15, coupling=400e-15, gate_share=0.9, injection=0.8e-9,
    comparator_noise=(30e-6, 30e-6), loop_noise=(40e-6, 40e-6))


def blocks(**changes):
    return dataclasses.replace(PLAIN, **changes)


# Known answers

def test_ramp_is_injection_over_coupling():
    assert error.ramp(PLAIN, 1.0) == pytest.approx(2.0e3, rel=1e-5)


def test_finite_gain_slows_the_ramp():
    # C_T / (A C_cg) = 1 / (100 x 0.9)
    assert error.ramp(blocks(gain=(100, 100)), 1.0) == pytest.approx(2.0e3 / (1 + 1 / 90), rel=1e-9)


def test_stop_error_adds_offset_and_delays():
    # 0.1 mV + 2 V/ms x (100 + 20) ns = 0.34 mV
    assert error.stop_error(PLAIN, 1.0) == pytest.approx(0.34e-3, rel=1e-4)


def test_stop_error_keeps_the_offset_sign():
    assert error.stop_error(blocks(offset=(-0.5e-3, -0.5e-3)), 1.0) == pytest.approx(-0.26e-3, rel=1e-4)


def test_loop_lag_at_crossover():
    # 2 V/ms / (2 pi 10 MHz) = 31.8 uV
    lagging = blocks(crossover=10e6)
    assert error.stop_error(lagging, 1.0) - error.stop_error(PLAIN, 1.0) == pytest.approx(31.83e-6, rel=1e-3)


def test_fast_ramp_uses_the_fast_delay():
    fast = blocks(delay_fast=(50e-9, 50e-9))
    # 0.1 mV + 5 V/ms x (50 + 20) ns = 0.45 mV
    assert error.stop_error(fast, 1.0, fast.slope_fast) == pytest.approx(0.45e-3, rel=1e-4)
    assert error.comparator_delay(fast, 1.0, error.ramp(fast, 1.0)) == pytest.approx(100e-9)


def test_values_between_the_targets_lie_on_a_line():
    sloped = blocks(offset=(0.0, 0.3e-3))
    assert error.along(sloped.offset, 1.0) == pytest.approx(0.1e-3)
    assert error.along(sloped.offset, 1.2) == pytest.approx(0.3e-3)


def test_repeatability_adds_in_quadrature():
    assert error.repeatability(PLAIN, 1.0) == pytest.approx(50e-6)


def test_target_grid_covers_the_range_in_10_mv_steps():
    grid = error.targets()
    assert len(grid) == 31
    assert grid[0] == pytest.approx(0.9) and grid[-1] == pytest.approx(1.2)


# Worst values, in both orders

def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert error.worst([0.1, -0.3]) == -0.3
    assert error.worst([-0.3, 0.1]) == -0.3
    assert error.worst([0.3, -0.1]) == 0.3
    assert error.worst([-0.1, 0.3]) == 0.3


@pytest.mark.parametrize("offset, worst_target", [((1.0e-3, 0.0), 0.9), ((0.0, 1.0e-3), 1.2)])
def test_prediction_takes_the_worst_target(offset, worst_target):
    predicted = blocks(offset=offset)
    expected = error.stop_error(predicted, worst_target)
    assert error.prediction(predicted)["stop_error"] == pytest.approx(abs(expected))


def test_prediction_takes_a_negative_worst_as_its_magnitude():
    predicted = error.prediction(blocks(offset=(-2.0e-3, 0.0)))
    assert predicted["stop_error"] == pytest.approx(abs(error.stop_error(blocks(offset=(-2.0e-3, 0.0)), 0.9)))


@pytest.mark.parametrize("comparator", [(10e-6, 90e-6), (90e-6, 10e-6)])
def test_repeatability_takes_the_worst_target(comparator):
    predicted = error.prediction(blocks(comparator_noise=comparator, loop_noise=(0.0, 0.0)))
    assert predicted["repeatability"] == pytest.approx(90e-6)


def test_agreement_is_the_worst_difference_either_way():
    assert error.agreement({"09": 0.2e-3, "12": 0.1e-3}, {"09": 0.1e-3, "12": 0.3e-3}) == pytest.approx(0.2e-3)
    assert error.agreement({"09": 0.1e-3, "12": 0.3e-3}, {"09": 0.2e-3, "12": 0.1e-3}) == pytest.approx(0.2e-3)


def test_agreement_needs_the_same_targets():
    with pytest.raises(error.ModelError):
        error.agreement({"09": 0.1e-3}, {"12": 0.1e-3})


# Garbled block figures

@pytest.mark.parametrize("changes", [
    {"offset": (math.nan, 0.0)},
    {"gain": (1e3,)},
    {"coupling": -400e-15},
    {"injection": 0.0},
    {"gate_share": 1.2},
    {"delay_nominal": (-5e-9, 100e-9)},
    {"loop_noise": (-1e-6, 1e-6)},
])
def test_garbled_block_figures_are_refused(changes):
    with pytest.raises(error.ModelError):
        blocks(**changes)


def test_a_missing_figure_names_the_run():
    found = figures("offset_mv = 0.02\n", "comparator_ramp_12")
    with pytest.raises(SimulationError, match="comparator_ramp_12.*delay_nominal_ns"):
        found["delay_nominal_ns"]


def test_a_figure_that_is_not_a_number_fails():
    found = figures("gain_db = nan\n", "ota_gain_09")
    with pytest.raises(SimulationError, match="ota_gain_09"):
        found["gain_db"]


def test_the_bench_needs_signoff_netlists(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        Setup("signoff/alyinject.toml", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["signoff/alyinject.toml"]) == 1
    assert "model bench" in capsys.readouterr().err


# Noise contributions

NOISE_LOG = """\
onoise_total = 3.0e-04
onoise_total.m.xbias.x49.msky130_fd_pr__pfet_01v8 = 2.0e-04
onoise_total.m.xbias.x49.msky130_fd_pr__pfet_01v8.id = 1.9e-04
onoise_total.m.xdrain.xmsw.msky130_fd_pr__nfet_g5v0d10v5 = nan
onoise_total_r.xbias.x11.x0.rbody = 5.0e-05
onoise_total_r.xbias.x11.x0.rbody_thermal = 5.0e-05
"""


def test_noise_contributions_by_device():
    kept, left_out = bench.noise_contributions(NOISE_LOG, "loop_noise_12")
    assert kept == {"m.xbias.x49.msky130_fd_pr__pfet_01v8": 2.0e-04, "r.xbias.x11.x0.rbody": 5.0e-05}
    assert left_out == ["m.xdrain.xmsw.msky130_fd_pr__nfet_g5v0d10v5"]


def test_undefined_noise_of_another_device_fails():
    garbled = NOISE_LOG.replace("r.xbias.x11.x0.rbody = 5.0e-05", "r.xbias.x11.x0.rbody = nan")
    with pytest.raises(SimulationError, match="rbody"):
        bench.noise_contributions(garbled, "loop_noise_12")


def test_no_noise_lines_fail():
    with pytest.raises(SimulationError, match="no device noise"):
        bench.noise_contributions("onoise_total = 3.0e-04\n", "loop_noise_12")


def test_a_deck_without_control_fails():
    from model.spice import split_deck
    with pytest.raises(SimulationError, match="no .control"):
        split_deck("title\nR1 a 0 1k\n.end\n")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.11535e-05, timestep = 1.25e-15",
                                  "simulation aborted"])
def test_an_aborted_transient_fails_though_ngspice_exits_0(monkeypatch, tmp_path, line):
    def ngspice(command, cwd, stdout, stderr, timeout):
        stdout.write(f"Reference value :  1.1e-05\r{line}\n\nwritten_v = 1.2\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(subprocess, "run", ngspice)
    setup = types.SimpleNamespace(folder=tmp_path, spiceinit=lambda: "", preamble=lambda: "")
    with pytest.raises(SimulationError, match=re.escape(line.split(";")[0])):
        run(setup, "erase", "title", "", ".control\n.endc")
