"""Stop error and the other program-bench figures, from the charge that each write put on its gate.

During the steady ramp V_cg = V_cg0 + k Q_inj. We take k from the last 5 us of ramp before the
trip, and refer all the charge written after t_a (just before the trip) to V_cg with it. Parking
the drain moves V_cg but not the charge, so that shows up as readback offset, not as stop error.
The target is read at t_a too, because the comparator's switching kicks vtarg by a few tenths of
a mV through its source resistance at the trip itself.
"""

import argparse
import dataclasses
import math
import sys

from .waves import WaveError, Waves

RAMP_WINDOW = 5e-6
LEAD = 0.3e-6
SETTLE = 0.5e-6
READ_WINDOW = 1e-6


@dataclasses.dataclass
class Write:
    cell: int
    label: str
    start: float = 0.0
    arm: float = 0.0
    trip: float = 0.0
    end: float = 0.0
    target: float = 0.0
    written: float = 0.0
    gain: float = 0.0
    ramp: float = 0.0
    readback: float = 0.0
    status: str = ""

    @property
    def error(self):
        return self.written - self.target


def measure_write(waves, cell, label, after=0.0, flagged=True):
    """One write: from its select rising to its select falling. flagged: the sequencer's status is in the table."""
    select, charge, half = f"sel{cell}", f"qmon{cell}", 0.5 * waves.at("vdd", waves.time[0])
    write = Write(cell, label)
    write.start = waves.first(select, half, True, start=after)
    write.end = waves.first(select, half, False, start=write.start)
    write.arm = waves.first("inj_en", half, True, write.start, write.end)
    write.trip = waves.first("stopped", half, True, write.arm, write.end)
    before = write.trip - LEAD
    early = before - RAMP_WINDOW
    if early < write.arm + SETTLE:
        raise WaveError(f"cell {cell} tripped {1e6 * (write.trip - write.arm):.2f} us after arm, too soon for a "
                        f"{1e6 * RAMP_WINDOW:g} us ramp window")
    rise = waves.at("cgbus", before) - waves.at("cgbus", early)
    gathered = waves.at(charge, before) - waves.at(charge, early)
    if gathered <= 0 or rise <= 0:
        raise WaveError(f"cell {cell} gathered no charge or did not ramp up in the window before its trip")
    write.gain = rise / gathered
    write.ramp = rise / RAMP_WINDOW
    finished = write.end - 0.1e-6
    write.written = waves.at("cgbus", before) + write.gain * (waves.at(charge, finished) - waves.at(charge, before))
    write.target = waves.at("vtarg", before)
    write.readback = waves.at("cgbus", finished) - write.written
    if flagged:
        flags = [name for name in ("done", "at_target", "timeout") if waves.at(name, finished) > half]
        write.status = flags[0] if len(flags) == 1 else "+".join(flags) or "none"
    return write


def figures(waves, plan):
    """plan: (cell, label) in the order written. Returns {figure: value}."""
    writes, after = [], 0.0
    for cell, label in plan:
        writes.append(measure_write(waves, cell, label, after))
        after = writes[-1].end
    result = {f"error_{write.label}_mv": 1e3 * write.error for write in writes}
    result["stop_error_mv"] = max(abs(1e3 * write.error) for write in writes)
    result |= {f"ramp_{write.label}_v_per_ms": 1e-3 * write.ramp for write in writes}
    result["ramp_v_per_ms"] = 1e-3 * sum(write.ramp for write in writes) / len(writes)
    result |= {f"readback_{write.label}_mv": 1e3 * write.readback for write in writes}
    result["readback_offset_mv"] = 1e3 * max((write.readback for write in writes), key=abs)
    first = writes[0]
    result["active_ua"] = 1e6 * waves.mean("supply_current", first.trip - LEAD - RAMP_WINDOW, first.trip - LEAD)
    result["writes_done"] = sum(write.status == "done" for write in writes)
    result["writes_at_target"] = sum(write.status == "at_target" for write in writes)
    result["timeouts"] = sum("timeout" in write.status for write in writes)

    # Reads at the end, every cell back on vcg_read; vcg_read then steps up a
    # little for the read sensitivity
    last = waves.time[-1]
    first_read = (last - 3 * READ_WINDOW, last - 2 * READ_WINDOW)
    second_read = (last - READ_WINDOW, last)
    if first_read[0] < writes[-1].end:
        raise WaveError("the run ends less than 3 us after the last write, so there is no read")
    step = waves.mean("vcg_read", *second_read) - waves.mean("vcg_read", *first_read)
    if step <= 0:
        raise WaveError("vcg_read does not step up between the two reads")
    for write in writes:
        before = waves.mean(f"iout{write.cell}", *first_read)
        after = waves.mean(f"iout{write.cell}", *second_read)
        if before <= 0 or after <= 0:
            raise WaveError(f"cell {write.cell} reads no current")
        result[f"iread{write.cell}_na"] = 1e9 * before
        result[f"read_slope{write.cell}_pct_per_mv"] = 0.1 * math.log(after / before) / step

    # charge that the later writes added to the earlier cells
    for index, write in enumerate(writes[:-1]):
        later = waves.at(f"qmon{write.cell}", last) - waves.at(f"qmon{write.cell}", write.end)
        result[f"cell{write.cell}_shift_mv"] = 1e3 * write.gain * later
    return result


def parse_plan(words):
    plan = []
    for word in words:
        cell, _, label = word.partition(":")
        if not cell.isdigit() or not 0 <= int(cell) <= 7 or not label.isalnum():
            raise WaveError(f"a write is given as CELL:LABEL, such as 2:09, not {word!r}")
        plan.append((int(cell), label))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.program", description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata table of the program bench")
    parser.add_argument("--write", action="append", required=True, metavar="CELL:LABEL", help="a write, in order")
    args = parser.parse_args(argv)
    try:
        found = figures(Waves.read(args.table), parse_plan(args.write))
    except WaveError as error:
        print(f"program figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
