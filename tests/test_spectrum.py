# Spectrum and tone fit tests

import numpy as np
import pytest

from kaybandpass.spectrum import bipolar, blackman_harris, fit_tone, power_spectrum, sndr

FS = 42.8e6
LENGTH = 65536
RESOLUTION = FS / LENGTH


def tone_with_noise(amplitude, noise_rms, tone_bin, seed, offset_bins=0.0):
    generator = np.random.default_rng(seed)
    n = np.arange(LENGTH)
    frequency = (tone_bin + offset_bins) * RESOLUTION
    signal = amplitude * np.sin(2 * np.pi * frequency / FS * n + 0.3)
    return signal + noise_rms * generator.standard_normal(LENGTH), frequency


def expected_sndr_db(amplitude, noise_rms, noise_bins):
    noise_in_band = noise_rms**2 * 2 / LENGTH * noise_bins
    return 10 * np.log10(amplitude**2 / 2 / noise_in_band)


def bandpass_modulator(amplitude, frequency, length, seed):
    # Second-order band-pass loop from a first-order low-pass one by z^-1 -> -z^-2
    generator = np.random.default_rng(seed)
    n = np.arange(length)
    u = amplitude * np.cos(2 * np.pi * frequency / FS * n + generator.uniform(0, 2 * np.pi))
    x = np.zeros(length)
    y = np.ones(length)
    for k in range(2, length):
        x[k] = -x[k - 2] - (u[k - 2] - y[k - 2])
        y[k] = 1.0 if x[k] >= 0 else -1.0
    return y, u


def test_window_is_periodic_four_term():
    window = blackman_harris(8)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[4] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[7])


def test_full_scale_tone_reads_zero_dbfs():
    n = np.arange(LENGTH)
    noise = 1e-4 * np.random.default_rng(4).standard_normal(LENGTH)
    result = sndr(np.sin(2 * np.pi * 16532 / LENGTH * n) + noise, FS, 16532 * RESOLUTION, 10.7e6, 2e6)
    assert result.tone_dbfs == pytest.approx(0.0, abs=0.01)


def test_power_spectrum_sums_to_noise_power():
    noise = 0.2 * np.random.default_rng(1).standard_normal(LENGTH)
    assert np.sum(power_spectrum(noise)) == pytest.approx(0.04, rel=0.05)


@pytest.mark.parametrize("bandwidth", [2e6, 200e3])
@pytest.mark.parametrize("offset_bins", [0.0, 0.37])
def test_sndr_of_known_noise(bandwidth, offset_bins):
    amplitude, noise_rms = 0.5, 0.05
    samples, frequency = tone_with_noise(amplitude, noise_rms, 16532, seed=7, offset_bins=offset_bins)
    result = sndr(samples, FS, frequency, 10.7e6, bandwidth)
    expected = expected_sndr_db(amplitude, noise_rms, result.band_bins)
    print(f"band {bandwidth:.0f} Hz: SNDR {result.sndr_db:.2f} dB, expected {expected:.2f} dB")
    assert result.sndr_db == pytest.approx(expected, abs=1.0)
    assert result.tone_dbfs == pytest.approx(20 * np.log10(amplitude), abs=0.05)


@pytest.mark.parametrize("length, bandwidth", [(512, 2e6), (65536, 200e3)])
def test_sndr_counts_noise_under_the_tone(length, bandwidth):
    # White noise of known density; on 512 clocks the tone's nine bins are 9 of the band's 23
    amplitude, noise_rms, seeds = 0.5, 0.05, 40
    resolution = FS / length
    tone_bin = int(round(10.7e6 / resolution)) + 1
    frequency = tone_bin * resolution
    n = np.arange(length)
    signal, noise = [], []
    for seed in range(seeds):
        generator = np.random.default_rng(100 + seed)
        samples = amplitude * np.sin(2 * np.pi * frequency / FS * n + 0.2 * seed)
        samples = samples + noise_rms * generator.standard_normal(length)
        result = sndr(samples, FS, frequency, 10.7e6, bandwidth)
        signal.append(result.signal_power)
        noise.append(result.noise_power)
    noise_in_band = noise_rms**2 * 2 / length * result.band_bins
    expected = 10 * np.log10(amplitude**2 / 2 / noise_in_band)

    # Average powers, not decibels, because the log of a few noise bins is biased
    mean = 10 * np.log10(np.mean(signal) / np.mean(noise))
    print(f"{length} clocks, {result.band_bins} band bins: mean SNDR {mean:.2f} dB, expected {expected:.2f} dB")
    assert mean == pytest.approx(expected, abs=0.4)


def test_sndr_sees_doubled_noise_power():
    samples, frequency = tone_with_noise(0.5, 0.05, 16532, seed=3)
    louder, _ = tone_with_noise(0.5, 0.05 * np.sqrt(2), 16532, seed=3)
    quiet = sndr(samples, FS, frequency, 10.7e6, 2e6).sndr_db
    loud = sndr(louder, FS, frequency, 10.7e6, 2e6).sndr_db
    assert quiet - loud == pytest.approx(3.01, abs=0.3)


def test_distortion_counts_as_noise():
    n = np.arange(LENGTH)
    tone = 0.5 * np.sin(2 * np.pi * 16532 / LENGTH * n)
    spur = 0.005 * np.sin(2 * np.pi * 16932 / LENGTH * n)
    result = sndr(tone + spur, FS, 16532 * RESOLUTION, 10.7e6, 2e6)
    assert result.sndr_db == pytest.approx(40.0, abs=0.1)


def test_tone_outside_band_is_refused():
    samples, _ = tone_with_noise(0.5, 0.05, 16532, seed=1)
    with pytest.raises(ValueError):
        sndr(samples, FS, 2e6, 10.7e6, 2e6)


def test_tone_fit_amplitude_and_phase():
    generator = np.random.default_rng(11)
    n = np.arange(16384)
    frequency = 10.71e6
    samples = 0.7 * np.cos(2 * np.pi * frequency / FS * n - 1.1) + 0.1 + 0.3 * generator.standard_normal(n.size)
    fit = fit_tone(samples, FS, frequency)
    print(f"fit amplitude {fit.amplitude:.4f}, phase {fit.phase:.4f}")
    assert fit.amplitude == pytest.approx(0.7, abs=0.02)
    assert fit.phase == pytest.approx(-1.1, abs=0.03)
    assert fit.offset == pytest.approx(0.1, abs=0.02)


def test_tone_fit_ignores_shaped_noise_of_a_bit_stream():
    frequency = 10.7e6 + 37 * FS / 8192
    bits, _ = bandpass_modulator(0.5, frequency, 8192, seed=5)
    fit = fit_tone(bits, FS, frequency)
    spectrum = sndr(bits, FS, frequency, 10.7e6, 2e6)
    print(f"bit stream: fit {fit.dbfs:.2f} dBFS, FFT {spectrum.tone_dbfs:.2f} dBFS, SNDR {spectrum.sndr_db:.1f} dB")
    assert fit.dbfs == pytest.approx(20 * np.log10(0.5), abs=0.3)
    assert fit.dbfs == pytest.approx(spectrum.tone_dbfs, abs=0.2)


def test_bipolar_levels():
    assert list(bipolar([0, 1, 1, 0])) == [-1, 1, 1, -1]
    assert list(bipolar([-1, 1])) == [-1, 1]
    with pytest.raises(ValueError):
        bipolar([0, 1, 2])


def test_record_with_nan_is_refused():
    samples, frequency = tone_with_noise(0.5, 0.05, 16532, seed=2)
    samples[100] = np.nan
    with pytest.raises(ValueError):
        sndr(samples, FS, frequency, 10.7e6, 2e6)


def test_tone_under_the_noise_gives_an_upper_bound():
    generator = np.random.default_rng(5)
    samples = 0.3 * generator.standard_normal(LENGTH)
    result = sndr(samples, FS, 16532 * RESOLUTION, 10.7e6, 200e3)
    print(f"no tone: SNDR at most {result.sndr_db:.2f} dB, upper bound {result.upper_bound}")
    assert result.upper_bound
    assert result.sndr_db < 0


def test_pattern_with_no_noise_in_band_is_refused():
    samples = np.ones(LENGTH)
    with pytest.raises(ValueError):
        sndr(samples, FS, 16532 * RESOLUTION, 10.7e6, 200e3)
