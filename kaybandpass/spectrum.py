"""Bit-stream spectrum and tone fit"""

from dataclasses import dataclass

import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4
FULL_SCALE_POWER = 0.5


@dataclass
class SndrResult:
    sndr_db: float
    tone_dbfs: float
    signal_power: float
    noise_power: float
    tone_bin: int
    band_bins: int
    upper_bound: bool = False


@dataclass
class ToneFit:
    amplitude: float
    phase: float
    offset: float

    @property
    def dbfs(self):
        return 20 * np.log10(self.amplitude)


def blackman_harris(length):
    """Four-term Blackman-Harris window, periodic (DFT-even)."""
    if length < 2:
        raise ValueError("window needs at least two samples")
    angle = 2 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(angle) + a2 * np.cos(2 * angle) - a3 * np.cos(3 * angle)


def bipolar(bits):
    """Map a bit stream of 0/1 or -1/+1 values to -1/+1 floats."""
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("bit stream must be a non-empty 1-D sequence")
    levels = set(np.unique(values).tolist())
    if levels <= {-1.0, 1.0}:
        return values
    if levels <= {0.0, 1.0}:
        return 2 * values - 1
    raise ValueError(f"bit stream holds levels other than 0/1 or -1/+1: {sorted(levels)[:5]}")


def _samples(samples):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise ValueError("need a 1-D record of at least 16 samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds values that are not finite")
    return values


def power_spectrum(samples):
    """One-sided power per bin of a windowed record, scaled so that a bin sum is the signal power."""
    values = _samples(samples)
    window = blackman_harris(values.size)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2 / (values.size * np.sum(window**2))
    spectrum[1:] *= 2
    if values.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sndr(samples, fs, f_tone, f_center, bandwidth, lobe_bins=MAIN_LOBE_BINS):
    """SNDR in the band f_center +/- bandwidth/2 and the tone level in dBFS (full scale is amplitude 1)."""
    values = _samples(samples)
    spectrum = power_spectrum(values)
    frequencies = np.fft.rfftfreq(values.size, 1 / fs)
    resolution = fs / values.size

    # Select band and tone bins
    in_band = np.abs(frequencies - f_center) <= bandwidth / 2
    in_band[0] = False
    tone_bin = int(round(f_tone / resolution))
    if not in_band[tone_bin]:
        raise ValueError(f"tone at {f_tone} Hz lies outside the band")
    tone = np.zeros_like(in_band)
    tone[max(tone_bin - lobe_bins, 1):tone_bin + lobe_bins + 1] = True
    noise = in_band & ~tone
    if np.count_nonzero(noise) < 2 * lobe_bins:
        raise ValueError("band holds too few noise bins for this record length")

    # Count the noise under the tone's bins at the mean of the other in-band bins
    # On a short record the tone's bins are a large share of the band, so leaving them out reads high.
    noise_density = float(np.mean(spectrum[noise]))
    tone_bins = int(np.count_nonzero(tone))
    noise_power = noise_density * int(np.count_nonzero(in_band))
    # Take noise 120 dB under the record's power as none, which is the window's leakage of a pattern
    if noise_power <= 1e-12 * float(np.sum(spectrum)):
        raise ValueError("band holds no noise")

    # A tone under the noise leaves nothing after the subtraction; its bins then bound the SNDR from above
    tone_power = float(np.sum(spectrum[tone]))
    signal_power = tone_power - noise_density * tone_bins
    upper_bound = signal_power <= 0
    if upper_bound:
        signal_power = tone_power
    if signal_power <= 0:
        raise ValueError("tone bins hold no power")
    return SndrResult(
        sndr_db=10 * np.log10(signal_power / noise_power),
        tone_dbfs=10 * np.log10(signal_power / FULL_SCALE_POWER),
        signal_power=signal_power,
        noise_power=noise_power,
        tone_bin=tone_bin,
        band_bins=int(np.count_nonzero(in_band)),
        upper_bound=bool(upper_bound),
    )


def fit_tone(samples, fs, f_tone):
    """Least-squares sine fit at a known frequency, weighted by the Blackman-Harris window.

    The weighting keeps the shaped out-of-band noise of a bit stream out of the fit.
    The model is amplitude * cos(2 pi f_tone n / fs + phase) + offset.
    """
    values = _samples(samples)
    weights = blackman_harris(values.size)
    angle = 2 * np.pi * f_tone / fs * np.arange(values.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(values.size)])
    root = np.sqrt(weights)[:, None]
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root, values * root[:, 0], rcond=None)
    if rank < 3:
        raise ValueError("tone fit is singular (tone at DC or Nyquist)")
    cosine, sine, offset = coefficients
    return ToneFit(amplitude=float(np.hypot(cosine, sine)), phase=float(np.arctan2(-sine, cosine)), offset=float(offset))
