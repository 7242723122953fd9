"""OpenROAD flow of medrx_logic on the kit's stock ORFS, from RTL to the routed and timed design."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from medrx.report import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORES = 1
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{source}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise FlowError(f"{source}: {text} is not finite")
    return value


def corner_slacks(text):
    """{(corner, check): ns} from the per-corner report, with every corner and check present exactly once."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise FlowError(f"unparsed corner report line: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"corner report repeats {' '.join(key)}")
        slacks[key] = number(fields[2], "corner report")
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


def route_violations(report, log):
    """Violations left by the detailed router: entries in its DRC report, which must agree with its last count."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the detailed router counted {counts[-1]} violations and reported {entries}")
    return entries


def antenna_violations(log):
    """Nets and pins over the antenna rule at the router's last check."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("the detailed-route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


def design_area(log):
    found = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.", log, re.MULTILINE)
    if not found:
        raise FlowError("the final report gives no design area")
    area, utilisation = found[-1]
    return number(area, "design area"), number(utilisation, "utilisation")


def cell_count(log):
    """Placed cells of the final report less its fill cells."""
    total = re.findall(r"^\s*Total\s+(\d+)\s+[0-9.]+\s*$", log, re.MULTILINE)
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+[0-9.]+\s*$", log, re.MULTILINE)
    if not total:
        raise FlowError("the final report gives no cell count")
    return int(total[-1]) - (int(fill[-1]) if fill else 0)


def run_flow(work, log_path):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile}")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "FLOW_VARIANT=base", *STAGES]
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        finished = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
        log.write("the flow stops at the routed and timed design; the flow's own make lvs is not run\n")
    if finished.returncode != 0:
        raise FlowError(f"the flow stopped with {finished.returncode}, see {log_path}")


def figures(work):
    reports = work / "reports" / "ihp-sg13g2" / "medrx" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "medrx" / "base"
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    final_log = read(logs / "6_report.log")
    area, utilisation = design_area(final_log)
    route_log = read(logs / "5_2_route.log")
    antenna_nets, antenna_pins = antenna_violations(route_log)
    shown = {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna_violations": antenna_nets,
        "antenna_pin_violations": antenna_pins,
    }
    for (corner, check), value in sorted(slacks.items()):
        shown[f"{check}_slack_{corner}_ns"] = value
    shown.update(cells=cell_count(final_log), area_um2=area, utilisation_pct=utilisation)
    return shown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args(argv)
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder = folder.resolve()
    work = folder / "orfs"
    started = time.monotonic()
    try:
        run_flow(work, folder / "flow.log")
        shown = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in shown.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_total_s = {cpu_seconds():.1f}")
    print(f"wall_total_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
