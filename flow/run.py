#!/usr/bin/env python3
# Sequencer place and route

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
CORES = 2


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not Path(os.environ.get("PDK_ROOT", ""), "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty work area, so that every report comes from this run
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)

    # Run the stock flow step by step
    # Yosys's abc can hang on a long temporary directory, so it gets /tmp.
    environment = os.environ | {"TMPDIR": "/tmp", "NUM_CORES": str(CORES)}
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        for step in STEPS:
            print(f"flow: {step}", flush=True)
            start = time.monotonic()
            done = subprocess.run(command + [step], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode:
                raise FlowError(f"step {step} stopped with exit code {done.returncode}; see {log_path}")
            print(f"flow: {step} took {time.monotonic() - start:.0f} s", flush=True)


def read_violations(logs, reports):
    path = logs / "5_2_route.json"
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int) or metrics[key] < 0:
            raise FlowError(f"{path} has no count {key}")
        counts[key] = metrics[key]

    # Count the router's markers too, which must agree with its metric
    drc = counts["detailedroute__route__drc_errors"]
    markers = len(re.findall(r"(?m)^\s*violation type:", read(reports / "5_route_drc.rpt")))
    if markers != drc:
        raise FlowError(f"5_route_drc.rpt holds {markers} violations and the metric {drc}")
    return drc + counts["detailedroute__antenna__violating__nets"]


def read_slack(reports):
    path = reports / "6_corner_slack.rpt"
    slack = {}
    for line in read(path).splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match or match[1] not in CORNERS or (match[1], match[2]) in slack:
            raise FlowError(f"{path}: line not understood: {line!r}")
        slack[match[1], match[2]] = float(match[3])

    # Take the worse of setup and hold at each corner
    # OpenSTA gives a huge slack where no path is constrained.
    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"{path} has no {check} slack at {corner}")
            if abs(slack[corner, check]) > 1e6:
                raise FlowError(f"{path}: no {check} path is timed at {corner}")
        worst[corner] = min(slack[corner, "setup"], slack[corner, "hold"])
    return worst


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer through the stock OpenROAD flow on sky130hd")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "flow", help="work folder (build/flow)")
    folder = parser.parse_args().folder.resolve()
    try:
        run_flow(folder)
        print("flow: reading the reports", flush=True)
        subfolder = Path("sky130hd", "sequencer", "base")
        violations = read_violations(folder / "logs" / subfolder, folder / "reports" / subfolder)
        slack = read_slack(folder / "reports" / subfolder)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
