# =============================================================================
# test_logic_bench.py     Results reading of the sequencer bench
# =============================================================================

import pytest

from logic import reference
from muscat import logic_bench
from muscat.logic_bench import BenchError, cocotb_tests, failed_checks

MODULE = "logic.cases"


def results_file(path, *cases, module=MODULE):
    body = []
    for name, inner in cases:
        body.append(f'<testcase classname="{module}" name="{name}" time="0.01"><properties />{inner}</testcase>')
    path.write_text("<?xml version='1.0' encoding='utf-8'?>\n"
                    f'<testsuites name="cocotb tests"><testsuite name="{module}">'
                    + "".join(body) + "</testsuite></testsuites>\n")
    return path


def failure(message, kind="CheckFailures"):
    return f'<failure message="{message}" type="{kind}">trace</failure>'


# -----------------------------------------------------------------------------
# Failed checks
# -----------------------------------------------------------------------------

def test_counts_add_over_tests(tmp_path):
    path = results_file(tmp_path / "results.xml",
                        ("first", ""),
                        ("second", failure("failed checks: 3")),
                        ("third", failure("failed checks: 12")))
    assert failed_checks(path, MODULE, ["first", "second", "third"]) == 15


def test_passing_tests_count_zero(tmp_path):
    path = results_file(tmp_path / "results.xml", ("first", ""), ("second", ""))
    assert failed_checks(path, MODULE, ["first", "second"]) == 0


def test_other_module_is_not_counted(tmp_path):
    path = results_file(tmp_path / "results.xml", ("first", failure("failed checks: 2")), module="logic.reset")
    with pytest.raises(BenchError, match="no result"):
        failed_checks(path, MODULE, ["first"])


@pytest.mark.parametrize("inner, words", [
    (failure("boom", kind="TypeError"), "crashed"),
    (failure("failed checks: 2", kind="SimFailure"), "crashed"),
    (failure("failed checks: 0"), "crashed"),
    (failure("failed checks: many"), "crashed"),
    (failure("outputs never high: ['ready']", kind="AssertionError"), "crashed"),
    ('<error message="init" type="ImportError" />', "error"),
    ('<skipped message="skip" />', "skipped"),
])
def test_anything_but_a_count_fails(tmp_path, inner, words):
    path = results_file(tmp_path / "results.xml", ("first", ""), ("second", inner))
    with pytest.raises(BenchError, match=words):
        failed_checks(path, MODULE, ["first", "second"])


def test_missing_test_fails(tmp_path):
    path = results_file(tmp_path / "results.xml", ("first", ""))
    with pytest.raises(BenchError, match="second has no result"):
        failed_checks(path, MODULE, ["first", "second"])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        failed_checks(tmp_path / "absent.xml", MODULE, ["first"])
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite")
    with pytest.raises(BenchError, match="cannot read"):
        failed_checks(garbled, MODULE, ["first"])


# -----------------------------------------------------------------------------
# Test names
# -----------------------------------------------------------------------------

def test_names_of_decorated_coroutines(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("import cocotb\n\n"
                    "@cocotb.test()\nasync def one(dut):\n    pass\n\n"
                    "async def helper(bench):\n    pass\n\n"
                    "@cocotb.test\nasync def two(dut):\n    pass\n")
    assert cocotb_tests(path) == ["one", "two"]


def test_module_without_tests_fails(tmp_path):
    path = tmp_path / "empty.py"
    path.write_text("async def helper(bench):\n    pass\n")
    with pytest.raises(BenchError, match="no cocotb test"):
        cocotb_tests(path)


def test_bench_modules_hold_their_cases():
    assert "fine_needs_extension" in cocotb_tests(logic_bench.module_path("logic.cases"))
    assert cocotb_tests(logic_bench.module_path("logic.reset")) == ["reset_leaves_no_unknown"]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def fake_runs(monkeypatch, tmp_path, failing=None, errors=()):
    cases = [(name, "") for name in cocotb_tests(logic_bench.module_path("logic.cases"))]
    results = {}
    for run in ("icarus", "verilator"):
        inner = dict(cases)
        if run == failing:
            inner["fine_needs_extension"] = failure("failed checks: 2")
        results[run] = results_file(tmp_path / f"results_{run}.xml", *inner.items())
    results["reset"] = results_file(tmp_path / "results_reset.xml", ("reset_leaves_no_unknown", failure("failed checks: 4")),
                                    module="logic.reset")
    monkeypatch.setattr(logic_bench.runner, "run_all", lambda folder: (results, list(errors)))


def test_figures_printed(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, tmp_path, failing="verilator")
    assert logic_bench.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "failures_icarus = 0", "failures_verilator = 2", "reset_unknowns = 4"]


def test_failed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, tmp_path, errors=["verilator: build failed"])
    assert logic_bench.main(["--folder", str(tmp_path)]) == 1
    assert "build failed" in capsys.readouterr().err


def test_run_without_results_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench.runner, "run_all",
                        lambda folder: ({}, ["icarus: iverilog, vvp not found on PATH"]))
    assert logic_bench.main(["--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "reset_unknowns" in output.err


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Reference phases
# -----------------------------------------------------------------------------

def phases(decisions, bias=1):
    model = reference.Reference()
    model.release()
    seen = []
    for dec in decisions:
        model.fall(dec, bias)
        seen.append(model.phase)
    return model, seen


def test_reference_cycle_counts():
    # Two alternating COARSE decisions after one, then reversals every FINE cycle
    decisions = [0] * 11 + [0, 1, 0] + [1, 0] * 6 + [0] * 6
    model, seen = phases(decisions)
    assert seen[:3] == ["OFF", "OFF", "SETTLE"]
    assert seen.count("SETTLE") == 8
    assert seen.count("COARSE") == 3
    assert seen.count("FINE") == 12
    assert seen.count("STEP") == 4
    assert seen[-1] == "READY" and model.extensions == 0


def test_reference_extends_then_retries_without_reversals():
    model, seen = phases([0] * 11 + [0] * 8 + [0] * 20 + [0])
    assert seen.count("FINE") == 20
    assert model.extensions == 1 and model.retries == 1
    assert seen[-1] == "COARSE"


def test_reference_waits_for_bias():
    model, seen = phases([0] * 30, bias=0)
    assert seen[-1] == "SETTLE"


def test_reference_clear_forces_outputs_off():
    model, _ = phases([0] * 11 + [0] * 3)
    assert model.outputs()["coarse"] == 1
    model.clear()
    assert set(model.outputs().values()) == {0}
    model.fall(1, 1)
    assert model.phase == "OFF"
