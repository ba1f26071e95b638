# =============================================================================
# test_runtime.py     Simulation time by bench
# =============================================================================

import os

import pytest

from muscat import runtime
from muscat.waves import MeasureError


def make_run(folder, start, run_end, post_end=None):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (run_end, run_end))
    if post_end is not None:
        (folder / "post.log.cmd").write_text("python3 -m muscat.post\n")
        (folder / "post.log").write_text("figure = 1\n")
        os.utime(folder / "post.log.cmd", (run_end, run_end))
        os.utime(folder / "post.log", (post_end, post_end))


def test_seconds_summed_by_bench(tmp_path):
    make_run(tmp_path / "acquire" / "tt_ibg_1u", 1000.0, 1300.0, post_end=1302.0)
    make_run(tmp_path / "acquire" / "tt_ibg_8u", 1000.0, 1120.0)
    make_run(tmp_path / "droop" / "tt", 2000.0, 2060.0)
    table = runtime.bench_seconds(tmp_path)
    assert table["acquire"] == (2, pytest.approx(422.0))
    assert table["droop"] == (1, pytest.approx(60.0))


def test_largest_bench_printed_first(tmp_path, capsys):
    make_run(tmp_path / "droop" / "tt", 0.0, 60.0)
    make_run(tmp_path / "acquire" / "tt", 0.0, 600.0)
    assert runtime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("11.0 minutes")
    assert lines[1].split()[0] == "acquire" and lines[2].split()[0] == "droop"
    make_run(tmp_path / "zeta" / "tt", 0.0, 1200.0)
    assert runtime.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[1].split()[0] == "zeta"


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path / "acquire" / "tt", 500.0, 400.0)
    with pytest.raises(MeasureError, match="older"):
        runtime.bench_seconds(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "acquire" / "tt", 0.0, 10.0)
    (tmp_path / "acquire" / "tt" / "run.log").unlink()
    with pytest.raises(MeasureError):
        runtime.bench_seconds(tmp_path)


def test_empty_or_missing_spec_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no bench"):
        runtime.bench_seconds(tmp_path)
    assert runtime.main([str(tmp_path / "absent")]) == 1
    assert "error" in capsys.readouterr().err


def make_command(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m muscat.logic_bench\n")
    (folder / "command.log").write_text("failures = 0\n")
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_project_command_timed_from_its_own_log(tmp_path):
    make_command(tmp_path / "logic" / "tt", 100.0, 122.0)
    make_command(tmp_path / "model" / "tt", 0.0, 300.0)
    make_command(tmp_path / "model" / "ss_cold", 0.0, 200.0)
    make_run(tmp_path / "droop" / "tt", 0.0, 60.0)
    table = runtime.bench_seconds(tmp_path)
    assert table["logic"] == (1, pytest.approx(22.0))
    assert table["model"] == (2, pytest.approx(500.0))
    assert table["droop"] == (1, pytest.approx(60.0))


def test_command_without_its_log_fails(tmp_path):
    make_command(tmp_path / "logic" / "tt", 0.0, 10.0)
    (tmp_path / "logic" / "tt" / "command.log").unlink()
    with pytest.raises(MeasureError, match="command.log"):
        runtime.bench_seconds(tmp_path)
