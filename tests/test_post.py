# =============================================================================
# test_post.py     Command line of the bench figures
# =============================================================================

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
    (tmp_path / "acquire.dat").write_text("time v(tia)\n0 1\n1e-9 1\n")
    assert post.main(["acquire"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
