"""Flow bench of the controller (command bench `flow`): runs the OpenROAD flow from RTL to GDS on
sky130hd from scratch and prints its figures, each as `name = number`.

    python3 flow/flow_bench.py [--dir DIR]     (default: $SIGNOFF_DIR if set, else build/flow)

  1. Clears the flow's own folders (logs, objects, reports, results) under DIR, so that no result
     of an earlier run is read, and runs ORFS with flow/config.mk and WORK_HOME = DIR:
         make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR
     (synthesis to the final report; three threads, the count flow/config.mk sets).
  2. Runs the flow's KLayout DRC (`make ... drc`: the kit's back-end and grid rules, the stock
     deck) with the process held to one processor.
  3. Reads the flow's own metrics (6_report.json, 5_2_route.json), the detailed router's violation
     report (5_route_drc.rpt) and KLayout's report database (6_drc.lyrdb), and prints:
       setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
       setup_slack_ns, hold_slack_ns        the worse of the two corners
       drc_violations                       left by the detailed router
       klayout_drc_violations               items in KLayout's report
       unrouted_nets                        signal nets of two or more pins with no wire
       cell_count                           standard cells without well taps and fillers
       tap_cells, core_area_um2, die_area_um2, utilisation_pct, flow_s (wall time of both steps)
Hold covers every min-delay check (register hold, removal of the asynchronous resets, outputs).
Not run: the flow's own `make lvs`, which fails as installed on sky130hd.

A flow that fails, a missing report, a missing figure or a line it cannot read stops the bench
with a non-zero exit; no figure is printed as zero unless it was read as zero.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "jewdac_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def stage_dir(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{flow_home}') holds no ORFS Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is missing")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def run(cmd, log, what, one_cpu=False):
    """Runs cmd from the project's root, its output into log; a non-zero exit is an error."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    preexec = None
    if one_cpu:
        cpu = min(os.sched_getaffinity(0))
        preexec = lambda: os.sched_setaffinity(0, {cpu})  # noqa: E731
    with open(log, "w") as out:
        out.write("$ " + " ".join(cmd) + "\n")
        out.flush()
        rc = subprocess.call(cmd, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                             preexec_fn=preexec)
    if rc != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{what} exited with {rc}; end of {log}:\n" + "\n".join(tail))


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FlowError(f"{path} is not JSON: {e}") from None


def figure(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} = {value!r} is not a number")
    return float(value)


def count(metrics, key, path):
    value = figure(metrics, key, path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {key} = {value} is not a count")
    return int(value)


def router_violations(path):
    """Violations listed in the detailed router's report: a 'violation type:' line for each,
    followed by its 'srcs:' and 'bbox =' lines; any other line is an error."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    n = 0
    for line in path.read_text().splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            n += 1
        elif not (n and re.match(r"(srcs:|bbox = )", s)):
            raise FlowError(f"{path}: unread line '{s}'")
    return n


def klayout_items(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        tree = ET.parse(path)
    except ET.ParseError as e:
        raise FlowError(f"{path} is not a report database: {e}") from None
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"{path} has no <items> section")
    return len(items.findall("item"))


def run_flow(work):
    """The flow from scratch in work; returns its wall time in seconds."""
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
        if (work / name).exists():
            raise FlowError(f"could not clear {work / name}")
    start = time.monotonic()
    run(make_command(work), work / "flow_make.log", "the flow")
    run(make_command(work, "drc"), work / "flow_drc.log", "the KLayout DRC", one_cpu=True)
    return time.monotonic() - start


def read_figures(work):
    """The figures of the flow's reports in work, in print order."""
    logs, reports = stage_dir(work, "logs"), stage_dir(work, "reports")
    final_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    final, route = read_json(final_path), read_json(route_path)

    errors = count(final, "finish__flow__errors__count", final_path)
    if errors:
        raise FlowError(f"the final report counts {errors} errors ({final_path})")

    out = {}
    for c in CORNERS:
        out[f"setup_slack_{c}_ns"] = figure(final, f"finish__timing__setup__ws__corner:{c}", final_path)
        out[f"hold_slack_{c}_ns"] = figure(final, f"finish__timing__hold__ws__corner:{c}", final_path)
    out["setup_slack_ns"] = min(out[f"setup_slack_{c}_ns"] for c in CORNERS)
    out["hold_slack_ns"] = min(out[f"hold_slack_{c}_ns"] for c in CORNERS)
    # The stock metric is the worst over both corners: it must agree with the two read above.
    for kind in ("setup", "hold"):
        stock = figure(final, f"finish__timing__{kind}__ws", final_path)
        if abs(stock - out[f"{kind}_slack_ns"]) > 1e-3:
            raise FlowError(f"{kind} slack: worst of the corners {out[f'{kind}_slack_ns']} ns, "
                            f"stock metric {stock} ns")

    drc = count(route, "detailedroute__route__drc_errors", route_path)
    listed = router_violations(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FlowError(f"detailed router: {drc} violations in its metrics, {listed} in 5_route_drc.rpt")
    out["drc_violations"] = drc
    out["klayout_drc_violations"] = klayout_items(reports / "6_drc.lyrdb")
    out["unrouted_nets"] = count(final, "finish__route__net__unrouted", final_path)
    if count(final, "finish__route__net__routed", final_path) == 0:
        raise FlowError("the final database has no routed signal net")

    cells = count(final, "finish__design__instance__count__stdcell", final_path)
    # The class is absent when the design has no cell of it.
    taps = int(final.get("finish__design__instance__count__class:tap_cell", 0))
    out["cell_count"] = cells - taps
    out["tap_cells"] = taps
    out["core_area_um2"] = figure(final, "finish__design__core__area", final_path)
    out["die_area_um2"] = figure(final, "finish__design__die__area", final_path)
    out["utilisation_pct"] = 100.0 * figure(final, "finish__design__instance__utilization", final_path)
    if out["cell_count"] <= 0 or out["core_area_um2"] <= 0:
        raise FlowError(f"empty design: {out['cell_count']} cells, core {out['core_area_um2']} um2")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="flow folder (default: $SIGNOFF_DIR, else build/flow)")
    args = ap.parse_args()
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    seconds = run_flow(work)
    out = read_figures(work)
    out["flow_s"] = seconds
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        sys.exit(1)
