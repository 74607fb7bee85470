# DAC pulse-area tests

import numpy as np
import pytest

from kaybandpass.dac import charge, clock_charges, crossings, edge_charges, mismatch, symbol_charges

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


def test_edge_charges_known_answer():
    time, current = dac_current(SYMBOLS, 450e-12, 300e-12)
    offset = 0.2e-6
    result = edge_charges(time, current + offset, 0.0, PERIOD, SYMBOLS)
    print(f"edges: rise excess {result.rise_excess:.4e} C, fall excess {result.fall_excess:.4e} C, "
          f"asymmetry {result.asymmetry:.4%}")
    assert result.unit == pytest.approx(CURRENT * PERIOD, rel=1e-6)
    assert result.offset == pytest.approx(offset * PERIOD, rel=1e-4)
    assert result.rise_excess == pytest.approx(-2 * CURRENT * 450e-12, rel=1e-3)
    assert result.fall_excess == pytest.approx(2 * CURRENT * 300e-12, rel=1e-3)
    assert result.asymmetry == pytest.approx(2 * (300e-12 - 450e-12) / PERIOD, rel=1e-3)
    assert result.spread < 1e-6
    assert result.counts == (3, 2, 4, 4)


def test_edge_charges_ignore_a_common_delay():
    time, current = dac_current(SYMBOLS, 400e-12, 400e-12)
    assert abs(edge_charges(time, current, 0.0, PERIOD, SYMBOLS).asymmetry) < 1e-6


def test_edge_charges_swapped_edges_change_sign():
    time, current = dac_current(SYMBOLS, 450e-12, 300e-12)
    late_rise = edge_charges(time, current, 0.0, PERIOD, SYMBOLS).asymmetry
    time, current = dac_current(SYMBOLS, 300e-12, 450e-12)
    late_fall = edge_charges(time, current, 0.0, PERIOD, SYMBOLS).asymmetry
    assert late_rise < -0.01 and late_fall == pytest.approx(-late_rise, rel=1e-3)


def test_edge_charges_show_a_long_tail():
    time, current = dac_current(SYMBOLS, 300e-12, 300e-12)
    # each transition leaves a 10 ns decay that reaches into the next window
    tail = np.zeros_like(current)
    for index in range(1, SYMBOLS.size):
        if SYMBOLS[index] != SYMBOLS[index - 1]:
            after = time >= index * PERIOD
            tail[after] += 0.3 * CURRENT * SYMBOLS[index] * np.exp(-(time[after] - index * PERIOD) / 10e-9)
    assert edge_charges(time, current + tail, 0.0, PERIOD, SYMBOLS).spread > 0.003


def test_edge_charges_refuse_garbled_input():
    time, current = dac_current(SYMBOLS, 300e-12, 300e-12)
    with pytest.raises(ValueError):
        edge_charges(time, current, 0.0, PERIOD, np.array([-1, 1] * 7))
    with pytest.raises(ValueError):
        edge_charges(time, -current, 0.0, PERIOD, SYMBOLS)
    with pytest.raises(ValueError):
        edge_charges(time, current, 0.0, PERIOD, np.where(SYMBOLS > 0, 1, 0))
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        edge_charges(time, broken, 0.0, PERIOD, SYMBOLS)


def test_crossings_of_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    signal = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, 1, 1, 0])
    assert crossings(time, signal, 0.5, rising=True) == pytest.approx([1.5e-9])
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([3.5e-9])
