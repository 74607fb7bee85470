#!/usr/bin/env python3
"""Bias settling after power-down"""

import os
import sys
from pathlib import Path

import numpy as np

BAND = 0.02
FINAL_WINDOW_S = 200e-9
PERIOD_S = 23.364e-9
STEP_S = 0.1e-9
RELEASE_S = 5e-9 + 2.5 * 23.364e-9 + 100e-12

# A tail's current moves about 2/Vov of its gate voltage, so 1.5 mV of the tail gate line is
# about 2% of a tail at a 0.15 V overdrive.
GATE_BAND_V = 1.5e-3

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
path = folder / "bias.txt"
if not path.is_file():
    sys.exit(f"no bias waveforms written: {path}")

# wrdata writes a time column before every vector
table = np.loadtxt(path)
if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 100:
    sys.exit(f"unexpected layout of {path}: {table.shape}")
# Average over one clock, because the DAC and comparator kick the resonator's supply at every
# edge while the bias itself is steady
time_s = np.arange(table[0, 0], table[-1, 0], STEP_S)
window = int(round(PERIOD_S / STEP_S))
kernel = np.ones(window) / window
current = np.convolve(np.interp(time_s, table[:, 0], np.abs(table[:, 1])), kernel, mode="same")
gate = np.convolve(np.interp(time_s, table[:, 0], table[:, 3]), kernel, mode="same")
time_s, current, gate = time_s[window:-window], current[window:-window], gate[window:-window]
late = time_s >= time_s[-1] - FINAL_WINDOW_S
after = time_s > RELEASE_S


def last_outside(outside, what):
    last = time_s[after & outside]
    if last.size and last[-1] >= time_s[-1] - FINAL_WINDOW_S:
        sys.exit(f"{what} is still outside its band at the end of the run")
    return (last[-1] - RELEASE_S) if last.size else 0.0


# Find the last time the resonator's current or the tail gate line lies outside its band
final_current = current[late].mean()
final_gate = gate[late].mean()
if final_current <= 0:
    sys.exit("the resonator draws no current at the end of the run")
current_s = last_outside(np.abs(current / final_current - 1) > BAND, "the resonator's supply current")
gate_s = last_outside(np.abs(gate - final_gate) > GATE_BAND_V, "the tail gate line VBT")

print(f"resonator current {final_current * 1e6:.1f} uA at the end, within 2% after {current_s * 1e6:.3f} us",
      flush=True)
print(f"tail gate line {final_gate:.4f} V at the end, within {GATE_BAND_V * 1e3:g} mV after {gate_s * 1e6:.3f} us",
      flush=True)
print(f"resonator_ua = {final_current * 1e6:.2f}")
print(f"settle_us = {max(current_s, gate_s) * 1e6:.4f}")
