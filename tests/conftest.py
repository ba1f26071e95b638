# =============================================================================
# conftest.py     Synthetic waveforms for the measurement tests
# =============================================================================

import numpy as np
import pytest

PERIOD = 40e-9
VDD = 1.8


def clock(time, delay=5e-9):
    """A 25 MHz clock at 0 or VDD with 1 ns edges."""
    phase = np.mod(time - delay, PERIOD)
    rising = np.clip(phase / 1e-9, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / 1e-9, 0, 1)
    return VDD * (rising - falling) * (time >= delay)


def step(time, at, low=0.0, high=VDD, edge=1e-10):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def write_wrdata(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.fixture
def timebase():
    return np.arange(0, 6e-6, 0.1e-9)
