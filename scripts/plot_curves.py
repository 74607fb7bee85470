#!/usr/bin/env python3
"""Trim and wake-up curves"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

F0_HZ = 10.7e6
Q_FLOOR = 60

# PD release and clock of the wakeup deck
PERIOD_S = 23.364e-9
RELEASE_S = 5e-9 + 2.5 * PERIOD_S + 100e-12

# Settling rule, as the wakeup bench judges it
SETTLE_LIMIT_S = 1.2e-6
BAND = 0.02
FINAL_WINDOW_S = 200e-9
STEPS_PER_CLOCK = 200

SIZE_INCHES = (6.4, 4.0)
DPI = 100


def read_curves(path):
    """Rows of the trim_curves bench's table, every point measured."""
    if not path.is_file():
        sys.exit(f"no trim curves at {path}: run the trim_curves bench first")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    columns = {"sweep", "ftrim", "qtrim", "corner", "vdd_v", "temp_c", "f0_hz", "q"}
    if not rows or not columns <= set(rows[0]):
        sys.exit(f"{path} lacks the columns {', '.join(sorted(columns))}")
    if any(not row["f0_hz"] or not row["q"] for row in rows):
        sys.exit(f"{path} has points with no measured resonance")
    sweeps = {}
    for row in rows:
        sweeps.setdefault(row["sweep"], []).append(
            (int(row["ftrim"]), int(row["qtrim"]), float(row["f0_hz"]), float(row["q"])))
    if len(sweeps.get("ftrim", [])) != 64 or len(sweeps.get("qtrim", [])) != 16:
        sys.exit(f"{path} does not hold 64 FTRIM and 16 QTRIM points")
    first = rows[0]
    return sweeps, f"{first['corner']}, {first['vdd_v']} V, {first['temp_c']} C"


def deck_title(folder):
    """Corner, supply and temperature from the title line of the run's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        sys.exit(f"no deck in {folder}")
    first = deck.read_text().splitlines()[0]
    if not first.startswith("* run at "):
        sys.exit(f"{deck} does not begin with its corner: {first!r}")
    return first.removeprefix("* run at ")


def new_figure(pyplot, rows=1):
    return pyplot.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True)


def plot_ftrim(pyplot, sweep, chosen, title, output, source):
    codes = np.array([ftrim for ftrim, _, _, _ in sweep])
    f0 = np.array([f0 for _, _, f0, _ in sweep])
    qtrim = sweep[0][1]

    figure, axes = new_figure(pyplot)
    axes.axhspan(F0_HZ * 0.99 / 1e6, F0_HZ * 1.01 / 1e6, color="tab:green", alpha=0.25,
                 label="10.7 MHz +/- 1%")
    axes.plot(codes, f0 / 1e6, "o-", markersize=2.5, linewidth=0.8, label="f0")
    axes.plot(chosen, f0[codes == chosen] / 1e6, "o", color="tab:red", markersize=6, fillstyle="none",
              label=f"chosen FTRIM {chosen}")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_xlim(-1, 64)
    axes.set_xlabel("FTRIM code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title(f"f0 against FTRIM at QTRIM {qtrim}, {title}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Source": source})
    pyplot.close(figure)


def plot_qtrim(pyplot, sweep, chosen, title, output, source):
    codes = np.array([qtrim for _, qtrim, _, _ in sweep])
    inverse_q = np.array([1 / q for _, _, _, q in sweep])
    ftrim = sweep[0][0]

    # Plot 1/Q, which steps evenly and passes through zero where Q changes sign
    figure, axes = new_figure(pyplot)
    axes.plot(codes, inverse_q, "o-", markersize=3, linewidth=0.8)
    point = (chosen, inverse_q[codes == chosen][0])
    axes.plot(*point, "o", color="tab:red", markersize=7, fillstyle="none")
    axes.annotate(f"chosen QTRIM {chosen}", point, xytext=(8, 4),
                  textcoords="offset points", fontsize=7, color="tab:red")
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.axhline(1 / Q_FLOOR, color="tab:red", linewidth=0.8)
    axes.text(15.4, 1 / Q_FLOOR, "Q = 60", ha="right", va="bottom", fontsize=7, color="tab:red")
    axes.text(15.4, 0, "self-oscillating below", ha="right", va="top", fontsize=7, color="0.3")
    axes.set_xlim(-0.5, 15.5)
    axes.set_xticks(range(16))
    axes.set_xlabel("QTRIM code")
    axes.set_ylabel("1/Q")
    axes.grid(True, linewidth=0.3)

    # Label the same heights in Q on the right
    right = axes.twinx()
    right.set_ylim(axes.get_ylim())
    low, high = axes.get_ylim()
    marks = [q for q in (-20, -30, -50, -100, 100, 50, 30, 20) if low <= 1 / q <= high]
    right.set_yticks([0] + [1 / q for q in marks], ["inf"] + [f"{q:g}" for q in marks])
    right.set_ylabel("Q")
    axes.set_title(f"Q against QTRIM at FTRIM {ftrim}, {title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Source": source})
    pyplot.close(figure)


def read_bias(path):
    """Time, resonator supply current and VBT from the wakeup bench's table."""
    if not path.is_file():
        sys.exit(f"no bias waveforms at {path}: run the wakeup bench first")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 100:
        sys.exit(f"unexpected layout of {path}: {table.shape}")
    return table[:, 0], np.abs(table[:, 1]), table[:, 3]


def one_clock_mean(time, values):
    """Mean over one clock, which hides the DAC and comparator kicks on the supply."""
    even = np.arange(time[0], time[-1], PERIOD_S / STEPS_PER_CLOCK)
    window = np.ones(STEPS_PER_CLOCK) / STEPS_PER_CLOCK
    mean = np.convolve(np.interp(even, time, values), window, mode="same")
    return even[STEPS_PER_CLOCK:-STEPS_PER_CLOCK], mean[STEPS_PER_CLOCK:-STEPS_PER_CLOCK]


def plot_wakeup(pyplot, runs, output, source):
    figure, (upper, lower) = new_figure(pyplot, rows=2)
    for index, (title, time, current, gate) in enumerate(runs):
        mean_time, mean_current = one_clock_mean(time, current)
        upper.plot(mean_time * 1e6, mean_current * 1e6, linewidth=1.0, label=title, color=f"C{index}")
        lower.plot(time * 1e6, gate, linewidth=1.0, color=f"C{index}")

        # Shade the 2% band of the first run, the corner where the limit is judged
        if index == 0:
            final = mean_current[mean_time >= mean_time[-1] - FINAL_WINDOW_S].mean()
            upper.axhspan(final * (1 - BAND) * 1e6, final * (1 + BAND) * 1e6, color=f"C{index}", alpha=0.2,
                          label=f"{title.split(',')[0]} final +/- 2%")

    upper.set_ylabel("resonator supply (uA)")
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylabel("VBT (V)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.axvline(RELEASE_S * 1e6, color="0.3", linewidth=0.8, linestyle="--")
        axes.axvline((RELEASE_S + SETTLE_LIMIT_S) * 1e6, color="tab:red", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    lower.text(RELEASE_S * 1e6, 0.05, " PD falls", transform=lower.get_xaxis_transform(), fontsize=7)
    lower.text((RELEASE_S + SETTLE_LIMIT_S) * 1e6, 0.05, " 1.2 us limit", transform=lower.get_xaxis_transform(),
               fontsize=7, color="tab:red")
    upper.set_xlim(0, runs[0][1][-1] * 1e6)
    corners = " and ".join(title.split(",")[0] for title, *_ in runs)
    upper.set_title(f"Gm bias after power-down at {corners}, one-clock mean, extracted resonator", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Source": source})
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_run", type=Path, help="run folder of the trim_curves bench (trim_curves.csv)")
    parser.add_argument("wakeup_runs", type=Path, nargs="+",
                        help="run folders of the wakeup bench (bias.txt), the judged corner first")
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="folder for the PNGs")
    arguments = parser.parse_args()

    # Read the trim curves
    sweeps, corner = read_curves(arguments.trim_run / "trim_curves.csv")
    trim_title = f"{corner}, extracted resonator"
    print(f"read {arguments.trim_run / 'trim_curves.csv'}: {trim_title}", flush=True)

    # Find the chosen codes, which each sweep holds fixed in the other
    chosen_ftrim = sweeps["qtrim"][0][0]
    chosen_qtrim = sweeps["ftrim"][0][1]

    # Read the wake-up waveforms
    runs = []
    for folder in arguments.wakeup_runs:
        title = deck_title(folder)
        runs.append((title, *read_bias(folder / "bias.txt")))
        print(f"read {folder / 'bias.txt'}: {title}", flush=True)

    # Draw the three figures
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    outputs = [arguments.doc / name for name in ("f0_ftrim.png", "q_qtrim.png", "wakeup.png")]
    trim_source = str(arguments.trim_run / "trim_curves.csv")
    wakeup_source = " ".join(str(folder / "bias.txt") for folder in arguments.wakeup_runs)
    plot_ftrim(pyplot, sweeps["ftrim"], chosen_ftrim, trim_title, outputs[0], trim_source)
    plot_qtrim(pyplot, sweeps["qtrim"], chosen_qtrim, trim_title, outputs[1], trim_source)
    plot_wakeup(pyplot, runs, outputs[2], wakeup_source)
    for output in outputs:
        print(f"wrote {output}", flush=True)


if __name__ == "__main__":
    main()
