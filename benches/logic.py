#!/usr/bin/env python3
"""Sequencer logic bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "sequencer" / "sequencer.v"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
SHOWN_LINES = 20

# Each testbench prints its figure and the number of checks behind it
RESULTS = {
    "sequencer_tb": ("failures", "checks"),
    "reset_tb": ("unknown_outputs", "samples"),
}


def fail(message):
    raise SystemExit(f"logic bench failed: {message}")


def tool(name):
    path = shutil.which(name)
    if not path:
        fail(f"{name} is not installed")
    return path


def views():
    """The sequencer's sources and defines for the RTL and for Yosys's gate netlist."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    models = [Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog" / name for name in CELL_MODELS]
    for path in [RTL, NETLIST, *models]:
        if not path.is_file():
            fail(f"{path} is missing" + " (make sequencer builds it)" * (path == NETLIST))

    # Refuse a gate netlist that the RTL has moved past
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        fail(f"{NETLIST} is older than {RTL}; run make sequencer")
    return {"rtl": ("RTL", [RTL], ()), "gates": ("gate netlist", [NETLIST, *models], GATE_DEFINES)}


def run(command, log):
    # Each testbench stops itself after a fixed count of clocks
    with open(log, "w") as stream:
        done = subprocess.run([str(word) for word in command], stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        fail(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def simulate(folder, tag, view, sources, defines, testbench):
    figure, count = RESULTS[testbench]
    name = f"{testbench}.{tag}"
    image = folder / f"{name}.vvp"
    start = time.time()

    # Compile and run
    print(f"{testbench} on the {view}: compiling", flush=True)
    run([tool("iverilog"), "-g2012", "-Wall", *defines, "-s", testbench, "-o", image,
         TESTBENCHES / f"{testbench}.sv", *sources], folder / f"{name}.compile.log")
    print(f"{testbench} on the {view}: running", flush=True)
    text = run([tool("vvp"), "-n", image], folder / f"{name}.log")

    # Show what the testbench reported
    lines = [line for line in text.splitlines() if line.strip() and "$finish" not in line
             and not re.match(r"\w+ = \d+$", line)]
    for line in lines[:SHOWN_LINES]:
        print(f"  {tag}: {line}", flush=True)
    if len(lines) > SHOWN_LINES:
        print(f"  {tag}: {len(lines) - SHOWN_LINES} more lines in {folder / name}.log", flush=True)

    # Read the result lines
    values = {key: int(value) for key, value in re.findall(r"(?m)^(\w+) = (\d+)$", text)}
    if figure not in values or count not in values:
        fail(f"{testbench} on the {view} printed no {figure} and {count}; see {folder / name}.log")
    if values[count] == 0:
        fail(f"{testbench} on the {view} made no checks")
    print(f"{testbench} on the {view}: {values[figure]} {figure.replace('_', ' ')} in {values[count]} {count}, "
          f"{time.time() - start:.1f} s", flush=True)
    return values[figure]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    totals = {figure: 0 for figure, _ in RESULTS.values()}

    for tag, (view, sources, defines) in views().items():
        for testbench in RESULTS:
            totals[RESULTS[testbench][0]] += simulate(folder, tag, view, sources, defines, testbench)

    for figure, total in totals.items():
        print(f"{figure} = {total}")


if __name__ == "__main__":
    sys.exit(main())
