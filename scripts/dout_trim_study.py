#!/usr/bin/env python3
"""What the bit stream shows of the resonator's f0 and Q"""

import argparse
import dataclasses
import math

import numpy as np

from kaybandpass import model, spectrum

CLOCK_HZ = model.CLOCK_HZ
F0_HZ = model.F0_HZ
SETTLE = 64


def welch(bits, segment):
    """Mean windowed power per bin over half-overlapping segments."""
    window = spectrum.blackman_harris(segment)
    total, count = 0.0, 0
    for start in range(0, len(bits) - segment + 1, segment // 2):
        total = total + np.abs(np.fft.rfft(bits[start:start + segment] * window)) ** 2
        count += 1
    return np.fft.rfftfreq(segment, 1 / CLOCK_HZ), total / count / np.sum(window**2)


def record(parameters, level_dbfs, offset_hz, clocks, seed):
    amplitude = parameters.full_scale_v() * 10 ** (level_dbfs / 20)
    run = model.run(parameters, amplitude, F0_HZ + offset_hz, clocks + SETTLE, seed=seed)
    return run.decisions[SETTLE:]


def in_channel_db(frequency, power, half_width_hz=100e3):
    keep = np.abs(frequency - F0_HZ) < half_width_hz
    return 10 * np.log10(np.mean(power[keep]))


def deepest_hz(frequency, power, span_hz=300e3, smooth_hz=10e3):
    """Centre of the quietest stretch near fs/4, averaged over smooth_hz."""
    keep = np.abs(frequency - F0_HZ) < span_hz
    step = frequency[1] - frequency[0]
    width = max(1, int(round(smooth_hz / step)))
    smoothed = np.convolve(power[keep], np.ones(width) / width, mode="same")
    return float(frequency[keep][np.argmin(smoothed[width:-width]) + width])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=65536)
    parser.add_argument("--noise", type=float, default=3e-7, help="input noise, V/sqrt(Hz)")
    parser.add_argument("--level-dbfs", type=float, default=-6.0)
    parser.add_argument("--offset-hz", type=float, default=1.5e6, help="test tone above fs/4, outside the channel")
    arguments = parser.parse_args()

    # Move f0 at Q = 120
    print(f"ideal loop, {arguments.clocks} clocks, tone {arguments.level_dbfs:+.0f} dBFS at fs/4 + "
          f"{arguments.offset_hz / 1e6:.2f} MHz, input noise {arguments.noise * 1e9:.0f} nV/sqrt(Hz)", flush=True)
    print("f0 error   quietest point      noise in 200 kHz (seeds 1, 2)")
    for error in (-0.02, -0.01, -0.005, 0.0, 0.005, 0.01, 0.02):
        parameters = dataclasses.replace(model.ideal(q=120, f0_error=error), noise_v_per_rthz=arguments.noise)
        levels, deepest = [], None
        for seed in (1, 2):
            bits = record(parameters, arguments.level_dbfs, arguments.offset_hz, arguments.clocks, seed)
            frequency, power = welch(bits, 8192)
            levels.append(in_channel_db(frequency, power))
            deepest = deepest if deepest is not None else deepest_hz(frequency, power)
        print(f"{error * 100:+6.1f}%    {(deepest / F0_HZ - 1) * 100:+6.2f}% of f0      "
              + "  ".join(f"{level:6.1f} dB" for level in levels), flush=True)

    # Move the loss at f0 = fs/4
    print("1/Q      noise in 200 kHz (seeds 1, 2)")
    for inverse_q in (1 / 60, 1 / 100, 1 / 170, 1 / 400, 0.0):
        ideal = model.ideal(q=math.inf)
        loss = ideal.w0 * ideal.capacitance_b_f * inverse_q
        parameters = dataclasses.replace(ideal, conductance_b_s=loss, noise_v_per_rthz=arguments.noise)
        levels = []
        for seed in (1, 2):
            bits = record(parameters, arguments.level_dbfs, arguments.offset_hz, arguments.clocks, seed)
            levels.append(in_channel_db(*welch(bits, 8192)))
        print(f"{inverse_q:.4f}   " + "  ".join(f"{level:6.1f} dB" for level in levels), flush=True)


if __name__ == "__main__":
    main()
