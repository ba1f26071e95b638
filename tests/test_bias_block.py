# =============================================================================
# test_bias_block.py     Start-up figures of the drawn bias block
# =============================================================================

import math

import numpy as np
import pytest
from conftest import VDD, step, write_wrdata

from muscat import bias_block
from muscat.waves import MeasureError


def start_up(time, begin, tau, overshoot, final=5e-6):
    """Zero until begin, then a decay onto final from overshoot times final."""
    later = np.clip(time - begin, 0, None)
    current = final * (1 + (overshoot - 1) * np.exp(-later / tau))
    return np.where(time < begin, 0.0, current)


def block_waves(en_tau=30e-9, ramp_settle=10.05e-6, trip=1.45):
    time = np.arange(0, 11e-6, 1e-9)
    vdd_ramp = VDD * np.clip(time / 10e-6, 0, 1)
    return {
        "time": time,
        "en": step(time, 100e-9),
        "bias_ok": step(time, 300e-9),
        "iu_en": start_up(time, 150e-9, en_tau, 2.0),
        "vdd_ramp": vdd_ramp,
        "supply_ok": np.where(vdd_ramp >= trip, vdd_ramp, 0.0),
        "iu_ramp": np.where(time < ramp_settle, 0.0, 5e-6),
    }


def test_overshoot_settles_when_it_falls_into_the_band():
    figures = bias_block.figures(block_waves(), VDD)
    expected = 50 + 30 * math.log(10)
    assert figures["t_start_en_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["t_start_ramp_ns"] == pytest.approx(50, abs=1.5)
    assert figures["t_start_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["iu_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["bias_ok_ns"] == pytest.approx(200, abs=0.5)
    assert figures["supply_ok_rise_v"] == pytest.approx(1.45, abs=0.002)


def test_rising_current_settles_at_ninety_percent():
    time = np.arange(0, 3e-6, 1e-9)
    current = start_up(time, 150e-9, 20e-9, 0.0)
    settled, final = bias_block.settling_time(time, current, 100e-9, 2e-6)
    assert final == pytest.approx(5e-6, rel=1e-3)
    assert settled == pytest.approx(150e-9 + 20e-9 * math.log(10), abs=0.5e-9)


def test_slow_ramp_start_is_the_worse_case():
    figures = bias_block.figures(block_waves(ramp_settle=10.4e-6), VDD)
    assert figures["t_start_ramp_ns"] == pytest.approx(400, abs=1.5)
    assert figures["t_start_ns"] == figures["t_start_ramp_ns"]


def test_current_of_the_wrong_sign_fails():
    waves = block_waves()
    waves["iu_en"] = -waves["iu_en"]
    with pytest.raises(MeasureError, match="not positive"):
        bias_block.figures(waves, VDD)


def test_current_still_moving_at_the_end_fails():
    time = np.arange(0, 3e-6, 1e-9)
    current = 5e-6 * np.clip((time - 150e-9) / 2e-6, 0, None)
    with pytest.raises(MeasureError):
        bias_block.settling_time(time, current, 100e-9, 2e-6)


def test_supply_ok_that_never_rises_fails():
    waves = block_waves(trip=2.5)
    with pytest.raises(MeasureError, match="no rise"):
        bias_block.figures(waves, VDD)


def test_missing_column_fails():
    waves = block_waves()
    del waves["bias_ok"]
    with pytest.raises(MeasureError, match="bias_ok"):
        bias_block.figures(waves, VDD)


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "bias_block.dat", block_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bias_block.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_start_ns"]) == pytest.approx(50 + 30 * math.log(10), abs=0.5)


def test_command_fails_on_a_garbled_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "bias_block.dat").write_text("time en\n0 0\n1e-9 x\n2e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bias_block.main([]) == 1
    assert "not a number" in capsys.readouterr().err
