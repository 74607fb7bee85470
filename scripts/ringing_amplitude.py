#!/usr/bin/env python3
"""f0 against ringing amplitude, loaded resonator and model"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from kaybandpass import model  # noqa: E402

RUN_S = 7e-6
PERIODS = 5
LEVELS_V = (0.5, 0.45, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15)


def header_value(header, name):
    found = re.search(rf"^\.(?:param\s+{name}|{name})\s*=?\s*([-+0-9.eE]+)", header, re.MULTILINE)
    if not found:
        raise SystemExit(f"header gives no {name}")
    return found.group(1)


def frequency_by_amplitude(time, signal):
    """Ringing frequency over each run of five periods, against the half swing in it."""
    signal = signal - np.mean(signal[-len(signal) // 10:])
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    crossings = time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
    amplitudes, frequencies = [], []
    for k in range(0, crossings.size - PERIODS, PERIODS):
        inside = (time >= crossings[k]) & (time < crossings[k + PERIODS])
        amplitudes.append((signal[inside].max() - signal[inside].min()) / 2)
        frequencies.append(PERIODS / (crossings[k + PERIODS] - crossings[k]))
    if len(amplitudes) < 4:
        raise SystemExit("ringing too short to read")
    return np.array(amplitudes), np.array(frequencies)


def transistor_ringing(run, ftrim, qtrim, kick_v):
    """Node B of the loaded resonator after a release and an input pulse, at the run's corner and codes."""
    header = (run / "header.spice").read_text()
    folder = run / "ringing"
    folder.mkdir(exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=header_value(header, "vdd"),
                      SIGNOFF_VDDD=header_value(header, "vddd"), SIGNOFF_TEMP=header_value(header, "temp"))
    import trimming  # noqa: E402

    resonator = trimming.LoadedResonator(trimming.Conditions())
    resonator.set_codes(ftrim, qtrim)
    supply = resonator.supply
    for source, falls in (("vpd", trimming.RELEASE_S), ("vshort", trimming.SHORT_FALLS_S)):
        resonator.ng.command(f"alter @{source}[pulse] = [ {supply:g} 0 {falls - trimming.EDGE_S / 2:.6g} "
                             f"{trimming.EDGE_S:g} {trimming.EDGE_S:g} 1 2 ]")

    # Kick the input hard enough for node B to ring from above 0.5 V
    kick_s = trimming.SHORT_FALLS_S + 50e-9
    for source, sign in (("vinp", 1), ("vinn", -1)):
        resonator.ng.command(f"alter @{source}[pulse] = [ 1.0 {1 + sign * kick_v:g} {kick_s:.6g} 1n 1n 46n 1 ]")
    signal = np.real(resonator._node_b(f"tran 0.25n {RUN_S:g} 0 0.25n"))
    time = np.real(resonator.ng.vector("time"))
    keep = time >= kick_s + 150e-9
    return time[keep], signal[keep]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a model bench run, with parameters.json and code_map.json")
    parser.add_argument("--kick", type=float, default=0.15, help="input pulse a side, V")
    parser.add_argument("--compare", type=Path, nargs="*", default=[], help="other parameters.json to ring")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    codes = json.loads((run / "code_map.json").read_text())

    # Ring the transistors, then each parameter set from the same height
    print(f"loaded resonator at FTRIM {codes['ftrim']}, QTRIM {codes['qtrim']}, input pulse {arguments.kick:g} V a side",
          flush=True)
    transistors = frequency_by_amplitude(*transistor_ringing(run, codes["ftrim"], codes["qtrim"], arguments.kick))
    start = float(transistors[0][0])
    columns = [("transistors", transistors)]
    for path in [run / "parameters.json", *arguments.compare]:
        print(f"model from {path}", flush=True)
        parameters = model.Parameters.from_json(path.read_text())
        # Hold the DAC on the +1 symbol, as Q is held high on the loaded resonator
        ringing = model.ringing(parameters, start, RUN_S, parameters.dac_a.plus_a, parameters.dac_b.plus_a)
        columns.append((path.parent.parent.parent.parent.name, frequency_by_amplitude(*ringing)))

    # Read every column at the same amplitudes
    print("node B (V)  " + "  ".join(f"{name[:18]:>18s}" for name, _ in columns) + "   (f0 in MHz)")
    for level in LEVELS_V:
        values = []
        for _, (amplitude, frequency) in columns:
            inside = amplitude.min() <= level <= amplitude.max()
            values.append(f"{np.interp(level, amplitude[::-1], frequency[::-1]) / 1e6:18.4f}" if inside
                          else f"{'':>18s}")
        print(f"{level:9.2f}   " + "  ".join(values))


if __name__ == "__main__":
    main()
