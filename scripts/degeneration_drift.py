#!/usr/bin/env python3
"""Gm cell drift with part of its degeneration in xhigh_po"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES_C = (-40, 27, 85)

# Share of each degeneration branch in res_xhigh_po, and the lengths that keep the branch at the
# value of one res_high_po_0p69 of 68 um at 27 C (33.8 kohm in the kit's library)
VARIANTS = {
    "high_po only": None,
    "30% xhigh_po": (47.6, 3.45),
    "45% xhigh_po": (37.4, 5.18),
    "60% xhigh_po": (27.2, 6.9),
}

# The kit's own library bins each transistor by its total width, and has no bin for the 144 and
# 160 um devices, so those are split into four equal copies here
SPLIT = {
    "w=144 l=1.2 ad=41.76 as=41.76 pd=288.58 ps=288.58": "w=36 l=1.2 m=4 ad=10.44 as=10.44 pd=72.58 ps=72.58",
    "w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58": "w=40 l=1 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58",
}


def gm_cell(folder):
    text = (ROOT / "cells/gm_cell.spice").read_text()
    for old, new in SPLIT.items():
        if old not in text:
            sys.exit(f"cells/gm_cell.spice no longer holds '{old}'; update SPLIT")
        text = text.replace(old, new)
    path = folder / "gm_cell.spice"
    path.write_text(text)
    return path


def deck(library, cell, lengths):
    """The gm_sweep bench on the kit's ngspice library, with the cell's degeneration replaced."""
    bench = (ROOT / "benches/gm_sweep.sp").read_text()
    bench = bench[:bench.index(".control")]
    bench = bench.replace(".include ../cells/bias.spice",
                          f'.lib "{library}" tt\n.param vdd=1.8\n.include "{ROOT}/cells/bias.spice"')
    bench = bench.replace(".include ../cells/gm_cell.spice", f'.include "{cell}"')
    if lengths:
        high, extra = lengths
        branches = "\n".join(f"XRD{i}a DSP DM{i} VSS sky130_fd_pr__res_high_po_0p69 l={high}\n"
                             f"XRD{i}b DM{i} DSN VSS sky130_fd_pr__res_xhigh_po_0p69 l={extra}" for i in range(1, 5))
        bench, count = re.subn(r"(XRD\d DSP DSN VSS sky130_fd_pr__res_high_po_0p69 l=68\n)+", branches + "\n", bench)
        if count != 1:
            sys.exit("benches/gm_sweep.sp no longer holds the four degeneration resistors of the cell under test")
    loop = " ".join(str(t) for t in TEMPERATURES_C)
    return bench + f"""
.control
set num_threads=1
save i(VOUT) OUTP
foreach t {loop}
  set temp = $t
  op
  let node_cm_v = v(OUTP)
  alter VCMI dc = $&node_cm_v
  op
  let node_cm_v = v(OUTP)
  alter VCMI dc = $&node_cm_v
  dc VD -0.6 0.6 0.01
  let iout = i(VOUT)
  let g = deriv(iout)
  meas dc gsmall find g at=0
  meas dc ipos find iout at=0.5
  meas dc ineg find iout at=-0.5
  let gm_us = gsmall*1e6
  let chord_ratio = (ipos-ineg)/1.0/gsmall
  echo "result $t $&gm_us $&chord_ratio"
end
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"no kit ngspice library at {library}")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        cell = gm_cell(folder)

        # Start every variant, one ngspice each
        runs = {}
        for name, lengths in VARIANTS.items():
            path = folder / f"{len(runs)}.sp"
            path.write_text(deck(library, cell, lengths))
            runs[name] = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, text=True)
        print(f"Gm cell at tt on the kit's ngspice library, {len(runs)} degenerations", flush=True)

        # Read Gm and chord ratio at each temperature
        print("| Degeneration | Gm at -40, 27, 85 C (uS) | Gm drift (%/C) | Chord ratio at 27 C |")
        print("|---|---|---|---|")
        for name, process in runs.items():
            log, _ = process.communicate()
            found = {int(float(t)): (float(gm), float(chord))
                     for t, gm, chord in re.findall(r"^result (\S+) (\S+) (\S+)$", log, re.M)}
            if process.returncode or sorted(found) != sorted(TEMPERATURES_C):
                sys.exit(f"{name}: the run failed\n{log[-2000:]}")
            gm = [found[t][0] for t in TEMPERATURES_C]
            drift = (gm[-1] - gm[0]) / (TEMPERATURES_C[-1] - TEMPERATURES_C[0]) / gm[1] * 100
            print(f"| {name} | {gm[0]:.2f}, {gm[1]:.2f}, {gm[2]:.2f} | {drift:+.4f} | {found[27][1]:.4f} |", flush=True)


if __name__ == "__main__":
    main()
