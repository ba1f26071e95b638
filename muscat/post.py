# =============================================================================
# post.py     Figures printed after a bench run
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from muscat import measure
from muscat.waves import MeasureError, column, read_wrdata, window

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"SIGNOFF_VDD out of range: {vdd}")
    return vdd


def read_figures(path):
    """Every 'name = number' line of a run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

def acquire(arguments):
    waves = read_wrdata(run_folder() / arguments.data)
    search = measure.read_search(run_folder() / arguments.search)
    return measure.acquire_figures(waves, search, supply())


def core_acquire(arguments):
    waves = read_wrdata(run_folder() / arguments.data)
    search = measure.read_search(run_folder() / arguments.search)
    return measure.core_figures(waves, search, supply())


def pulses(arguments):
    waves = read_wrdata(run_folder() / arguments.data)
    search = measure.read_search(run_folder() / arguments.search)
    return measure.pulse_figures(waves, search, supply())


def packet(arguments):
    waves = read_wrdata(run_folder() / arguments.data)
    good, received = measure.packet_bits(waves, supply())
    print("received " + "".join(str(bit) for bit in received), file=sys.stderr)
    return {"bits_ok": good}


def offset(arguments):
    waves = read_wrdata(run_folder() / arguments.data)
    search = measure.read_search(run_folder() / arguments.search)
    return {"offset_mv": measure.offset_figure(waves, search, supply())}


def loop(arguments):
    """Phase margins of the preset steps beside the ac ones, and the lowest."""
    figures = read_figures(run_folder() / arguments.log)
    waves = read_wrdata(run_folder() / arguments.data)
    time = waves["time"]
    margins = {}
    for name, output, marker in (("pm_tia_preset_deg", "tia", "mark_tia"),
                                 ("pm_replica_preset_deg", "vstep", "mark_replica")):
        start, end = window(time, column(waves, marker))
        margins[name] = measure.step_phase_margin(time, column(waves, output), start, end)
    figures.update(margins)
    margins["pm_deg"] = measure.lowest(figures, arguments.names + list(margins))
    return margins


def worst(arguments):
    figures = read_figures(run_folder() / arguments.log)
    pick = measure.lowest if arguments.kind == "lowest" else measure.highest
    return {arguments.name: pick(figures, arguments.names)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.post")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("packet")
    command.add_argument("--data", default="packet.dat")
    command.set_defaults(function=packet)

    # Every deck that ends in the threshold search writes its record and
    # search.dat. The chain decks share acquire.dat.
    for name, function, data in (("acquire", acquire, "acquire.dat"),
                                 ("pulses", pulses, "acquire.dat"),
                                 ("core_acquire", core_acquire, "core_acquire.dat"),
                                 ("offset", offset, "offset.dat")):
        command = commands.add_parser(name)
        command.add_argument("--data", default=data)
        command.add_argument("--search", default="search.dat")
        command.set_defaults(function=function)
    command = commands.add_parser("loop")
    command.add_argument("names", nargs="+")
    command.add_argument("--data", default="preset.dat")
    command.add_argument("--log", default="run.log")
    command.set_defaults(function=loop)
    for kind in ("lowest", "highest"):
        command = commands.add_parser(kind)
        command.add_argument("name")
        command.add_argument("names", nargs="+")
        command.add_argument("--log", default="run.log")
        command.set_defaults(function=worst, kind=kind)
    arguments = parser.parse_args(argv)

    try:
        figures = arguments.function(arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
