#!/usr/bin/env python3
"""Logic flow bench"""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "flow"
DESIGN_PATH = Path("ihp-sg13g2") / "kahti_logic" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def run_flow():
    log("running flow/run.sh")
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {done.returncode}")


def read_metrics(folder, name):
    path = folder / "logs" / DESIGN_PATH / f"{name}.json"
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} can't be read: {error}") from error


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} gives {key} = {value!r}")
    return value


def report_path(folder, name):
    path = folder / "reports" / DESIGN_PATH / name
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def count_drc(folder):
    """Violations in the detailed router's final report, one 'violation type:' line each."""
    path = report_path(folder, "5_route_drc.rpt")
    count = 0
    for line in path.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{path}: unparsed line {line!r}")
    return count


def count_antenna(folder):
    """Nets in the last check_antennas of the routing step, the one that wrote drt_antennas.log."""
    report_path(folder, "drt_antennas.log")
    path = folder / "logs" / DESIGN_PATH / "5_2_route.log"
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", path.read_text(), re.MULTILINE)
    if not found:
        raise FlowError(f"{path} has no antenna check")
    return int(found[-1])


def read_figures(folder):
    """Slack at each corner and unrouted nets, from final_figures.tcl."""
    path = report_path(folder, "6_figures.rpt")
    slack = {}
    unrouted = None
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) == 3 and words[0] in ("setup", "hold") and words[1] in CORNERS:
                slack[words[0], words[1]] = float(words[2])
            elif len(words) == 2 and words[0] == "unrouted":
                unrouted = int(words[1])
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"{path}: unparsed line {line!r}") from None
    missing = [f"{side} {corner}" for side in ("setup", "hold") for corner in CORNERS if (side, corner) not in slack]
    if missing or unrouted is None:
        raise FlowError(f"{path} lacks " + ", ".join(missing + ([] if unrouted is not None else ["unrouted"])))
    return slack, unrouted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="a finished run folder, read without running the flow")
    args = parser.parse_args()
    start = time.time()

    # run or reuse the flow
    folder = args.run.resolve() if args.run else RUN
    if args.run is None:
        run_flow()
    else:
        log(f"reading the finished run in {folder}")
    for name in ("rtl_files.txt", "config.mk", "constraint.sdc"):
        if not (folder / name).is_file():
            raise FlowError(f"{folder / name} is missing")
    log("RTL read by the flow: " + " ".join(Path(line).name for line in
                                             (folder / "rtl_files.txt").read_text().split()))
    if not (folder / "rtl_sha256.txt").is_file():
        raise FlowError(f"{folder / 'rtl_sha256.txt'} is missing")
    same = subprocess.run(["sha256sum", "--check", "--quiet", str(folder / "rtl_sha256.txt")],
                          capture_output=True, text=True)
    log("the RTL is as the flow read it" if same.returncode == 0 else
        "the RTL has changed since the flow read it: " + same.stdout.strip().replace("\n", "; "))

    # read the flow's metrics
    route = read_metrics(folder, "5_2_route")
    final = read_metrics(folder, "6_report")
    log("read 5_2_route.json and 6_report.json")

    # add up the violations
    slack, unrouted = read_figures(folder)
    parts = {
        "drc_violations": count_drc(folder),
        "antenna_violations": count_antenna(folder),
        "unrouted_nets": unrouted,
        "max_slew_violations": number(final, "finish__timing__drv__max_slew", "6_report.json"),
        "max_cap_violations": number(final, "finish__timing__drv__max_cap", "6_report.json"),
    }
    router_drc = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
    if router_drc != parts["drc_violations"]:
        raise FlowError(f"5_route_drc.rpt lists {parts['drc_violations']} violations, "
                        f"the router's metric {router_drc}")
    router_antenna = number(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    if router_antenna != parts["antenna_violations"]:
        raise FlowError(f"5_2_route.log gives {parts['antenna_violations']} antenna nets, "
                        f"the router's metric {router_antenna}")
    log("violations read: " + ", ".join(f"{name} {value}" for name, value in parts.items()))

    # check the slack at each corner
    for corner in CORNERS:
        log(f"{corner}: setup slack {slack['setup', corner]:.3f} ns, hold slack {slack['hold', corner]:.3f} ns")
    worst_setup = min(slack["setup", corner] for corner in CORNERS)
    worst_hold = min(slack["hold", corner] for corner in CORNERS)
    flow_setup = number(final, "finish__timing__setup__ws", "6_report.json")
    if abs(flow_setup - worst_setup) > 1e-3:
        raise FlowError(f"6_report.json gives setup slack {flow_setup}, 6_figures.rpt disagrees")
    flow_hold = number(final, "finish__timing__hold__ws", "6_report.json")
    if abs(flow_hold - worst_hold) > 1e-3:
        raise FlowError(f"6_report.json gives hold slack {flow_hold}, 6_figures.rpt disagrees")

    # print the figures
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    log(f"{time.time() - start:.0f} s, {cpu:.0f} s of CPU")
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    for name, value in parts.items():
        print(f"{name} = {value}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack['setup', corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold', corner]:.4f}")
    print(f"cells = {number(final, 'finish__design__instance__count__stdcell', '6_report.json')}")
    print(f"area_um2 = {number(final, 'finish__design__instance__area__stdcell', '6_report.json'):.1f}")
    utilisation = number(final, "finish__design__instance__utilization__stdcell", "6_report.json")
    print(f"utilisation_pct = {100 * utilisation:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        log(f"ERROR {error}")
        sys.exit(1)
