"""Block runs for the loop model"""

import re
import subprocess
import time

import numpy as np

import dac as dac_bench
from trimming import ROOT
from kaybandpass import dac, model, parameters, raw

# ac span of the node fit around the resonance
FIT_SPAN = 0.12
FIT_POINTS = 49
NOISE_SPAN = 0.01
NOISE_POINTS = 5

# chord curve of the Gm cell out to the node swing in overload
COMPRESSION_LIMIT_V = 0.6
COMPRESSION_ORDER = 4

CLOCK_LEAD_CLOCKS = 6


def run_deck(conditions, name, lines):
    """Run a deck in its own ngspice process in the bench folder and return its output."""
    folder = conditions.folder
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or re.search(r"^Error", text, re.MULTILINE):
        raise SystemExit(f"{name} block run failed, see {folder / (name + '.log')}")
    return text


def printed(text, name):
    """A value that an ngspice deck printed as 'name = value'."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"block run printed no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise SystemExit(f"block run printed {name} = {value}")
    return value


def node_fit(resonator):
    """Two-node fit of the loaded resonator at its codes and supply, and the input-referred noise."""
    ng = resonator.ng
    f0 = resonator.ac().f0_hz
    sweep = f"ac lin {FIT_POINTS} {f0 * (1 - FIT_SPAN):.9g} {f0 * (1 + FIT_SPAN):.9g}"

    def nodes(input_on, probe_a, probe_b):
        ng.command(f"alter @vinp[acmag] = {0.5 if input_on else 0}")
        ng.command(f"alter @vinn[acmag] = {-0.5 if input_on else 0}")
        ng.command(f"alter @iprobe_a[acmag] = {probe_a}")
        ng.command(f"alter @iprobe_b[acmag] = {probe_b}")
        ng.command("destroy all")
        ng.command("save ap an bp bn")
        ng.run(sweep)
        return (ng.vector("ap") - ng.vector("an"), ng.vector("bp") - ng.vector("bn"))

    # Drive the input, then each node with a unit differential current
    from_input = nodes(True, 0, 0)
    frequency = np.real(ng.vector("frequency"))
    into_a = nodes(False, 1, 0)
    into_b = nodes(False, 0, 1)
    nodes(True, 0, 0)
    fit = parameters.fit_nodes(frequency, into_a, into_b, from_input)

    # Refer the noise at node B to the differential input near the resonance
    # ngspice refuses a noise run under a save list of nodes
    ng.command("destroy all")
    ng.command("save all")
    ng.run(f"noise v(bp,bn) vinp lin {NOISE_POINTS} {fit.f0_hz * (1 - NOISE_SPAN):.9g} "
           f"{fit.f0_hz * (1 + NOISE_SPAN):.9g}")
    plot = next(name for name in ng.plots() if name.startswith("noise") and "onoise_spectrum" in ng.vector_names(name))
    noise_frequency = np.real(ng.vector("frequency", plot))
    output = np.abs(ng.vector("onoise_spectrum", plot))
    gain = np.abs(np.interp(noise_frequency, frequency, from_input[1].real)
                  + 1j * np.interp(noise_frequency, frequency, from_input[1].imag))
    density = float(np.mean(output / gain))
    return fit, density


def compression(conditions):
    """Chord curve of one Gm cell at its own common mode, from the gm_sweep deck."""
    text = run_deck(conditions, "compression", [
        "* Gm cell compression",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{ROOT}/benches/gm_sweep.sp"',
    ])
    table = conditions.folder / "gm_curve.txt"
    if not table.exists():
        raise SystemExit(f"gm_sweep wrote no curve: {text[-300:]}")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] < 2:
        raise SystemExit("gm curve is garbled")
    coefficients, error = model.fit_compression(data[:, 0], data[:, 1], COMPRESSION_LIMIT_V, COMPRESSION_ORDER)
    chord = printed(text, "chord_ratio")
    return coefficients, error, chord


def comparator(conditions):
    """Offset and hysteresis of the comparator with its flip-flop, from the comparator deck."""
    text = run_deck(conditions, "comparator", [
        "* comparator offset and hysteresis",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{ROOT}/benches/comparator.sp"',
    ])
    return printed(text, "offset_mv") * 1e-3, printed(text, "hysteresis_signed_mv") * 1e-3


def clock_lead(conditions):
    """Delay of the comparator clock after the flip-flop clock, on the clock generator with its loads."""
    period = dac_bench.PERIOD_S
    stop = dac_bench.FIRST_EDGE_S + CLOCK_LEAD_CLOCKS * period
    text_lines = [
        "* clock taps",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        "Vddd VDDD 0 {vddd}",
        "Vpd PD 0 0",
        "Vinp INP 0 1.0",
        "Vinn INN 0 0.99",
        f"Vclock clock_source 0 pulse(0 {{vddd}} {dac_bench.FIRST_EDGE_S} {dac_bench.EDGE_S} {dac_bench.EDGE_S} "
        f"{period / 2 - dac_bench.EDGE_S} {period})",
        "Rclock clock_source CLK 50",
        "Xclock VDDD 0 CLK PD CLKC CLKD CLKS clkgen",
        "Xcomparator VDDD 0 INP INN CLKC PD DECISION DECISIONB comparator",
        "Xdelay VDDD 0 DECISION CLKD PD Q QB DOUT dff",
        "Cwire_clkc CLKC 0 15f",
        "Cwire_clkd CLKD 0 15f",
        "Cwire_clks CLKS 0 330f",
        "Cdout DOUT 0 70f",
        ".save v(CLKC) v(CLKD)",
        f".tran 5p {stop:.6e} 0 10p",
        ".control",
        "run",
        "write clock.raw",
        ".endc",
        ".end",
    ]
    run_deck(conditions, "clock", text_lines)
    data = raw.read_vectors(conditions.folder / "clock.raw", ["time", "v(clkc)", "v(clkd)"])
    time_s = np.real(data["time"])
    half = conditions.vddd / 2
    comparator_edges = dac.crossings(time_s, np.real(data["v(clkc)"]), half, rising=True)
    flip_flop_edges = dac.crossings(time_s, np.real(data["v(clkd)"]), half, rising=True)
    if comparator_edges.size < 3 or comparator_edges.size != flip_flop_edges.size:
        raise SystemExit("clock taps did not give one edge each a clock")
    return float(np.mean(comparator_edges[1:] - flip_flop_edges[1:]))


def dac_outputs(conditions):
    """Each DAC output's steady currents, switching delays and transition residuals against the node voltage."""
    levels = dac_bench.NODE_LEVELS_V
    symbols = dac_bench.pattern(levels)
    data = dac_bench.simulate(conditions, levels)
    edges, period = dac_bench.clock_windows(conditions, data, symbols)
    time_s = data["time"]
    outputs = {}
    for output in dac_bench.OUTPUTS:
        current = dac_bench.output_current(data, output)
        at = {}
        for index, level in enumerate(levels):
            first = dac_bench.segment_start(index)
            segment = np.array(symbols[first:first + len(dac_bench.SEGMENT)])
            means = dac.window_means(time_s, current, edges[first], period, segment)
            delays = dac.switching_delays(time_s, current, edges[first], period, segment)
            at[level] = parameters.dac_output(means, delays, period)
        outputs[output] = parameters.dac_output_over_node(at)
    return outputs


def loop_parameters(conditions, resonator):
    """Every model parameter from block runs at this corner, with the resonator at its trimmed codes."""
    start = time.time()
    fit, noise = node_fit(resonator)
    print(f"  nodes: f0 {fit.f0_hz / 1e6:.4f} MHz, Q {fit.q:.1f}, C_A {fit.capacitance_a_f * 1e12:.4f} pF, "
          f"C_B {fit.capacitance_b_f * 1e12:.4f} pF, Gm_in {fit.gm_in_s * 1e6:.2f} uS "
          f"({fit.gm_in_phase_deg:+.2f} deg), fit residual {fit.residual:.2e}, loss shared to hold Q "
          f"{fit.loss_shift_s * 1e6:+.3f} uS a node, gyrator scaled by {fit.coupling_scale:.5f}", flush=True)
    coefficients, error, chord = compression(conditions)
    print(f"  compression: chord ratio {chord:.4f} at 0.50 V, polynomial within {error * 100:.2f}% of the curve",
          flush=True)
    offset, hysteresis = comparator(conditions)
    print(f"  comparator: offset {offset * 1e3:.3f} mV, hysteresis {hysteresis * 1e3:.3f} mV", flush=True)
    lead = clock_lead(conditions)
    print(f"  clock: comparator edge {lead * 1e12:.0f} ps after the flip-flop edge", flush=True)
    outputs = dac_outputs(conditions)
    for name, output in outputs.items():
        print(f"  DAC {name.upper()}: {output.plus_a * 1e6:.3f} / {output.minus_a * 1e6:.3f} uA, switching "
              f"{output.rise_delay_s * 1e9:.3f} / {output.fall_delay_s * 1e9:.3f} ns, residual "
              f"{output.rise_residual_c * 1e15:.3f} / {output.fall_residual_c * 1e15:.3f} fC, slope "
              f"{output.rise_residual_c_per_v * 1e15:+.3f} / {output.fall_residual_c_per_v * 1e15:+.3f} fC/V",
              flush=True)
    result = model.Parameters(
        capacitance_a_f=fit.capacitance_a_f,
        capacitance_b_f=fit.capacitance_b_f,
        conductance_a_s=fit.conductance_a_s,
        conductance_b_s=fit.conductance_b_s,
        gm_ab_s=fit.gm_ab_s,
        gm_ba_s=fit.gm_ba_s,
        gm_in_s=fit.gm_in_s,
        compression=coefficients,
        compression_limit_v=COMPRESSION_LIMIT_V,
        offset_v=offset,
        hysteresis_v=hysteresis,
        dac_a=outputs["a"],
        dac_b=outputs["b"],
        clock_lead_s=lead,
        noise_v_per_rthz=noise,
    ).check()
    print(f"  block runs took {time.time() - start:.0f} s", flush=True)
    return result


def print_parameters(values):
    """Print every parameter with its unit, as figures of the bench."""
    for name, value in values.flat().items():
        print(f"parameter {name}: {value:.6g} {model.unit_of(name)}".rstrip())
