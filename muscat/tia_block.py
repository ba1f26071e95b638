# =============================================================================
# tia_block.py     Loop gain of the TIA from a double injection
# =============================================================================

import argparse
import sys

import numpy as np

from muscat.post import run_folder
from muscat.waves import MeasureError

COLUMNS = ["frequency", "tv_re", "tv_im", "ix_re", "ix_im"]


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_injection(path):
    """Frequency, voltage-run gain tv and current share ix of the two ac runs."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if not lines or lines[0] != COLUMNS:
        raise MeasureError(f"{path} has no header '{' '.join(COLUMNS)}'")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data rows")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise MeasureError(f"{path}: rows of other than {len(COLUMNS)} fields")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def loop_gain(tv, ix):
    """Middlebrook's combination of the voltage and current injections.

    ix is the share of the injected current that enters the amplifier's
    input side, so the current run's own ratio is ti = (1 - ix) / ix.
    """
    if np.any(ix == 0):
        raise MeasureError("the current run put no current into the input side")
    ti = (1 - ix) / ix
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover where |T| first falls through 1."""
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain {gain[0]:.3g} at {frequency[0]:g} Hz: the feedback is not negative")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain of {magnitude[0]:.3g} dB at {frequency[0]:g} Hz, under unity")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain never falls to unity below {frequency[-1]:g} Hz")

    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    crossover = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + float(at), float(crossover)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def figures(path):
    frequency, tv, ix = read_injection(path)
    gain = loop_gain(tv, ix)
    margin, crossover = phase_margin(frequency, gain)
    return {
        "pm_deg": margin,
        "fc_mhz": crossover / 1e6,
        "t0_db": float(20 * np.log10(np.abs(gain[0]))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.tia_block")
    parser.add_argument("--data", default="loop.dat")
    arguments = parser.parse_args(argv)
    try:
        values = figures(run_folder() / arguments.data)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
