#!/usr/bin/env python3
"""Trimmed f0 of the resonator"""

from trimming import F0_HZ, SUPPLY_RANGE_V, Conditions, LoadedResonator, search
from kaybandpass import trim

conditions = Conditions()
resonator = LoadedResonator(conditions)
result = search(resonator)

# Read f0 at the chosen codes over the supply range, points the search has already measured
points = []
for volts in sorted({conditions.vdd, *SUPPLY_RANGE_V}):
    f0, q = resonator.measure(result.ftrim, result.qtrim, volts)
    if f0 is None:
        raise SystemExit(f"no resonance at the chosen codes at {volts:g} V")
    print(f"  at {volts:g} V: f0 {f0 / 1e6:.4f} MHz ({(f0 / F0_HZ - 1) * 100:+.3f}%), Q {q:.1f}", flush=True)
    points.append((f0, q))

# Report the worst over the supply range
worst = trim.worst_case(points, F0_HZ)
print(f"f0_error_pct = {worst.f0_error * 100:.4f}")
print(f"ftrim = {result.ftrim}")
print(f"qtrim = {result.qtrim}")
print(f"{resonator.evaluations} ac evaluations", flush=True)
