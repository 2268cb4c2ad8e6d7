"""Read current of the 0.9 V and 1.2 V cells against vcg_read, from the read_curve bench."""

import argparse
import sys

import numpy as np

from .waves import WaveError, Waves

READ_LEVEL = 1.5
HALF_STEP = 1e-3
CELLS = {"09": "iout2", "12": "iout5"}
LABELS = {"09": "cell 2, written to 0.9 V", "12": "cell 5, written to 1.2 V"}


def log_current(waves, column):
    """vcg_read and ln(read current), checked for a rising sweep through 1.5 V."""
    level, current = waves["vcg_read"], waves[column]
    if np.any(np.diff(level) < 0):
        raise WaveError("vcg_read does not rise steadily through the table")
    if level[0] > READ_LEVEL - HALF_STEP or level[-1] < READ_LEVEL + HALF_STEP:
        raise WaveError(f"vcg_read runs from {level[0]:.4f} to {level[-1]:.4f} V, so it does not cover "
                        f"{READ_LEVEL - HALF_STEP:.3f} to {READ_LEVEL + HALF_STEP:.3f} V")
    if np.any(current <= 0):
        raise WaveError(f"{column} is not a positive read current over the whole sweep")
    return level, np.log(current)


def figures(waves):
    """Read current at 1.5 V in nA and its slope there in %/mV, per written cell."""
    result = {}
    for label, column in CELLS.items():
        level, logarithm = log_current(waves, column)
        low, middle, high = np.interp([READ_LEVEL - HALF_STEP, READ_LEVEL, READ_LEVEL + HALF_STEP], level, logarithm)
        result[f"read_{label}_na"] = 1e9 * float(np.exp(middle))
        span_mv = 2e3 * HALF_STEP
        result[f"slope_{label}_pct_per_mv"] = 100 * float(high - low) / span_mv
    return result


def read_plot(table, target_png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = Waves.read(table)
    found = figures(waves)
    figure, axes = plt.subplots(figsize=(7, 4))
    for label, column in CELLS.items():
        level, logarithm = log_current(waves, column)
        axes.plot(level, logarithm / np.log(10), label=LABELS[label])
        axes.plot(READ_LEVEL, np.log10(1e-9 * found[f"read_{label}_na"]), "o", color="black", markersize=4)
    axes.axvline(READ_LEVEL, color="grey", linewidth=0.5)
    axes.set_xlabel("vcg_read (V)")
    axes.set_ylabel("log10(read current / A)")
    axes.legend(loc="lower left")
    axes.set_title(f"Read curve at tt, extracted core\nat 1.5 V: {found['read_09_na']:.3g} nA and "
                   f"{found['read_12_na']:.3g} nA, {found['slope_09_pct_per_mv']:+.2f} and "
                   f"{found['slope_12_pct_per_mv']:+.2f} %/mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(target_png, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.read_curve", description=__doc__.split("\n")[0])
    parser.add_argument("table", help="read_curve.txt of the read_curve bench")
    parser.add_argument("--plot", metavar="PNG", help="also draw the curve into this file")
    args = parser.parse_args(argv)
    try:
        found = figures(Waves.read(args.table))
        if args.plot:
            read_plot(args.table, args.plot)
    except WaveError as error:
        print(f"read curve: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
