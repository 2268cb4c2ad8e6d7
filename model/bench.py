"""The model bench: block runs at one corner, the model's prediction, and the program and erase decks beside it."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

from measure.erase import figures as erase_figures, read_phases
from measure.program import figures as program_figures
from measure.waves import WaveError, Waves

from . import erase, error
from .spice import ROOT, SimulationError, Setup, inline, run, split_deck

DECKS = pathlib.Path(__file__).resolve().parent / "decks"
BENCHES = ROOT / "benches"

# The injection model's charge monitor: V(qmon) = Q_inj / cmon
MONITOR_CAPACITANCE = 10e-15

# The ramp that program_fast sets, V/s
FAST_SLOPE = 5e3

# Noise is integrated from here, about the time between two writes of a cell,
# so slower drift counts as offset, not as repeatability
NOISE_FROM_HZ = 100

# How close to its target the loop noise run must find cgbus, V
LOOP_NOISE_TOLERANCE = 2e-3

PROGRAM_PLAN = [(2, "09"), (5, "12")]
TARGET_LABELS = {"09": error.TARGET_LOW, "12": error.TARGET_HIGH}

# Where the erase blocks must find the cell, V: the preset's written level,
# and vtun at each reading of the gate
WRITTEN_TOLERANCE = 1e-3
VTUN_TOLERANCE = 1e-3
VTUN_READINGS = {"95": erase.VTUN_LOW, "100": erase.VTUN, "105": erase.VTUN_HIGH}

# The level may move by this much through tunnelling before the erase run reads the gate, V
TUNNELLED_LIMIT = 0.5e-3

NOISE_LINE = re.compile(r"^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$")


def parameters(**values):
    lines = []
    for name, value in values.items():
        lines += [f".param {name} = {value:.9g}", f".csparam {name} = {value:.9g}"]
    return "\n".join(lines)


def block_deck(setup, name, deck, **values):
    title, circuit, control = split_deck(inline(DECKS / deck, setup.cells))
    return run(setup, name, title, parameters(**values) + "\n" + circuit, control)


def loop_deck(setup, name, control_file, **values):
    """The loop_ac bench's circuit under a control block of the model's own."""
    title, circuit, _ = split_deck(inline(BENCHES / "loop_ac.sp", setup.cells))
    control = (DECKS / control_file).read_text()
    return run(setup, name, f"model {name}: {title}", parameters(**values) + "\n" + circuit, control)


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name} is not set: the model bench must run under signoff")
    return float(value)


def cell(setup):
    title, circuit, control = split_deck(inline(DECKS / "cell.sp", setup.cells))
    found = run(setup, "cell", title, circuit, control)
    return found["ccg_ff"] * 1e-15, found["gate_share"]


def loop_noise(setup, label, target, crossover):
    """V_cg noise of the closed loop with cgbus at the target, from NOISE_FROM_HZ to the loop's crossover."""
    name = f"loop_noise_{label}"
    found = loop_deck(setup, name, "loop_noise.control", noise_from=NOISE_FROM_HZ, noise_to=crossover,
                      noise_vcg=target)
    if abs(found["cgbus_v"] - target) > LOOP_NOISE_TOLERANCE:
        raise SimulationError(f"{name}: cgbus sits at {found['cgbus_v']:.4f} V, not at {target} V")
    kept, left_out = noise_contributions((setup.folder / name / f"{name}.log").read_text(errors="replace"), name)
    return kept, left_out


def noise_contributions(text, name):
    """Integrated output noise of each device, V rms, and the devices left out.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which shows
    as a negative or undefined total. Only such devices are left out; any other
    is an error."""
    totals = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if match:
            totals[match.group(1)] = match.group(2)
    devices = [key for key in totals
               if not any(key.startswith(other + "_") or key.startswith(other + ".") for other in totals if other != key)]
    if not devices:
        raise SimulationError(f"{name}: no device noise was printed")
    kept, left_out = {}, []
    for device in devices:
        try:
            value = float(totals[device])
        except ValueError:
            raise SimulationError(f"{name}: noise of {device} reads '{totals[device]}'") from None
        if math.isfinite(value) and value >= 0:
            kept[device] = value
        elif "nfet_g5v0d10v5" in device:
            left_out.append(device)
        else:
            raise SimulationError(f"{name}: {device} has a noise total of {value}")
    return kept, left_out


def program(setup):
    """The program bench's own deck at this corner, measured as the program bench measures it."""
    title, circuit, control = split_deck(inline(BENCHES / "program.sp", setup.cells))
    run(setup, "program", title, circuit, control)
    try:
        return program_figures(Waves.read(setup.folder / "program" / "program_waves.txt"), PROGRAM_PLAN)
    except WaveError as problem:
        raise SimulationError(f"program: {problem}") from None


def erase_bench(setup):
    """The erase bench's own deck at this corner, measured as the erase bench measures it."""
    title, circuit, control = split_deck(inline(BENCHES / "erase.sp", setup.cells))
    run(setup, "erase", title, circuit, control)
    try:
        return erase_figures(*read_phases(setup.folder / "erase"))
    except WaveError as problem:
        raise SimulationError(f"erase: {problem}") from None


def erase_blocks(setup, blocks):
    """The erase model's figures, from a run of a cell written to 1.2 V and put to sleep at this corner."""
    erase.check_overlay()
    charge_gain = error.charge_gain(blocks.coupling, blocks.gate_share, blocks.gain[1])
    charge = (error.TARGET_HIGH - erase.GOAL) / charge_gain
    found = block_deck(setup, "erase_start", "erase_start.sp", target=error.TARGET_HIGH, erase_charge=charge)
    if found["pd_asleep"] < 0.9 * corner_value("VDD"):
        raise SimulationError(f"erase_start: pd sits at {found['pd_asleep']:.3f} V, so the blocks are not asleep")
    if abs(found["written_v"] - error.TARGET_HIGH) > WRITTEN_TOLERANCE:
        raise SimulationError(f"erase_start: the preset left V_cg at {found['written_v']:.4f} V, "
                              f"not at {error.TARGET_HIGH} V")
    for label, level in VTUN_READINGS.items():
        if abs(found[f"vtun_{label}"] - level) > VTUN_TOLERANCE:
            raise SimulationError(f"erase_start: vtun reads {found[f'vtun_{label}']:.4f} V, not {level} V")
    if found["tunnelled_fc"] * 1e-15 * charge_gain > TUNNELLED_LIMIT:
        raise SimulationError(f"erase_start: {found['tunnelled_fc']:.3g} fC tunnelled before the gate was read")

    slope = (found["fg_105"] - found["fg_95"]) / (found["vtun_105"] - found["vtun_95"])
    return erase.Erase(
        written=found["written_v"], gate_start=found["fg_100"] + slope * (erase.VTUN - found["vtun_100"]),
        gate_slope=slope, total=found["total_ff"] * 1e-15, charge_gain=charge_gain)


def characterise(setup):
    """Every block figure that the model takes, from runs at this corner."""
    coupling, gate_share = cell(setup)

    gains = []
    for label, target in TARGET_LABELS.items():
        found = block_deck(setup, f"ota_gain_{label}", "ota_gain.sp", target=target)
        if abs(found["cgbus_v"] - target) > 0.01:
            raise SimulationError(f"ota_gain_{label}: cgbus sits at {found['cgbus_v']:.4f} V, not at {target} V")
        gains.append(10 ** (found["gain_db"] / 20))

    loop = run_loop_ac(setup)
    stop = block_deck(setup, "stop_path", "stop_path.sp", target=error.TARGET_HIGH)
    if stop["drain_armed"] > 0.9 * corner_value("VNEG"):
        raise SimulationError(f"stop_path: the drain sits at {stop['drain_armed']:.3f} V while armed, not on vneg")
    if stop["tail_share"] > 0.01:
        raise SimulationError(f"stop_path: injection goes on 1 us after the stop ({stop['tail_share']:.3f} of it)")
    injection = stop["injection_rate"] * MONITOR_CAPACITANCE

    loop_noises, contributions, left_out = [], {}, set()
    for label, target in TARGET_LABELS.items():
        kept, dropped = loop_noise(setup, label, target, loop["crossover_mhz"] * 1e6)
        loop_noises.append(math.sqrt(sum(value ** 2 for value in kept.values())))
        contributions[label] = kept
        left_out.update(dropped)

    offsets, delays_nominal, delays_fast, comparator_noises = [], [], [], []
    for (label, target), gain in zip(TARGET_LABELS.items(), gains):
        slope = injection * error.charge_gain(coupling, gate_share, gain)
        found = block_deck(setup, f"comparator_ramp_{label}", "comparator_ramp.sp",
                           target=target, slope_nominal=slope, slope_fast=FAST_SLOPE)
        offsets.append(found["offset_mv"] * 1e-3)
        delays_nominal.append(found["delay_nominal_ns"] * 1e-9)
        delays_fast.append(found["delay_fast_ns"] * 1e-9)
        found = block_deck(setup, f"comparator_noise_{label}", "comparator_noise.sp",
                           target=target, offset_guess=offsets[-1], noise_from=NOISE_FROM_HZ)
        if found["bracket_ok"] != 1:
            raise SimulationError(f"comparator_noise_{label}: the trip point is not within 2 mV of the slow ramp's")
        if not 0.2 < found["comp_at_trip"] / corner_value("VDD") < 0.8:
            raise SimulationError(f"comparator_noise_{label}: comp sits at {found['comp_at_trip']:.3f} V on the "
                                  "trip point, outside the linear range")
        comparator_noises.append(found["onoise_total"] / found["gain_dc"])

    blocks = error.Blocks(
        offset=tuple(offsets), delay_nominal=tuple(delays_nominal), delay_fast=tuple(delays_fast),
        slope_fast=FAST_SLOPE, stop_delay=stop["stop_delay_ns"] * 1e-9, gain=tuple(gains),
        crossover=loop["crossover_mhz"] * 1e6, coupling=coupling, gate_share=gate_share, injection=injection,
        comparator_noise=tuple(comparator_noises), loop_noise=tuple(loop_noises))
    return blocks, contributions, sorted(left_out)


def run_loop_ac(setup):
    title, circuit, control = split_deck(inline(BENCHES / "loop_ac.sp", setup.cells))
    return run(setup, "loop_ac", title, circuit, control)


def report(blocks, predicted, contributions, left_out, measured):
    """Figures, as name = value lines, and the notes beside them."""
    lines = []

    def figure(name, value):
        lines.append(f"{name} = {value:.6g}")

    for label, target in TARGET_LABELS.items():
        figure(f"error_{label}_mv", 1e3 * error.stop_error(blocks, target))
    for label, target in TARGET_LABELS.items():
        figure(f"fast_error_{label}_mv", 1e3 * error.stop_error(blocks, target, blocks.slope_fast))
    figure("stop_error_mv", 1e3 * predicted["stop_error"])
    figure("fast_stop_error_mv", 1e3 * predicted["fast_stop_error"])
    figure("repeatability_uv", 1e6 * predicted["repeatability"])
    figure("ramp_v_per_ms", 1e-3 * error.ramp(blocks, error.TARGET_HIGH))

    for index, label in enumerate(TARGET_LABELS):
        figure(f"offset_{label}_mv", 1e3 * blocks.offset[index])
        figure(f"delay_{label}_ns", 1e9 * blocks.delay_nominal[index])
        figure(f"delay_fast_{label}_ns", 1e9 * blocks.delay_fast[index])
        figure(f"ota_gain_{label}_db", 20 * math.log10(blocks.gain[index]))
        figure(f"comparator_noise_{label}_uv", 1e6 * blocks.comparator_noise[index])
    figure("stop_delay_ns", 1e9 * blocks.stop_delay)
    figure("crossover_mhz", 1e-6 * blocks.crossover)
    figure("coupling_ff", 1e15 * blocks.coupling)
    figure("gate_share", blocks.gate_share)
    figure("injection_na", 1e9 * blocks.injection)

    for index, label in enumerate(TARGET_LABELS):
        figure(f"loop_noise_{label}_uv", 1e6 * blocks.loop_noise[index])
    lines.append("Noise figures are estimates from .noise: ngspice's devices make no noise in a transient.")
    for label, target in TARGET_LABELS.items():
        largest = sorted(contributions[label].items(), key=lambda item: item[1], reverse=True)[:5]
        lines.append(f"Largest V_cg noise with cgbus at {target} V (uV rms): "
                     + ", ".join(f"{device} {1e6 * value:.1f}" for device, value in largest))
    for device in left_out:
        lines.append(f"Left out as negative noise of a fully-on switch: {device}")

    if measured is not None:
        predicted_pair = {label: error.stop_error(blocks, target) for label, target in TARGET_LABELS.items()}
        transistor_pair = {label: 1e-3 * measured[f"error_{label}_mv"] for label in TARGET_LABELS}
        for label in TARGET_LABELS:
            figure(f"program_error_{label}_mv", 1e3 * transistor_pair[label])
        figure("program_ramp_v_per_ms", measured["ramp_v_per_ms"])
        figure("agreement_mv", 1e3 * error.agreement(predicted_pair, transistor_pair))
    return lines


def erase_report(model, measured):
    lines = []

    def figure(name, value):
        lines.append(f"{name} = {value:.6g}")

    modelled = erase.erase_time(model)
    grid, times = erase.curve(model)
    figure("erase_ms_model", 1e3 * modelled)
    figure("erase_ms", measured["erase_ms"])
    figure("erase_agreement_pct", erase.agreement_pct(1e3 * modelled, measured["erase_ms"]))
    figure("erase_ms_model_9v5", 1e3 * times[0])
    figure("erase_ms_model_10v5", 1e3 * times[-1])
    figure("erase_written_v", model.written)
    figure("erase_gate_v", model.gate_start)
    figure("erase_gate_slope", model.gate_slope)
    figure("erase_total_ff", 1e15 * model.total)
    figure("erase_charge_per_level_ff", 1e15 / model.charge_gain)
    figure("erase_field_mv_per_cm", 1e-8 * erase.field(model, erase.VTUN))
    figure("erase_bench_vtun_v", measured["vtun_v"])
    lines.append(f"Erase figures rest on the literature's tunnelling constants (Lenzlinger and Snow): "
                 f"A = {erase.FN_A:g} A/V2, B = {1e-2 * erase.FN_B:g} V/cm, on t_ox = {1e9 * erase.OXIDE:g} nm "
                 f"and {1e12 * model.area:g} um2 of Mtun.")
    return lines, (grid, times)


def write_erase_curve(path, curve):
    with open(path, "w") as handle:
        handle.write("vtun_v,erase_ms\n")
        for vtun, time in zip(*curve):
            handle.write(f"{vtun:.3f},{1e3 * time:.6f}\n")


def write_erase_point(path, measured):
    with open(path, "w") as handle:
        handle.write("vtun_v,erase_ms\n")
        handle.write(f"{measured['vtun_v']:.6f},{measured['erase_ms']:.6f}\n")


def write_curve(path, predicted):
    with open(path, "w") as handle:
        handle.write("target_v,error_mv,fast_error_mv\n")
        for target, nominal, fast in zip(predicted["grid"], predicted["nominal"], predicted["fast"]):
            handle.write(f"{target:.3f},{1e3 * nominal:.6f},{1e3 * fast:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("config", help="the configuration whose [spice] settings every deck takes")
    args = parser.parse_args(argv)
    try:
        setup = Setup(args.config, os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", ""),
                      os.environ.get("SIGNOFF_DIR", ""))
        # One side thread, so that no more than two ngspice runs at once
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
            transistors = side.submit(program, setup)
            erased = side.submit(erase_bench, setup)
            try:
                blocks, contributions, left_out = characterise(setup)
                predicted = error.prediction(blocks)
                erase_model = erase_blocks(setup, blocks)
            except BaseException:
                erased.cancel()
                raise
            measured = transistors.result()
            measured_erase = erased.result()
        write_curve(setup.folder / "stop_error_curve.csv", predicted)
        erase_lines, erase_curve = erase_report(erase_model, measured_erase)
        write_erase_curve(setup.folder / "erase_curve.csv", erase_curve)
        write_erase_point(setup.folder / "erase_bench.csv", measured_erase)
        for line in report(blocks, predicted, contributions, left_out, measured) + erase_lines:
            print(line)
    except (SimulationError, error.ModelError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
