#!/usr/bin/env python3
"""Cost of equal DAC weights under the loop's excess delay"""

import argparse
import dataclasses
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaybandpass import model  # noqa: E402

# One record's SNDR moves by a dB or two with the noise seed, so each figure is the mean power over seeds
SEEDS = (1, 2, 3, 4)


def scaled(output, factor):
    return dataclasses.replace(output, plus_a=output.plus_a * factor, minus_a=output.minus_a * factor,
                               rise_residual_c=output.rise_residual_c * factor,
                               fall_residual_c=output.fall_residual_c * factor)


def compare(path):
    parameters = model.Parameters.from_json(Path(path).read_text())
    excess = sum(parameters.switching_s(output, rising) for output in ("a", "b") for rising in (True, False)) / 4
    weight_a, weight_b = model.delay_weights(excess, parameters.clock_hz)
    skewed = dataclasses.replace(parameters, dac_a=scaled(parameters.dac_a, weight_a),
                                 dac_b=scaled(parameters.dac_b, weight_b))
    return path, excess * parameters.clock_hz, weight_a, weight_b, mean_sndr(parameters), mean_sndr(skewed)


def mean_sndr(parameters):
    found = [model.sndr(parameters, seed=seed)[0] for seed in SEEDS]
    return 10 * math.log10(sum(f.signal_power for f in found) / sum(f.noise_power for f in found))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="parameters.json of model bench runs")
    arguments = parser.parse_args()

    # Run each corner's pair of records in parallel
    print("| Run | Excess delay (T) | Weight A | Weight B | SNDR, equal weights (dB) | SNDR, matched weights (dB) |")
    print("|---|---|---|---|---|---|")
    with ProcessPoolExecutor(max_workers=min(3, len(arguments.parameters))) as pool:
        for path, excess, weight_a, weight_b, equal, matched in pool.map(compare, arguments.parameters):
            print(f"| {path} | {excess:.4f} | {weight_a:.4f} | {weight_b:.4f} | {equal:.2f} | {matched:.2f} |",
                  flush=True)


if __name__ == "__main__":
    main()
