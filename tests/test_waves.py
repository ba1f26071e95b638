# =============================================================================
# test_waves.py     Reading and sampling transient data
# =============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from muscat.waves import MeasureError, crossings, first_crossing, read_wrdata, sample, window


def test_read_back(tmp_path):
    path = tmp_path / "run.dat"
    write_wrdata(path, {"time": np.array([0.0, 1e-9, 2e-9]), "v(tia)": np.array([1.0, 1.1, 1.2])})
    waves = read_wrdata(path)
    assert waves["v(tia)"][2] == pytest.approx(1.2)
    assert waves["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text, reason", [
    ("time v(a)\n0 1\n1e-9\n2e-9 1\n", "fields"),
    ("time v(a)\n0 1\n1e-9 x\n2e-9 1\n", "not a number"),
    ("v(a) time\n0 1\n1 1\n", "header"),
    ("time v(a)\n0 1\n2e-9 1\n1e-9 1\n", "backwards"),
    ("time v(a)\n0 nan\n1e-9 1\n", "finite"),
    ("", "no data"),
])
def test_garbled_files_fail(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    values = np.where(time < 2, time, 4 - time)
    assert crossings(time, values, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([3.5])
    assert first_crossing(time, values, 1.5, "fall") == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        first_crossing(time, values, 1.5, "rise", after=1.6)


def test_sample_inside_only():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 6.0])
    assert sample(time, values, 1.5) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        sample(time, values, 2.5)


def test_window():
    time = np.linspace(0, 10, 1001)
    marker = ((time > 3) & (time < 7)).astype(float)
    start, end = window(time, marker)
    assert start == pytest.approx(3.0, abs=0.01)
    assert end == pytest.approx(7.0, abs=0.01)
