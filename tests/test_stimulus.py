# =============================================================================
# test_stimulus.py     Packet photocurrent pattern
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from muscat.prbs import prbs7
from muscat.stimulus import EDGE, PERIOD, START, packet_include, transitions

INCLUDE = Path(__file__).resolve().parents[1] / "benches" / "packet_pd.inc"


def levels_at(points, times):
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points], dtype=float)
    return np.interp(times, time, value)


def test_pattern_reads_back_at_bit_centres():
    bits = prbs7()
    points = transitions(bits)
    centres = START + (np.arange(len(bits)) + 0.5) * PERIOD
    assert list(levels_at(points, centres).astype(int)) == bits
    assert levels_at(points, [START - 1e-9])[0] == 0
    assert levels_at(points, [START + 127 * PERIOD + 2 * EDGE])[0] == 0


def test_edges_are_one_nanosecond():
    points = transitions([1, 0, 1])
    assert points[1:3] == [(START, 0), (START + EDGE, 1)]
    assert points[3][0] == pytest.approx(START + PERIOD)
    assert points[4][0] - points[3][0] == pytest.approx(EDGE)


def test_current_uses_background_and_modulation():
    text = packet_include([1])
    lines = text.splitlines()
    first = lines.index("ipd pd 0 pwl(")
    assert re.match(r"^\+ 0\.000n \{ibg\} 2025\.000n \{ibg\} 2026\.000n \{ibg\+imod\}", lines[first + 1])


def test_committed_include_is_current():
    assert INCLUDE.read_text() == packet_include()
