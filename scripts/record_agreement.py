#!/usr/bin/env python3
"""Transistors against the noiseless model, over a long record and its 512-clock segments"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import modulator  # noqa: E402
from kaybandpass import spectrum  # noqa: E402

SEGMENT = 512


def band_sndr(bits):
    """SNDR in +/-1 MHz, or None where the record holds nothing in the band."""
    try:
        return spectrum.sndr(bits, modulator.FS_HZ, modulator.F_TONE_HZ, modulator.F0_HZ, modulator.BAND_HZ).sndr_db
    except ValueError:
        return None


def text(value):
    return "  none" if value is None else f"{value:6.2f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a long modulator run, with bits.txt and model_noiseless_bits.txt")
    arguments = parser.parse_args()

    # Read both streams
    measured = np.loadtxt(arguments.run / "bits.txt")
    noiseless = np.loadtxt(arguments.run / "model_noiseless_bits.txt")
    if measured.shape != noiseless.shape or measured.size % SEGMENT:
        sys.exit(f"streams of {measured.size} and {noiseless.size} bits do not split into {SEGMENT}-clock segments")
    modulator.set_record(measured.size)
    print(f"{arguments.run}: {measured.size} clocks, tone {modulator.F_TONE_HZ / 1e6:.4f} MHz", flush=True)

    # Judge the whole record in both bands
    whole = (band_sndr(measured), band_sndr(noiseless))
    channel = (modulator.channel_figures(measured)[0].sndr_db, modulator.channel_figures(noiseless)[0].sndr_db)
    print(f"whole record, +/-1 MHz: transistors {text(whole[0])} dB, noiseless model {text(whole[1])} dB")
    print(f"whole record, 200 kHz:  transistors {channel[0]:6.2f} dB, noiseless model {channel[1]:6.2f} dB")

    # Judge each 512-clock segment, the bench's own record length
    modulator.set_record(SEGMENT)
    print(f"{SEGMENT}-clock segments, +/-1 MHz (transistors, noiseless model, difference):")
    differences = []
    for index in range(measured.size // SEGMENT):
        window = slice(index * SEGMENT, (index + 1) * SEGMENT)
        pair = band_sndr(measured[window]), band_sndr(noiseless[window])
        gap = None if None in pair else pair[0] - pair[1]
        if gap is not None:
            differences.append(gap)
        print(f"  segment {index + 1}: {text(pair[0])} {text(pair[1])} {text(gap)} dB", flush=True)
    if differences:
        print(f"segment differences: mean {np.mean(differences):+.2f} dB, sigma {np.std(differences):.2f} dB, "
              f"from {min(differences):+.2f} to {max(differences):+.2f} dB")


if __name__ == "__main__":
    main()
