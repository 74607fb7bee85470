#!/usr/bin/env python3
"""Resonator trim bench"""

from trimming import F0_HZ, FTRIM_BITS, QTRIM_BITS, SUPPLY_RANGE_V, Conditions, LoadedResonator, PumpedPlate, search
from kaybandpass import trim

# second temperature of the drift with the codes held, inside -40 to 85 C
DRIFT_STEP_C = 30

conditions = Conditions()
resonator = LoadedResonator(conditions)
result = search(resonator)

# Q against QTRIM at the chosen FTRIM and the corner's supply
print("Q against QTRIM", flush=True)
inverse_q = []
for code in range(2**QTRIM_BITS):
    _, q = resonator.measure(result.ftrim, code, conditions.vdd)
    inverse_q.append(float("nan") if q is None else 1 / q)
    if q is None:
        print(f"  no Q at QTRIM {code}", flush=True)
    else:
        print(f"q_at_qtrim_{code} = {q:.4g}")
monotonic = all(later < earlier for earlier, later in zip(inverse_q, inverse_q[1:]))
print(f"qtrim_monotonic = {int(monotonic)}")

# f0 at the chosen codes and the corner's supply, at the bench's temperature and a second one
bench_c = float(conditions.temp)
other_c = bench_c + DRIFT_STEP_C if bench_c + DRIFT_STEP_C <= 85 else bench_c - DRIFT_STEP_C
f0_here, _ = resonator.measure(result.ftrim, result.qtrim, conditions.vdd)
resonator.set_supply(conditions.vdd)
resonator.set_codes(result.ftrim, result.qtrim)
resonator.set_temperature(other_c)
f0_there = resonator.ac(f0_here).f0_hz
resonator.set_temperature(bench_c)
drift_per_c = (f0_there - f0_here) / F0_HZ / (other_c - bench_c) * 100
print(f"  f0 {f0_here / 1e6:.4f} MHz at {bench_c:g} C, {f0_there / 1e6:.4f} MHz at {other_c:g} C", flush=True)
print(f"f0_drift_pct_per_c = {drift_per_c:.4f}")

# 1/Q at both supply ends for the chosen and neighbouring QTRIM codes
for code in (result.qtrim - 1, result.qtrim, result.qtrim + 1):
    if not 0 <= code < 2**QTRIM_BITS:
        continue
    ends = []
    for volts in SUPPLY_RANGE_V:
        _, q = resonator.measure(result.ftrim, code, volts)
        ends.append(f"{1 / q:.5f}" if q else "none")
    mark = " (chosen)" if code == result.qtrim else ""
    print(f"  QTRIM {code}{mark}: 1/Q {ends[0]} at {SUPPLY_RANGE_V[0]:g} V, {ends[1]} at {SUPPLY_RANGE_V[1]:g} V",
          flush=True)

# Hold the codes and check ac and ringing over the supply range
# The ringing follows a release from power-down, so its f0 shows what the running macro sees.
from_ac, from_ringing, f0_at, release_errors = [], [], {}, []
for volts in sorted({conditions.vdd, *SUPPLY_RANGE_V}):
    resonator.set_supply(volts)
    resonator.set_codes(result.ftrim, result.qtrim)
    found = resonator.ac()
    ringing = resonator.ringing()
    error = (found.f0_hz - F0_HZ) / F0_HZ * 100
    release_error = (ringing.f0_hz - found.f0_hz) / found.f0_hz * 100
    print(f"  at {volts:g} V: f0 {found.f0_hz / 1e6:.4f} MHz ({error:+.3f}%), Q {found.q:.1f}, "
          f"after release f0 {ringing.f0_hz / 1e6:.4f} MHz ({release_error:+.3f}% from ac), Q {ringing.q:.1f}",
          flush=True)
    from_ac.append((found.f0_hz, found.q))
    from_ringing.append((ringing.f0_hz, ringing.q))
    f0_at[volts] = found.f0_hz
    release_errors.append(release_error)

# Drift left with the codes held
low, high = SUPPLY_RANGE_V
drift = (f0_at[high] - f0_at[low]) / F0_HZ / (high - low) * 100
print(f"f0_drift_pct_per_v = {drift:.3f}")

# Take the bank's relative step per code from the two furthest codes that the search measured
rows = {}
for (ftrim, qtrim, volts), found in resonator.found.items():
    rows.setdefault((qtrim, volts), []).append((ftrim, found.f0_hz))
row = sorted(max(rows.values(), key=lambda points: max(points)[0] - min(points)[0]))
(low_code, low_f0), (high_code, high_f0) = row[0], row[-1]
if high_code == low_code or high_f0 >= low_f0:
    raise SystemExit("the search measured no two FTRIM codes with f0 falling, so the bank step is unknown")
bank_step = (low_f0 - high_f0) / (high_f0 * high_code - low_f0 * low_code)

# Count the off plates' pumped level in the f0 after release
# The ringing transient ends microseconds after SHORT falls, long before the swing has pumped the
# off plates, so their capacitance at the pumped level is taken from one unit and scaled by the
# off units over the node's capacitance, which the bank step gives in units.
pumped = PumpedPlate(conditions)
plate_v = pumped.level()
unit_on, (unit_off, unit_pumped) = pumped.capacitances([0.0, plate_v])
if not (0 < unit_pumped < unit_on and 0 < unit_off < unit_on):
    raise SystemExit(f"bank unit capacitances out of order: on {unit_on}, off {unit_off}, pumped {unit_pumped}")
off_units = 2**FTRIM_BITS - 1 - result.ftrim
pumped_shift = off_units * (unit_off - unit_pumped) * bank_step / ((unit_on - unit_off) * (1 + bank_step * result.ftrim))
print(f"  off plate pumped to {plate_v * 1e3:.1f} mV: unit {unit_on * 1e15:.2f} fF on, {unit_off * 1e15:.4f} fF off, "
      f"{unit_pumped * 1e15:.4f} fF pumped; bank step {bank_step * 100:.3f}% a code", flush=True)
from_pumped = [(f0 * (1 + pumped_shift), q) for f0, q in from_ringing]
print(f"plate_pumped_v = {plate_v:.4f}")
print(f"f0_pumped_shift_pct = {pumped_shift * 100:.4f}")

# Report the worst over the supply range
worst = trim.worst_case(from_ac, F0_HZ)
worst_ringing = trim.worst_case(from_ringing, F0_HZ)
worst_pumped = trim.worst_case(from_pumped, F0_HZ)
print(f"f0_error_pct = {worst.f0_error * 100:.4f}")
print(f"q = {worst.q:.4g}")
print(f"q_ring = {worst_ringing.q:.4g}")
print(f"f0_release_error_pct = {worst_pumped.f0_error * 100:.4f}")
print(f"f0_release_shift_pct = {max(release_errors, key=abs):.4f}")
print(f"ftrim = {result.ftrim}")
print(f"qtrim = {result.qtrim}")
