"""Erase time of a cell by Fowler-Nordheim tunnelling through Mtun, from the blocks' own figures.

    I_tun(V_ox) = a A E^2 exp(-B / E),   E = V_ox / t_ox
    V_fg(Q) = V_fg0(V_tun) + Q / C_T,   V_fg0(V_tun) = V_fg0(10 V) + k (V_tun - 10 V)
    L(Q) = L_0 - Q dV_cg/dQ,   dV_cg/dQ = 1 / (C_cg (1 + C_T,write / (A_ota C_cg)))
    t(V_tun) = integral of dQ / I_tun(V_tun - V_fg(Q)) from Q = 0 to L(Q) = 0.85 V

Q is the charge that has tunnelled off the gate, a Mtun's gate area, C_T the gate's total
capacitance at erase bias, k = dV_fg0/dV_tun, and L the written level as V_cg at
programming bias.
A and B are the literature's, not a measurement of this oxide: every erase figure
rests on them.
"""

import dataclasses
import math
import pathlib
import re

import numpy as np

from .error import ModelError

# Lenzlinger and Snow, Fowler-Nordheim Tunneling into Thermally Grown SiO2:
# a 3.2 eV barrier and an effective mass of 0.42 m0, SI units. The charge
# overlay (va/fgcharge.va) carries the same values, and so does the oxide,
# the kit's toxe of pfet_g5v0d10v5.
FN_A = 1.15e-6       # A/V^2
FN_B = 2.53e10       # V/m, i.e. 2.53e8 V/cm
OXIDE = 11.75e-9     # m
FIELD_FLOOR = 1e8    # V/m, below which the overlay gives no current

# Mtun's gate, 2 x 2 um, as the overlay's model card gives it
AREA = 4e-12         # m^2

# Erase conditions
VTUN = 10.0
VTUN_LOW = 9.5
VTUN_HIGH = 10.5
VTUN_STEP = 0.05
GOAL = 0.85

# Gauss-Legendre points of the quadrature; twice as many must agree to 1e-9.
# numpy alone does it, so the bench runs on a python3 without scipy.
POINTS = 32

OVERLAY_SOURCE = pathlib.Path(__file__).resolve().parent.parent / "va" / "fgcharge.va"
OVERLAY_CARD = pathlib.Path(__file__).resolve().parent.parent / "benches" / "charge_model.spice"
CONSTANTS = {"fn_a": FN_A, "fn_b": FN_B, "tox": OXIDE, "field_floor": FIELD_FLOOR, "area": AREA}


@dataclasses.dataclass(frozen=True)
class Erase:
    """Figures of one cell at one corner, at erase bias."""

    written: float       # L_0, V_cg at injection bias, V
    gate_start: float    # V_fg0 at vtun = 10 V, V
    gate_slope: float    # dV_fg0/dV_tun
    total: float         # C_T at erase bias, F
    charge_gain: float   # dV_cg/dQ, V/C
    area: float = AREA   # Mtun's gate, m^2

    def __post_init__(self):
        for name in ("written", "gate_start", "gate_slope", "total", "charge_gain", "area"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, not {value!r}")
        for name in ("total", "charge_gain", "area"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        if not 0 <= self.gate_slope < 1:
            raise ModelError(f"gate_slope is C_tun / C_T, between 0 and 1, not {self.gate_slope!r}")


def tunnel_current(oxide_voltage, area=AREA):
    """I_tun, A, for V_ox = V_tun - V_fg; as in the overlay, nothing below the field floor."""
    field = oxide_voltage / OXIDE
    if field <= FIELD_FLOOR:
        return 0.0
    return area * FN_A * field ** 2 * math.exp(-FN_B / field)


def gate_start(erase, vtun):
    return erase.gate_start + erase.gate_slope * (vtun - VTUN)


def gate(erase, vtun, charge):
    """V_fg once the charge Q has tunnelled off."""
    return gate_start(erase, vtun) + charge / erase.total


def level(erase, charge):
    return erase.written - charge * erase.charge_gain


def field(erase, vtun, charge=0.0):
    """E across Mtun's oxide, V/m."""
    return (vtun - gate(erase, vtun, charge)) / OXIDE


def erase_time(erase, vtun=VTUN, goal=GOAL):
    """t(V_tun), s: the time for the written level to fall from L_0 to the goal."""
    if erase.written <= goal:
        raise ModelError(f"the cell is written to {erase.written:.4f} V, already at or below {goal} V")
    charge = (erase.written - goal) / erase.charge_gain

    if tunnel_current(vtun - gate(erase, vtun, charge), erase.area) <= 0:
        raise ModelError(f"at vtun = {vtun} V the field falls below {FIELD_FLOOR:g} V/m before the "
                         f"level reaches {goal} V, so the cell never gets there")

    def time_per_charge(moved):
        return 1.0 / tunnel_current(vtun - gate(erase, vtun, moved), erase.area)

    time = quadrature(time_per_charge, charge, POINTS)
    check = quadrature(time_per_charge, charge, 2 * POINTS)
    if not (math.isfinite(time) and time > 0 and math.isclose(time, check, rel_tol=1e-9)):
        raise ModelError(f"erase time at vtun = {vtun} V is undecided: {time!r} s, or {check!r} s "
                         f"on {2 * POINTS} points")
    return time


def quadrature(function, upper, count):
    """Integral of the function from 0 to upper."""
    nodes, weights = np.polynomial.legendre.leggauss(count)
    return 0.5 * upper * sum(weight * function(0.5 * upper * (node + 1)) for node, weight in zip(nodes, weights))


def vtun_grid():
    count = round((VTUN_HIGH - VTUN_LOW) / VTUN_STEP)
    return VTUN_LOW + VTUN_STEP * np.arange(count + 1)


def curve(erase, goal=GOAL):
    """(vtun, erase time) over 9.5 to 10.5 V."""
    grid = vtun_grid()
    return grid, np.array([erase_time(erase, vtun, goal) for vtun in grid])


def agreement_pct(model, bench):
    """Signed (model - bench) / bench, %."""
    if not (math.isfinite(model) and math.isfinite(bench)) or bench <= 0 or model <= 0:
        raise ModelError(f"erase times must be positive and finite, not {model!r} (model) and {bench!r} (bench)")
    return 100.0 * (model - bench) / bench


# Overlay's own values

VA_PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", re.MULTILINE)
CARD = re.compile(r"^\s*\.model\s+cell_charge\s+fgcharge\b(.*)$", re.MULTILINE | re.IGNORECASE)
CARD_VALUE = re.compile(r"(\w+)\s*=\s*(\S+)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not finite")
    return value


def overlay_values(source=OVERLAY_SOURCE, card=OVERLAY_CARD):
    """The tunnelling parameters that the overlay simulates with: the Verilog-A's
    defaults, less whatever the model card sets."""
    source, card = pathlib.Path(source), pathlib.Path(card)
    try:
        defaults = dict(VA_PARAMETER.findall(source.read_text()))
        card_text = card.read_text()
    except OSError as problem:
        raise ModelError(f"can't read the charge overlay: {problem}") from None

    # continuation lines of the card join the .model line
    card_text = re.sub(r"\n\s*\+", " ", card_text)
    found = CARD.search(card_text)
    if not found:
        raise ModelError(f"{card} has no '.model cell_charge fgcharge' line")
    overrides = dict((name.lower(), value) for name, value in CARD_VALUE.findall(found.group(1)))

    values = {}
    for name in CONSTANTS:
        if name in overrides:
            values[name] = number(overrides[name], f"{card}, {name}")
        elif name in defaults:
            values[name] = number(defaults[name], f"{source}, {name}")
        else:
            raise ModelError(f"{source} has no parameter {name}")
    return values


def check_overlay(source=OVERLAY_SOURCE, card=OVERLAY_CARD):
    """Refuses to model an erase with other constants than the overlay's."""
    values = overlay_values(source, card)
    differ = [f"{name} {values[name]:g} in the overlay, {mine:g} here" for name, mine in CONSTANTS.items()
              if not math.isclose(values[name], mine, rel_tol=1e-12)]
    if differ:
        raise ModelError("erase model and charge overlay differ: " + ", ".join(differ))
    return values
