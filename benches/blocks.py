"""Block runs for the loop model"""

import re
import subprocess
import time

import numpy as np

import dac as dac_bench
from trimming import FTRIM_BITS, LOADED_CELLS, QTRIM_BITS, ROOT, bits
from kaybandpass import dac, model, parameters, raw

# ac span of the node fit around the resonance
FIT_SPAN = 0.12
FIT_POINTS = 49
NOISE_SPAN = 0.01
NOISE_POINTS = 5

# chord curve of the Gm cell out to the node swing in overload
COMPRESSION_LIMIT_V = 0.6
COMPRESSION_ORDER = 4

# Gm cell transfer with its outputs swung as the nodes swing, judged at the loop's amplitudes
SWING_INPUT_STEP_V = 0.02
SWING_OUTPUT_STEP_V = 0.2
SWING_AMPLITUDES_V = np.linspace(0.02, COMPRESSION_LIMIT_V, 30)

CLOCK_LEAD_CLOCKS = 6

# node capacitance over the loop's swing, from the loaded resonator driven in quadrature
SWING_CAPACITANCE_V = (0.05, 0.2, 0.35, 0.5, 0.6)
SWING_CAPACITANCE_ORDER = 2
DRIVE_PERIODS = 6
READ_PERIODS = 3
DRIVE_STEP_S = 0.5e-9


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


def node_common_modes(resonator):
    """Common mode of nodes A and B in the loaded resonator's operating point at its codes."""
    ng = resonator.ng
    ng.command("destroy all")
    ng.command("save ap an bp bn")
    ng.run("op")
    levels = {name: float(np.real(ng.vector(name))[0]) for name in ("ap", "an", "bp", "bn")}
    ng.command("destroy all")
    ng.command("save all")
    return (levels["ap"] + levels["an"]) / 2, (levels["bp"] + levels["bn"]) / 2


def swing_deck(conditions, input_cm_v, table):
    """The gm_sweep circuit with a floating source across the outputs, swept with the input."""
    limit = COMPRESSION_LIMIT_V
    resistors = [f"XR{side}{index} S{side}P S{side}N VSS sky130_fd_pr__res_high_po_0p69 l=68"
                 for side in ("D", "L") for index in range(1, 5)]
    return [
        "* Gm cell transfer over input and output swing",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{ROOT}/cells/bias.spice"',
        f'.include "{ROOT}/cells/gm_cell.spice"',
        "VSUP vsup 0 {vdd}",
        "RSUP vsup VDDA 1",
        "VGND VSS 0 0",
        "VPD PD 0 0",
        "IREF VDDA IBIAS 10u",
        "XBIAS VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias",
        "XINV PDB PD VDDA VSS inverter_swing",
        f"VCMI vcmi 0 {input_cm_v:.6f}",
        "EDP vinp_src vcmi vd 0 0.5",
        "EDN vinn_src vcmi vd 0 -0.5",
        "VD vd 0 0",
        "RIP vinp_src INP 200",
        "RIN vinn_src INN 200",
        "XDUT VDDA VSS PDB INP INN OUTP OUTN OUTP OUTN SDP SDN VBT VBPC VCM gm_cell",
        "VOUT OUTP OUTN 0",
        "XLOAD VDDA VSS PDB OUTP OUTN LP LN LP LN SLP SLN VBT VBPC VCM gm_cell",
        *resistors,
        "CLP LP 0 3p",
        "CLN LN 0 3p",
        ".subckt inverter_swing Y A VDD VSS",
        "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        ".ends inverter_swing",
        ".control",
        "set num_threads=1",
        f"dc VD {-limit} {limit} {SWING_INPUT_STEP_V} VOUT {-limit} {limit} {SWING_OUTPUT_STEP_V}",
        "let iout = i(VOUT)",
        f"wrdata {table} iout",
        ".endc",
        ".end",
    ]


def swing_ratios(conditions, name, input_cm_v):
    """Loop chord ratios of one Gm cell with its input at input_cm_v, outputs swinging and the common-mode loop active."""
    run_deck(conditions, name, swing_deck(conditions, input_cm_v, f"{name}.txt"))
    return read_swing_ratios(conditions.folder / f"{name}.txt")


def read_swing_ratios(table):
    """Loop chord ratios from the current table that a swing deck wrote."""
    if not table.exists():
        raise SystemExit(f"{table.stem} deck wrote no curve")
    data = np.loadtxt(table)
    limit = COMPRESSION_LIMIT_V
    volts_in = np.round(np.arange(-limit, limit + SWING_INPUT_STEP_V / 2, SWING_INPUT_STEP_V), 9)
    volts_out = np.round(np.arange(-limit, limit + SWING_OUTPUT_STEP_V / 2, SWING_OUTPUT_STEP_V), 9)
    if data.ndim != 2 or data.shape != (volts_in.size * volts_out.size, 2):
        raise SystemExit(f"swing curve is garbled: {data.shape} for {volts_out.size} sweeps of {volts_in.size}")
    current = data[:, 1].reshape(volts_out.size, volts_in.size)
    if not np.allclose(data[:volts_in.size, 0], volts_in, atol=1e-6):
        raise SystemExit("swing curve does not follow its input sweep")
    return parameters.loop_chord(volts_in, volts_out, current, SWING_AMPLITUDES_V)


def swing_compression(conditions, resonator):
    """One chord curve for the gyrator cells, each measured with its input at the common mode of the node that drives it.

    The model has one curve for all three cells. Gm_in sees at most the 0 dBFS input of about 0.13 V,
    where every curve lies within 0.1% of linear, so the curve is the mean of Gm_AB's and Gm_BA's.
    """
    node_a_cm, node_b_cm = node_common_modes(resonator)
    ratios_ab = swing_ratios(conditions, "swing_ab", node_a_cm)
    ratios_ba = swing_ratios(conditions, "swing_ba", node_b_cm)
    ratios = (ratios_ab + ratios_ba) / 2
    coefficients, error = parameters.fit_loop_compression(SWING_AMPLITUDES_V, ratios, COMPRESSION_ORDER)
    at_half = [float(np.interp(0.5, SWING_AMPLITUDES_V, values)) for values in (ratios_ab, ratios_ba, ratios)]
    return coefficients, error, (node_a_cm, node_b_cm), at_half, (ratios_ab, ratios_ba, ratios)


def swing_capacitance_deck(conditions, codes, frequency_hz, amplitudes):
    """The loaded resonator with floating sources across both node pairs, one run for each amplitude pair."""
    ftrim, qtrim = codes
    stop = DRIVE_PERIODS / frequency_hz
    lines = [
        "* loaded resonator driven at the node swing",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        *[f'.include "{ROOT}/cells/{cell}.spice"' for cell in LOADED_CELLS],
        f'.include "{ROOT}/benches/loaded_resonator.spice"',
        f"Vdrive_a AP AN dc 0 sin(0 0.1 {frequency_hz:.9g} 0 0 90)",
        f"Vdrive_b BP BN dc 0 sin(0 0.1 {frequency_hz:.9g} 0 0 0)",
        ".save v(ap) v(an) v(bp) v(bn) i(vdrive_a) i(vdrive_b)",
        ".control",
        "set num_threads=1",

        # Hold the circuit powered up from the start, with the resonator at its codes
        "alter @iref[pulse] = [ 10u 10u 0 1n 1n 1 2 ]",
        "alter @vpd[pulse] = [ 0 0 0 1n 1n 1 2 ]",
        "alter @vshort[pulse] = [ 0 0 0 1n 1n 1 2 ]",
        "alter @vinp[pulse] = [ 1 1 0 1n 1n 1 2 ]",
        "alter @vinn[pulse] = [ 1 1 0 1n 1n 1 2 ]",
        *[f"alter vftrim{bit} = {value * conditions.vdd:g}" for bit, value in enumerate(bits(ftrim, FTRIM_BITS))],
        *[f"alter vqtrim{bit} = {value * conditions.vdd:g}" for bit, value in enumerate(bits(qtrim, QTRIM_BITS))],
    ]
    for index, (amplitude_a, amplitude_b) in enumerate(amplitudes):
        lines += [
            f"alter @vdrive_a[sin] = [ 0 {amplitude_a:.6g} {frequency_hz:.9g} 0 0 90 ]",
            f"alter @vdrive_b[sin] = [ 0 {amplitude_b:.6g} {frequency_hz:.9g} 0 0 0 ]",
            f"tran {DRIVE_STEP_S:g} {stop:.6e} 0 {DRIVE_STEP_S:g}",
            f"write swing_capacitance_{index}.raw",
            "destroy all",
        ]
    return lines + [".endc", ".end"]


def swing_capacitance(conditions, codes, fit, ratios_ab, ratios_ba):
    """Each node's capacitance against its own swing, as the loop's quadrature drives the loaded resonator.

    Node A is driven with a cos wt and node B with b sin wt at the fitted f0, in the ratio of free
    ringing. The current that each source must supply, less what the node fit and each Gm cell's own
    loop chord ratio would draw, is read as capacitance that follows the swing. It holds the Gm
    cells' input gate charge and the channel charge at their outputs, which the dc chord curve
    cannot see.

    The sources also take the held DAC's steady currents, so the nodes swing about zero as they do
    in the loop, not about the rest point that the held DAC sets in the ac runs.
    """
    frequency = fit.f0_hz
    omega = 2 * np.pi * frequency
    ratio = np.sqrt(abs(fit.gm_ba_s / fit.capacitance_a_f) / abs(fit.gm_ab_s / fit.capacitance_b_f))
    amplitudes = [(ratio * volts, volts) for volts in SWING_CAPACITANCE_V]
    run_deck(conditions, "swing_capacitance", swing_capacitance_deck(conditions, codes, frequency, amplitudes))
    excess_a, excess_b, driven_a, driven_b = [], [], [], []
    for index in range(len(amplitudes)):
        path = conditions.folder / f"swing_capacitance_{index}.raw"
        data = raw.read_vectors(path, ["time", "v(ap)", "v(an)", "v(bp)", "v(bn)", "i(vdrive_a)", "i(vdrive_b)"])
        time_s = np.real(data["time"])

        def read(signal):
            return parameters.fundamental(time_s, np.real(signal), frequency, READ_PERIODS)

        node_a = read(data["v(ap)"] - data["v(an)"])[0]
        node_b = read(data["v(bp)"] - data["v(bn)"])[1]

        # A source's current into its + node is -i(V)
        into_a = read(-data["i(vdrive_a)"])
        into_b = read(-data["i(vdrive_b)"])
        gyrator_a = fit.gm_ba_s * node_b * np.interp(node_b, SWING_AMPLITUDES_V, ratios_ba)
        gyrator_b = fit.gm_ab_s * node_a * np.interp(node_a, SWING_AMPLITUDES_V, ratios_ab)
        excess_a.append((-(into_a[1] + gyrator_a) / (omega * node_a)) / fit.capacitance_a_f - 1)
        excess_b.append(((into_b[0] + gyrator_b) / (omega * node_b)) / fit.capacitance_b_f - 1)
        driven_a.append(node_a)
        driven_b.append(node_b)
    coefficients_a, error_a = parameters.fit_swing_capacitance(driven_a, excess_a, SWING_CAPACITANCE_ORDER)
    coefficients_b, error_b = parameters.fit_swing_capacitance(driven_b, excess_b, SWING_CAPACITANCE_ORDER)
    rise_a = [value - excess_a[0] for value in excess_a]
    rise_b = [value - excess_b[0] for value in excess_b]
    return coefficients_a, coefficients_b, max(error_a, error_b), driven_b, rise_a, rise_b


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
    coefficients, error, common_modes, at_half, (ratios_ab, ratios_ba, ratios) = swing_compression(conditions,
                                                                                                    resonator)
    print(f"  compression: node common modes A {common_modes[0]:.4f} V, B {common_modes[1]:.4f} V; chord ratio at "
          f"0.50 V as the loop drives the cell {at_half[0]:.4f} for Gm_AB, {at_half[1]:.4f} for Gm_BA, mean "
          f"{at_half[2]:.4f}; polynomial within {error * 100:.3f}% of the mean from {SWING_AMPLITUDES_V[0]:.2f} to "
          f"{SWING_AMPLITUDES_V[-1]:.2f} V", flush=True)
    print("  loop chord ratio: " + " ".join(f"{volts:.2f} V {ratio:.4f}" for volts, ratio in
                                            zip(SWING_AMPLITUDES_V[4::5], ratios[4::5])), flush=True)
    swing_a, swing_b, swing_error, driven, rise_a, rise_b = swing_capacitance(conditions, resonator.codes, fit,
                                                                              ratios_ab, ratios_ba)
    print("  node capacitance over the swing, rise from the smallest: " + " ".join(
        f"{volts:.2f} V A {a * 100:+.3f}% B {b * 100:+.3f}%" for volts, a, b in zip(driven[1:], rise_a[1:], rise_b[1:]))
        + f"; fit within {swing_error * 100:.3f}%", flush=True)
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
        swing_capacitance_a=swing_a,
        swing_capacitance_b=swing_b,
    ).check()
    print(f"  block runs took {time.time() - start:.0f} s", flush=True)
    return result


def print_parameters(values):
    """Print every parameter with its unit, as figures of the bench."""
    for name, value in values.flat().items():
        print(f"parameter {name}: {value:.6g} {model.unit_of(name)}".rstrip())
