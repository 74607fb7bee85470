#!/usr/bin/env python3
"""Spread of the model's channel SNDR over one long record"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build"))

import modulator  # noqa: E402
from kaybandpass import model  # noqa: E402

RELEASE_CLOCK = 56
PHASES = 12
PHASE_STEP_RAD = 0.3


def channel_sndr(parameters, amplitude, record, **options):
    first = modulator.SETTLE_CLOCKS - RELEASE_CLOCK
    run = model.run(parameters, amplitude, modulator.F_TONE_HZ, first + record,
                    start_s=modulator.clock_edge(RELEASE_CLOCK), **options)
    return modulator.channel_figures(run.decisions[first:first + record])[0].sndr_db


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a modulator_channel run, with parameters.json and bits.txt")
    parser.add_argument("--record", type=int, default=4096)
    arguments = parser.parse_args()
    modulator.set_record(arguments.record)
    parameters = model.Parameters.from_json((arguments.run / "parameters.json").read_text())
    amplitude = modulator.MINUS_3_DBFS_V

    # Move the tone's phase on the noiseless model, then the noise seed
    quiet = dataclasses.replace(parameters, noise_v_per_rthz=0.0)
    print(f"model without noise, {PHASES} tone phases:", flush=True)
    noiseless = [channel_sndr(quiet, amplitude, arguments.record, phase_rad=PHASE_STEP_RAD * k) for k in range(PHASES)]
    print("  " + " ".join(f"{value:.1f}" for value in noiseless) + f" dB, mean {np.mean(noiseless):.1f} dB")
    print(f"model with noise, {modulator.MODEL_SEEDS} seeds:", flush=True)
    noisy = [channel_sndr(parameters, amplitude, arguments.record, seed=seed)
             for seed in range(1, modulator.MODEL_SEEDS + 1)]
    print("  " + " ".join(f"{value:.1f}" for value in noisy) + f" dB, mean {np.mean(noisy):.1f} dB")

    # Place the transistors' record among them
    bits = np.loadtxt(arguments.run / "bits.txt")
    measured = modulator.channel_figures(bits)[0].sndr_db
    below = np.mean(np.array(noiseless) < measured) * 100
    print(f"transistors {measured:.2f} dB, above {below:.0f}% of the noiseless model's phases")


if __name__ == "__main__":
    main()
