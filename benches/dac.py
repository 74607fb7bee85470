#!/usr/bin/env python3
"""DAC symbol charge bench"""

import os
import subprocess
import time

import numpy as np

from trimming import ROOT, Conditions
from kaybandpass import dac, raw

FS_HZ = 42.8e6
PERIOD_S = 1 / FS_HZ
EDGE_S = 200e-12
FIRST_EDGE_S = 5e-9
DECISION_LAG_S = PERIOD_S / 4
NODE_V = 1.05
MAX_STEP_S = 10e-12


def de_bruijn(order):
    """Binary de Bruijn sequence: every pattern of order symbols once, in a cycle."""
    sequence, word = [], [0] * (order + 1)

    def extend(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        if word[position - period] == 0:
            word[position] = 1
            extend(position + 1, position)

    extend(1, 1)
    return [1 if bit else -1 for bit in sequence]


# Every four-symbol pattern holds isolated symbols and runs of up to four. The opening symbols bring the
# bias and drivers into their pattern first.
LEAD_IN = [1, -1, 1, 1, -1, -1]
PATTERN = LEAD_IN + de_bruijn(4)
FIRST_MEASURED = len(LEAD_IN)
STOP_S = FIRST_EDGE_S + (len(PATTERN) + 0.5) * PERIOD_S

OUTPUTS = {"a": ("ap", "an"), "b": ("bp", "bn")}


def decision_levels(vddd):
    """PWL input of the latch inverter, which sets up the decision for clock k a quarter clock after edge k - 1."""
    points = [(0.0, 0.0 if PATTERN[0] > 0 else vddd)]
    for index, symbol in enumerate(PATTERN):
        level = 0.0 if symbol > 0 else vddd
        change = FIRST_EDGE_S + (index - 1) * PERIOD_S + DECISION_LAG_S
        if change <= points[-1][0]:
            points[-1] = (points[-1][0], level)
            continue
        points.append((change, points[-1][1]))
        points.append((change + EDGE_S / 2, level))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(conditions):
    return "\n".join([
        "* DAC symbol charge",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        "",
        "* supplies, 1 ohm source resistance",
        "Vdda vdda_source 0 {vdd}",
        "Rdda vdda_source VDDA 1",
        "Vddd vddd_source 0 {vddd}",
        "Rddd vddd_source VDDD 1",
        "Vpd PD 0 0",
        "",
        "* bias from the 10 uA reference",
        "Ireference VDDA IBIAS 10u",
        "Xbias VDDA 0 PD IBIAS VBN VBNC VBT VBP VBPC VCM bias",
        "Cwire_vbn VBN 0 50f",
        "Cwire_vbnc VBNC 0 50f",
        "Cwire_vbp VBP 0 150f",
        "Cwire_vbpc VBPC 0 150f",
        "",
        "* clock through 50 ohm and two stages sized as the clock generator's gate and flip-flop tap",
        f"Vclock clock_source 0 pulse(0 {{vddd}} {FIRST_EDGE_S} {EDGE_S} {EDGE_S} {PERIOD_S / 2 - EDGE_S} {PERIOD_S})",
        "Rclock clock_source CLK 50",
        "Xgate_n gb CLK 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate stack equivalent",
        "Xgate_p gb CLK VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the gate's pull-up",
        "Xtap_n CLKD gb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock generator I9",
        "Xtap_p CLKD gb VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock generator I9",
        "Cwire_clkd CLKD 0 15f",
        "",
        "* decision through an inverter, as from the comparator's latch",
        f"Vdecision decision_source 0 pwl({decision_levels(conditions.vddd)})",
        "Xlatch_n D decision_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch output",
        "Xlatch_p D decision_source VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch output",
        "Cwire_decision D 0 5f",
        "",
        "* flip-flop and DAC as in the top level",
        "Xdelay VDDD 0 D CLKD PD Q QB DOUT dff",
        "Cwire_q Q 0 15f",
        "Cwire_qb QB 0 15f",
        "Cdout DOUT 0 70f",
        "Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPC PD AP AN BP BN dac",
        "",
        "* each output into a source at the node's common mode through 1 ohm",
        *[f"Rload_{name} {name.upper()} load_{name} 1\nVload_{name} load_{name} 0 {NODE_V}"
          for pair in OUTPUTS.values() for name in pair],
        "",
        ".save v(CLKD) v(Q) v(QB) v(xdac.ca) v(xdac.cb) "
        + " ".join(f"i(vload_{name})" for pair in OUTPUTS.values() for name in pair),
        f".tran 5p {STOP_S:.6e} 0 {MAX_STEP_S}",
        ".control",
        "run",
        "write dac.raw",
        ".endc",
        ".end",
    ])


def simulate(conditions):
    folder = conditions.folder
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "dac.sp").write_text(deck(conditions) + "\n")
    start = time.time()
    with open(folder / "dac.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "dac.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Error" in text or not (folder / "dac.raw").exists():
        raise SystemExit(f"DAC transient failed, see {folder / 'dac.log'}")
    print(f"transient took {time.time() - start:.0f} s", flush=True)
    names = ["time", "v(clkd)", "v(q)", "v(xdac.ca)", "v(xdac.cb)"]
    names += [f"i(vload_{name})" for pair in OUTPUTS.values() for name in pair]
    data = raw.read_vectors(folder / "dac.raw", names)
    return {name: np.real(values) for name, values in data.items()}


def measure(conditions):
    """Simulate the pattern and return the figures by name."""
    data = simulate(conditions)
    time_s = data["time"]
    half = conditions.vddd / 2

    # find the clock windows and the symbols that Q holds in them
    edges = dac.crossings(time_s, data["v(clkd)"], half, rising=True)
    edges = edges[edges > FIRST_EDGE_S]
    if edges.size < len(PATTERN):
        raise SystemExit(f"only {edges.size} clock edges for {len(PATTERN)} symbols")
    edges = edges[:len(PATTERN)]
    period = float(np.mean(np.diff(edges)))
    middle = edges + period / 2
    symbols = np.where(np.interp(middle, time_s, data["v(q)"]) > half, 1, -1)
    if not np.array_equal(symbols, PATTERN):
        wrong = int(np.count_nonzero(symbols != np.array(PATTERN)))
        raise SystemExit(f"Q misses the pattern in {wrong} of {len(PATTERN)} clocks")

    figures = {}
    delays = {"rise": [], "fall": []}
    start = edges[FIRST_MEASURED]
    measured = symbols[FIRST_MEASURED:]
    window = time_s >= start
    for output, (positive, negative) in OUTPUTS.items():
        # differential current into the node pair
        current = (data[f"i(vload_{positive})"] - data[f"i(vload_{negative})"]) / 2
        result = dac.edge_charges(time_s, current, start, period, measured)
        print(f"output {output.upper()}: {result.counts[0]} +1 after +1, {result.counts[1]} -1 after -1, "
              f"{result.counts[2]} rises, {result.counts[3]} falls", flush=True)
        figures[f"dac_{output}_plus_fc"] = result.plus * 1e15
        figures[f"dac_{output}_minus_fc"] = abs(result.minus) * 1e15
        figures[f"dac_{output}_rise_fc"] = result.rise * 1e15
        figures[f"dac_{output}_fall_fc"] = abs(result.fall) * 1e15
        figures[f"dac_{output}_rise_excess_fc"] = result.rise_excess * 1e15
        figures[f"dac_{output}_fall_excess_fc"] = result.fall_excess * 1e15
        figures[f"dac_{output}_offset_pct"] = result.offset / result.unit * 100
        figures[f"dac_{output}_spread_pct"] = result.spread * 100
        figures[f"dac_{output}_unit_ua"] = result.unit / period * 1e6
        figures[f"dac_{output}_asymmetry_signed_pct"] = result.asymmetry * 100
        figures[f"dac_{output}_asymmetry_pct"] = abs(result.asymmetry) * 100

        # switching instants: the differential current's zero crossings after each edge
        for direction, rising in (("rise", True), ("fall", False)):
            for instant in dac.crossings(time_s[window], current[window], 0.0, rising):
                edge = edges[edges < instant].max()
                delays[direction].append(instant - edge)

    # summarise both outputs and the tail nodes
    figures["symbol_asymmetry_pct"] = max(figures["dac_a_asymmetry_pct"], figures["dac_b_asymmetry_pct"])
    for direction, values in delays.items():
        if len(values) < 4:
            raise SystemExit(f"only {len(values)} {direction} crossings of the output current")
        figures[f"delay_{direction}_ns"] = float(np.mean(values)) * 1e9
    figures["delay_ns"] = (figures["delay_rise_ns"] + figures["delay_fall_ns"]) / 2
    figures["delay_skew_ps"] = abs(figures["delay_rise_ns"] - figures["delay_fall_ns"]) * 1e3
    tails = np.concatenate([data["v(xdac.ca)"][window], data["v(xdac.cb)"][window]])
    quiet = np.concatenate([np.interp(middle[FIRST_MEASURED:], time_s, data[name]) for name in ("v(xdac.ca)", "v(xdac.cb)")])
    figures["tail_rest_v"] = float(np.min(quiet))
    figures["tail_min_v"] = float(np.min(tails))
    figures["tail_dip_mv"] = (float(np.max(quiet)) - float(np.min(tails))) * 1e3
    return figures


def main():
    conditions = Conditions()
    print(f"DAC symbols at {conditions}: {len(PATTERN)} clocks, outputs held at {NODE_V} V", flush=True)
    figures = measure(conditions)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
