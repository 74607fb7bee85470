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
MAX_STEP_S = 10e-12

# Differential node voltages, each output pair held about VCM. 0.5 V is node A's peak at 0 dBFS.
NODE_LEVELS_V = (-0.5, 0.0, 0.5)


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


# The opening symbols bring the bias and drivers into their pattern first. Each node level then gets a
# settling clock, in which the loads step, and every three-symbol pattern once, so that each pair of
# previous and present symbol comes twice. The settling clock repeats the cycle's last symbol.
LEAD_IN = [1, -1, 1, 1, -1, -1]
CYCLE = de_bruijn(3)
SEGMENT = [CYCLE[-1]] + CYCLE
FIRST_MEASURED = len(LEAD_IN)
LOAD_STEP_LAG_S = PERIOD_S / 4


def pattern(levels):
    """Symbols of a run over these node levels."""
    return LEAD_IN + SEGMENT * len(levels)


# The loop model's block run holds the nodes at VCM, so no load step lands in its windows
PATTERN = pattern((0.0,))

OUTPUTS = {"a": ("ap", "an"), "b": ("bp", "bn")}

# The DAC is still a schematic, so its steering switches are read through device probes
SWITCHES = {output: tuple(f"@m.xdac.xm{output}{index}.msky130_fd_pr__nfet_01v8[id]" for index in (5, 6))
            for output in OUTPUTS}


def decision_levels(vddd, symbols):
    """PWL input of the latch inverter, which sets up the decision for clock k a quarter clock after edge k - 1."""
    points = [(0.0, 0.0 if symbols[0] > 0 else vddd)]
    for index, symbol in enumerate(symbols):
        level = 0.0 if symbol > 0 else vddd
        change = FIRST_EDGE_S + (index - 1) * PERIOD_S + DECISION_LAG_S
        if change <= points[-1][0]:
            points[-1] = (points[-1][0], level)
            continue
        points.append((change, points[-1][1]))
        points.append((change + EDGE_S / 2, level))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def segment_start(level_index):
    """Clock index of the settling clock of one node level."""
    return FIRST_MEASURED + level_index * len(SEGMENT)


def load_swing(sign, levels):
    """PWL of one output's offset from VCM: half the differential level, stepped inside each settling clock."""
    points = [(0.0, sign * levels[0] / 2)]
    for index, level in enumerate(levels[1:], start=1):
        change = FIRST_EDGE_S + segment_start(index) * PERIOD_S + LOAD_STEP_LAG_S
        points.append((change, points[-1][1]))
        points.append((change + EDGE_S, sign * level / 2))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(conditions, levels):
    symbols = pattern(levels)
    stop = FIRST_EDGE_S + (len(symbols) + 0.5) * PERIOD_S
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
        "Xbias VDDA 0 PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias",
        "Cwire_vbn VBN 0 50f",
        "Cwire_vbnc VBNC 0 50f",
        "Cwire_vbp VBP 0 150f",
        "Cwire_vbpc VBPC 0 150f",
        "Cwire_vbpd VBPD 0 150f",
        "Cwire_vcm VCM 0 30f",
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
        f"Vdecision decision_source 0 pwl({decision_levels(conditions.vddd, symbols)})",
        "Xlatch_n D decision_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch output",
        "Xlatch_p D decision_source VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch output",
        "Cwire_decision D 0 5f",
        "",
        "* flip-flop and DAC as in the top level",
        "Xdelay VDDD 0 D CLKD PD Q QB DOUT dff",
        "Cwire_q Q 0 15f",
        "Cwire_qb QB 0 15f",
        "Cdout DOUT 0 70f",
        "Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPD PD AP AN BP BN dac",
        "",
        "* each output into a node-like source through 1 ohm, stepped over the levels about VCM",
        *[f"Rload_{name} {name.upper()} load_{name} 1\nVload_{name} load_{name} cm_{name} pwl({load_swing(sign, levels)})\n"
          f"Ecm_{name} cm_{name} 0 VCM 0 1"
          for pair in OUTPUTS.values() for name, sign in zip(pair, (1, -1))],
        "",
        ".save v(CLKD) v(Q) v(QB) v(xdac.ca) v(xdac.cb) "
        + " ".join(f"i(vload_{name})" for pair in OUTPUTS.values() for name in pair) + " "
        + " ".join(probe for pair in SWITCHES.values() for probe in pair),
        f".tran 5p {stop:.6e} 0 {MAX_STEP_S}",
        ".control",
        "run",
        "write dac.raw",
        ".endc",
        ".end",
    ])


def simulate(conditions, levels=(0.0,)):
    """Run the pattern of these node levels and return the saved vectors."""
    folder = conditions.folder
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "dac.sp").write_text(deck(conditions, levels) + "\n")
    start = time.time()
    with open(folder / "dac.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "dac.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Error" in text or not (folder / "dac.raw").exists():
        raise SystemExit(f"DAC transient failed, see {folder / 'dac.log'}")
    print(f"transient took {time.time() - start:.0f} s", flush=True)
    names = ["time", "v(clkd)", "v(q)", "v(xdac.ca)", "v(xdac.cb)"]
    names += [f"i(vload_{name})" for pair in OUTPUTS.values() for name in pair]
    names += [f"i({probe})" for pair in SWITCHES.values() for probe in pair]
    data = raw.read_vectors(folder / "dac.raw", names)
    return {name: np.real(values) for name, values in data.items()}


def clock_windows(conditions, data, symbols_expected):
    """Rising flip-flop clock edges, one for each symbol of the pattern, checked against what Q holds."""
    time_s = data["time"]
    half = conditions.vddd / 2
    edges = dac.crossings(time_s, data["v(clkd)"], half, rising=True)
    edges = edges[edges > FIRST_EDGE_S]
    if edges.size < len(symbols_expected):
        raise SystemExit(f"only {edges.size} clock edges for {len(symbols_expected)} symbols")
    edges = edges[:len(symbols_expected)]
    period = float(np.mean(np.diff(edges)))
    symbols = np.where(np.interp(edges + period / 2, time_s, data["v(q)"]) > half, 1, -1)
    if not np.array_equal(symbols, symbols_expected):
        wrong = int(np.count_nonzero(symbols != np.array(symbols_expected)))
        raise SystemExit(f"Q misses the pattern in {wrong} of {len(symbols_expected)} clocks")
    return edges, period


def output_current(data, output):
    """Differential current into one output's node pair."""
    positive, negative = OUTPUTS[output]
    return (data[f"i(vload_{positive})"] - data[f"i(vload_{negative})"]) / 2


def level_charges(data, edges, period, levels):
    """Edge charges of each output at each node level, keyed by (output, level)."""
    results = {}
    for index, level in enumerate(levels):
        first = segment_start(index)
        symbols = pattern(levels)[first:first + len(SEGMENT)]
        for output in OUTPUTS:
            results[output, level] = dac.edge_charges(
                data["time"], output_current(data, output), edges[first], period, symbols)
    return results


def charge_table(conditions):
    """Transition charge against the node's differential voltage at this corner.

    Returns one row a node level and output, in the order of NODE_LEVELS_V, each a dict with
    output ("a" or "b"), node_v (the differential voltage on that output's node pair), rise and
    fall (what a rising or a falling transition adds to its clock over the steady symbol it ends
    on, as a share of one symbol, signed), asymmetry (their sum) and unit_c (one symbol's charge).
    """
    data = simulate(conditions, NODE_LEVELS_V)
    edges, period = clock_windows(conditions, data, pattern(NODE_LEVELS_V))
    rows = []
    for (output, level), result in level_charges(data, edges, period, NODE_LEVELS_V).items():
        rows.append({
            "output": output,
            "node_v": level,
            "rise": result.rise_excess / result.unit,
            "fall": result.fall_excess / result.unit,
            "asymmetry": result.asymmetry,
            "unit_c": result.unit,
        })
    return sorted(rows, key=lambda row: (row["output"], row["node_v"]))


def measure(conditions):
    """Simulate the pattern over the node levels and return the figures by name."""
    data = simulate(conditions, NODE_LEVELS_V)
    time_s = data["time"]
    edges, period = clock_windows(conditions, data, pattern(NODE_LEVELS_V))
    results = level_charges(data, edges, period, NODE_LEVELS_V)

    # print the transition charge against the node voltage
    print("output  node_v  rise_pct  fall_pct  asymmetry_pct  spread_pct", flush=True)
    for (output, level), result in sorted(results.items()):
        print(f"{output.upper():>6}  {level:+6.2f}  {result.rise_excess / result.unit * 100:+8.4f}  "
              f"{result.fall_excess / result.unit * 100:+8.4f}  {result.asymmetry * 100:+13.4f}  "
              f"{result.spread * 100:10.4f}", flush=True)

    # judge each output at its worst node level
    figures = {}
    for output in OUTPUTS:
        mine = {level: results[output, level] for level in NODE_LEVELS_V}
        worst = max(NODE_LEVELS_V, key=lambda level: abs(mine[level].asymmetry))
        middle = mine[0.0]
        figures[f"dac_{output}_unit_ua"] = middle.unit / period * 1e6
        figures[f"dac_{output}_rise_excess_fc"] = middle.rise_excess * 1e15
        figures[f"dac_{output}_fall_excess_fc"] = middle.fall_excess * 1e15
        figures[f"dac_{output}_offset_pct"] = middle.offset / middle.unit * 100
        figures[f"dac_{output}_spread_pct"] = max(result.spread for result in mine.values()) * 100
        figures[f"dac_{output}_asymmetry_zero_pct"] = middle.asymmetry * 100
        figures[f"dac_{output}_asymmetry_signed_pct"] = mine[worst].asymmetry * 100
        figures[f"dac_{output}_asymmetry_worst_node_v"] = worst
        figures[f"dac_{output}_asymmetry_pct"] = abs(mine[worst].asymmetry) * 100
        span = mine[NODE_LEVELS_V[-1]].asymmetry - mine[NODE_LEVELS_V[0]].asymmetry
        figures[f"dac_{output}_asymmetry_slope_pct_per_v"] = span / (NODE_LEVELS_V[-1] - NODE_LEVELS_V[0]) * 100
    figures["symbol_asymmetry_pct"] = max(figures["dac_a_asymmetry_pct"], figures["dac_b_asymmetry_pct"])

    # switching instants: the differential current's zero crossings after each edge
    start = edges[FIRST_MEASURED]
    window = time_s >= start
    delays = {"rise": [], "fall": []}
    for output in OUTPUTS:
        current = output_current(data, output)
        for direction, rising in (("rise", True), ("fall", False)):
            for instant in dac.crossings(time_s[window], current[window], 0.0, rising):
                edge = edges[edges < instant].max()
                delays[direction].append(instant - edge)
    for direction, values in delays.items():
        if len(values) < 4:
            raise SystemExit(f"only {len(values)} {direction} crossings of the output current")
        figures[f"delay_{direction}_ns"] = float(np.mean(values)) * 1e9
    figures["delay_ns"] = (figures["delay_rise_ns"] + figures["delay_fall_ns"]) / 2
    figures["delay_skew_ps"] = abs(figures["delay_rise_ns"] - figures["delay_fall_ns"]) * 1e3

    # tail nodes at rest and their dip
    middle = edges + period / 2
    tails = np.concatenate([data["v(xdac.ca)"][window], data["v(xdac.cb)"][window]])
    quiet = np.concatenate([np.interp(middle[FIRST_MEASURED:], time_s, data[name])
                            for name in ("v(xdac.ca)", "v(xdac.cb)")])
    figures["tail_rest_v"] = float(np.min(quiet))
    figures["tail_rest_max_v"] = float(np.max(quiet))
    figures["tail_min_v"] = float(np.min(tails))
    figures["tail_dip_mv"] = (float(np.max(quiet)) - float(np.min(tails))) * 1e3

    # off switch's current in mid-symbol as a share of its tail, worst clock
    for output, probes in SWITCHES.items():
        first, second = (np.abs(np.interp(middle[FIRST_MEASURED:], time_s, data[f"i({probe})"])) for probe in probes)
        tail = first + second
        if np.min(tail) < 15e-6 or np.max(tail) > 25e-6:
            raise SystemExit(f"output {output.upper()} switch pair carries {np.min(tail) * 1e6:.3g} to "
                             f"{np.max(tail) * 1e6:.3g} uA, not its 20 uA tail")
        figures[f"dac_{output}_off_leakage_pct"] = float(np.max(np.minimum(first, second) / tail)) * 100
    figures["off_leakage_pct"] = max(figures["dac_a_off_leakage_pct"], figures["dac_b_off_leakage_pct"])
    return figures


def main():
    conditions = Conditions()
    levels = ", ".join(f"{level:+g}" for level in NODE_LEVELS_V)
    print(f"DAC symbols at {conditions}, VDDD {conditions.vddd:g} V: {len(pattern(NODE_LEVELS_V))} clocks, "
          f"node pairs at {levels} V about VCM", flush=True)
    figures = measure(conditions)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
