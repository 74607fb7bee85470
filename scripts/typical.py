#!/usr/bin/env python3
"""Whole circuit at the typical corner"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kaybandpass.toml"
OUT = ROOT / "build/signoff/kaybandpass.sim.modulator"
RUN = OUT / "spec/modulator/tt"
PENDING = ROOT / "signoff/pending"
ROW = re.compile(r"^row (\w+), (not measured|missed|met|measured)\b(.*)$")


def pending_reasons():
    """Reason of every pending row, by the row's name."""
    reasons = {}
    for line in PENDING.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        reasons[key.split(":")[-1]] = reason.strip()
    return reasons


def main():
    # Run the bench, echoing its log
    command = ["signoff", "sim", CONFIG, "modulator", "--corner", "tt", "--out", str(OUT)]
    print(" ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    rows = []
    for line in process.stdout:
        print(line, end="", flush=True)
        found = ROW.match(line.strip())
        if found:
            rows.append(found.groups())
    status = process.wait()

    # A run that left no bit stream or no judged row failed, whatever the rows say
    bits = RUN / "bits.txt"
    if not bits.is_file() or not rows:
        sys.exit(f"the whole-circuit run failed (signoff exit {status}): no bit stream at {bits}")

    # Name each missed row with its open item
    reasons = pending_reasons()
    missed = [row for row in rows if row[1] in ("missed", "not measured")]
    for name, verdict, text in missed:
        reason = reasons.get(name)
        where = f"pending: {reason}" if reason else "NOT on signoff/pending"
        print(f"{name} {verdict}{text}\n    {where}", flush=True)
    unmeasured = [name for name, verdict, _ in missed if verdict == "not measured"]
    if unmeasured:
        sys.exit(f"the run printed no figure for {', '.join(unmeasured)}")
    print(f"{len(rows) - len(missed)} rows met, {len(missed)} missed; signoff exit {status}", flush=True)

    # Draw the spectrum
    subprocess.run([sys.executable, str(ROOT / "scripts/plot_spectrum.py"), str(bits), str(ROOT / "doc/spectrum_tt.png")],
                   check=True)


if __name__ == "__main__":
    main()
