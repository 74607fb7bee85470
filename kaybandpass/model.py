"""Time-domain model of the band-pass loop"""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from kaybandpass import spectrum

CLOCK_HZ = 42.8e6
F0_HZ = 10.7e6
CHANNEL_HZ = 200e3
RECORD = 65536
SUBSTEPS = 8


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class DacOutput:
    """One DAC output as a delayed NRZ pulse.

    Each symbol drives a steady current, and the switch to a new symbol comes a delay after the
    flip-flop's clock edge. A transition can leave a charge of its own beyond that delayed step
    (charge injection, the tail node's dip), which the model adds at the switching instant. That
    charge can follow the differential voltage of the node that the output drives, by a slope in
    coulombs per volt.
    """

    plus_a: float
    minus_a: float
    rise_delay_s: float
    fall_delay_s: float
    rise_residual_c: float
    fall_residual_c: float
    rise_residual_c_per_v: float = 0.0
    fall_residual_c_per_v: float = 0.0

    def current(self, symbol):
        return self.plus_a if symbol > 0 else self.minus_a

    def residual(self, rising, node_v):
        if rising:
            return self.rise_residual_c + self.rise_residual_c_per_v * node_v
        return self.fall_residual_c + self.fall_residual_c_per_v * node_v


@dataclass(frozen=True)
class Parameters:
    """Loop parameters in SI units; node voltages and currents are differential."""

    capacitance_a_f: float
    capacitance_b_f: float
    conductance_a_s: float
    conductance_b_s: float
    gm_ab_s: float
    gm_ba_s: float
    gm_in_s: float
    compression: tuple
    compression_limit_v: float
    offset_v: float
    hysteresis_v: float
    dac_a: DacOutput
    dac_b: DacOutput
    clock_lead_s: float
    noise_v_per_rthz: float
    clock_hz: float = CLOCK_HZ
    swing_capacitance_a: tuple = ()
    swing_capacitance_b: tuple = ()

    # The resonance that these parameters give
    @property
    def w0(self):
        return math.sqrt(self._d0())

    @property
    def f0_hz(self):
        return self.w0 / (2 * math.pi)

    @property
    def q(self):
        loss = self._d1()
        return math.inf if loss == 0 else self.w0 / loss

    def _d0(self):
        ga = self.conductance_a_s / self.capacitance_a_f
        gb = self.conductance_b_s / self.capacitance_b_f
        return ga * gb - (self.gm_ab_s / self.capacitance_b_f) * (self.gm_ba_s / self.capacitance_a_f)

    def _d1(self):
        return self.conductance_a_s / self.capacitance_a_f + self.conductance_b_s / self.capacitance_b_f

    def switching_s(self, output, rising):
        """Time from the comparator's sampling edge to the output's switching, less one clock."""
        dac = self.dac_a if output == "a" else self.dac_b
        return (dac.rise_delay_s if rising else dac.fall_delay_s) - self.clock_lead_s

    def full_scale_v(self):
        """Peak differential input for a bit-stream tone of amplitude 1: (4/pi) I_DAC,A / Gm_in."""
        unit = (self.dac_a.plus_a - self.dac_a.minus_a) / 2
        return 4 / math.pi * unit / self.gm_in_s

    def check(self):
        """Refuse a parameter set that is missing, not finite or cannot describe this loop."""
        values = self.flat()
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise ParameterError(f"parameters not finite: {', '.join(bad)}")
        for name in ("capacitance_a_f", "capacitance_b_f", "clock_hz", "compression_limit_v"):
            if values[name] <= 0:
                raise ParameterError(f"{name} must be positive, not {values[name]:.4g}")
        if self.noise_v_per_rthz < 0:
            raise ParameterError("noise density must not be negative")
        if self.gm_in_s == 0:
            raise ParameterError("Gm_in is zero")
        if self.gm_ab_s * self.gm_ba_s >= 0:
            raise ParameterError(f"Gm_AB {self.gm_ab_s:.4g} S and Gm_BA {self.gm_ba_s:.4g} S do not form a gyrator")
        if self._d0() <= 0 or self._d1() < 0:
            raise ParameterError(f"resonator is not a stable resonance (f0 term {self._d0():.4g}, loss {self._d1():.4g})")
        period = 1 / self.clock_hz
        for output in ("a", "b"):
            dac = self.dac_a if output == "a" else self.dac_b
            if dac.plus_a == dac.minus_a:
                raise ParameterError(f"DAC output {output.upper()} has equal symbols")
            for rising in (True, False):
                switching = self.switching_s(output, rising)
                if not 0 <= switching < period / 2:
                    raise ParameterError(f"DAC output {output.upper()} switches {switching * 1e9:.3f} ns after "
                                         "the sampling edge, outside the first half clock")
        slope = np.diff(self.chord(np.linspace(0, self.compression_limit_v, 64)))
        if np.any(slope <= 0):
            raise ParameterError("compression curve is not monotonic up to its limit")
        for node in ("a", "b"):
            if np.any(self.capacitance_ratio(node, np.linspace(0, self.compression_limit_v, 64)) <= 0):
                raise ParameterError(f"node {node.upper()} capacitance does not stay positive up to the limit")
        return self

    def chord(self, volts):
        """Gm cell output over its small-signal Gm, in volts, from the measured chord curve.

        Past the limit of the measured curve the chord ratio is held at its value there.
        """
        volts = np.asarray(volts, dtype=float)
        limited = np.clip(volts, -self.compression_limit_v, self.compression_limit_v)
        square = limited * limited
        factor = np.ones_like(square)
        for order, coefficient in enumerate(self.compression, start=1):
            factor = factor + coefficient * square**order
        return volts * factor

    def capacitance_ratio(self, node, volts):
        """Node capacitance at a differential node voltage over its small-signal value.

        The capacitance is incremental, i = C(v) dv/dt, and is held at its value at the limit beyond it.
        """
        coefficients = self.swing_capacitance_a if node == "a" else self.swing_capacitance_b
        limited = np.clip(np.asarray(volts, dtype=float), -self.compression_limit_v, self.compression_limit_v)
        square = limited * limited
        ratio = np.ones_like(square)
        for order, coefficient in enumerate(coefficients, start=1):
            ratio = ratio + coefficient * square**order
        return ratio

    def flat(self):
        values = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, DacOutput):
                for part in fields(value):
                    values[f"{item.name}_{part.name}"] = float(getattr(value, part.name))
            elif item.name == "compression":
                for order, coefficient in enumerate(value, start=1):
                    values[f"compression_{2 * order + 1}"] = float(coefficient)
            elif item.name.startswith("swing_capacitance"):
                for order, coefficient in enumerate(value, start=1):
                    values[f"{item.name}_{2 * order}"] = float(coefficient)
            else:
                values[item.name] = float(value)
        return values

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        try:
            data["dac_a"] = DacOutput(**data["dac_a"])
            data["dac_b"] = DacOutput(**data["dac_b"])
            data["compression"] = tuple(data["compression"])
            for node in ("a", "b"):
                data[f"swing_capacitance_{node}"] = tuple(data.get(f"swing_capacitance_{node}", ()))
            return cls(**data).check()
        except (KeyError, TypeError) as error:
            raise ParameterError(f"parameter file is incomplete: {error}") from error


# Units for the printed parameter list
UNITS = {"_c_per_v": "C/V", "_f": "F", "_s": "s", "_a": "A", "_c": "C", "_v": "V", "_hz": "Hz", "_rthz": "V/sqrt(Hz)"}


def unit_of(name):
    if name.startswith(("conductance", "gm_")):
        return "S"
    if name.startswith("compression_") and name.rsplit("_", 1)[1].isdigit():
        return "1/V^" + str(int(name.rsplit("_", 1)[1]) - 1)
    if name.startswith("swing_capacitance_") and name.rsplit("_", 1)[1].isdigit():
        return "1/V^" + name.rsplit("_", 1)[1]
    for suffix, unit in sorted(UNITS.items(), key=lambda item: -len(item[0])):
        if name.endswith(suffix):
            return unit
    return ""


def ideal(q=math.inf, f0_error=0.0, gm_s=100e-6, dac_a=10e-6, clock_hz=CLOCK_HZ):
    """The architecture's ideal loop: C = Gm / w0 on both nodes, equal DAC weights, one clock of delay."""
    w0 = 2 * math.pi * clock_hz / 4
    capacitance = gm_s / w0
    gm = gm_s * (1 + f0_error)
    loss = 0.0 if math.isinf(q) else w0 * (1 + f0_error) * capacitance / q
    output = DacOutput(dac_a, -dac_a, 0.0, 0.0, 0.0, 0.0)
    return Parameters(
        capacitance_a_f=capacitance, capacitance_b_f=capacitance,
        conductance_a_s=0.0, conductance_b_s=loss,
        gm_ab_s=gm, gm_ba_s=-gm, gm_in_s=gm_s,
        compression=(), compression_limit_v=10.0,
        offset_v=0.0, hysteresis_v=0.0,
        dac_a=output, dac_b=output,
        clock_lead_s=0.0, noise_v_per_rthz=0.0, clock_hz=clock_hz,
    ).check()


@dataclass
class Run:
    decisions: np.ndarray
    node_a_peak_v: float
    node_b_peak_v: float


def run(parameters, amplitude_v, frequency_hz, clocks, start_s=0.0, phase_rad=0.0, seed=1, substeps=SUBSTEPS):
    """Integrate the loop from rest and return one decision a clock.

    Clock k samples node B at start_s + k T. Decision k reaches the DAC outputs in clock k + 1, a
    switching time after its start. The input is amplitude_v sin(2 pi f t + phase) plus the input-
    referred noise, held over each integration step.
    """
    p = parameters.check()
    period = 1 / p.clock_hz
    ca, cb = p.capacitance_a_f, p.capacitance_b_f
    ga, gb = p.conductance_a_s, p.conductance_b_s
    gab, gba, gin = p.gm_ab_s, p.gm_ba_s, p.gm_in_s
    coefficients = list(p.compression)
    limit = p.compression_limit_v
    omega = 2 * math.pi * frequency_hz
    dacs = (p.dac_a, p.dac_b)
    switching = {(output, rising): p.switching_s(output, rising) for output in ("a", "b") for rising in (True, False)}

    # Seeded input noise, one draw an integration step
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal(clocks * (substeps + 2)).tolist() if p.noise_v_per_rthz > 0 else None
    density = p.noise_v_per_rthz

    # Hold the chord ratio past the limit of the measured curve
    edge_ratio = float(p.chord(limit)) / limit

    def chord(v):
        if v > limit or v < -limit:
            return v * edge_ratio
        square = v * v
        factor, power = 1.0, 1.0
        for coefficient in coefficients:
            power *= square
            factor += coefficient * power
        return v * factor

    # Hold each node's capacitance past the same limit
    limit_square = limit * limit
    swing_a = tuple(reversed(p.swing_capacitance_a))
    swing_b = tuple(reversed(p.swing_capacitance_b))

    def capacitance(v, nominal, swing):
        square = min(v * v, limit_square)
        factor = 0.0
        for coefficient in swing:
            factor = (factor + coefficient) * square
        return nominal * (1.0 + factor)

    def derivative(t, xa, xb, noise, ia, ib):
        vin = amplitude_v * math.sin(omega * t + phase_rad) + noise
        dxa = (gin * chord(vin) + gba * chord(xb) - ga * xa + ia) / capacitance(xa, ca, swing_a)
        dxb = (gab * chord(xa) - gb * xb + ib) / capacitance(xb, cb, swing_b)
        return dxa, dxb

    def integrate(t, xa, xb, span, steps, ia, ib, draw_index):
        h = span / steps
        for step in range(steps):
            noise = 0.0
            if draws is not None:
                noise = density * draws[draw_index] / math.sqrt(2 * h)
                draw_index += 1
            k1a, k1b = derivative(t, xa, xb, noise, ia, ib)
            k2a, k2b = derivative(t + h / 2, xa + h / 2 * k1a, xb + h / 2 * k1b, noise, ia, ib)
            k3a, k3b = derivative(t + h / 2, xa + h / 2 * k2a, xb + h / 2 * k2b, noise, ia, ib)
            k4a, k4b = derivative(t + h, xa + h * k3a, xb + h * k3b, noise, ia, ib)
            xa += h / 6 * (k1a + 2 * k2a + 2 * k3a + k4a)
            xb += h / 6 * (k1b + 2 * k2b + 2 * k3b + k4b)
            t += h
        return xa, xb, draw_index

    # Start at rest, with the DAC holding the -1 symbol that power-down leaves
    xa = xb = 0.0
    held = (-1, -1)
    previous = -1
    pending = -1
    decisions = np.empty(clocks)
    peak_a = peak_b = 0.0
    draw_index = 0
    for k in range(clocks):
        t = start_s + k * period

        # Sample node B against the offset, with hysteresis towards the last decision
        threshold = p.offset_v - p.hysteresis_v / 2 * previous
        decision = 1 if xb > threshold else -1
        decisions[k] = decision
        peak_a = max(peak_a, abs(xa))
        peak_b = max(peak_b, abs(xb))

        # Switch each output to the last clock's decision partway through this one
        elapsed = 0.0
        events = []
        for index, output in enumerate(("a", "b")):
            if pending != held[index]:
                events.append((switching[(output, pending > 0)], index))
        events.sort()
        currents = [dacs[0].current(held[0]), dacs[1].current(held[1])]
        state = list(held)
        for instant, index in events:
            if instant > elapsed:
                xa, xb, draw_index = integrate(t + elapsed, xa, xb, instant - elapsed, 1, currents[0], currents[1],
                                               draw_index)
                elapsed = instant
            dac = dacs[index]
            if index == 0:
                xa += dac.residual(pending > 0, xa) / capacitance(xa, ca, swing_a)
            else:
                xb += dac.residual(pending > 0, xb) / capacitance(xb, cb, swing_b)
            state[index] = pending
            currents[index] = dac.current(pending)
        xa, xb, draw_index = integrate(t + elapsed, xa, xb, period - elapsed, substeps, currents[0], currents[1],
                                       draw_index)
        held = tuple(state)
        previous = decision
        pending = decision
        if not (math.isfinite(xa) and math.isfinite(xb)):
            raise FloatingPointError(f"loop state not finite at clock {k}")
    return Run(decisions=decisions, node_a_peak_v=peak_a, node_b_peak_v=peak_b)


def rest_point(parameters, current_a=0.0, current_b=0.0, iterations=50):
    """Node voltages at which steady currents into the nodes are balanced, by Newton steps."""
    p = parameters
    state = np.array([-current_b / p.gm_ab_s, -current_a / p.gm_ba_s])
    for _ in range(iterations):
        node_a, node_b = state
        residual = np.array([p.gm_ba_s * float(p.chord(node_b)) - p.conductance_a_s * node_a + current_a,
                             p.gm_ab_s * float(p.chord(node_a)) - p.conductance_b_s * node_b + current_b])
        delta = 1e-6
        slope_a = (float(p.chord(node_a + delta)) - float(p.chord(node_a - delta))) / (2 * delta)
        slope_b = (float(p.chord(node_b + delta)) - float(p.chord(node_b - delta))) / (2 * delta)
        jacobian = np.array([[-p.conductance_a_s, p.gm_ba_s * slope_b], [p.gm_ab_s * slope_a, -p.conductance_b_s]])
        step = np.linalg.solve(jacobian, residual)
        state = state - step
        if np.max(np.abs(step)) < 1e-12:
            return state
    raise ParameterError("node rest point did not converge")


def ringing(parameters, start_v, duration_s, current_a=0.0, current_b=0.0, steps_per_clock=32):
    """Node B of the two nodes ringing freely from start_v about their rest point under steady node currents.

    The node fit is taken at that rest point, so the curves are referred to it: each Gm and each node
    capacitance keeps its fitted value there, and only the change along the curve is added.
    """
    p = parameters
    step = 1 / (p.clock_hz * steps_per_clock)
    rest = rest_point(p, current_a, current_b)
    delta = 1e-6
    chord_at = [float(p.chord(volts)) for volts in rest]
    slope_at = [(float(p.chord(volts + delta)) - float(p.chord(volts - delta))) / (2 * delta) for volts in rest]
    ratio_at = [float(p.capacitance_ratio(node, volts)) for node, volts in zip("ab", rest)]

    def gain(index, change):
        return (float(p.chord(rest[index] + change)) - chord_at[index]) / slope_at[index]

    def capacitance(index, change):
        nominal = p.capacitance_a_f if index == 0 else p.capacitance_b_f
        return nominal * float(p.capacitance_ratio("ab"[index], rest[index] + change)) / ratio_at[index]

    def slope(state):
        node_a, node_b = state
        return np.array([(p.gm_ba_s * gain(1, node_b) - p.conductance_a_s * node_a) / capacitance(0, node_a),
                         (p.gm_ab_s * gain(0, node_a) - p.conductance_b_s * node_b) / capacitance(1, node_b)])

    # Start on node A, a quarter period before node B peaks
    ratio = math.sqrt(abs(p.gm_ba_s / p.capacitance_a_f) / abs(p.gm_ab_s / p.capacitance_b_f))
    state = np.array([start_v * ratio, 0.0])
    count = int(duration_s / step)
    signal = np.empty(count)
    for n in range(count):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        signal[n] = state[1]
    return step * np.arange(1, count + 1), signal


def tone_frequency(record, offset_bins):
    """A coherent tone offset_bins above fs/4 on a record of this length."""
    return (record // 4 + offset_bins) * CLOCK_HZ / record


def sndr(parameters, level_dbfs=-3.0, record=RECORD, offset_bins=37, settle=64, seed=1):
    """SNDR in the 200 kHz channel and the tone in dBFS, read at the bit stream."""
    frequency = tone_frequency(record, offset_bins)
    amplitude = parameters.full_scale_v() * 10 ** (level_dbfs / 20)
    result = run(parameters, amplitude, frequency, settle + record, seed=seed)
    bits = result.decisions[settle:]
    return spectrum.sndr(bits, parameters.clock_hz, frequency, F0_HZ, CHANNEL_HZ), result


def delay_weights(excess_s, clock_hz=CLOCK_HZ):
    """DAC weights of outputs A and B, over their values at no excess delay, for an NRZ pulse late by excess_s.

    The lossless resonator at fs/4 must answer a symbol with node-B samples of 1 and 0 at two and
    three clocks, as the z^-2 / (1 + z^-2) prototype does. With z = v_A + j v_B, a current into
    node A adds to the real part and one into node B to the imaginary part.
    """
    period = 1 / clock_hz
    omega = math.pi / 2 / period
    if not 0 <= excess_s < period / 2:
        raise ParameterError("excess delay must lie in the first half clock")

    def sample(clock, current, excess):
        start, stop, at = period + excess, 2 * period + excess, clock * period
        if at <= start:
            return 0.0
        end = min(at, stop)
        state = current * (np.exp(1j * omega * (end - start)) - 1) / (1j * omega)
        return float((state * np.exp(1j * omega * (at - end))).imag)

    def solve(excess):
        matrix = np.array([[sample(clock, current, excess) for current in (1, 1j)] for clock in (2, 3)])
        return np.linalg.solve(matrix, [1.0, 0.0])

    weights = solve(excess_s) / solve(0.0)
    return float(weights[0]), float(weights[1])
