"""f0 trim from the bit stream"""

import dataclasses
import math

import numpy as np
import pytest

from kaybandpass import dout_trim, model

CLOCK_HZ = 42.8e6
F0_HZ = 10.7e6


def parabola(vertex, floor=1e-5, scale=1e-6):
    return lambda code: floor + scale * (code - vertex) ** 2


# Noise measure
def test_white_bits_read_unit_power_per_bin():
    bits = np.where(np.random.default_rng(5).standard_normal(65536) > 0, 1, -1)
    assert dout_trim.channel_noise(bits, CLOCK_HZ, F0_HZ) == pytest.approx(1.0, rel=0.1)


def test_a_tone_in_the_channel_is_left_out():
    rng = np.random.default_rng(6)
    samples = 0.1 * rng.standard_normal(65536)
    tone = 0.5 * np.cos(2 * np.pi * (F0_HZ + 50e3) / CLOCK_HZ * np.arange(samples.size))
    quiet = dout_trim.channel_noise(np.sign(samples), CLOCK_HZ, F0_HZ)
    loud = dout_trim.channel_noise(np.sign(samples + tone), CLOCK_HZ, F0_HZ, tone_hz=F0_HZ + 50e3)
    assert loud < 2 * quiet


def test_short_record_fails():
    with pytest.raises(ValueError):
        dout_trim.channel_noise(np.ones(1000), CLOCK_HZ, F0_HZ)


def test_pattern_without_noise_fails():
    bits = np.tile([1, -1], 16384)
    with pytest.raises(ValueError):
        dout_trim.channel_noise(bits, CLOCK_HZ, F0_HZ)


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        dout_trim.channel_noise(np.full(32768, 0.5), CLOCK_HZ, F0_HZ)


def test_record_without_its_test_tone_does_not_count():
    rng = np.random.default_rng(7)
    noise = 0.3 * rng.standard_normal(32768)
    tone = 0.5 * np.cos(2 * np.pi * 12.2e6 / CLOCK_HZ * np.arange(noise.size))
    working, level = dout_trim.record_noise(np.sign(noise + tone), CLOCK_HZ, F0_HZ, 12.2e6, -6.0)
    assert math.isfinite(working) and abs(level + 6) < 6
    assert dout_trim.record_noise(np.sign(noise), CLOCK_HZ, F0_HZ, 12.2e6, -6.0)[0] == math.inf


def test_idle_pattern_with_its_tone_does_not_count():
    pattern = np.tile([1, -1], 16384).astype(float)
    tone = np.cos(2 * np.pi * 12.2e6 / CLOCK_HZ * np.arange(pattern.size))
    bits = np.sign(pattern + 0.9 * tone + 1e-9)
    assert dout_trim.record_noise(bits, CLOCK_HZ, F0_HZ, 12.2e6, -6.0)[0] == math.inf


# Search on known curves
@pytest.mark.parametrize("vertex, chosen", [(37.3, 37), (12.6, 13), (30.5001, 31), (5.0, 5)])
def test_search_finds_the_least_noise(vertex, chosen):
    assert dout_trim.search(parabola(vertex)).ftrim == chosen


@pytest.mark.parametrize("edge, falling", [(0, False), (63, True)])
def test_search_stops_at_either_end(edge, falling):
    result = dout_trim.search(lambda code: math.exp(-0.1 * code if falling else 0.1 * code))
    assert result.ftrim == edge


def test_search_passes_over_records_that_do_not_work():
    curve = parabola(40.2)
    result = dout_trim.search(lambda code: math.inf if code < 24 else curve(code))
    assert result.ftrim == 40


def test_search_finds_a_narrow_working_stretch():
    curve = parabola(50.3)
    result = dout_trim.search(lambda code: curve(code) if 45 <= code <= 55 else math.inf)
    assert result.ftrim == 50


def test_search_without_a_working_record_fails():
    with pytest.raises(dout_trim.DoutTrimError):
        dout_trim.search(lambda code: math.inf)


def test_search_refuses_a_garbled_record():
    with pytest.raises(dout_trim.DoutTrimError):
        dout_trim.search(lambda code: float("nan"))


# Loop model with a known f0 at each code
def test_search_on_the_loop_model():
    truth = 30.4

    def noise_at(code):
        error = (70 + truth) / (70 + code) - 1
        parameters = dataclasses.replace(model.ideal(q=120, f0_error=error), noise_v_per_rthz=1.13e-7)
        run = model.run(parameters, parameters.full_scale_v() * 10 ** (-6 / 20), F0_HZ + 1.5e6, 16384 + 64,
                        seed=code + 1)
        return dout_trim.record_noise(run.decisions[64:], CLOCK_HZ, F0_HZ, F0_HZ + 1.5e6, -6.0)[0]

    assert dout_trim.search(noise_at).ftrim in (30, 31)


# Judging the chosen codes by f0
SS_F0 = {12: {1.71: 10.8066e6, 1.89: 10.7788e6}, 13: {1.71: 10.6589e6, 1.89: 10.6306e6}}


def test_worst_f0_error_over_codes_and_supplies():
    error, code, volts = dout_trim.worst_f0_error([13, 12, 13], SS_F0, F0_HZ)
    assert error == pytest.approx(10.8066 / 10.7 - 1)
    assert (code, volts) == (12, 1.71)
    assert dout_trim.worst_f0_error([13], SS_F0, F0_HZ)[0] == pytest.approx(10.6306 / 10.7 - 1)


@pytest.mark.parametrize("chosen, table", [
    ([], SS_F0),
    ([14], SS_F0),
    ([13], {13: {1.71: float("nan"), 1.89: 10.63e6}}),
    ([13], {13: {1.71: None}}),
])
def test_worst_f0_error_refuses_missing_or_garbled_f0(chosen, table):
    with pytest.raises(dout_trim.DoutTrimError):
        dout_trim.worst_f0_error(chosen, table, F0_HZ)


def test_search_keeps_the_least_code_of_a_lopsided_notch():
    # Channel noise of one ss record a code (dB a bin): far steeper on the low-f0 side
    levels = {10: -35.7, 11: -42.2, 12: -45.4, 13: -49.2, 14: -38.8, 15: -30.6}
    result = dout_trim.search(lambda code: 10 ** (levels.get(code, -10.0) / 10))
    assert result.ftrim == 13


def test_search_uses_the_records_it_is_given():
    curve = parabola(20.2)
    scan = {code: curve(code) for code in dout_trim.coarse_codes()}
    asked = []
    result = dout_trim.search(lambda code: asked.append(code) or curve(code), known=scan)
    assert result.ftrim == 20
    assert not set(asked) & set(scan)
    with pytest.raises(dout_trim.DoutTrimError):
        dout_trim.search(curve, known={4: float("nan")})
