#!/usr/bin/env python3
"""Loop model bench"""

import os
import time

from trimming import ROOT, Conditions, LoadedResonator, search
import blocks
from kaybandpass import model

LEVEL_DBFS = -3.0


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
    print(f"qtrim = {result.qtrim}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
