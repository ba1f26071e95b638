# =============================================================================
# stimulus.py     Photocurrent patterns for the packet bench
# =============================================================================

import argparse
import sys
from pathlib import Path

from muscat.prbs import prbs7

START = 2.025e-6
PERIOD = 40e-9
EDGE = 1e-9


def transitions(bits, start=START, period=PERIOD, edge=EDGE):
    """(time, bit) corners of a pattern with linear edges, idle at 0 before start."""
    points = [(0.0, 0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            moment = start + index * period
            points += [(moment, level), (moment + edge, bit)]
            level = bit
    if level:
        moment = start + len(bits) * period
        points += [(moment, 1), (moment + edge, 0)]
    return points


def pwl(points, low, high, per_line=6):
    values = {0: low, 1: high}
    pairs = [f"{time * 1e9:.3f}n {values[bit]}" for time, bit in points]
    lines = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "\n+ ".join(lines)


def packet_include(bits=None, start=START, name="packet_pd.inc"):
    bits = prbs7() if bits is None else bits
    points = transitions(bits, start=start)
    command = "python3 -m muscat.stimulus"
    if abs(start - START) > 1e-15 or len(bits) != 127:
        command += f" --start {start * 1e6:g}u --bits {len(bits)}"
    return "\n".join([
        f"* {name}: written by {command}, not by hand",
        f"* PRBS-7 (x^7 + x^6 + 1, all ones seed) from {start * 1e6:g} us, "
        f"{PERIOD * 1e9:g} ns a bit, {EDGE * 1e9:g} ns edges",
        f"ipd pd 0 pwl(\n+ {pwl(points, '{ibg}', '{ibg+imod}')})",
        f"vbits bits 0 pwl(\n+ {pwl(points, '0', '1')})",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.stimulus")
    parser.add_argument("output")
    parser.add_argument("--start", default="2.025u", help="first bit, in seconds with a u suffix")
    parser.add_argument("--bits", type=int, default=127, help="leading bits of the PRBS-7")
    arguments = parser.parse_args(argv)
    if not arguments.start.endswith("u"):
        parser.error("--start needs a u suffix, for example 1.425u")
    try:
        start = float(arguments.start[:-1]) * 1e-6
    except ValueError:
        parser.error(f"--start is not a number: {arguments.start}")
    if not 0 < arguments.bits <= 127:
        parser.error("--bits must lie in 1 to 127")
    with open(arguments.output, "w") as handle:
        handle.write(packet_include(prbs7(arguments.bits), start=start,
                                    name=Path(arguments.output).name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
