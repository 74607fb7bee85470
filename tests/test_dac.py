# DAC pulse-area tests

import numpy as np
import pytest

from kaybandpass.dac import charge, clock_charges, mismatch, symbol_charges

PERIOD = 1 / 42.8e6
CURRENT = 10e-6
SYMBOLS = np.array([-1, -1, 1, 1, -1, 1, -1, -1, 1, -1, 1, 1, 1, -1])


def dac_current(symbols, rise_delay, fall_delay, ramp=100e-12, steps_per_clock=4000):
    # Each transition is a linear ramp that crosses zero at its delay after the clock edge
    time = np.linspace(0, symbols.size * PERIOD, symbols.size * steps_per_clock + 1)
    current = np.full(time.size, symbols[0] * CURRENT)
    for index in range(1, symbols.size):
        if symbols[index] == symbols[index - 1]:
            continue
        delay = rise_delay if symbols[index] > 0 else fall_delay
        edge = index * PERIOD + delay
        shape = np.clip((time - edge) / ramp + 0.5, 0, 1)
        after = time >= index * PERIOD
        current[after] = (symbols[index - 1] + (symbols[index] - symbols[index - 1]) * shape[after]) * CURRENT
    return time, current


def expected_mismatch(rise_delay, fall_delay):
    rise = CURRENT * (PERIOD - 2 * rise_delay)
    fall = -CURRENT * (PERIOD - 2 * fall_delay)
    return (rise + fall) / ((rise - fall) / 2)


def test_charge_of_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert charge(time, np.full(11, 2e-6), 0.05e-6, 0.55e-6) == pytest.approx(1e-12)


def test_equal_edges_match():
    time, current = dac_current(SYMBOLS, 300e-12, 300e-12)
    result = symbol_charges(time, current, 0.0, PERIOD, SYMBOLS)
    print(f"equal edges: rise {result.rise:.4e} C, fall {result.fall:.4e} C, mismatch {result.mismatch:.2e}")
    assert result.rise == pytest.approx(CURRENT * (PERIOD - 600e-12), rel=1e-4)
    assert abs(result.mismatch) < 1e-6


def test_swapped_edge_shows_with_its_sign():
    time, current = dac_current(SYMBOLS, 500e-12, 200e-12)
    late_rise = symbol_charges(time, current, 0.0, PERIOD, SYMBOLS)
    time, current = dac_current(SYMBOLS, 200e-12, 500e-12)
    late_fall = symbol_charges(time, current, 0.0, PERIOD, SYMBOLS)
    print(f"late rise {late_rise.mismatch:.4%}, late fall {late_fall.mismatch:.4%}")
    assert late_rise.mismatch == pytest.approx(expected_mismatch(500e-12, 200e-12), rel=1e-3)
    assert late_fall.mismatch == pytest.approx(expected_mismatch(200e-12, 500e-12), rel=1e-3)
    assert late_rise.mismatch < -0.02 and late_fall.mismatch > 0.02


def test_counts_of_rising_and_falling_symbols():
    time, current = dac_current(SYMBOLS, 300e-12, 300e-12)
    result = symbol_charges(time, current, 0.0, PERIOD, SYMBOLS)
    assert (result.rise_count, result.fall_count) == (4, 4)


def test_clock_charges_follow_symbols():
    time, current = dac_current(SYMBOLS, 0.0, 0.0, ramp=1e-12)
    charges = clock_charges(time, current, 0.0, PERIOD, SYMBOLS.size)
    assert np.allclose(charges / (CURRENT * PERIOD), SYMBOLS, atol=1e-3)


def test_wrong_sign_and_bad_windows_fail():
    with pytest.raises(ValueError):
        mismatch(-1e-13, 1e-13)
    time, current = dac_current(SYMBOLS, 300e-12, 300e-12)
    with pytest.raises(ValueError):
        clock_charges(time, current, 0.0, PERIOD, SYMBOLS.size + 1)
    with pytest.raises(ValueError):
        symbol_charges(time, current, 0.0, PERIOD, np.ones(SYMBOLS.size, dtype=int))
