#!/usr/bin/env python3
"""Bias settling after power-down"""

import os
import sys
from pathlib import Path

import numpy as np

BAND = 0.02
FINAL_WINDOW_S = 200e-9
RELEASE_S = 5e-9 + 2.5 * 23.364e-9 + 100e-12

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
path = folder / "tails.txt"
if not path.is_file():
    sys.exit(f"no tail currents written: {path}")

# wrdata writes a time column before every vector
table = np.loadtxt(path)
if table.ndim != 2 or table.shape[1] % 2 or table.shape[0] < 100:
    sys.exit(f"unexpected layout of {path}: {table.shape}")
time_s = table[:, 0]
tails = np.abs(table[:, 1::2])

# Find the last time any tail lies outside 2% of its final value
final = tails[time_s >= time_s[-1] - FINAL_WINDOW_S].mean(axis=0)
if np.any(final <= 0):
    sys.exit("a tail carries no current at the end of the run")
outside = np.any(np.abs(tails / final - 1) > BAND, axis=1)
after = time_s > RELEASE_S
last = time_s[after & outside]
settle_s = (last[-1] - RELEASE_S) if last.size else 0.0
if last.size and last[-1] >= time_s[-1] - FINAL_WINDOW_S:
    sys.exit("a tail current is still outside 2% of its final value at the end of the run")

for index, value in enumerate(final):
    print(f"tail {index}: {value * 1e6:.2f} uA at the end", flush=True)
print(f"settle_us = {settle_s * 1e6:.4f}")
