"""Datasheet plots from the program and loop_ac runs at tt (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .program import figures, parse_plan  # noqa: E402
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
    axes[0].set_title(f"Program bench at tt, extracted core\nstop error {found['error_09_mv']:+.2f} mV (0.9 V) and "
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
    crossing = np.interp(0, -magnitude, frequency)
    margin = 180 + np.interp(crossing, frequency, phase) - 360 * np.floor(phase[0] / 360 + 0.5)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].semilogx(frequency, magnitude)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_title(f"Programming loop at tt and 27 C, extracted core\ncrossover {crossing / 1e6:.1f} MHz, phase margin {margin:.0f} deg", fontsize=10)
    axes[1].semilogx(frequency, phase)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["doc/figures"])[0])
    folder.mkdir(parents=True, exist_ok=True)
    program_plot(RUNS / "alyinject.sim.program/spec/program/tt/program_waves.txt", folder / "program_tt.png")
    loop_plot(RUNS / "alyinject.sim.loop_ac/spec/loop_ac/tt_temp_27.0/loop_gain.txt", folder / "loop_gain_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
