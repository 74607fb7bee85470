#!/usr/bin/env python3
"""SNDR against input level on the loop model"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaybandpass import model  # noqa: E402

LEVELS_DBFS = np.arange(-60.0, 3.5, 3.0)
WORKERS = 3

# A tone counts as present while the bit stream carries it within 3 dB of the input level
TONE_WINDOW_DB = 3.0


def point(arguments):
    parameters, level = arguments
    try:
        found, run = model.sndr(parameters, level)
        return level, found.sndr_db, found.tone_dbfs, max(run.node_a_peak_v, run.node_b_peak_v), found.upper_bound
    except (ValueError, FloatingPointError) as error:
        print(f"  {level:+.0f} dBFS: no figure ({error})", flush=True)
        return level, float("nan"), float("nan"), float("nan"), False


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--title", default="", help="corner and run named on the plot")
    arguments = parser.parse_args()
    parameters = model.Parameters.from_json(Path(arguments.parameters).read_text())
    print(f"level sweep on {arguments.parameters}: f0 {parameters.f0_hz / 1e6:.4f} MHz, Q {parameters.q:.1f}, "
          f"full scale {parameters.full_scale_v() * 1e3:.1f} mV, {len(LEVELS_DBFS)} levels of "
          f"{model.RECORD} clocks", flush=True)

    # Run the levels in parallel
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(point, [(parameters, float(level)) for level in LEVELS_DBFS]))

    print("| Input (dBFS) | Tone (dBFS) | SNDR in 200 kHz (dB) | Node peak (V) |")
    print("|---|---|---|---|")
    for level, sndr, tone, peak, bound in rows:
        shown = "no in-band noise" if not np.isfinite(sndr) else f"at most {sndr:.2f}" if bound else f"{sndr:.2f}"
        print(f"| {level:+.0f} | {tone:.2f} | {shown} | {peak:.3f} |")

    # Report the peak, the overload and the lowest level that still gives its tone
    finite = [row for row in rows if np.isfinite(row[1]) and not row[4]]
    if not finite:
        raise SystemExit("no level gave a figure")
    best = max(finite, key=lambda row: row[1])
    present = [row[0] for row in finite if abs(row[2] - row[0]) <= TONE_WINDOW_DB]
    overload = [row[0] for row in finite if row[0] > best[0] and row[1] < best[1] - 6]
    print(f"peak SNDR {best[1]:.2f} dB at {best[0]:+.0f} dBFS")
    print(f"lowest level with its tone: {min(present):+.0f} dBFS" if present else "no level gives its tone")
    print(f"SNDR 6 dB under its peak above {min(overload):+.0f} dBFS" if overload else "no overload up to +3 dBFS")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        measured = [row for row in rows if np.isfinite(row[1]) and not row[4]]
        bounded = [row for row in rows if np.isfinite(row[1]) and row[4]]
        axis.plot([row[0] for row in measured], [row[1] for row in measured], "o-", markersize=3, label="SNDR")
        if bounded:
            axis.plot([row[0] for row in bounded], [row[1] for row in bounded], "v", markersize=5, color="gray",
                      label="upper bound, tone under the noise")
        axis.legend(fontsize=8, loc="lower right")
        axis.axhline(45, color="gray", linestyle="--", linewidth=1)
        axis.set_xlabel("Input level (dBFS, read at the bit stream)")
        axis.set_ylabel("SNDR in 200 kHz (dB)")
        axis.set_title(arguments.title or "SNDR against level, loop model", fontsize=9)
        axis.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(arguments.plot)
        print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    main()
