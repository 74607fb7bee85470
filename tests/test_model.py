# Loop model tests

import dataclasses
import json
import math

import numpy as np
import pytest

from kaybandpass import model, parameters, spectrum

FS = model.CLOCK_HZ
SHORT_RECORD = 16384


def figure(values, record=model.RECORD, level=-3.0, seed=1):
    found, _ = model.sndr(values, level, record=record, seed=seed)
    return found.sndr_db


def prototype_sndr(level_dbfs, record, offset_bins, settle=64):
    # Discrete-time prototype H = z^-2 / (1 + z^-2) with one-bit feedback, NTF = 1 + z^-2
    frequency = model.tone_frequency(record, offset_bins)
    n = np.arange(record + settle)
    u = 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * frequency / FS * n)
    x = np.zeros(n.size)
    y = -np.ones(n.size)
    for k in range(2, n.size):
        x[k] = -x[k - 2] + u[k - 2] + y[k - 2]
        y[k] = 1.0 if x[k] > 0 else -1.0
    return spectrum.sndr(y[settle:], FS, frequency, model.F0_HZ, model.CHANNEL_HZ).sndr_db


def test_ideal_loop_matches_its_discrete_prototype():
    # Impulse invariance: the continuous loop with one clock of delay shapes like 1 + z^-2.
    # A lossless loop's figure moves by a few dB with the tone, so compare the mean over five tones.
    offsets = (2, 9, 15, 25, 32)
    continuous = [model.sndr(model.ideal(), -3.0, record=SHORT_RECORD, offset_bins=offset)[0].sndr_db
                  for offset in offsets]
    discrete = [prototype_sndr(-3.0, SHORT_RECORD, offset) for offset in offsets]
    print("continuous " + " ".join(f"{value:.2f}" for value in continuous))
    print("discrete   " + " ".join(f"{value:.2f}" for value in discrete))
    assert np.mean(continuous) == pytest.approx(np.mean(discrete), abs=1.0)


def test_ideal_tone_reads_minus_three_dbfs():
    found, run = model.sndr(model.ideal(q=120), -3.0)
    print(f"tone {found.tone_dbfs:.3f} dBFS, node peaks {run.node_a_peak_v:.3f} and {run.node_b_peak_v:.3f} V")
    assert found.tone_dbfs == pytest.approx(-3.0, abs=0.3)


@pytest.mark.xfail(reason="listed miss: the model and its discrete prototype both read 58.9 to 61.9 dB over "
                          "tone offsets of 5 to 129 bins, against the architecture's 56.8 dB with infinite Q "
                          "(doc/notes/model-ideal-figures.md)", strict=False)
def test_architecture_figure_infinite_q():
    value = figure(model.ideal())
    print(f"infinite Q: {value:.2f} dB against 56.8 dB")
    assert value == pytest.approx(56.8, abs=1.0)


@pytest.mark.xfail(reason="listed miss: 54.6 dB against the architecture's 53.5 dB at this tone "
                          "(doc/notes/model-ideal-figures.md)", strict=False)
def test_architecture_figure_q120_f0_low():
    value = figure(model.ideal(q=120, f0_error=-0.0085))
    print(f"Q 120, f0 0.85% low: {value:.2f} dB against 53.5 dB")
    assert value == pytest.approx(53.5, abs=1.0)


def test_architecture_figure_q120():
    value = figure(model.ideal(q=120))
    print(f"Q 120: {value:.2f} dB against 58.7 dB")
    assert value == pytest.approx(58.7, abs=1.0)


def test_lower_q_costs_about_what_the_architecture_says():
    # Q 120 to 60 with f0 0.85% low: 53.5 to 51.2 dB in the architecture's loop
    high = figure(model.ideal(q=120, f0_error=-0.0085))
    low = figure(model.ideal(q=60, f0_error=-0.0085))
    print(f"Q 120 {high:.2f} dB, Q 60 {low:.2f} dB")
    assert 1.0 <= high - low <= 4.0


def test_f0_error_costs_noise_shaping():
    # A notch 107 kHz off the channel's centre lifts first-order shaped noise about 4.4 times
    centred = figure(model.ideal(q=120), record=SHORT_RECORD)
    off = figure(model.ideal(q=120, f0_error=0.01), record=SHORT_RECORD)
    print(f"f0 centred {centred:.2f} dB, 1% high {off:.2f} dB")
    assert 3.0 <= centred - off <= 10.0


def test_weaker_dac_output_costs_snr():
    base = model.ideal(q=120)
    weak = dataclasses.replace(base.dac_b, plus_a=base.dac_b.plus_a * 0.95, minus_a=base.dac_b.minus_a * 0.95)
    before = figure(base, record=SHORT_RECORD)
    after = figure(dataclasses.replace(base, dac_b=weak), record=SHORT_RECORD)
    print(f"equal outputs {before:.2f} dB, output B 5% weaker {after:.2f} dB")
    assert 0.3 <= before - after <= 12.0


def test_comparator_offset_does_not_help():
    base = model.ideal(q=120)
    before = figure(base, record=SHORT_RECORD)
    after = figure(dataclasses.replace(base, offset_v=0.05, hysteresis_v=0.01), record=SHORT_RECORD)
    print(f"no offset {before:.2f} dB, 50 mV offset and 10 mV hysteresis {after:.2f} dB")
    assert after <= before + 0.5


def test_inverted_dac_output_breaks_the_loop():
    base = model.ideal(q=120)
    flipped = dataclasses.replace(base.dac_a, plus_a=base.dac_a.minus_a, minus_a=base.dac_a.plus_a)
    value = figure(dataclasses.replace(base, dac_a=flipped), record=SHORT_RECORD)
    print(f"output A inverted: {value:.2f} dB")
    assert value < 45


def test_noise_adds_at_its_density():
    # Input noise for 50 dB SNR in the channel, on top of about 58.7 dB of shaped quantisation noise
    base = model.ideal(q=120)
    amplitude = base.full_scale_v() * 10 ** (-3 / 20)
    density = math.sqrt(amplitude**2 / 2 / 10**5 / model.CHANNEL_HZ)
    quiet = figure(base)
    noisy = figure(dataclasses.replace(base, noise_v_per_rthz=density))
    expected = -10 * math.log10(10**-5 + 10 ** (-quiet / 10))
    print(f"noise-free {quiet:.2f} dB, with noise {noisy:.2f} dB, expected {expected:.2f} dB")
    assert noisy == pytest.approx(expected, abs=1.0)


def test_excess_delay_is_carried():
    base = model.ideal(q=120)
    late = dataclasses.replace(base.dac_a, rise_delay_s=5e-9, fall_delay_s=5e-9)
    later = dataclasses.replace(base, dac_a=late, dac_b=late)
    before = figure(base, record=SHORT_RECORD)
    after = figure(later, record=SHORT_RECORD)
    print(f"no excess delay {before:.2f} dB, 0.21 T {after:.2f} dB")
    assert after < before - 1.0


def test_parameters_round_trip_through_json():
    base = model.ideal(q=120)
    assert model.Parameters.from_json(base.to_json()) == base


def test_missing_parameter_fails():
    data = json.loads(model.ideal(q=120).to_json())
    del data["gm_in_s"]
    with pytest.raises(model.ParameterError):
        model.Parameters.from_json(json.dumps(data))


@pytest.mark.parametrize("change", [
    {"capacitance_a_f": float("nan")},
    {"capacitance_b_f": -1e-12},
    {"gm_ba_s": 1e-4},
    {"gm_in_s": 0.0},
    {"noise_v_per_rthz": -1e-9},
    {"clock_lead_s": 1e-9},
    {"conductance_b_s": -1e-3},
    {"compression": (-10.0,)},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(model.ParameterError):
        dataclasses.replace(model.ideal(q=120), **change).check()


def two_node_responses(values, frequency):
    s = 2j * np.pi * frequency
    ra = values.conductance_a_s / values.capacitance_a_f
    rb = values.conductance_b_s / values.capacitance_b_f
    m12 = values.gm_ba_s / values.capacitance_a_f
    m21 = values.gm_ab_s / values.capacitance_b_f
    d = s**2 + (ra + rb) * s + ra * rb - m12 * m21
    into_a = ((s + rb) / (values.capacitance_a_f * d), m21 / (values.capacitance_a_f * d))
    into_b = (m12 / (values.capacitance_b_f * d), (s + ra) / (values.capacitance_b_f * d))
    from_input = (values.gm_in_s * into_a[0], values.gm_in_s * into_a[1])
    return into_a, into_b, from_input


def test_node_fit_recovers_unequal_nodes():
    truth = dataclasses.replace(model.ideal(q=90, f0_error=-0.02), capacitance_a_f=1.62e-12, conductance_a_s=3e-7,
                                gm_ab_s=1.08e-4, gm_ba_s=-0.93e-4, gm_in_s=1.04e-4)
    frequency = np.linspace(9.4e6, 12e6, 49)
    fit = parameters.fit_nodes(frequency, *two_node_responses(truth, frequency))
    print(f"fit f0 {fit.f0_hz / 1e6:.4f} MHz, Q {fit.q:.2f}; truth {truth.f0_hz / 1e6:.4f} MHz, Q {truth.q:.2f}")
    assert fit.capacitance_a_f == pytest.approx(1.62e-12, rel=1e-6)
    assert fit.capacitance_b_f == pytest.approx(truth.capacitance_b_f, rel=1e-6)
    assert fit.gm_ab_s == pytest.approx(1.08e-4, rel=1e-6)
    assert fit.gm_ba_s == pytest.approx(-0.93e-4, rel=1e-6)
    assert fit.conductance_a_s == pytest.approx(3e-7, rel=1e-4)
    assert fit.conductance_b_s == pytest.approx(truth.conductance_b_s, rel=1e-4)
    assert fit.gm_in_s == pytest.approx(1.04e-4, rel=1e-6)
    assert fit.q == pytest.approx(truth.q, rel=1e-4)


def test_node_fit_refuses_garbled_responses():
    truth = model.ideal(q=90)
    frequency = np.linspace(9.4e6, 12e6, 49)
    into_a, into_b, from_input = two_node_responses(truth, frequency)
    broken = (into_a[0].copy(), into_a[1])
    broken[0][7] = np.nan
    with pytest.raises(model.ParameterError):
        parameters.fit_nodes(frequency, broken, into_b, from_input)
    with pytest.raises(model.ParameterError):
        parameters.fit_nodes(frequency[:20], into_a, into_b, from_input)


def test_dac_output_splits_delay_from_residual():
    period = 1 / FS
    plus, minus, delay = 10e-6, -10e-6, 0.5e-9
    residual = 2e-17
    means = {
        "plus": plus * period,
        "minus": minus * period,
        "rise": minus * delay + plus * (period - delay) + residual,
        "fall": plus * delay + minus * (period - delay),
    }
    output = parameters.dac_output(means, {"rise": delay, "fall": delay}, period)
    assert output.plus_a == pytest.approx(plus)
    assert output.minus_a == pytest.approx(minus)
    assert output.rise_residual_c == pytest.approx(residual, rel=1e-6)
    assert output.fall_residual_c == pytest.approx(0.0, abs=1e-22)
    with pytest.raises(model.ParameterError):
        parameters.dac_output({"plus": 1e-13, "minus": -1e-13, "rise": 0.0}, {"rise": delay, "fall": delay}, period)
    with pytest.raises(model.ParameterError):
        parameters.dac_output(means, {"rise": delay, "fall": period}, period)


def test_delay_weights_match_the_architecture():
    # At an excess delay of 0.02 T the weights become 0.984 and 1.048 of nominal
    a, b = model.delay_weights(0.02 / FS)
    assert a == pytest.approx(0.984, abs=0.001)
    assert b == pytest.approx(1.048, abs=0.001)
    assert model.delay_weights(0.0) == pytest.approx((1.0, 1.0))
    with pytest.raises(model.ParameterError):
        model.delay_weights(-1e-9)


# DAC charge that follows the node
def image_dbc(parameters, record=32768):
    frequency = model.tone_frequency(record, 8)
    amplitude = parameters.full_scale_v() * 10 ** (-3 / 20)
    bits = model.run(parameters, amplitude, frequency, 64 + record).decisions[64:]
    tone = spectrum.fit_tone(bits, parameters.clock_hz, frequency)
    image = spectrum.fit_tone(bits, parameters.clock_hz, 2 * model.F0_HZ - frequency)
    return 20 * np.log10(image.amplitude / tone.amplitude)


def test_charge_that_follows_the_node_makes_an_image():
    ideal = model.ideal(q=120)
    # 2% of a symbol at the node peak of about 0.46 V, the same sign on both edges
    slope = -0.02 * 10e-6 / model.CLOCK_HZ / 0.46
    leaky = dataclasses.replace(ideal.dac_a, rise_residual_c_per_v=slope, fall_residual_c_per_v=slope)
    plain = image_dbc(ideal)
    mixed = image_dbc(dataclasses.replace(ideal, dac_a=leaky, dac_b=leaky))
    assert mixed > plain + 6


def test_residual_slope_names_its_unit():
    assert model.unit_of("dac_a_rise_residual_c_per_v") == "C/V"


def test_old_parameter_files_read_without_the_slopes():
    data = json.loads(model.ideal().to_json())
    for output in ("dac_a", "dac_b"):
        del data[output]["rise_residual_c_per_v"], data[output]["fall_residual_c_per_v"]
    assert model.Parameters.from_json(json.dumps(data)).dac_a.rise_residual_c_per_v == 0.0


def dac_at(rise, fall):
    return model.DacOutput(10e-6, -10e-6, 0.4e-9, 0.4e-9, rise, fall)


def test_dac_residual_slope_from_node_runs():
    runs = {-0.5: dac_at(1e-16, -2e-16), 0.0: dac_at(2e-16, -2e-16), 0.5: dac_at(3e-16, -2e-16)}
    output = parameters.dac_output_over_node(runs)
    assert output.rise_residual_c == pytest.approx(2e-16)
    assert output.rise_residual_c_per_v == pytest.approx(2e-16)
    assert output.fall_residual_c_per_v == pytest.approx(0.0, abs=1e-24)
    assert output.residual(True, -0.5) == pytest.approx(1e-16)


def test_dac_residual_slope_keeps_its_sign_in_either_order():
    rising = parameters.dac_output_over_node({-0.5: dac_at(0, 4e-16), 0.5: dac_at(0, -4e-16)})
    falling = parameters.dac_output_over_node({0.5: dac_at(0, 4e-16), -0.5: dac_at(0, -4e-16)})
    assert rising.fall_residual_c_per_v == pytest.approx(-8e-16)
    assert falling.fall_residual_c_per_v == pytest.approx(8e-16)


def test_dac_residual_slope_needs_two_levels():
    with pytest.raises(model.ParameterError):
        parameters.dac_output_over_node({0.0: dac_at(1e-16, 1e-16)})
    with pytest.raises(model.ParameterError):
        parameters.dac_output_over_node({-0.5: dac_at(float("nan"), 0), 0.5: dac_at(0, 0)})


# Chord curve as the loop drives the cell
def cubic_cell(volts_in, volts_out, c3=0.1, gm=1e-4, output_s=1e-6):
    x, y = np.meshgrid(volts_in, volts_out)
    return gm * x * (1 + c3 * x * x) - output_s * y


def test_loop_chord_of_a_cubic_cell():
    # The fundamental of v + c v^3 over A cos t is A (1 + 3/4 c A^2), and the output term lies in quadrature
    volts_in = np.linspace(-0.6, 0.6, 121)
    volts_out = np.linspace(-0.6, 0.6, 13)
    ratios = parameters.loop_chord(volts_in, volts_out, cubic_cell(volts_in, volts_out), [0.2, 0.5])
    assert ratios == pytest.approx([1 + 0.75 * 0.1 * 0.04, 1 + 0.75 * 0.1 * 0.25], abs=2e-4)


def test_loop_compression_fit_recovers_the_cubic():
    amplitudes = np.linspace(0.02, 0.6, 30)
    coefficients, error = parameters.fit_loop_compression(amplitudes, 1 + 0.75 * 0.1 * amplitudes**2, order=3)
    assert coefficients == pytest.approx((0.1, 0.0, 0.0), abs=1e-9)
    assert error < 1e-12
    assert parameters.describing_ratio(coefficients, 0.5) == pytest.approx(1.01875)


def test_loop_chord_refuses_a_garbled_grid():
    volts_in = np.linspace(-0.6, 0.6, 121)
    volts_out = np.linspace(-0.6, 0.6, 13)
    current = cubic_cell(volts_in, volts_out)
    current[6, 40] = np.nan
    with pytest.raises(model.ParameterError):
        parameters.loop_chord(volts_in, volts_out, current, [0.5])
    with pytest.raises(model.ParameterError):
        parameters.loop_chord(volts_in, volts_out, cubic_cell(volts_in, volts_out), [0.7])
    with pytest.raises(model.ParameterError):
        parameters.loop_chord(volts_in, volts_out[:5], cubic_cell(volts_in, volts_out), [0.5])
    with pytest.raises(model.ParameterError):
        parameters.fit_loop_compression([0.1, 0.2, 0.3], [1.0, 1.0, float("nan")], order=1)


def test_chord_ratio_is_held_past_the_limit():
    cell = dataclasses.replace(model.ideal(), compression=(0.2,), compression_limit_v=0.5)
    assert float(cell.chord(0.3)) == pytest.approx(0.3 * (1 + 0.2 * 0.09))
    assert float(cell.chord(1.5)) == pytest.approx(3 * float(cell.chord(0.5)))
    assert float(cell.chord(-1.5)) == pytest.approx(-3 * float(cell.chord(0.5)))


def test_loop_runs_on_past_the_limit():
    # A linear curve measured only to 10 mV must leave the loop as it is; a clipped one would stop it
    base = model.ideal(q=120)
    short = dataclasses.replace(base, compression=(0.0,), compression_limit_v=0.01)
    amplitude = base.full_scale_v() * 10 ** (-6 / 20)
    first = model.run(base, amplitude, 11e6, 2048).decisions
    second = model.run(short, amplitude, 11e6, 2048).decisions
    assert np.array_equal(first, second)


def test_swing_capacitance_fit_recovers_its_polynomial():
    # c(v) = C (1 + s2 v^2 + s4 v^4) reads C (1 + s2 A^2 / 4 + s4 A^4 / 8) over a sine of amplitude A
    amplitudes = np.array([0.05, 0.2, 0.35, 0.5, 0.6])
    excess = 0.002 + 0.04 * amplitudes**2 / 4 + 0.3 * amplitudes**4 / 8
    coefficients, error = parameters.fit_swing_capacitance(amplitudes, excess)
    assert coefficients == pytest.approx((0.04, 0.3), abs=1e-9)
    assert error < 1e-12
    assert parameters.effective_capacitance(coefficients, 0.5) == pytest.approx(1 + 0.01 * 0.25 + 0.3 * 0.0625 / 8)


def test_swing_capacitance_weights_match_a_charge_integral():
    # Fundamental of c(v) dv/dt along cos t for v = A sin t, by direct sums
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    volts = 0.5 * np.sin(angle)
    for coefficients in ((0.1,), (0.0, 0.3), (0.05, 0.2)):
        ratio = 1 + sum(c * volts ** (2 * k) for k, c in enumerate(coefficients, start=1))
        current = ratio * 0.5 * np.cos(angle)
        measured = 2 * np.mean(current * np.cos(angle)) / 0.5
        assert parameters.effective_capacitance(coefficients, 0.5) == pytest.approx(measured, rel=1e-9)


def test_fundamental_reads_an_uneven_record():
    time_s = np.sort(np.random.default_rng(3).uniform(0, 1e-6, 20000))
    signal = 0.3 * np.cos(2 * np.pi * 10.7e6 * time_s) - 0.1 * np.sin(2 * np.pi * 10.7e6 * time_s)
    along = parameters.fundamental(time_s, signal, 10.7e6, 4)
    assert along == pytest.approx((0.3, -0.1), abs=2e-4)
    with pytest.raises(model.ParameterError):
        parameters.fundamental(time_s, signal, 10.7e6, 20)


def test_swing_capacitance_lowers_the_ringing_f0():
    # With linear Gm cells and no loss, a node capacitance of C (1 + s v^2) on node B alone rings at
    # f0 / sqrt(1 + s A^2 / 4) at node B amplitude A, within the first harmonic's error of about 0.01%
    base = model.ideal()
    swing = dataclasses.replace(base, swing_capacitance_b=(0.4,), compression_limit_v=1.0)
    frequencies = []
    for values in (base, swing):
        time_s, node_b = model.ringing(values, 0.5, 2e-6)
        rising = np.where((node_b[:-1] < 0) & (node_b[1:] >= 0))[0]
        instants = time_s[rising] - node_b[rising] * (time_s[rising + 1] - time_s[rising]) / (
            node_b[rising + 1] - node_b[rising])
        frequencies.append((instants.size - 1) / (instants[-1] - instants[0]))
        peak = float(np.max(np.abs(node_b)))
        print(f"ringing at {frequencies[-1] / 1e6:.5f} MHz, node B peak {peak:.4f} V")
    assert frequencies[0] == pytest.approx(base.f0_hz, rel=1e-5)
    assert frequencies[1] / frequencies[0] == pytest.approx(1 / math.sqrt(1 + 0.4 * peak**2 / 4), rel=2e-4)
    assert frequencies[1] / frequencies[0] < 0.99


def test_swing_capacitance_names_its_unit_and_reads_from_old_files():
    values = dataclasses.replace(model.ideal(), swing_capacitance_a=(0.05, 0.25))
    flat = values.flat()
    assert flat["swing_capacitance_a_2"] == 0.05 and flat["swing_capacitance_a_4"] == 0.25
    assert model.unit_of("swing_capacitance_a_4") == "1/V^4"
    assert model.Parameters.from_json(values.to_json()) == values
    old = json.loads(model.ideal().to_json())
    del old["swing_capacitance_a"], old["swing_capacitance_b"]
    assert model.Parameters.from_json(json.dumps(old)).swing_capacitance_b == ()
    with pytest.raises(model.ParameterError):
        dataclasses.replace(model.ideal(), swing_capacitance_b=(-20.0,), compression_limit_v=0.6).check()


def test_rest_point_balances_the_held_dac():
    # With linear cells and no loss, 10 uA into each node of a 100 uS gyrator rests at -0.1 V on A and +0.1 V on B
    rest = model.rest_point(model.ideal(), 10e-6, 10e-6)
    assert rest == pytest.approx([-0.1, 0.1], rel=1e-9)
    curved = dataclasses.replace(model.ideal(), compression=(0.1,), compression_limit_v=1.0)
    node_a, node_b = model.rest_point(curved, 10e-6, 10e-6)
    assert float(curved.chord(node_b)) == pytest.approx(0.1, rel=1e-9)
    assert float(curved.chord(node_a)) == pytest.approx(-0.1, rel=1e-9)
