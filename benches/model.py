#!/usr/bin/env python3
"""Loop model bench"""

import dataclasses
import json
import math
import os
import time

import numpy as np

from trimming import FTRIM_BITS, ROOT, SUPPLY_RANGE_V, Conditions, LoadedResonator, search
import blocks
from kaybandpass import dout_trim, model

LEVEL_DBFS = -3.0

# FTRIM from the bit stream: a test tone outside the channel keeps the loop busy
DOUT_TONE_DBFS = -6.0
DOUT_TONE_OFFSET_HZ = 1.5e6
DOUT_CLOCKS = 16384
DOUT_SETTLE = 64
DOUT_SEARCHES = 8
DOUT_SEED = 1
SECOND_FIT_CODES = 4
NODE_FIELDS = ("capacitance_a_f", "capacitance_b_f", "conductance_a_s", "conductance_b_s")


def code_parameters(parameters, ftrim, other_fit, other_ftrim):
    """The loop at any FTRIM code, with each node's capacitance and loss linear in the code between two fits."""
    def at(code):
        share = (code - ftrim) / (other_ftrim - ftrim)
        moved = {name: getattr(parameters, name) + share * (getattr(other_fit, name) - getattr(parameters, name))
                 for name in NODE_FIELDS}
        return dataclasses.replace(parameters, **moved)
    return at


def record_draw(search_index, code):
    """Noise seed and tone phase of one record, fixed by the search and the code so that a run repeats."""
    generator = np.random.default_rng((DOUT_SEED, search_index, code))
    return int(generator.integers(1, 2**31)), float(generator.uniform(0, 2 * math.pi))


def dout_searches(at, searches=DOUT_SEARCHES, clocks=DOUT_CLOCKS, quiet=False):
    """Run the bit-stream search several times on the loop at each code, each record with its own seed and phase.

    The searches share one coarse scan, because its codes lie 8 steps apart and differ by far more
    than a record's spread. Every record after it is fresh.
    """
    frequency = model.F0_HZ + DOUT_TONE_OFFSET_HZ

    def record(search_index, code):
        try:
            loop = at(code).check()
        except model.ParameterError as error:
            if not quiet:
                print(f"  FTRIM {code:2d}: no loop ({error})", flush=True)
            return math.inf
        seed, phase = record_draw(search_index, code)
        amplitude = loop.full_scale_v() * 10 ** (DOUT_TONE_DBFS / 20)
        bits = model.run(loop, amplitude, frequency, DOUT_SETTLE + clocks, phase_rad=phase,
                         seed=seed).decisions[DOUT_SETTLE:]
        noise, tone = dout_trim.record_noise(bits, loop.clock_hz, model.F0_HZ, frequency, DOUT_TONE_DBFS,
                                             segment=min(dout_trim.SEGMENT, clocks // 2))
        if quiet:
            return noise
        if not math.isfinite(noise):
            print(f"  FTRIM {code:2d}: model f0 {loop.f0_hz / 1e6:.4f} MHz, loop not working (test tone at "
                  f"{tone:.1f} dBFS, or no noise in the channel)", flush=True)
        else:
            print(f"  FTRIM {code:2d}: model f0 {loop.f0_hz / 1e6:.4f} MHz, channel noise "
                  f"{10 * math.log10(noise):.2f} dB a bin", flush=True)
        return noise

    # Scan once for every search
    if not quiet:
        print("coarse scan:", flush=True)
    coarse = {code: record(searches, code) for code in dout_trim.coarse_codes(2**FTRIM_BITS)}

    results = []
    for search_index in range(searches):
        if not quiet:
            print(f"search {search_index + 1} of {searches}:", flush=True)
        found = dout_trim.search(lambda code: record(search_index, code), codes=2**FTRIM_BITS, known=coarse)
        if not quiet:
            print(f"  chose FTRIM {found.ftrim} (vertex {found.vertex:.2f}) from {found.records - len(coarse)} "
                  "records after the scan", flush=True)
        results.append(found)
    return results


def supply_f0(resonator, codes, qtrim, supplies):
    """f0 of each code at each supply, from the loaded resonator's ac runs."""
    table = {}
    for code in sorted(set(codes)):
        table[code] = {volts: resonator.measure(code, qtrim, volts)[0] for volts in supplies}
    return table


def trim_from_dout(conditions, resonator, result, parameters):
    """Choose FTRIM from the model's bit stream alone and judge each choice by the f0 error it leaves."""
    other = result.ftrim + SECOND_FIT_CODES
    if other >= 2**FTRIM_BITS:
        other = result.ftrim - SECOND_FIT_CODES
    resonator.set_codes(other, result.qtrim)
    other_fit, _ = blocks.node_fit(resonator)
    resonator.set_codes(result.ftrim, result.qtrim)
    print(f"  nodes at FTRIM {other}: f0 {other_fit.f0_hz / 1e6:.4f} MHz, C_A {other_fit.capacitance_a_f * 1e12:.4f} pF, "
          f"C_B {other_fit.capacitance_b_f * 1e12:.4f} pF", flush=True)
    code_map = {"ftrim": result.ftrim, "qtrim": result.qtrim, "other_ftrim": other,
                "other_fit": {name: getattr(other_fit, name) for name in NODE_FIELDS}}
    (conditions.folder / "code_map.json").write_text(json.dumps(code_map, indent=1) + "\n")
    at = code_parameters(parameters, result.ftrim, other_fit, other)

    print(f"FTRIM from the bit stream: {DOUT_SEARCHES} searches, {DOUT_CLOCKS} clocks a code, test tone "
          f"{DOUT_TONE_DBFS:+.0f} dBFS at {(model.F0_HZ + DOUT_TONE_OFFSET_HZ) / 1e6:.3f} MHz", flush=True)
    found = dout_searches(at)

    # Judge every choice over the supply range on the loaded resonator
    supplies = sorted({SUPPLY_RANGE_V[0], conditions.vdd, SUPPLY_RANGE_V[1]})
    f0_at = supply_f0(resonator, [item.ftrim for item in found], result.qtrim, supplies)
    resonator.set_supply(conditions.vdd)
    resonator.set_codes(result.ftrim, result.qtrim)
    for code, readings in f0_at.items():
        print(f"  FTRIM {code:2d}: f0 error " + ", ".join(
            f"{(f0 / model.F0_HZ - 1) * 100:+.3f}% at {volts:g} V" for volts, f0 in readings.items()), flush=True)
    return found, f0_at


def main():
    conditions = Conditions()

    # Trim the resonator and take the loop parameters at this corner
    resonator = LoadedResonator(conditions)
    result = search(resonator)
    print(f"block runs at {conditions}, FTRIM {result.ftrim}, QTRIM {result.qtrim}", flush=True)
    parameters = blocks.loop_parameters(conditions, resonator)
    (conditions.folder / "parameters.json").write_text(parameters.to_json() + "\n")

    # Run the loop over the long record
    print(f"model: {model.RECORD} clocks at {LEVEL_DBFS} dBFS, f0 {parameters.f0_hz / 1e6:.4f} MHz, "
          f"Q {parameters.q:.1f}, full scale {parameters.full_scale_v() * 1e3:.1f} mV", flush=True)
    start = time.time()
    found, run = model.sndr(parameters, LEVEL_DBFS)
    print(f"model run took {time.time() - start:.0f} s, node peaks A {run.node_a_peak_v:.3f} V, "
          f"B {run.node_b_peak_v:.3f} V", flush=True)

    blocks.print_parameters(parameters)
    if found.upper_bound:
        print("the tone lies under the noise, so sndr_db is an upper bound from the tone's bins")
    print(f"sndr_db = {found.sndr_db:.3f}")
    print(f"tone_dbfs = {found.tone_dbfs:.3f}")
    print(f"f0_mhz = {parameters.f0_hz / 1e6:.5f}")
    print(f"q = {parameters.q:.2f}")
    print(f"full_scale_mv = {abs(parameters.full_scale_v()) * 1e3:.3f}")
    print(f"node_peak_v = {max(run.node_a_peak_v, run.node_b_peak_v):.4f}")
    print(f"ftrim = {result.ftrim}")
    print(f"qtrim = {result.qtrim}", flush=True)

    # Trim f0 again from the bit stream alone
    # A loop that works at no code leaves the bit-stream figures unprinted, so their row fails as not
    # measured while the SNDR above still stands.
    start = time.time()
    try:
        found, f0_at = trim_from_dout(conditions, resonator, result, parameters)
        error, code, volts = dout_trim.worst_f0_error([item.ftrim for item in found], f0_at, model.F0_HZ)
    except dout_trim.DoutTrimError as error:
        print(f"bit-stream trim failed: {error}", flush=True)
        return
    offsets = [item.ftrim - result.ftrim for item in found]
    print(f"bit-stream trim chose FTRIM {', '.join(str(item.ftrim) for item in found)} in "
          f"{time.time() - start:.0f} s; the ac search chose {result.ftrim}; worst f0 error {error * 100:+.3f}% "
          f"at FTRIM {code}, {volts:g} V", flush=True)
    print(f"dout_trim_f0_error_pct = {error * 100:.4f}")
    print(f"dout_ftrim_offset = {max(offsets, key=abs)}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
