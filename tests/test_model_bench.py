# =============================================================================
# test_model_bench.py     Deck assembly and parsing of the model bench
# =============================================================================

import numpy as np
import pytest

from muscat import measure, model_bench
from muscat.waves import MeasureError


# -----------------------------------------------------------------------------
# ngspice logs
# -----------------------------------------------------------------------------

def test_figures_from_a_log():
    output = "Doing analysis\ntia_bg_v = 0.894773\ni_vrefp_a = -1.0108E-06\nother = 3\n"
    figures = model_bench.log_figures(output, ("tia_bg_v", "i_vrefp_a"))
    assert figures == {"tia_bg_v": pytest.approx(0.894773), "i_vrefp_a": pytest.approx(-1.0108e-6)}


@pytest.mark.parametrize("output", [
    "tia_bg_v = 0.89\n",                         # trip_v missing
    "tia_bg_v = 0.89\ntrip_v = 0.7.1\n",         # garbled number
    "tia_bg_v = 0.89\ntrip_v = nan\n",           # not finite
    "tia_bg_v = 0.89\ntrip_v = 0.7\ntrip_v = 0.7\n",   # printed twice
    "",
])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(MeasureError):
        model_bench.log_figures(output, ("tia_bg_v", "trip_v"))


def test_log_with_an_error_fails():
    with pytest.raises(MeasureError, match="no assignment"):
        model_bench.check_log("op\nError: no assignment found.\nlevels bench: done\n", "levels",
                              "levels bench: done")
    with pytest.raises(MeasureError, match="did not finish"):
        model_bench.check_log("op\ntia_bg_v = 0.9\n", "levels", "levels bench: done")
    assert model_bench.check_log("a\nlevels bench: done\n", "levels", "levels bench: done")


# -----------------------------------------------------------------------------
# wrdata columns and noise
# -----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_columns_of_a_sweep(tmp_path):
    path = write(tmp_path / "tia.dat", " i-sweep tia\n 0 0.87\n 2.5e-7 0.876\n 5e-7 0.882\n")
    columns = model_bench.read_columns(path, ("i-sweep", "tia"))
    assert columns["tia"] == pytest.approx([0.87, 0.876, 0.882])


@pytest.mark.parametrize("text", [
    " i-sweep tia\n 0 0.87\n 2.5e-7 0.8x6\n",     # garbled field
    " i-sweep tia\n 0 0.87\n 2.5e-7\n",           # short row
    " i-sweep hold\n 0 0.87\n 2.5e-7 0.876\n",    # wrong column
    " i-sweep tia\n",                             # no rows
])
def test_garbled_columns_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        model_bench.read_columns(write(tmp_path / "tia.dat", text), ("i-sweep", "tia"))


def test_missing_columns_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.read_columns(tmp_path / "absent.dat", ("i-sweep", "tia"))


def test_noise_band_power_of_a_flat_spectrum(tmp_path):
    # 1 uV/rtHz from 1 kHz to 100 MHz: only the band above the floor counts
    frequency = np.logspace(3, 8, 501)
    rows = "".join(f" {value:.9e} 1e-6 1e-11\n" for value in frequency)
    path = write(tmp_path / "n.dat", " frequency onoise inoise\n" + rows)
    spectrum = model_bench.noise_spectrum(path)
    power = model_bench.band_power(spectrum, spectrum["onoise"] ** 2)
    assert power == pytest.approx(1e-12 * (1e8 - model_bench.NOISE_FLOOR_HZ), rel=1e-6)


# -----------------------------------------------------------------------------
# Deck assembly and environment
# -----------------------------------------------------------------------------

def test_params_are_set_once_each():
    text = (".param ibg=1u imod=4u\n.param mid = {tia_bg + 0.49*step}\nR1 a b {mid}\n"
            ".param code=3\n.param imod2={code == 0 ? 1.5u : 4u}\n")
    result = model_bench.set_params(text, {"ibg": "8e-06", "mid": "0.9", "code": "0"})
    assert ".param ibg=8e-06 imod=4u" in result
    assert ".param mid = 0.9" in result
    assert ".param code=0\n.param imod2={code == 0 ? 1.5u : 4u}" in result
    with pytest.raises(MeasureError):
        model_bench.set_params(text, {"rtia": "4k"})


def test_spice_numbers():
    assert model_bench.spice_number("8u") == pytest.approx(8e-6)
    assert model_bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    for text in ("8x", "u8", ""):
        with pytest.raises(MeasureError):
            model_bench.spice_number(text)


def test_environment_without_a_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_IBG"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_garbled_background_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_IBG", "8 uA")
    with pytest.raises(MeasureError):
        model_bench.environment()


# -----------------------------------------------------------------------------
# Settling record
# -----------------------------------------------------------------------------

def settle_record(hold_after_preset):
    from conftest import clock
    time = np.arange(0, 1.25e-6, 0.1e-9)
    tia = 0.9 - 4e-3 * np.exp(-time / 200e-9)
    last_settle = model_bench.SETTLE_EDGE + model_bench.PRESET_CYCLES - 1
    opens = model_bench.edge_ns(last_settle) * 1e-9 + 20e-9
    hold = np.where(time < opens, tia, hold_after_preset(time))
    return {"time": time, "tia": tia, "hold": hold, "clk": clock(time)}


def test_settling_seen_by_the_loop():
    # hold rises 1 mV after the preset opens, half of tia's rise from there
    waves = settle_record(lambda time: 0.9 - 1.2e-3 - 1e-3 * np.exp(-time / 200e-9))
    tia_mv, preset = model_bench.settle_figures(waves, 0.9, 1.8)
    first = model_bench.PRESET_CYCLES
    at = model_bench.edge_ns(model_bench.SETTLE_EDGE + first) * 1e-9 - 0.5e-9
    tia_then = -4.0 * np.exp(-at / 200e-9)
    plate_then = -1.0 * np.exp(-at / 200e-9)
    assert preset == pytest.approx(-1.2 + plate_then - tia_then, abs=0.02)
    assert tia_mv[first] == pytest.approx(tia_then - plate_then, abs=0.02)
    assert len(tia_mv) == model_bench.SETTLE_CYCLES


def test_settling_record_without_clock_fails():
    waves = settle_record(lambda time: 0.9 + 0 * time)
    waves["clk"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no clock edge"):
        model_bench.settle_figures(waves, 0.9, 1.8)


def test_nested_includes_are_written_out(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "pins.inc").write_text("ven en 0 1\n.include benches/drive.inc\n")
    (tmp_path / "benches" / "drive.inc").write_text(".param code=3\n")
    text = ".include /kit/models.spice\n.include benches/pins.inc\nR1 a 0 1\n"
    result = model_bench.inline_includes(text)
    assert result == ".include /kit/models.spice\nven en 0 1\n.param code=3\nR1 a 0 1\n"
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.inline_includes(".include benches/absent.inc\n")


def test_chain_deck_is_the_acquire_bench():
    setting = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
               "ibg": 8e-6}
    text = model_bench.acquire_deck(setting)
    assert text.splitlines()[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    assert ".param ibg=8e-06 tfirst=1u tlast=3.2u" in text
    assert f".param code={model_bench.CHAIN_CODE}" in text
    assert "$ROOT" not in text and ".include benches/" not in text
    assert 'echo "search: done"' in text
    # the deck's search is the one the measurement checks it against
    assert (f".param search_span={measure.SEARCH_SPAN:g} search_steps={measure.SEARCH_STEPS}"
            in text)
