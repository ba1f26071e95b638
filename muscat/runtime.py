# =============================================================================
# runtime.py     Simulation time by bench of a signoff run
# =============================================================================

import argparse
import sys
from pathlib import Path

from muscat.waves import MeasureError


STEMS = ("run", "post", "command")


def is_run(folder):
    """A run folder holds a simulation's or a project command's command file."""
    return (folder / "run.log.cmd").exists() or (folder / "command.log.cmd").exists()


def run_seconds(folder):
    """Seconds from a run's command file to the last write of its log.

    signoff writes run.log.cmd as it starts a simulation and run.log until
    it ends; a post-processing step (post.log.cmd, post.log) is added. A
    project command (model, logic, flow) writes command.log.cmd and
    command.log instead, and its time is the command's whole wall time.
    """
    stems = [stem for stem in STEMS if (folder / f"{stem}.log.cmd").exists()]
    if not stems:
        stems = ["run"]  # reports the missing command file below
    total = 0.0
    for stem in stems:
        command, log = folder / f"{stem}.log.cmd", folder / f"{stem}.log"
        try:
            seconds = log.stat().st_mtime - command.stat().st_mtime
        except OSError as error:
            raise MeasureError(f"{folder}: {error.strerror} ({error.filename})") from None
        if seconds < 0:
            raise MeasureError(f"{folder}: {stem}.log is older than its command")
        total += seconds
    return total


def bench_seconds(spec):
    """Run count and summed seconds of every bench under a spec folder."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise MeasureError(f"{spec} holds no bench folders")
    table = {}
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and is_run(path))
        if not runs:
            raise MeasureError(f"{bench} holds no runs")
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.runtime")
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs")
    arguments = parser.parse_args(argv)
    try:
        tables = [(spec, bench_seconds(spec)) for spec in arguments.spec]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for spec, table in tables:
        print(f"{spec}: {sum(seconds for _, seconds in table.values()) / 60:.1f} minutes")
        for bench, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
            print(f"  {bench:<14} {runs:>4} runs {seconds / 60:>7.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
