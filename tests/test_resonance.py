# Resonance fit tests

import numpy as np
import pytest

from kaybandpass.resonance import ResonanceError, fit_bandpass, ringing

F0 = 10.7e6


def bandpass(frequency, f0, q, gain=3.0, delay=0.0):
    omega0 = 2 * np.pi * f0
    s = 2j * np.pi * frequency
    return gain * (omega0 / q) * s / (s**2 + (omega0 / q) * s + omega0**2) * np.exp(-s * delay)


def damped_sine(f0, q, seed, periods=60, offset=0.9, amplitude=0.05):
    # Non-uniform steps, as a transient writes them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(periods * 40)) / (40 * f0)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    omega0 = 2 * np.pi * f0
    sigma = -omega0 / (2 * q)
    omega_ring = omega0 * np.sqrt(1 - 1 / (4 * q**2))
    return time, offset + amplitude * np.exp(sigma * time) * np.cos(omega_ring * time + 0.4)


@pytest.mark.parametrize("q", [20.0, 150.0, 400.0])
def test_known_bandpass(q):
    frequency = np.linspace(F0 * (1 - 3 / q), F0 * (1 + 3 / q), 601)
    result = fit_bandpass(frequency, bandpass(frequency, F0, q))
    print(f"Q {q}: fitted f0 {result.f0_hz:.1f} Hz, Q {result.q:.2f}")
    assert result.f0_hz == pytest.approx(F0, rel=1e-6)
    assert result.q == pytest.approx(q, rel=1e-4)
    assert result.stable


def test_bandpass_with_delay_and_log_sweep():
    frequency = np.logspace(np.log10(9e6), np.log10(12.5e6), 2001)
    result = fit_bandpass(frequency, bandpass(frequency, 10.55e6, 120.0, delay=2e-9))
    assert result.f0_hz == pytest.approx(10.55e6, rel=1e-4)
    assert result.q == pytest.approx(120.0, rel=0.02)


@pytest.mark.parametrize("q", [-150.0, -30.0])
def test_right_half_plane_reads_negative(q):
    frequency = np.linspace(F0 * 0.97, F0 * 1.03, 1201)
    response = bandpass(frequency, F0, q)
    mirror = bandpass(frequency, F0, -q)
    assert np.allclose(np.abs(response), np.abs(mirror))
    result = fit_bandpass(frequency, response)
    print(f"right half-plane Q {q}: fitted {result.q:.2f}")
    assert result.q == pytest.approx(q, rel=1e-3)
    assert not result.stable


def test_flat_response_is_refused():
    frequency = np.linspace(9e6, 12e6, 301)
    with pytest.raises(ResonanceError):
        fit_bandpass(frequency, np.ones(frequency.size) * (1 + 0.01j))


def test_sparse_sweep_is_refused():
    frequency = np.linspace(5e6, 20e6, 16)
    with pytest.raises(ResonanceError):
        fit_bandpass(frequency, bandpass(frequency, F0, 150.0))


@pytest.mark.parametrize("q", [60.0, 170.0])
def test_ringing_of_damped_sine(q):
    time, signal = damped_sine(F0, q, seed=4)
    result = ringing(time, signal)
    print(f"ringing Q {q}: f0 {result.f0_hz:.1f} Hz, Q {result.q:.2f}")
    assert result.f0_hz == pytest.approx(F0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=0.02)


def test_ringing_that_grows_reads_negative():
    time, signal = damped_sine(F0, -200.0, seed=5, amplitude=1e-3)
    result = ringing(time, signal)
    print(f"growing ringing: f0 {result.f0_hz:.1f} Hz, Q {result.q:.2f}")
    assert result.q == pytest.approx(-200.0, rel=0.02)
    assert not result.stable


def test_plain_decay_is_refused():
    time = np.linspace(0, 1e-6, 2000)
    with pytest.raises(ResonanceError):
        ringing(time, np.exp(-time / 1e-7))
