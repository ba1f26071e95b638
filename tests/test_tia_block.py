# =============================================================================
# test_tia_block.py     Loop gain from a double injection
# =============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from muscat import tia_block
from muscat.waves import MeasureError

FREQUENCY = np.logspace(1, 10, 361)
GAIN = 300.0
POLES = (2e5, 40e6)


def two_pole(frequency, gain=GAIN):
    s = 1j * frequency
    return gain / ((1 + s / POLES[0]) * (1 + s / POLES[1]))


def expected_margin(gain=GAIN):
    crossover = brentq(lambda f: abs(two_pole(f, gain)) - 1, 1e3, 1e10)
    return 180 - np.degrees(np.arctan(crossover / POLES[0]) + np.arctan(crossover / POLES[1]))


# The break sees the amplifier's output impedance over its input impedance
# as ratio, which makes the two runs disagree with the true loop gain.
def injections(gain, ratio=0.4):
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    return tv, 1 / (1 + ti)


def write_loop(path, frequency, tv, ix):
    with open(path, "w") as handle:
        handle.write(" ".join(tia_block.COLUMNS) + "\n")
        for row in zip(frequency, tv.real, tv.imag, ix.real, ix.imag):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_two_pole_margin():
    tv, ix = injections(two_pole(FREQUENCY))
    margin, crossover = tia_block.phase_margin(FREQUENCY, tia_block.loop_gain(tv, ix))
    assert margin == pytest.approx(expected_margin(), abs=0.3)
    assert 25 < expected_margin() < 45


def test_twice_the_gain_is_told_apart():
    tv, ix = injections(two_pole(FREQUENCY, 2 * GAIN))
    margin, _ = tia_block.phase_margin(FREQUENCY, tia_block.loop_gain(tv, ix))
    assert margin == pytest.approx(expected_margin(2 * GAIN), abs=0.3)
    assert expected_margin() - margin > 5


def test_positive_feedback_fails():
    tv, ix = injections(-two_pole(FREQUENCY))
    with pytest.raises(MeasureError, match="not negative"):
        tia_block.phase_margin(FREQUENCY, tia_block.loop_gain(tv, ix))


def test_loop_that_never_crosses_fails():
    tv, ix = injections(two_pole(FREQUENCY[:100]))
    with pytest.raises(MeasureError, match="never falls"):
        tia_block.phase_margin(FREQUENCY[:100], tia_block.loop_gain(tv, ix))


def test_command_prints_the_margin(tmp_path, monkeypatch, capsys):
    tv, ix = injections(two_pole(FREQUENCY))
    write_loop(tmp_path / "loop.dat", FREQUENCY, tv, ix)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tia_block.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected_margin(), abs=0.3)
    assert float(printed["t0_db"]) == pytest.approx(20 * np.log10(GAIN), abs=0.1)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tia_block.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    tv, ix = injections(two_pole(FREQUENCY))
    write_loop(tmp_path / "loop.dat", FREQUENCY, tv, ix)
    text = (tmp_path / "loop.dat").read_text().replace("e+0", "x+0", 1)
    (tmp_path / "loop.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tia_block.main([]) == 1
    assert "not a number" in capsys.readouterr().err


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "loop.dat").write_text("frequency tv_re tv_im\n1 2 3\n2 3 4\n")
    with pytest.raises(MeasureError, match="header"):
        tia_block.read_injection(tmp_path / "loop.dat")
