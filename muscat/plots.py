# =============================================================================
# plots.py     Datasheet plots from signoff run results
# =============================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from muscat.measure import read_search
from muscat.waves import MeasureError, column, read_wrdata, sample

LIMIT_MV = 12.0
SENSITIVITY_LIMIT_UA = 1.5
BER_TARGET = 1e-9


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_values(path):
    """Rows of signoff's values.csv as (row, where, value) triples."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise MeasureError(f"{path} holds no row, where and value columns")
    values = []
    for record in records:
        try:
            values.append((record["row"], record["where"], float(record["value"])))
        except ValueError:
            raise MeasureError(f"{path}: {record['row']} at {record['where']} is not a number") from None
    return values


def figures_of(values, row):
    """The (where, value) pairs of one row, which must have some."""
    found = [(where, value) for name, where, value in values if name == row]
    if not found:
        raise MeasureError(f"no figures of row {row}")
    return found


def read_curve(path):
    """Modulation (uA) and bit-error ratio columns written by the model bench."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if lines[0].split() != ["modulation_ua", "ber"]:
        raise MeasureError(f"{path} has no header 'modulation_ua ber'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            modulation, ratio = (float(field) for field in line.split())
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected two numbers") from None
        rows.append((modulation, ratio))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    modulation, ratio = np.array(rows).T
    if np.any(np.diff(modulation) <= 0) or np.any(ratio < 0) or np.any(ratio > 0.5):
        raise MeasureError(f"{path}: modulation must rise and each ratio lie in 0 to 0.5")
    return modulation, ratio


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def acquisition(waves, search, vdd, path):
    """tia and hold over the acquisition and the threshold search, with the
    sequencer's phases below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = 1e6 * waves["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, column(waves, "tia"), lw=0.6, label="tia")
    top.plot(time, column(waves, "hold"), lw=0.9, label="hold")
    low, high = sample(waves["time"], column(waves, "tia"), [search.background_s, search.lit_s])
    top.set_ylim(low - 0.3 * (high - low), high + 0.3 * (high - low))
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)

    for offset, name in enumerate(("preset", "coarse", "fine", "ready")):
        level = column(waves, name) > vdd / 2
        bottom.fill_between(time, offset, offset + 0.8 * level, step="post", lw=0)
    bottom.set_yticks([0.4, 1.4, 2.4, 3.4], ["preset", "coarse", "fine", "READY"], fontsize=8)
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def threshold_error(values, path):
    """thr_err_mv at each corner and in each mismatch sample, both backgrounds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = figures_of(values, "threshold_error")
    samples = figures_of(values, "threshold_error_mismatch")
    labels = sorted({where.split()[0] for where, _ in corners})

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for shift, background, colour in ((-0.1, "ibg=1u", "C0"), (0.1, "ibg=8u", "C1")):
        points = [(labels.index(where.split()[0]) + shift, value)
                  for where, value in corners if background in where]
        if points:
            axes.plot(*zip(*points), "o", color=colour, label=f"corners, {background[4:]}A")
        spread = [value for where, value in samples if background in where]
        if spread:
            axes.plot(np.full(len(spread), len(labels) + shift), spread, "x", color=colour,
                      label=f"mismatch, {background[4:]}A")
    axes.axhline(LIMIT_MV, color="k", lw=0.8, ls="--")
    axes.axhline(-LIMIT_MV, color="k", lw=0.8, ls="--")
    axes.set_xticks(range(len(labels) + 1), labels + ["tt, 10 samples"], fontsize=8)
    axes.set_ylabel("threshold error (mV)")
    axes.set_ylim(-1.2 * LIMIT_MV, 1.2 * LIMIT_MV)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def bit_error_ratio(modulation, ratio, path):
    """The model's bit-error ratio on the lowest code against modulation."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.semilogy(modulation, np.maximum(ratio, 1e-30), lw=1.2)
    axes.axhline(BER_TARGET, color="k", lw=0.8, ls="--")
    axes.axvline(SENSITIVITY_LIMIT_UA, color="k", lw=0.8, ls=":")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("modulation (uA), SWING 00")
    axes.set_ylabel("bit-error ratio")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.plots")
    parser.add_argument("run", type=Path, help="signoff's output folder of signoff/muscat.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--acquire", default="acquire/tt_ibg_1u/acquire.dat",
                        help="acquire run drawn, under the run's spec folder")
    parser.add_argument("--ber", type=Path,
                        help="ber_code0.dat of a model bench run, for the bit-error ratio plot")
    arguments = parser.parse_args(argv)

    spec = arguments.run / "spec"
    record = spec / arguments.acquire
    try:
        acquisition(read_wrdata(record), read_search(record.parent / "search.dat"), arguments.vdd,
                    arguments.out / "acquisition.png")
        threshold_error(read_values(spec / "values.csv"), arguments.out / "threshold_error.png")
        if arguments.ber:
            bit_error_ratio(*read_curve(arguments.ber), arguments.out / "bit_error_ratio.png")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
