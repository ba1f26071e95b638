# =============================================================================
# test_plots.py     Readers of the datasheet plots
# =============================================================================

import pytest

from muscat import plots
from muscat.waves import MeasureError

VALUES = """row,where,value,unit,netlist
threshold_error,tt ibg=1u,1.5,mV,layout
threshold_error,ss_cold ibg=8u,-2.25,mV,layout
ready_time,tt ibg=1u,1.17,us,layout
"""


def test_values_keep_row_place_and_sign(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = plots.read_values(path)
    assert plots.figures_of(values, "threshold_error") == [("tt ibg=1u", 1.5), ("ss_cold ibg=8u", -2.25)]
    assert plots.figures_of(values, "ready_time") == [("tt ibg=1u", 1.17)]


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    with pytest.raises(MeasureError, match="threshold_error_mismatch"):
        plots.figures_of(plots.read_values(path), "threshold_error_mismatch")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("-2.25", "n/a"))
    with pytest.raises(MeasureError, match="not a number"):
        plots.read_values(path)
    path.write_text("name,value\nx,1\n")
    with pytest.raises(MeasureError, match="columns"):
        plots.read_values(path)
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_values(tmp_path / "absent.csv")


def test_curve_keeps_its_columns(tmp_path):
    path = tmp_path / "ber_code0.dat"
    path.write_text("modulation_ua ber\n0.5 2.5e-2\n1.0 1.0e-9\n1.5 3.0e-20\n")
    modulation, ratio = plots.read_curve(path)
    assert list(modulation) == [0.5, 1.0, 1.5]
    assert ratio[1] == pytest.approx(1e-9)


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "ber_code0.dat"
    path.write_text("modulation_ua ber\n1.0 1e-9\n0.5 1e-3\n")
    with pytest.raises(MeasureError, match="must rise"):
        plots.read_curve(path)
    path.write_text("modulation_ua ber\n0.5 1e-3\n1.0 x\n")
    with pytest.raises(MeasureError, match="two numbers"):
        plots.read_curve(path)
    path.write_text("ber modulation_ua\n0.5 1e-3\n1.0 1e-9\n")
    with pytest.raises(MeasureError, match="header"):
        plots.read_curve(path)
