# =============================================================================
# flow_bench.py     Stock flow of the sequencer, violations and slack
# =============================================================================

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "sequencer.sdc"
STAGES = Path("sky130hd") / "sequencer" / "base"

CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation -report_unannotated
check_setup -verbose

foreach delay {{max min}} {{
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {{
        set pin [get_full_name [get_property $path_end endpoint]]
        puts "slack $delay $pin [get_property $path_end slack]"
    }}
}}
puts "timing done"
"""


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report readers
# -----------------------------------------------------------------------------

def read_route_violations(metrics_text, drc_report_text):
    """Violations left after detailed routing.

    The stage's metrics give the count, and the router's own report must list
    the same number of violations.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the routing metrics hold no violation count (found {count!r})")
    listed = len(re.findall(r"(?im)^\s*violation type:", drc_report_text))
    if listed != count:
        raise FlowError(f"the routing metrics give {count} violations and the router's report lists {listed}")
    return count


def read_slacks(text):
    """Worst setup (max) and hold (min) slack over every timed endpoint, in ns."""
    worst = {"max": None, "min": None}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        parts = line.split()
        if len(parts) != 4 or parts[1] not in worst:
            raise FlowError(f"cannot read the slack line '{line}'")
        try:
            value = float(parts[3])
        except ValueError:
            raise FlowError(f"cannot read the slack line '{line}'") from None
        if value != value or abs(value) > 1e3:
            raise FlowError(f"slack out of range in '{line}'")
        if worst[parts[1]] is None or value < worst[parts[1]]:
            worst[parts[1]] = value
    if "timing done" not in text.splitlines():
        raise FlowError("the timing report ends early")
    for delay, value in worst.items():
        if value is None:
            raise FlowError(f"the timing report has no {delay} path")
    return worst["max"], worst["min"]


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def run_flow(work):
    start = time.monotonic()
    log = work / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run([str(FLOW_SCRIPT), str(work / "flow")], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    print(f"flow: {FLOW_SCRIPT.relative_to(ROOT)} took {time.monotonic() - start:.0f} s, exit status {result.returncode}")
    if result.returncode != 0:
        raise FlowError(f"the flow failed; see {log}")


def route_violations(work):
    metrics = work / "flow" / "logs" / STAGES / "5_2_route.json"
    report = work / "flow" / "reports" / STAGES / "5_route_drc.rpt"
    for path in (metrics, report):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    return read_route_violations(metrics.read_text(), report.read_text())


def corner_slacks(work, corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNERS[corner]
    results = work / "flow" / "results" / STAGES
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (liberty, odb, spef, SDC):
        if not path.is_file():
            raise FlowError(f"no file {path}")

    # One corner in each openroad run, as the derate and latencies of one corner
    # must not mix with the other's.
    script = work / f"timing_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef))
    log = work / f"timing_{corner}.log"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner; see {log}")
    if re.search(r"(?m)^(Error|\[ERROR)", result.stdout + result.stderr):
        raise FlowError(f"openroad reported an error at the {corner} corner; see {log}")
    if re.search(r"(?i)unconstrained endpoints|unclocked", result.stdout + result.stderr):
        raise FlowError(f"check_setup found untimed logic at the {corner} corner; see {log}")
    return read_slacks(result.stdout)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        run_flow(work)
        figures = {"route_violations": route_violations(work)}
        for corner in CORNERS:
            setup, hold = corner_slacks(work, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
