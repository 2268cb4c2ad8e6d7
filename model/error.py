"""Stop error and repeatability of one write, from the blocks' own figures.

    e(V_T) = V_os(V_T) + S (t_comp(S, V_T) + t_stop) + S / (2 pi f_c)
    S = I_inj dV_cg/dQ,   dV_cg/dQ = 1 / (C_cg (1 + C_T / (A(V_T) C_cg)))
    sigma_rep^2 = sigma_comp^2 + sigma_loop^2

Every quantity is in SI units: volts, seconds, farads, amperes, V/s.
"""

import dataclasses
import math

import numpy as np

# Targets that the blocks are characterised at, and the range that is predicted
TARGET_LOW = 0.9
TARGET_HIGH = 1.2
TARGET_STEP = 0.01


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Figures of the blocks at one corner. Pairs are (at 0.9 V, at 1.2 V)."""

    offset: tuple            # comparator trip point less the target, V
    delay_nominal: tuple     # comparator delay on the nominal ramp, s
    delay_fast: tuple        # comparator delay on the fast ramp, s
    slope_fast: float        # the fast ramp, V/s
    stop_delay: float        # stop path, comp edge to the end of injection, as charge, s
    gain: tuple              # OTA gain at cgbus = target, V/V
    crossover: float         # loop crossover, Hz
    coupling: float          # C_cg, F
    gate_share: float        # C_cg / C_T
    injection: float         # I_inj at the write bias, A
    comparator_noise: tuple  # comparator input noise, V rms
    loop_noise: tuple        # V_cg noise of the closed loop, V rms

    def __post_init__(self):
        for name in ("offset", "delay_nominal", "delay_fast", "gain", "comparator_noise", "loop_noise"):
            pair = getattr(self, name)
            if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
                raise ModelError(f"{name} must be two finite values, at 0.9 V and 1.2 V, not {pair!r}")
        for name in ("slope_fast", "stop_delay", "crossover", "coupling", "injection"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive and finite, not {value!r}")
        if not 0 < self.gate_share < 1:
            raise ModelError(f"gate_share is C_cg / C_T, between 0 and 1, not {self.gate_share!r}")
        if min(self.gain) <= 0 or min(self.comparator_noise) < 0 or min(self.loop_noise) < 0:
            raise ModelError("gains must be positive and noise must not be negative")
        if min(self.delay_nominal + self.delay_fast) < 0:
            raise ModelError("a comparator delay from the trip point can't be negative")


def along(pair, target):
    """Straight line through the values at 0.9 V and 1.2 V."""
    low, high = pair
    return low + (high - low) * (target - TARGET_LOW) / (TARGET_HIGH - TARGET_LOW)


def charge_gain(coupling, gate_share, gain):
    """dV_cg/dQ: the OTA's finite gain takes a little of each charge step into V_fg."""
    total = coupling / gate_share
    return 1.0 / (coupling * (1.0 + total / (gain * coupling)))


def ramp(blocks, target):
    """S at the target."""
    return blocks.injection * charge_gain(blocks.coupling, blocks.gate_share, along(blocks.gain, target))


def comparator_delay(blocks, target, slope):
    """t_comp along the line through the two measured slopes, at the target."""
    nominal_slope = ramp(blocks, target)
    low, high = along(blocks.delay_nominal, target), along(blocks.delay_fast, target)
    if math.isclose(nominal_slope, blocks.slope_fast):
        return low
    return low + (high - low) * (slope - nominal_slope) / (blocks.slope_fast - nominal_slope)


def stop_error(blocks, target, slope=None):
    """Signed e(V_T), V; written above target is positive."""
    slope = ramp(blocks, target) if slope is None else slope
    lag = slope / (2 * math.pi * blocks.crossover)
    return along(blocks.offset, target) + slope * (comparator_delay(blocks, target, slope) + blocks.stop_delay) + lag


def repeatability(blocks, target):
    return math.hypot(along(blocks.comparator_noise, target), along(blocks.loop_noise, target))


def targets():
    count = round((TARGET_HIGH - TARGET_LOW) / TARGET_STEP)
    return TARGET_LOW + TARGET_STEP * np.arange(count + 1)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no value to take the worst of")
    return max(values, key=abs)


def prediction(blocks):
    """Figures over the target range at one corner."""
    grid = targets()
    nominal = [stop_error(blocks, target) for target in grid]
    fast = [stop_error(blocks, target, blocks.slope_fast) for target in grid]
    return {
        "grid": grid,
        "nominal": np.array(nominal),
        "fast": np.array(fast),
        "stop_error": abs(worst(nominal)),
        "fast_stop_error": abs(worst(fast)),
        "repeatability": max(repeatability(blocks, target) for target in grid),
    }


def agreement(predicted, measured):
    """Worst |model - transistors| over the targets that both have, V."""
    if set(predicted) != set(measured) or not predicted:
        raise ModelError(f"model targets {sorted(predicted)} and transistor targets {sorted(measured)} differ")
    return max(abs(predicted[target] - measured[target]) for target in predicted)
