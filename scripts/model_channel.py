#!/usr/bin/env python3
"""Noiseless model in the channel over tone phases, at each corner"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build"))

import modulator  # noqa: E402
from channel_spread import PHASE_STEP_RAD, channel_sndr  # noqa: E402
from kaybandpass import model  # noqa: E402

PHASES = 8


def spread(parameters, record, phases):
    values = [channel_sndr(parameters, modulator.MINUS_3_DBFS_V, record, phase_rad=PHASE_STEP_RAD * k)
              for k in range(phases)]
    return float(np.mean(values)), min(values), max(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, nargs="+", help="parameters.json of a model bench run")
    parser.add_argument("--record", type=int, default=4096)
    parser.add_argument("--phases", type=int, default=PHASES)
    arguments = parser.parse_args()
    modulator.set_record(arguments.record)

    # Run each corner with its own curve, then with the curve made linear
    print(f"noiseless model, {arguments.record} clocks, -3 dBFS at {modulator.F_TONE_HZ / 1e6:.4f} MHz, "
          f"mean of {arguments.phases} tone phases", flush=True)
    print("parameters                                  chord at 0.5 V   SNDR (min to max)          linear curve")
    for path in arguments.parameters:
        parameters = dataclasses.replace(model.Parameters.from_json(path.read_text()), noise_v_per_rthz=0.0)
        linear = dataclasses.replace(parameters, compression=())
        mean, low, high = spread(parameters, arguments.record, arguments.phases)
        flat, flat_low, flat_high = spread(linear, arguments.record, arguments.phases)
        print(f"{str(path)[-44:]:44s}{float(parameters.chord(0.5)) / 0.5:10.4f}     {mean:6.2f} dB ({low:.2f} to "
              f"{high:.2f})   {flat:6.2f} dB ({flat_low:.2f} to {flat_high:.2f})", flush=True)


if __name__ == "__main__":
    main()
