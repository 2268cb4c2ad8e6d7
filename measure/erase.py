"""Erase figures: the written level that each cell loses to tunnelling, and how long cell 5 takes.

Each cell is written by a preset that leaves V_cg at its target at injection bias, and read back
at parked programming bias before and after the erase. The bench runs the writes, the erase and
the second readbacks as three transients, each with its own time axis. The level lost is the
change of the readback. Within the erase, the level follows the cell's net-charge monitor: it is
scaled by the level lost over the monitor's whole change.
"""

import argparse
import pathlib
import sys

import numpy as np

from .program import measure_write
from .waves import WaveError, Waves

# V_cg is read this long before inj_en falls, as the written level
WRITE_LEAD = 5e-9
# readback: the mean over this window, ending this long before the select falls
READ_WINDOW = 1e-6
READ_LEAD = 0.1e-6
# written level that an erase of cell 5 must reach, V
ERASE_GOAL = 0.85
# the bench's phases, each a table of its own: erase_write.txt and so on
PHASES = ("write", "sleep", "read")
# the level a write after the erase starts from is read this long after arm
REWRITE_SETTLE = 1e-6


def selections(waves, cell, half, count):
    """(start, end) of each time the cell is selected."""
    rises = waves.crossings(f"sel{cell}", half, True)
    falls = waves.crossings(f"sel{cell}", half, False)
    windows = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if not after:
            raise WaveError(f"sel{cell} rises at {rise:.4g} s and never falls")
        windows.append((rise, after[0]))
    if len(windows) != count:
        raise WaveError(f"cell {cell} is selected {len(windows)} times, not {count}")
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


def measure_cell(write, sleep, read, cell, erase):
    """Written level, level lost, and the net-charge monitor at the start and end of the erase."""
    half = 0.5 * write.at("vdd", write.time[0])
    (written_window,) = selections(write, cell, half, 1)
    (read_window,) = selections(read, cell, half, 1)
    disarm = write.first("inj_en", half, False, *written_window)
    if write.at("stopped", disarm - WRITE_LEAD) > half:
        raise WaveError(f"the stop latch of cell {cell} set during its preset, so the level is not at injection bias")
    written = write.at("cgbus", disarm - WRITE_LEAD)
    lost = readback(write, written_window) - readback(read, read_window)
    charge_start = sleep.at(f"qmon{cell}", erase[0])
    charge_end = sleep.at(f"qmon{cell}", sleep.time[-1])
    if lost <= 0 or charge_end >= charge_start:
        raise WaveError(f"cell {cell} lost no level ({1e3 * lost:.3f} mV) or no charge in the erase")
    return {"written": written, "lost": lost, "level": written - lost,
            "charge_start": charge_start, "charge_end": charge_end}


def erase_time(sleep, cell, found, erase, goal=ERASE_GOAL):
    """Time from the start of the erase until the cell's level reaches the goal."""
    inside = (sleep.time >= erase[0]) & (sleep.time <= erase[1])
    time = np.concatenate(([erase[0]], sleep.time[inside], [erase[1]]))
    charge = np.interp(time, sleep.time, sleep[f"qmon{cell}"])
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


def figures(write, sleep, read, cells=(2, 5), timed=5):
    """write, sleep, read: the tables of the bench's three phases."""
    erase = erase_window(sleep)
    result = {}
    found = {cell: measure_cell(write, sleep, read, cell, erase) for cell in cells}
    for cell in cells:
        result[f"written_{cell}_mv"] = 1e3 * found[cell]["written"]
        result[f"lost_{cell}_mv"] = 1e3 * found[cell]["lost"]
        result[f"level_{cell}_mv"] = 1e3 * found[cell]["level"]
    result["level_mv"] = max(result[f"level_{cell}_mv"] for cell in cells)
    result["erase_ms"] = 1e3 * erase_time(sleep, timed, found[timed], erase)
    result["vtun_v"] = sleep.mean("vtun", erase[0] + 0.5 * (erase[1] - erase[0]), erase[1])
    result["erase_window_ms"] = 1e3 * (erase[1] - erase[0])
    return result


def rewrite_figures(waves, cell=5):
    """A write of the erased cell, armed from bench sources and ended by the stop latch."""
    write = measure_write(waves, cell, "12", flagged=False)
    half = 0.5 * waves.at("vdd", waves.time[0])
    disarm = waves.first("inj_en", half, False, write.arm, write.end)
    duration = write.trip - write.arm
    return {
        "start_mv": 1e3 * waves.at("cgbus", write.arm + REWRITE_SETTLE),
        "error_12_mv": 1e3 * write.error,
        "stop_error_mv": 1e3 * abs(write.error),
        "write_us": 1e6 * duration,
        "margin_pct": 100 * ((disarm - write.arm) / duration - 1),
        "ramp_v_per_ms": 1e-3 * write.ramp,
        "readback_mv": 1e3 * write.readback,
    }


def read_phases(folder):
    """The bench's three tables, from its run folder."""
    folder = pathlib.Path(folder)
    return tuple(Waves.read(folder / f"erase_{phase}.txt") for phase in PHASES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.erase", description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="run folder of the erase bench, with its three wrdata tables")
    parser.add_argument("--rewrite", action="store_true",
                        help="the erase_write bench: figures of the write after the erase, from erase_rewrite.txt")
    args = parser.parse_args(argv)
    try:
        if args.rewrite:
            found = rewrite_figures(Waves.read(pathlib.Path(args.folder) / "erase_rewrite.txt"))
        else:
            found = figures(*read_phases(args.folder))
    except WaveError as error:
        print(f"erase figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
