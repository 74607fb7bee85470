#!/usr/bin/env python3
"""Trim curves of the resonator"""

import csv
import sys

from trimming import FTRIM_BITS, QTRIM_BITS, Conditions, LoadedResonator, search

CSV_NAME = "trim_curves.csv"

conditions = Conditions()
resonator = LoadedResonator(conditions)
result = search(resonator)
rows = []

# Sweep FTRIM at the chosen QTRIM
print(f"f0 and Q against FTRIM at QTRIM {result.qtrim}, {conditions.vdd:g} V", flush=True)
for code in range(2**FTRIM_BITS):
    f0, q = resonator.measure(code, result.qtrim, conditions.vdd)
    rows.append(("ftrim", code, result.qtrim, f0, q))

# Sweep QTRIM at the chosen FTRIM
print(f"f0 and Q against QTRIM at FTRIM {result.ftrim}, {conditions.vdd:g} V", flush=True)
for code in range(2**QTRIM_BITS):
    f0, q = resonator.measure(result.ftrim, code, conditions.vdd)
    rows.append(("qtrim", result.ftrim, code, f0, q))

# Write every point, unmeasured ones left empty
path = conditions.folder / CSV_NAME
with open(path, "w", newline="") as table:
    writer = csv.writer(table)
    writer.writerow(["sweep", "ftrim", "qtrim", "corner", "vdd_v", "temp_c", "f0_hz", "q"])
    for sweep, ftrim, qtrim, f0, q in rows:
        writer.writerow([sweep, ftrim, qtrim, conditions.corner, f"{conditions.vdd:g}", conditions.temp,
                         "" if f0 is None else f"{f0:.6e}", "" if q is None else f"{q:.5g}"])
print(f"wrote {path}", flush=True)

# Stop before any figure when a point has no resonance
missing = [(sweep, ftrim, qtrim) for sweep, ftrim, qtrim, f0, q in rows if f0 is None or q is None]
if missing:
    sys.exit(f"{len(missing)} points have no measured resonance, first {missing[0]}")

# Summarize the FTRIM sweep
f0_by_ftrim = [f0 for sweep, _, _, f0, _ in rows if sweep == "ftrim"]
steps = [(later / earlier - 1) * 100 for earlier, later in zip(f0_by_ftrim, f0_by_ftrim[1:])]
print(f"f0_ftrim_0_mhz = {f0_by_ftrim[0] / 1e6:.4f}")
print(f"f0_ftrim_63_mhz = {f0_by_ftrim[-1] / 1e6:.4f}")
print(f"f0_span = {f0_by_ftrim[0] / f0_by_ftrim[-1]:.4f}")
print(f"ftrim_step_max_pct = {max(abs(step) for step in steps):.3f}")
print(f"ftrim_step_min_pct = {min(abs(step) for step in steps):.3f}")
print(f"ftrim_monotonic = {int(all(step < 0 for step in steps))}")

# Summarize the QTRIM sweep
q_by_qtrim = [q for sweep, _, _, _, q in rows if sweep == "qtrim"]
inverse_q = [1 / q for q in q_by_qtrim]
inverse_steps = [later - earlier for earlier, later in zip(inverse_q, inverse_q[1:])]
f0_trimmed = next(f0 for sweep, _, qtrim, f0, _ in rows if sweep == "qtrim" and qtrim == result.qtrim)
print(f"q_qtrim_0 = {q_by_qtrim[0]:.4g}")
print(f"q_qtrim_15 = {q_by_qtrim[-1]:.4g}")
print(f"inverse_q_step = {-sum(inverse_steps) / len(inverse_steps):.5f}")
print(f"qtrim_monotonic = {int(all(step < 0 for step in inverse_steps))}")
print(f"f0_trimmed_mhz = {f0_trimmed / 1e6:.4f}")
print(f"ftrim = {result.ftrim}")
print(f"qtrim = {result.qtrim}")
