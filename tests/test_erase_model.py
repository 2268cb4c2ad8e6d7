import dataclasses
import math
import os
import pathlib
import re

import numpy as np
import pytest
from scipy import integrate

from model import bench, erase, error
from model.spice import Results, SimulationError, figures

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Near the tt figures: 1.2 V written, the gate at -0.08 V with vtun at 10 V
PLAIN = erase.Erase(written=1.2, gate_start=-0.08, gate_slope=0.03, total=417e-15, charge_gain=1 / 400e-15)


def cell(**changes):
    return dataclasses.replace(PLAIN, **changes)


# Tunnelling law

def test_current_at_a_field_of_10_mv_per_cm():
    # 4 um2 x 1.15e-6 A/V2 x (1e9 V/m)^2 x exp(-25.3) = 4.738e-11 A
    oxide_voltage = 1e9 * erase.OXIDE
    assert erase.tunnel_current(oxide_voltage) == pytest.approx(4.6 * math.exp(-25.3), rel=1e-12)
    assert erase.tunnel_current(oxide_voltage) == pytest.approx(4.738e-11, rel=1e-3)


def test_no_current_below_the_field_floor_or_reversed():
    assert erase.tunnel_current(0.5 * erase.FIELD_FLOOR * erase.OXIDE) == 0
    assert erase.tunnel_current(-10.0) == 0


def test_the_current_doubles_with_the_area():
    assert erase.tunnel_current(10.0, 2 * erase.AREA) == pytest.approx(2 * erase.tunnel_current(10.0), rel=1e-12)


# Erase time, known answers

def test_a_gate_that_barely_moves_takes_charge_over_current():
    # 1 uF of gate: it rises by 0.14 uV over the whole erase, so the current
    # changes by under 1e-6 and so does the time
    still = cell(total=1e-6)
    charge = (1.2 - erase.GOAL) * 400e-15
    expected = charge / erase.tunnel_current(10.0 + 0.08)
    assert erase.erase_time(still) == pytest.approx(expected, rel=1e-6)


def test_the_rising_gate_slows_the_erase():
    assert erase.erase_time(PLAIN) > 1.2 * erase.erase_time(cell(total=1e-6))


def test_twice_the_area_halves_the_time():
    assert erase.erase_time(cell(area=2 * erase.AREA)) == pytest.approx(0.5 * erase.erase_time(PLAIN), rel=1e-9)


def test_half_the_level_per_charge_doubles_the_time_on_a_still_gate():
    still = cell(total=1e-6)
    slow = cell(total=1e-6, charge_gain=0.5 * PLAIN.charge_gain)
    assert erase.erase_time(slow) == pytest.approx(2 * erase.erase_time(still), rel=1e-5)


def test_the_quadrature_agrees_with_integrating_the_charge_in_time():
    def rate(_, charge):
        return [erase.tunnel_current(erase.VTUN - erase.gate(PLAIN, erase.VTUN, charge[0]))]

    def reached(_, charge):
        return erase.level(PLAIN, charge[0]) - erase.GOAL
    reached.terminal = True

    found = integrate.solve_ivp(rate, (0, 100), [0.0], events=reached, rtol=1e-10, atol=1e-22)
    assert found.t_events[0].size == 1
    assert erase.erase_time(PLAIN) == pytest.approx(found.t_events[0][0], rel=1e-6)


def test_the_time_near_the_tt_figures():
    # About half a second at 10 V, as the erase bench gives at tt
    assert 0.3 < erase.erase_time(PLAIN) < 0.7


def test_the_erase_is_faster_at_a_higher_vtun():
    grid, times = erase.curve(PLAIN)
    assert np.all(np.diff(times) < 0)
    assert times[0] > 3 * erase.erase_time(PLAIN) > 9 * times[-1]


def test_the_curve_covers_9v5_to_10v5_in_50_mv_steps():
    grid, times = erase.curve(PLAIN)
    assert len(grid) == 21
    assert grid[0] == pytest.approx(9.5) and grid[-1] == pytest.approx(10.5)
    assert times[0] == pytest.approx(erase.erase_time(PLAIN, 9.5))
    assert times[-1] == pytest.approx(erase.erase_time(PLAIN, 10.5))


def test_the_gate_follows_vtun_by_its_slope():
    assert erase.gate_start(PLAIN, 10.5) == pytest.approx(-0.08 + 0.5 * 0.03)
    assert erase.gate_start(PLAIN, 9.5) == pytest.approx(-0.08 - 0.5 * 0.03)


def test_the_gate_rises_and_the_level_falls_as_charge_leaves():
    assert erase.gate(PLAIN, 10.0, 41.7e-15) == pytest.approx(-0.08 + 0.1)
    assert erase.level(PLAIN, 40e-15) == pytest.approx(1.1)


def test_a_higher_gate_erases_slower():
    assert erase.erase_time(cell(gate_start=0.0)) > erase.erase_time(PLAIN)


def test_field_at_the_start():
    assert erase.field(PLAIN, 10.0) == pytest.approx(10.08 / 11.75e-9)


def test_agreement_is_signed_either_way():
    assert erase.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert erase.agreement_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert erase.agreement_pct(100.0, 110.0) == pytest.approx(-100 / 11)


# Refused inputs

@pytest.mark.parametrize("changes", [
    {"written": math.nan},
    {"gate_start": math.inf},
    {"gate_slope": 1.2},
    {"gate_slope": -0.01},
    {"total": -417e-15},
    {"charge_gain": 0.0},
    {"area": 0.0},
    {"written": "1.2"},
])
def test_garbled_erase_figures_are_refused(changes):
    with pytest.raises(error.ModelError):
        cell(**changes)


def test_a_cell_already_below_the_goal_is_refused():
    with pytest.raises(error.ModelError, match="already"):
        erase.erase_time(cell(written=0.8))


def test_a_vtun_too_low_to_erase_is_refused():
    with pytest.raises(error.ModelError, match="never"):
        erase.erase_time(PLAIN, vtun=1.0)


@pytest.mark.parametrize("model, measured", [(100.0, 0.0), (math.nan, 100.0), (100.0, -5.0)])
def test_agreement_needs_two_erase_times(model, measured):
    with pytest.raises(error.ModelError):
        erase.agreement_pct(model, measured)


# The overlay's constants, and the kit's oxide

def test_the_constants_are_the_overlays():
    values = erase.check_overlay()
    assert values == pytest.approx(erase.CONSTANTS, rel=1e-12)


def test_the_verilog_a_defaults_are_the_literatures():
    text = (ROOT / "va" / "fgcharge.va").read_text()
    defaults = dict(re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", text))
    assert float(defaults["fn_a"]) == erase.FN_A == 1.15e-6
    assert float(defaults["fn_b"]) == erase.FN_B == 2.53e10
    assert float(defaults["tox"]) == erase.OXIDE


def test_the_card_area_is_mtuns_drawn_gate():
    card = (ROOT / "benches" / "charge_model.spice").read_text()
    area = float(re.search(r"\barea\s*=\s*(\S+)", card).group(1))
    cell_text = (ROOT / "spice" / "fgcell.spice").read_text()
    mtun = re.search(r"^XMtun\s.*\bw=(\S+)\s+l=(\S+)", cell_text, re.MULTILINE)
    assert area == erase.AREA == pytest.approx(float(mtun.group(1)) * float(mtun.group(2)) * 1e-12)


def test_the_oxide_is_the_kits_toxe_of_pfet_g5v0d10v5():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's toxe can't be checked"
    models = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    assert models.is_file(), f"{models} is missing"
    text = re.sub(r"\n\s*\+", " ", models.read_text())
    cards = re.findall(r"^\s*\.model\s+phv_model\.\d+\s+pmos\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert cards, "no phv_model card in the kit"
    oxides = [re.search(r"\btoxe\s*=\s*(\S+)", card, re.IGNORECASE) for card in cards]
    assert all(oxides), "a phv_model card has no toxe"
    assert {float(oxide.group(1)) for oxide in oxides} == {erase.OXIDE}


def write_overlay(folder, source, card):
    (folder / "fgcharge.va").write_text(source)
    (folder / "charge_model.spice").write_text(card)
    return folder / "fgcharge.va", folder / "charge_model.spice"


SOURCE = """
    parameter real fn_a = 1.15e-6 from (0:inf);
    parameter real fn_b = 2.53e10 from (0:inf);
    parameter real tox = 11.75e-9 from (0:inf);
    parameter real area = 4e-12 from [0:inf);
    parameter real field_floor = 1e8 from (0:inf);
"""


def test_the_card_overrides_the_defaults(tmp_path):
    paths = write_overlay(tmp_path, SOURCE, ".model cell_charge fgcharge beta=6e-9\n+ area=2e-12\n")
    assert erase.overlay_values(*paths)["area"] == 2e-12
    with pytest.raises(error.ModelError, match="area"):
        erase.check_overlay(*paths)


def test_another_tunnelling_constant_is_refused(tmp_path):
    paths = write_overlay(tmp_path, SOURCE.replace("2.53e10", "2.6e10"), ".model cell_charge fgcharge area=4e-12\n")
    with pytest.raises(error.ModelError, match="fn_b"):
        erase.check_overlay(*paths)


@pytest.mark.parametrize("source, card, message", [
    (SOURCE.replace("fn_a", "fn_x"), ".model cell_charge fgcharge area=4e-12\n", "fn_a"),
    (SOURCE, ".model other fgcharge area=4e-12\n", "cell_charge"),
    (SOURCE, ".model cell_charge fgcharge area=four\n", "not a number"),
    (SOURCE.replace("1.15e-6", "1.15e-6x"), ".model cell_charge fgcharge area=4e-12\n", "not a number"),
])
def test_a_garbled_overlay_is_refused(tmp_path, source, card, message):
    paths = write_overlay(tmp_path, source, card)
    with pytest.raises(error.ModelError, match=message):
        erase.overlay_values(*paths)


def test_a_missing_overlay_is_refused(tmp_path):
    with pytest.raises(error.ModelError, match="can't read"):
        erase.overlay_values(tmp_path / "none.va", tmp_path / "none.spice")


# The model bench's erase figures

BLOCKS = error.Blocks(
    offset=(0.0, 0.0), delay_nominal=(60e-9, 60e-9), delay_fast=(60e-9, 60e-9), slope_fast=5e3, stop_delay=2e-9,
    gain=(1000.0, 1000.0), crossover=14e6, coupling=400e-15, gate_share=0.975, injection=0.8e-9,
    comparator_noise=(20e-6, 20e-6), loop_noise=(250e-6, 250e-6))

FOUND = {"written_v": 1.2002, "pd_asleep": 1.8, "fg_asleep": -0.35, "fg_95": -0.10, "vtun_95": 9.5,
         "fg_105": -0.06, "vtun_105": 10.5, "fg_100": -0.08, "vtun_100": 9.999, "fg_moved": 0.255,
         "tunnelled_fc": 0.014, "moved_fc": 140.0, "total_ff": 417.9}


def erase_run(monkeypatch, **changes):
    found = dict(FOUND, **changes)
    asked = {}

    def block_deck(setup, name, deck, **values):
        asked.update(values)
        return Results(name, {key: value for key, value in found.items() if value is not None})

    monkeypatch.setattr(bench, "block_deck", block_deck)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return bench.erase_blocks(None, BLOCKS), asked


def test_the_erase_run_gives_the_models_figures(monkeypatch):
    model, asked = erase_run(monkeypatch)
    assert model.gate_slope == pytest.approx(0.04)
    assert model.gate_start == pytest.approx(-0.08 + 0.04 * 0.001)
    assert model.total == pytest.approx(417.9e-15)
    assert model.written == 1.2002
    assert model.charge_gain == pytest.approx(error.charge_gain(400e-15, 0.975, 1000.0))
    # the charge pushed on is that of an erase from 1.2 V to 0.85 V
    assert asked["erase_charge"] == pytest.approx(0.35 / model.charge_gain)
    assert asked["target"] == 1.2


@pytest.mark.parametrize("changes, message", [
    ({"total_ff": None}, "total_ff"),
    ({"fg_100": math.nan}, "fg_100"),
    ({"written_v": 1.19}, "preset"),
    ({"vtun_105": 10.0}, "vtun"),
    ({"pd_asleep": 0.0}, "asleep"),
    ({"tunnelled_fc": 1.0}, "tunnelled"),
    ({"total_ff": -5.0}, "total"),
])
def test_a_bad_erase_run_fails(monkeypatch, changes, message):
    with pytest.raises((SimulationError, error.ModelError), match=message):
        erase_run(monkeypatch, **changes)


def test_the_erase_report_and_curve(tmp_path):
    lines, curve = bench.erase_report(PLAIN, {"erase_ms": 500.0, "vtun_v": 10.0})
    printed = figures("\n".join(lines), "model")
    modelled = 1e3 * erase.erase_time(PLAIN)
    assert printed["erase_ms_model"] == pytest.approx(modelled, rel=1e-5)
    assert printed["erase_ms"] == 500.0
    assert printed["erase_agreement_pct"] == pytest.approx(100 * (modelled - 500) / 500, rel=1e-5)
    assert printed["erase_gate_v"] == -0.08
    assert printed["erase_total_ff"] == pytest.approx(417)
    assert any("literature" in line and "Lenzlinger and Snow" in line for line in lines)

    bench.write_erase_curve(tmp_path / "erase_curve.csv", curve)
    rows = np.genfromtxt(tmp_path / "erase_curve.csv", delimiter=",", names=True)
    assert rows["vtun_v"][0] == pytest.approx(9.5) and rows["vtun_v"][-1] == pytest.approx(10.5)
    assert rows["erase_ms"][10] == pytest.approx(modelled, rel=1e-5)


def test_the_bench_point_file(tmp_path):
    bench.write_erase_point(tmp_path / "erase_bench.csv", {"erase_ms": 480.6, "vtun_v": 9.99999})
    rows = np.genfromtxt(tmp_path / "erase_bench.csv", delimiter=",", names=True)
    assert float(rows["erase_ms"]) == pytest.approx(480.6)
    assert float(rows["vtun_v"]) == pytest.approx(9.99999)


def test_the_quadrature_on_a_cubic():
    assert erase.quadrature(lambda x: x ** 3, 2.0, 4) == pytest.approx(4.0, rel=1e-12)


def test_an_undecided_quadrature_fails(monkeypatch):
    monkeypatch.setattr(erase, "POINTS", 1)
    with pytest.raises(error.ModelError, match="undecided"):
        erase.erase_time(PLAIN)
