#!/usr/bin/env python3
"""Record length for the bit-stream trim"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from kaybandpass import dout_trim, model  # noqa: E402

LENGTHS = (4096, 8192, 16384, 32768)


def header_value(header, name):
    found = re.search(rf"^\.(?:param\s+{name}|{name})\s*=?\s*([-+0-9.eE]+)", header, re.MULTILINE)
    if not found:
        raise SystemExit(f"header gives no {name}")
    return found.group(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a model bench run, with parameters.json and code_map.json")
    parser.add_argument("--searches", type=int, default=8)
    parser.add_argument("--lengths", type=int, nargs="+", default=LENGTHS)
    arguments = parser.parse_args()
    run = arguments.run.resolve()

    # Point the loaded resonator at the run's corner and netlist
    header = (run / "header.spice").read_text()
    folder = run / "records"
    folder.mkdir(exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=header_value(header, "vdd"),
                      SIGNOFF_VDDD=header_value(header, "vddd"), SIGNOFF_TEMP=header_value(header, "temp"),
                      SIGNOFF_CORNER=header.splitlines()[0].lstrip("* ").strip())
    import model as bench  # noqa: E402
    from trimming import SUPPLY_RANGE_V, Conditions, LoadedResonator  # noqa: E402

    # Rebuild the loop at every code from the bench's two node fits
    parameters = model.Parameters.from_json((run / "parameters.json").read_text())
    code_map = json.loads((run / "code_map.json").read_text())
    other_fit = SimpleNamespace(**code_map["other_fit"])
    at = bench.code_parameters(parameters, code_map["ftrim"], other_fit, code_map["other_ftrim"])
    conditions = Conditions()
    resonator = LoadedResonator(conditions)
    supplies = sorted({SUPPLY_RANGE_V[0], conditions.vdd, SUPPLY_RANGE_V[1]})
    print(f"{conditions}: ac search chose FTRIM {code_map['ftrim']}, QTRIM {code_map['qtrim']}; "
          f"{arguments.searches} searches a record length", flush=True)

    # Search at each record length and judge the codes chosen
    rows = []
    for clocks in arguments.lengths:
        start = time.time()
        found = bench.dout_searches(at, arguments.searches, clocks, quiet=True)
        chosen = [item.ftrim for item in found]
        f0_at = bench.supply_f0(resonator, chosen, code_map["qtrim"], supplies)
        error, code, volts = dout_trim.worst_f0_error(chosen, f0_at, model.F0_HZ)
        rows.append((clocks, chosen, error, code, volts))
        print(f"{clocks:6d} clocks: FTRIM {' '.join(str(c) for c in chosen)}, worst f0 error {error * 100:+.3f}% "
              f"at FTRIM {code}, {volts:g} V ({time.time() - start:.0f} s)", flush=True)

    print("clocks a code   codes chosen            worst f0 error")
    for clocks, chosen, error, code, volts in rows:
        print(f"{clocks:13d}   {' '.join(f'{c:2d}' for c in chosen):22s}  {error * 100:+.3f}%")


if __name__ == "__main__":
    main()
