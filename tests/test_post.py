# =============================================================================
# test_post.py     Command line of the bench figures
# =============================================================================

import pytest

from muscat import post


def test_worst_from_a_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("pm_a = 61.5\nnoise line\npm_b = 48.25\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lowest", "pm_deg", "pm_a", "pm_b"]) == 0
    assert capsys.readouterr().out.strip() == "pm_deg = 48.25"


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["acquire"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["packet"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    write_acquisition(tmp_path, 1.0051)
    assert post.main(["acquire"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def write_preset_steps(folder):
    import numpy as np
    from conftest import write_wrdata
    from test_measure import second_order_step

    time = np.arange(0, 1000e-9, 0.05e-9)
    waves = {
        "time": time,
        "tia": second_order_step(time, 400e-9, 0.25, 40e6, 1.000, 1.005),
        "vstep": second_order_step(time, 700e-9, 0.7, 40e6, 1.050, 1.055),
        "mark_tia": ((time >= 400e-9) & (time < 650e-9)).astype(float),
        "mark_replica": ((time >= 700e-9) & (time < 950e-9)).astype(float),
    }
    write_wrdata(folder / "preset.dat", waves)


def test_loop_adds_the_preset_margins(tmp_path, monkeypatch, capsys):
    write_preset_steps(tmp_path)
    (tmp_path / "run.log").write_text("pm_a = 61.5\npm_b = 48.25\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "pm_a", "pm_b"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_tia_preset_deg"]) == pytest.approx(28.0, abs=0.5)
    assert float(printed["pm_replica_preset_deg"]) == pytest.approx(65.2, abs=0.5)
    assert float(printed["pm_deg"]) == pytest.approx(28.0, abs=0.5)


def test_loop_picks_an_ac_margin_below_the_steps(tmp_path, monkeypatch, capsys):
    write_preset_steps(tmp_path)
    (tmp_path / "run.log").write_text("pm_a = 12.5\npm_b = 48.25\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "pm_b", "pm_a"]) == 0
    assert "pm_deg = 12.5" in capsys.readouterr().out


def test_loop_fails_on_a_missing_ac_margin(tmp_path, monkeypatch, capsys):
    write_preset_steps(tmp_path)
    (tmp_path / "run.log").write_text("pm_a = 61.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "pm_a", "pm_b"]) == 1
    assert "pm_b" in capsys.readouterr().err


def write_acquisition(folder, threshold):
    import numpy as np
    from conftest import write_wrdata
    from test_measure import acquisition

    waves, search = acquisition(np.arange(0, 2.6e-6, 0.1e-9), threshold)
    write_wrdata(folder / "acquire.dat", waves)
    lines = ["search 2.4e-06 4e-06 12", f"background {search.background_s:.6g}"]
    lines += [f"decision {index} {at:.6g} {code} {dec}"
              for index, (at, code, dec) in enumerate(search.decisions, start=1)]
    lines.append(f"lit {search.lit_s:.6g}")
    (folder / "search.dat").write_text("\n".join(lines) + "\n")


def test_acquire_reads_the_search(tmp_path, monkeypatch, capsys):
    write_acquisition(tmp_path, 1.0051)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["acquire"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thr_err_mv"]) == pytest.approx(-5.1123, abs=1e-3)
    assert float(printed["ready_us"]) == pytest.approx(1.165, abs=1e-5)


def test_acquire_without_the_search_fails(tmp_path, monkeypatch, capsys):
    write_acquisition(tmp_path, 1.0051)
    (tmp_path / "search.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["acquire"]) == 1
    assert "search.dat" in capsys.readouterr().err
