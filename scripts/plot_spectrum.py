#!/usr/bin/env python3
"""Bit-stream spectrum plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kaybandpass import spectrum  # noqa: E402

FS_HZ = 42.8e6
F_TONE_HZ = 129 * FS_HZ / 512
F0_HZ = 10.7e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", type=Path, help="bits.txt written by the modulator bench")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--label", default="whole circuit on transistors, tt")
    arguments = parser.parse_args()

    # Read the bit stream
    if not arguments.bits.is_file():
        sys.exit(f"no bit stream at {arguments.bits}: run the modulator bench first")
    stream = spectrum.bipolar(np.loadtxt(arguments.bits))
    measured = spectrum.sndr(stream, FS_HZ, F_TONE_HZ, F0_HZ, 2e6)
    power = spectrum.power_spectrum(stream)
    frequency = np.fft.rfftfreq(stream.size, 1 / FS_HZ)
    print(f"{stream.size} bits, SNDR {measured.sndr_db:.1f} dB in 2 MHz, tone {measured.tone_dbfs:.2f} dBFS", flush=True)

    # Plot in dBFS
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency / 1e6, 10 * np.log10(np.maximum(power, 1e-20) / spectrum.FULL_SCALE_POWER), linewidth=0.8)
    axes.axvspan((F0_HZ - 1e6) / 1e6, (F0_HZ + 1e6) / 1e6, color="0.9")
    axes.set_xlim(0, FS_HZ / 2e6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"{arguments.label}: {stream.size} clocks, SNDR {measured.sndr_db:.1f} dB in 2 MHz", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
