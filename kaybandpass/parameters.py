"""Loop parameters from block simulations"""

import math
from dataclasses import dataclass, replace

import numpy as np

from kaybandpass.model import DacOutput, ParameterError

FIT_ITERATIONS = 4


@dataclass
class NodeFit:
    """Two coupled nodes: C dv/dt = i - G v + Gm v_other on each, and Gm_in into node A."""

    capacitance_a_f: float
    capacitance_b_f: float
    conductance_a_s: float
    conductance_b_s: float
    gm_ab_s: float
    gm_ba_s: float
    gm_in_s: float
    gm_in_phase_deg: float
    f0_hz: float
    q: float
    residual: float
    loss_shift_s: float
    coupling_scale: float


def _solve(rows, targets, weights):
    weighted = rows * weights[:, None]
    real = np.vstack([weighted.real, weighted.imag])
    right = np.concatenate([(targets * weights).real, (targets * weights).imag])
    scale = np.max(np.abs(real), axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(real / scale, right, rcond=None)
    return solution / scale


def fit_nodes(frequency_hz, into_a, into_b, from_input, reference_hz=10.7e6):
    """Fit the two-node model to ac responses near the resonance.

    into_a and into_b are pairs (node A, node B) of differential voltage for a unit differential
    current into node A and node B; from_input is the pair for a unit differential input voltage.
    The shared denominator s^2 + d1 s + d0 is found by Levy's linearisation, reweighted by the last
    denominator (Sanathanan-Koerner), and the numerators then give the node parameters.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    responses = [np.asarray(value, dtype=complex) for pair in (into_a, into_b, from_input) for value in pair]
    if frequency.ndim != 1 or frequency.size < 8 or any(r.shape != frequency.shape for r in responses):
        raise ParameterError("node responses are missing or of unequal length")
    if not all(np.all(np.isfinite(r)) for r in responses) or np.any(frequency <= 0):
        raise ParameterError("node responses hold values that are not finite")
    aa, ab, ba, bb, input_a, input_b = responses
    w_ref = 2 * np.pi * reference_hz
    s = 1j * 2 * np.pi * frequency / w_ref

    # Normalise each response and stack Z (s^2 + d1 s + d0) = numerator
    transfers = [(aa, 2), (bb, 2), (ab, 1), (ba, 1)]
    count = len(transfers)
    size = frequency.size
    weights = np.ones(size)
    for _ in range(FIT_ITERATIONS):
        rows, targets, row_weights = [], [], []
        for index, (response, terms) in enumerate(transfers):
            norm = np.max(np.abs(response))
            z = response / norm
            block = np.zeros((size, 2 + 2 * count), dtype=complex)
            block[:, 0] = -z * s
            block[:, 1] = -z
            block[:, 2 + 2 * index] = 1
            if terms == 2:
                block[:, 3 + 2 * index] = s
            rows.append(block)
            targets.append(z * s**2)
            row_weights.append(weights)
        solution = _solve(np.vstack(rows), np.concatenate(targets), np.concatenate(row_weights))
        d1, d0 = solution[0], solution[1]
        weights = 1 / np.abs(s**2 + d1 * s + d0)
    if d0 <= 0:
        raise ParameterError(f"node responses give no resonance (d0 {d0:.4g})")
    denominator = s**2 + d1 * s + d0

    # Numerators with the denominator held
    def numerator(response, terms):
        basis = np.column_stack([np.ones(size), s] if terms == 2 else [np.ones(size)])
        target = response * denominator
        real = np.vstack([basis.real, basis.imag])
        coefficients, *_ = np.linalg.lstsq(real, np.concatenate([target.real, target.imag]), rcond=None)
        return coefficients

    p0, p1 = numerator(aa, 2)
    q0, q1 = numerator(bb, 2)
    (r0,) = numerator(ab, 1)
    (u0,) = numerator(ba, 1)
    if p1 <= 0 or q1 <= 0:
        raise ParameterError("node responses give a negative capacitance")

    # Convert from normalised frequency to SI
    capacitance_a = 1 / (p1 * w_ref)
    capacitance_b = 1 / (q1 * w_ref)
    rate_b = p0 / p1 * w_ref
    rate_a = q0 / q1 * w_ref
    drive_b = r0 * w_ref**2 * capacitance_a
    drive_a = u0 * w_ref**2 * capacitance_b

    # Hold the resonance to the shared denominator
    # The Gm cells' excess phase shows in the denominator's loss but in neither numerator, so the
    # loss left over is shared equally by the nodes and the gyrator product is scaled to match f0.
    loss_shift = (d1 * w_ref - (rate_a + rate_b)) / 2
    rate_a += loss_shift
    rate_b += loss_shift
    product = rate_a * rate_b - d0 * w_ref**2
    if product >= 0 or drive_a * drive_b >= 0:
        raise ParameterError("node responses do not form a gyrator")
    coupling_scale = np.sqrt(product / (drive_a * drive_b))
    drive_a *= coupling_scale
    drive_b *= coupling_scale

    # Input transconductance from the input's response at node B over the transfer from node A
    ratio = input_b / ab
    near = np.abs(frequency - np.sqrt(d0) * reference_hz) <= 0.05 * reference_hz
    if np.count_nonzero(near) < 3:
        near = np.ones(size, dtype=bool)
    gm_in = complex(np.mean(ratio[near]))

    # Residual of the whole model, relative to each response's peak
    model_denominator = denominator * w_ref**2
    sw = s * w_ref
    predicted = [
        (sw + rate_b) / (capacitance_a * model_denominator),
        drive_b / (capacitance_a * model_denominator),
        drive_a / (capacitance_b * model_denominator),
        (sw + rate_a) / (capacitance_b * model_denominator),
    ]
    residual = max(float(np.max(np.abs(p - r)) / np.max(np.abs(r))) for p, r in zip(predicted, (aa, ab, ba, bb)))

    w0 = np.sqrt(d0) * w_ref
    return NodeFit(
        capacitance_a_f=capacitance_a,
        capacitance_b_f=capacitance_b,
        conductance_a_s=rate_a * capacitance_a,
        conductance_b_s=rate_b * capacitance_b,
        gm_ab_s=drive_b * capacitance_b,
        gm_ba_s=drive_a * capacitance_a,
        gm_in_s=gm_in.real,
        gm_in_phase_deg=float(np.degrees(np.angle(gm_in))),
        f0_hz=float(w0 / (2 * np.pi)),
        q=float(w0 / (d1 * w_ref)),
        residual=residual,
        loss_shift_s=float(loss_shift * (capacitance_a + capacitance_b) / 2),
        coupling_scale=float(coupling_scale),
    )


def dac_output(means, delays, period_s):
    """One DAC output from its mean window charges and its switching delays.

    means holds the mean charge of the windows plus (+1 after +1), minus, rise (+1 after -1) and
    fall, each window one clock from the flip-flop's clock edge. delays holds the rise and fall
    switching times after that edge. A delayed ideal step of the steady currents explains part of
    each transition window; what is left is the transition's residual charge.
    """
    for name in ("plus", "minus", "rise", "fall"):
        if name not in means or not np.isfinite(means[name]):
            raise ParameterError(f"DAC window charge {name} is missing")
    for name in ("rise", "fall"):
        if name not in delays or not np.isfinite(delays[name]) or not 0 <= delays[name] < period_s / 2:
            raise ParameterError(f"DAC {name} delay is missing or outside the first half clock")
    plus = means["plus"] / period_s
    minus = means["minus"] / period_s
    rise_step = minus * delays["rise"] + plus * (period_s - delays["rise"])
    fall_step = plus * delays["fall"] + minus * (period_s - delays["fall"])
    return DacOutput(
        plus_a=plus,
        minus_a=minus,
        rise_delay_s=delays["rise"],
        fall_delay_s=delays["fall"],
        rise_residual_c=means["rise"] - rise_step,
        fall_residual_c=means["fall"] - fall_step,
    )


def dac_output_over_node(outputs):
    """One DAC output whose transition residuals follow the node, from runs at several node voltages.

    outputs maps each differential node voltage to the DacOutput measured there. The currents,
    delays and residuals come from the run nearest 0 V, and each residual's slope from the straight
    line through every level by least squares.
    """
    levels = sorted(outputs)
    if len(levels) < 2 or levels[0] == levels[-1]:
        raise ParameterError("DAC residuals need runs at two node voltages or more")
    volts = np.array(levels, dtype=float)
    slopes = {}
    for name in ("rise_residual_c", "fall_residual_c"):
        charge = np.array([getattr(outputs[level], name) for level in levels])
        if not np.all(np.isfinite(charge)):
            raise ParameterError(f"DAC {name} is not finite at every node voltage")
        slopes[name] = float(np.polyfit(volts, charge, 1)[0])
    return replace(outputs[min(levels, key=abs)], rise_residual_c_per_v=slopes["rise_residual_c"],
                   fall_residual_c_per_v=slopes["fall_residual_c"])


def _describing_weights(order):
    """Fundamental of (A cos t)^(2k+1) over A^(2k+1), for k = 1 to order."""
    return np.array([math.comb(2 * k + 1, k) / 4**k for k in range(1, order + 1)])


def loop_chord(volts_in, volts_out, current, amplitude_v):
    """Chord ratio of a Gm cell as the resonator drives it, from its dc transfer over input and output.

    current[j, i] is the differential output current at input volts_in[i] and output volts_out[j].
    In the loop the cell's output node swings a quarter period after its input, by as much, so the
    input A cos t meets the output A sin t. The ratio is the fundamental in phase with the input
    over that of the small-signal Gm at each amplitude.
    """
    volts_in = np.asarray(volts_in, dtype=float)
    volts_out = np.asarray(volts_out, dtype=float)
    current = np.asarray(current, dtype=float)
    amplitude_v = np.atleast_1d(np.asarray(amplitude_v, dtype=float))
    if (volts_in.ndim != 1 or volts_out.ndim != 1 or current.shape != (volts_out.size, volts_in.size)
            or volts_in.size < 9 or volts_out.size < 5):
        raise ParameterError("Gm transfer over input and output is missing or of the wrong shape")
    if not np.all(np.isfinite(current)) or np.any(np.diff(volts_in) <= 0) or np.any(np.diff(volts_out) <= 0):
        raise ParameterError("Gm transfer over input and output is garbled")
    reach = min(-volts_in[0], volts_in[-1], -volts_out[0], volts_out[-1])
    if np.any(amplitude_v <= 0) or np.any(amplitude_v > reach + 1e-12):
        raise ParameterError(f"amplitudes must lie inside the measured {reach:.3f} V")

    # Small-signal Gm at zero input and output
    middle = int(np.argmin(np.abs(volts_out)))
    near = np.argsort(np.abs(volts_in))[:5]
    slope = np.polyfit(volts_in[near], current[middle, near], 1)[0]
    if slope == 0:
        raise ParameterError("Gm cell has no gain at zero input")

    # Fundamental along the loop's circle, by bilinear interpolation on the grid
    angle = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    ratios = []
    for amplitude in amplitude_v:
        x = amplitude * np.cos(angle)
        y = amplitude * np.sin(angle)
        column = np.clip(np.searchsorted(volts_in, x) - 1, 0, volts_in.size - 2)
        row = np.clip(np.searchsorted(volts_out, y) - 1, 0, volts_out.size - 2)
        u = (x - volts_in[column]) / (volts_in[column + 1] - volts_in[column])
        w = (y - volts_out[row]) / (volts_out[row + 1] - volts_out[row])
        value = ((1 - u) * (1 - w) * current[row, column] + u * (1 - w) * current[row, column + 1]
                 + (1 - u) * w * current[row + 1, column] + u * w * current[row + 1, column + 1])
        fundamental = 2 * np.mean(value * np.cos(angle))
        ratios.append(fundamental / (slope * amplitude))
    return np.array(ratios)


def fit_loop_compression(amplitude_v, ratio, order=4):
    """Odd polynomial v (1 + c3 v^2 + ...) whose fundamental over a sine matches the measured chord ratios.

    Returns the coefficients and the largest error of the fitted ratio.
    """
    amplitude_v = np.asarray(amplitude_v, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if amplitude_v.shape != ratio.shape or amplitude_v.size < order + 2 or not np.all(np.isfinite(ratio)):
        raise ParameterError("chord ratios are missing or garbled")
    basis = np.column_stack([amplitude_v ** (2 * k) for k in range(1, order + 1)]) * _describing_weights(order)
    coefficients, *_ = np.linalg.lstsq(basis, ratio - 1, rcond=None)
    error = float(np.max(np.abs(1 + basis @ coefficients - ratio)))
    return tuple(float(value) for value in coefficients), error


def describing_ratio(coefficients, amplitude_v):
    """Fundamental over a sine of amplitude A of the odd polynomial, over A."""
    amplitude_v = np.asarray(amplitude_v, dtype=float)
    weights = _describing_weights(len(coefficients))
    return 1 + sum(c * w * amplitude_v ** (2 * k) for k, (c, w) in enumerate(zip(coefficients, weights), start=1))


def _capacitance_weights(order):
    """Fundamental of c(v) dv/dt for v = A sin t and c(v) = v^2k, over A^2k times that of a unit capacitance."""
    return _describing_weights(order) / np.array([2 * k + 1 for k in range(1, order + 1)])


def fundamental(time_s, signal, frequency_hz, periods):
    """Parts of signal along cos and sin of 2 pi f t over the last whole periods of the record."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = time_s[-1]
    start = stop - periods / frequency_hz
    if start < time_s[0] or time_s.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise ParameterError("record is shorter than the periods asked for, or garbled")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    values = np.interp(grid, time_s, signal)
    angle = 2 * np.pi * frequency_hz * grid
    return 2 * np.mean(values * np.cos(angle)), 2 * np.mean(values * np.sin(angle))


def fit_swing_capacitance(amplitude_v, excess, order=2):
    """Even polynomial c(v) = C (1 + s2 v^2 + ...) whose effective value over a sine matches the measured excess.

    excess[i] is the node's effective capacitance at amplitude_v[i] over its small-signal value, less
    one. The smallest amplitude is the reference, so only the rise from it is fitted. Returns the
    coefficients and the largest error of the fitted excess.
    """
    amplitude_v = np.asarray(amplitude_v, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if amplitude_v.shape != excess.shape or amplitude_v.size < order + 1 or not np.all(np.isfinite(excess)):
        raise ParameterError("swing capacitance readings are missing or garbled")
    if np.any(amplitude_v <= 0) or np.any(np.diff(amplitude_v) <= 0):
        raise ParameterError("swing amplitudes must rise from above zero")
    basis = np.column_stack([amplitude_v ** (2 * k) for k in range(1, order + 1)]) * _capacitance_weights(order)
    rise = basis[1:] - basis[0]
    coefficients, *_ = np.linalg.lstsq(rise, excess[1:] - excess[0], rcond=None)
    error = float(np.max(np.abs(rise @ coefficients - (excess[1:] - excess[0]))))
    return tuple(float(value) for value in coefficients), error


def effective_capacitance(coefficients, amplitude_v):
    """Effective capacitance over a sine of amplitude A, over the small-signal value."""
    amplitude_v = np.asarray(amplitude_v, dtype=float)
    weights = _capacitance_weights(len(coefficients))
    return 1 + sum(c * w * amplitude_v ** (2 * k) for k, (c, w) in enumerate(zip(coefficients, weights), start=1))
