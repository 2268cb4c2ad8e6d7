"""Datasheet plots from the program, loop_ac and read_curve runs at tt and the model at each corner (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .program import figures, parse_plan  # noqa: E402
from .read_curve import read_plot  # noqa: E402
from .waves import Waves  # noqa: E402

RUNS = Path("build/signoff")


def program_plot(table, target):
    waves = Waves.read(table)
    found = figures(waves, parse_plan(["2:09", "5:12"]))
    time = waves.time * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, waves["cgbus"], label="cgbus (V_cg of the selected cell)")
    axes[0].plot(time, waves["vtarg"], "--", label="vtarg")
    axes[0].set_ylim(0.75, 1.3)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left")
    axes[0].set_title(f"Program bench at tt, extracted column and leaves\nstop error {found['error_09_mv']:+.2f} mV (0.9 V) and "
                      f"{found['error_12_mv']:+.2f} mV (1.2 V), ramp {found['ramp_v_per_ms']:.2f} V/ms", fontsize=10)
    for name, offset in (("inj_en", 0), ("stopped", 2.2), ("sel2", 4.4), ("sel5", 6.6)):
        axes[1].plot(time, waves[name] / waves["vdd"] + offset, label=name)
    axes[1].set_yticks([0.5, 2.7, 4.9, 7.1], ["inj_en", "stopped", "sel2", "sel5"])
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def loop_plot(table, target):
    with open(table) as stream:
        names = stream.readline().split()
        rows = np.loadtxt(stream, ndmin=2)
    columns = dict(zip(names, rows.T))
    frequency, magnitude, phase = columns["frequency"], columns["loop_db"], columns["loop_deg"]
    vcg = columns["vcg"][0]
    crossing = np.interp(0, -magnitude, frequency)
    margin = 180 + np.interp(crossing, frequency, phase) - 360 * np.floor(phase[0] / 360 + 0.5)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].semilogx(frequency, magnitude)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_title(f"Programming loop at tt and 27 C, extracted column and leaves\n"
                      f"V_cg {vcg:.2f} V (the lowest margin), crossover {crossing / 1e6:.1f} MHz, "
                      f"phase margin {margin:.0f} deg", fontsize=10)
    axes[1].semilogx(frequency, phase)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def model_plot(curves, target):
    """Predicted stop error against target, one curve a corner, from the model bench's stop_error_curve.csv."""
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, table in curves.items():
        rows = np.genfromtxt(table, delimiter=",", names=True)
        line, = axes.plot(rows["target_v"], rows["error_mv"], label=f"{corner}, nominal ramp")
        axes.plot(rows["target_v"], rows["fast_error_mv"], "--", color=line.get_color(), label=f"{corner}, 5 V/ms")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("target (V)")
    axes.set_ylabel("predicted stop error (mV)")
    axes.set_title("Error model on the extracted column and leaves, every corner", fontsize=10)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def erase_plot(curves, points, target):
    """Erase time against vtun, one curve a corner from the model bench's erase_curve.csv, and the
    erase deck's time at 10 V that the same run measured, from its erase_bench.csv."""
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, table in curves.items():
        rows = np.genfromtxt(table, delimiter=",", names=True)
        point = np.genfromtxt(points[corner], delimiter=",", names=True)
        line, = axes.semilogy(rows["vtun_v"], rows["erase_ms"], label=f"{corner}, model")
        axes.semilogy([point["vtun_v"]], [point["erase_ms"]], "o", color=line.get_color(),
                      label=f"{corner}, erase deck {float(point['erase_ms']):.0f} ms")
    axes.set_xlabel("vtun (V)")
    axes.set_ylabel("erase time, 1.2 V to 0.85 V (ms)")
    axes.set_title("Erase time from the model bench at each corner, extracted column and leaves\n"
                   "Tunnelling constants from the literature (Lenzlinger and Snow), not measured", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["doc/figures"])[0])
    folder.mkdir(parents=True, exist_ok=True)
    program_plot(RUNS / "alyinject.sim.program/spec/program/tt/program_waves.txt", folder / "program_tt.png")
    loop_plot(RUNS / "alyinject.sim.loop_ac/spec/loop_ac/tt_temp_27.0/loop_gain.txt", folder / "loop_gain_tt.png")
    read_plot(RUNS / "alyinject.sim.read_curve/spec/read_curve/tt/read_curve.txt", folder / "read_curve_tt.png")
    model_plot({corner: Path("build/plots") / f"model_{corner}.csv" for corner in ("tt", "ss_cold", "ff_hot")},
               folder / "model_stop_error.png")
    erase_plot({corner: Path("build/plots") / f"erase_{corner}.csv" for corner in ("tt", "ss_cold", "ff_hot")},
               {corner: Path("build/plots") / f"erase_bench_{corner}.csv" for corner in ("tt", "ss_cold", "ff_hot")},
               folder / "erase_time.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
