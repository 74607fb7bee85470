#!/usr/bin/env python3
"""Loop model bench"""

import dataclasses
import math
import os
import time

from trimming import FTRIM_BITS, ROOT, Conditions, LoadedResonator, search
import blocks
from kaybandpass import dout_trim, model

LEVEL_DBFS = -3.0

# FTRIM from the bit stream: a test tone outside the channel keeps the loop busy
DOUT_TONE_DBFS = -6.0
DOUT_TONE_OFFSET_HZ = 1.5e6
DOUT_CLOCKS = 16384
DOUT_SETTLE = 64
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


def trim_from_dout(conditions, resonator, result, parameters):
    """Choose FTRIM from the model's bit stream alone and compare it with the ac search's code."""
    other = result.ftrim + SECOND_FIT_CODES
    if other >= 2**FTRIM_BITS:
        other = result.ftrim - SECOND_FIT_CODES
    resonator.set_codes(other, result.qtrim)
    other_fit, _ = blocks.node_fit(resonator)
    resonator.set_codes(result.ftrim, result.qtrim)
    print(f"  nodes at FTRIM {other}: f0 {other_fit.f0_hz / 1e6:.4f} MHz, C_A {other_fit.capacitance_a_f * 1e12:.4f} pF, "
          f"C_B {other_fit.capacitance_b_f * 1e12:.4f} pF", flush=True)
    at = code_parameters(parameters, result.ftrim, other_fit, other)
    frequency = model.F0_HZ + DOUT_TONE_OFFSET_HZ

    def noise_at(code):
        try:
            loop = at(code).check()
        except model.ParameterError as error:
            print(f"  FTRIM {code:2d}: no loop ({error})", flush=True)
            return math.inf
        amplitude = loop.full_scale_v() * 10 ** (DOUT_TONE_DBFS / 20)
        bits = model.run(loop, amplitude, frequency, DOUT_SETTLE + DOUT_CLOCKS, seed=1).decisions[DOUT_SETTLE:]
        noise, tone = dout_trim.record_noise(bits, loop.clock_hz, model.F0_HZ, frequency, DOUT_TONE_DBFS)
        if not math.isfinite(noise):
            print(f"  FTRIM {code:2d}: f0 {loop.f0_hz / 1e6:.4f} MHz, loop not working (test tone at {tone:.1f} "
                  "dBFS, or no noise in the channel)", flush=True)
            return math.inf
        print(f"  FTRIM {code:2d}: f0 {loop.f0_hz / 1e6:.4f} MHz, channel noise {10 * math.log10(noise):.2f} dB a bin",
              flush=True)
        return noise

    print(f"FTRIM from the bit stream: {DOUT_CLOCKS} clocks a code, test tone {DOUT_TONE_DBFS:+.0f} dBFS at "
          f"{frequency / 1e6:.3f} MHz", flush=True)
    return dout_trim.search(noise_at, codes=2**FTRIM_BITS)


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
        from_dout = trim_from_dout(conditions, resonator, result, parameters)
    except dout_trim.DoutTrimError as error:
        print(f"bit-stream trim found no code: {error}", flush=True)
        return
    print(f"bit-stream trim chose FTRIM {from_dout.ftrim} (vertex {from_dout.vertex:.2f}) from {from_dout.records} "
          f"records in {time.time() - start:.0f} s; the ac search chose {result.ftrim}", flush=True)
    print(f"dout_ftrim = {from_dout.ftrim}")
    print(f"dout_ftrim_offset = {from_dout.ftrim - result.ftrim}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
