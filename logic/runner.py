# =============================================================================
# runner.py     Build and run the sequencer bench on each simulator
# =============================================================================

import argparse
import shutil
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sequencer.sv"]
TOP     = "sequencer"
JOBS    = 2

# Run name, simulator and test modules. The reset test runs in a simulation
# of its own, so it starts from the power-up state, and only on Icarus,
# because Verilator has no unknown values.
RUNS = [
    ("icarus",    "icarus",    ["logic.cases"]),
    ("reset",     "icarus",    ["logic.reset"]),
    ("verilator", "verilator", ["logic.cases"]),
]

TOOLS = {
    "icarus":    ["iverilog", "vvp"],
    "verilator": ["verilator", "make", "g++"],
}

BUILD_ARGS = {
    "icarus":    [],
    "verilator": ["-Wall"],
}


class RunError(Exception):
    pass


def missing_tools(simulator):
    return [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]


def build(simulator, folder):
    missing = missing_tools(simulator)
    if missing:
        raise RunError(f"{simulator}: {', '.join(missing)} not found on PATH")

    from cocotb_tools import runner as cocotb_runner
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = JOBS

    runner = cocotb_runner.get_runner(simulator)
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / simulator,
                     build_args=BUILD_ARGS[simulator], always=True, clean=True,
                     log_file=folder / f"build_{simulator}.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise RunError(f"{simulator}: build failed ({error}), see build_{simulator}.log") from None
    return runner


def test(runner, simulator, name, modules, folder):
    results = folder / f"results_{name}.xml"
    results.unlink(missing_ok=True)

    # A failing test makes some simulators exit non-zero, so the exit status
    # is left to the results file, which the caller reads.
    try:
        runner.test(test_module=modules, hdl_toplevel=TOP, build_dir=folder / simulator, seed=1,
                    test_dir=folder / name, results_xml=str(results), log_file=folder / f"test_{name}.log",
                    extra_env={"COCOTB_ANSI_OUTPUT": "0"})
    except (RuntimeError, SystemExit) as error:
        if not results.is_file():
            raise RunError(f"{name}: simulation failed ({error}), see test_{name}.log") from None
    if not results.is_file():
        raise RunError(f"{name}: no results file, see test_{name}.log")
    return results


def run_all(folder, names=None):
    """Every run in folder, as results files by run name, and the errors met."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    errors = []
    runners = {}
    for name, simulator, modules in RUNS:
        if names is not None and name not in names:
            continue
        try:
            if simulator not in runners:
                runners[simulator] = None
                runners[simulator] = build(simulator, folder)
            if runners[simulator] is None:
                continue
            results[name] = test(runners[simulator], simulator, name, modules, folder)
        except RunError as error:
            errors.append(str(error))
    return results, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.runner")
    parser.add_argument("folder")
    parser.add_argument("runs", nargs="*", help="some of: " + ", ".join(name for name, _, _ in RUNS))
    arguments = parser.parse_args(argv)
    unknown = set(arguments.runs) - {name for name, _, _ in RUNS}
    if unknown:
        parser.error(f"unknown runs: {', '.join(sorted(unknown))}")
    results, errors = run_all(arguments.folder, arguments.runs or None)
    for name, path in results.items():
        print(f"{name}: {path}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
