# =============================================================================
# logic_bench.py     Sequencer bench on Icarus and Verilator
# =============================================================================

import argparse
import ast
import os
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

from logic import runner

ROOT = Path(__file__).resolve().parents[1]

CHECK_FAILURE = "CheckFailures"
FAILED_CHECKS = re.compile(r"^failed checks: (\d+)$")

# Figure, run, test module
FIGURES = [
    ("failures_icarus",    "icarus",    "logic.cases"),
    ("failures_verilator", "verilator", "logic.cases"),
    ("reset_unknowns",     "reset",     "logic.reset"),
]


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def cocotb_tests(path):
    """Names of the cocotb tests in a module, read from its source."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise BenchError(f"cannot read the tests of {path}: {error}") from None
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{path} holds no cocotb test")
    return names


def failed_checks(results, module, names):
    """Failed checks of the named tests of module in a cocotb results file.

    A test that passed counts none. A test that failed must carry its count,
    so any other failure, an error, a skip or a missing test is an error.
    """
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results}: {error}") from None

    cases = {}
    for case in root.iter("testcase"):
        if case.get("classname") == module:
            cases[case.get("name")] = case

    total = 0
    for name in names:
        case = cases.get(name)
        if case is None:
            raise BenchError(f"{module}.{name} has no result in {results}")
        for tag in ("error", "skipped"):
            if case.find(tag) is not None:
                raise BenchError(f"{module}.{name}: {tag}: {case.find(tag).get('message', '')}")
        failure = case.find("failure")
        if failure is None:
            continue
        message = failure.get("message", "")
        match = FAILED_CHECKS.match(message)
        if failure.get("type") != CHECK_FAILURE or match is None or int(match.group(1)) == 0:
            raise BenchError(f"{module}.{name} crashed: {failure.get('type')}: {message}")
        total += int(match.group(1))
    return total


def module_path(module):
    return ROOT / Path(*module.split(".")).with_suffix(".py")


def figures(results):
    """Figure values from the results file of each run."""
    values = {}
    errors = []
    for figure, name, module in FIGURES:
        if name not in results:
            errors.append(f"{figure}: the {name} run left no results")
            continue
        try:
            values[figure] = failed_checks(results[name], module, cocotb_tests(module_path(module)))
        except BenchError as error:
            errors.append(f"{figure}: {error}")
    return values, errors


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.logic_bench")
    parser.add_argument("--folder", help="run folder when not run by signoff (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    results, errors = runner.run_all(folder)
    values, reading = figures(results)
    for figure, _, _ in FIGURES:
        if figure in values:
            print(f"{figure} = {values[figure]}")
    for error in errors + reading:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors or reading else 0


if __name__ == "__main__":
    sys.exit(main())
