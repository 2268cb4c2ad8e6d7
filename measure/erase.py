"""Erase figures: the written level that each cell loses to tunnelling, and how long cell 5 takes.

Each cell is written by a preset that leaves V_cg at its target at injection bias, and read back
at parked programming bias before and after the erase. The level lost is the change of that
readback. Within the erase, the level follows the cell's net-charge monitor: it is scaled by the
level lost over the monitor's whole change.
"""

import argparse
import sys

import numpy as np

from .waves import WaveError, Waves

# V_cg is read this long before inj_en falls, as the written level
WRITE_LEAD = 5e-9
# readback: the mean over this window, ending this long before the select falls
READ_WINDOW = 1e-6
READ_LEAD = 0.1e-6
# written level that an erase of cell 5 must reach, V
ERASE_GOAL = 0.85


def selections(waves, cell, half):
    """(start, end) of each time the cell is selected."""
    rises = waves.crossings(f"sel{cell}", half, True)
    falls = waves.crossings(f"sel{cell}", half, False)
    windows = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if not after:
            raise WaveError(f"sel{cell} rises at {rise:.4g} s and never falls")
        windows.append((rise, after[0]))
    if len(windows) != 2:
        raise WaveError(f"cell {cell} is selected {len(windows)} times, not twice (write, then readback)")
    return windows


def readback(waves, window):
    end = window[1] - READ_LEAD
    return waves.mean("cgbus", end - READ_WINDOW, end)


def erase_window(waves):
    """(start, end) of vtun above half its highest value."""
    level = 0.5 * float(np.max(waves["vtun"]))
    if level < 1.0:
        raise WaveError("vtun never rises, so nothing was erased")
    return waves.first("vtun", level, True), waves.first("vtun", level, False)


def measure_cell(waves, cell, half, erase):
    (write, read_after) = selections(waves, cell, half)
    if not (write[1] < erase[0] and erase[1] < read_after[0]):
        raise WaveError(f"cell {cell} is not written before the erase and read after it")
    disarm = waves.first("inj_en", half, False, *write)
    if waves.at("stopped", disarm - WRITE_LEAD) > half:
        raise WaveError(f"the stop latch of cell {cell} set during its preset, so the level is not at injection bias")
    written = waves.at("cgbus", disarm - WRITE_LEAD)
    lost = readback(waves, write) - readback(waves, read_after)
    charge_start = waves.at(f"qmon{cell}", erase[0])
    charge_end = waves.at(f"qmon{cell}", read_after[0])
    if lost <= 0 or charge_end >= charge_start:
        raise WaveError(f"cell {cell} lost no level ({1e3 * lost:.3f} mV) or no charge in the erase")
    return {"written": written, "lost": lost, "level": written - lost,
            "charge_start": charge_start, "charge_end": charge_end}


def erase_time(waves, cell, found, erase, goal=ERASE_GOAL):
    """Time from the start of the erase until the cell's level reaches the goal."""
    inside = (waves.time >= erase[0]) & (waves.time <= erase[1])
    time = np.concatenate(([erase[0]], waves.time[inside], [erase[1]]))
    charge = np.interp(time, waves.time, waves[f"qmon{cell}"])
    share = (charge - found["charge_start"]) / (found["charge_end"] - found["charge_start"])
    level = found["written"] - found["lost"] * share
    below = np.nonzero(level <= goal)[0]
    if below.size == 0:
        raise WaveError(f"cell {cell} holds {level[-1]:.4f} V at the end of the erase, above {goal} V")
    index = below[0]
    if index == 0:
        raise WaveError(f"cell {cell} starts the erase at {level[0]:.4f} V, already below {goal} V")
    crossing = time[index - 1] + (time[index] - time[index - 1]) * (level[index - 1] - goal) / (
        level[index - 1] - level[index])
    return crossing - erase[0]


def figures(waves, cells=(2, 5), timed=5):
    half = 0.5 * waves.at("vdd", waves.time[0])
    erase = erase_window(waves)
    result = {}
    found = {cell: measure_cell(waves, cell, half, erase) for cell in cells}
    for cell in cells:
        result[f"written_{cell}_mv"] = 1e3 * found[cell]["written"]
        result[f"lost_{cell}_mv"] = 1e3 * found[cell]["lost"]
        result[f"level_{cell}_mv"] = 1e3 * found[cell]["level"]
    result["level_mv"] = max(result[f"level_{cell}_mv"] for cell in cells)
    result["erase_ms"] = 1e3 * erase_time(waves, timed, found[timed], erase)
    result["vtun_v"] = waves.mean("vtun", erase[0] + 0.5 * (erase[1] - erase[0]), erase[1])
    result["erase_window_ms"] = 1e3 * (erase[1] - erase[0])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.erase", description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata table of the erase bench")
    args = parser.parse_args(argv)
    try:
        found = figures(Waves.read(args.table))
    except WaveError as error:
        print(f"erase figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
