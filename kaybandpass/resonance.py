"""Resonance f0 and Q from ac and transient data"""

from dataclasses import dataclass

import numpy as np

FIT_ITERATIONS = 8


class ResonanceError(ValueError):
    pass


@dataclass
class Resonance:
    f0_hz: float
    q: float

    @property
    def stable(self):
        return self.q > 0


def _band_around_peak(frequency, response, level):
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    low = peak
    while low > 0 and magnitude[low - 1] >= level * magnitude[peak]:
        low -= 1
    high = peak
    while high < magnitude.size - 1 and magnitude[high + 1] >= level * magnitude[peak]:
        high += 1
    if peak in (0, magnitude.size - 1):
        raise ResonanceError("response peaks at the edge of the sweep")
    return slice(low, high + 1)


def fit_bandpass(frequency, response, level=0.3):
    """Fit (b0 + b1 s) / (s^2 + a1 s + a0) to the points whose magnitude is above level times the peak.

    A pole pair in the right half-plane gives a1 < 0 and so a negative Q. The sign is also read
    from the phase slope at the peak, because a magnitude alone cannot tell the two apart.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ResonanceError("frequency and response must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ResonanceError("ac data holds values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ResonanceError("frequency must rise monotonically")

    window = _band_around_peak(frequency, response, level)
    f = frequency[window]
    h = response[window]
    if f.size < 7:
        raise ResonanceError(f"only {f.size} points near the peak, sweep more densely")

    # Scale frequency to keep the normal equations well conditioned
    scale = 2 * np.pi * f[np.argmax(np.abs(h))]
    s = 1j * 2 * np.pi * f / scale

    # Iterate the linearised fit, weighting each pass by the last denominator
    weight = np.ones(f.size)
    for _ in range(FIT_ITERATIONS):
        matrix = np.column_stack([np.ones(f.size), s, -h * s, -h]) / weight[:, None]
        target = h * s**2 / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        coefficients, _, rank, _ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        if rank < 4:
            raise ResonanceError("band-pass fit is singular")
        b0, b1, a1, a0 = coefficients
        weight = np.abs(s**2 + a1 * s + a0)
        weight = weight / np.max(weight)

    if a0 <= 0:
        raise ResonanceError("fitted denominator has no resonance (a0 <= 0)")
    omega0 = np.sqrt(a0)
    q_fit = omega0 / a1 if a1 != 0 else np.inf

    # Check the sign against the phase slope at the peak
    phase = np.unwrap(np.angle(h))
    peak = int(np.argmax(np.abs(h)))
    lower, upper = max(peak - 1, 0), min(peak + 1, f.size - 1)
    slope = (phase[upper] - phase[lower]) / (f[upper] - f[lower])
    if slope == 0 or np.sign(slope) == np.sign(q_fit):
        raise ResonanceError(
            f"phase slope {slope:.3g} rad/Hz disagrees with the fitted Q {q_fit:.3g}"
        )
    return Resonance(f0_hz=float(omega0 * scale / (2 * np.pi)), q=float(q_fit))


def _turning_points(signal):
    slope = np.diff(signal)
    nonzero = np.nonzero(slope)[0]
    turns = nonzero[:-1][np.sign(slope[nonzero[:-1]]) != np.sign(slope[nonzero[1:]])]
    return turns + 1


def _refine(signal, index):
    left, middle, right = signal[index - 1:index + 2]
    curvature = left - 2 * middle + right
    if curvature == 0:
        return float(index), float(middle)
    shift = 0.5 * (left - right) / curvature
    return index + shift, float(middle - 0.25 * (left - right) * shift)


def ringing(time, signal, samples_per_period=64, floor=1e-4):
    """f0 and Q of free ringing from the spacing and decay of its extremes.

    Q = pi * f0 * tau for an amplitude decay time constant tau, and growing ringing gives a
    negative Q. f0 is the natural frequency, found from the ringing frequency and tau.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 16:
        raise ResonanceError("time and signal must be 1-D arrays of equal length")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(signal)):
        raise ResonanceError("time must rise and the signal must be finite")

    # Estimate the ringing frequency from the raw extremes
    turns = _turning_points(signal)
    if turns.size < 8:
        raise ResonanceError(f"only {turns.size} extremes, record too short to ring")
    f_ring = 1 / (2 * np.median(np.diff(time[turns])))

    # Resample to a uniform grid and refine the extremes
    step = 1 / (f_ring * samples_per_period)
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, signal)
    refined = [_refine(uniform, index) for index in _turning_points(uniform)]
    peak_times = time[0] + step * np.array([index for index, _ in refined])
    peak_values = np.array([value for _, value in refined])

    # Use half the swing between neighbouring extremes, which removes the offset
    amplitude = np.abs(np.diff(peak_values)) / 2
    middle = (peak_times[:-1] + peak_times[1:]) / 2
    keep = amplitude > floor * np.max(amplitude)
    if np.count_nonzero(keep) < 4:
        raise ResonanceError("too few half cycles above the noise floor")
    spacing = np.diff(peak_times)[keep]
    if np.max(np.abs(spacing / np.median(spacing) - 1)) > 0.2:
        raise ResonanceError("extremes are not evenly spaced, the record does not ring at one frequency")
    f_ring = 1 / (2 * np.mean(spacing))
    slope, _ = np.polyfit(middle[keep], np.log(amplitude[keep]), 1)

    if slope == 0:
        return Resonance(f0_hz=float(f_ring), q=float("inf"))
    tau = -1 / slope
    omega0 = np.hypot(2 * np.pi * f_ring, 1 / tau)
    f0 = omega0 / (2 * np.pi)
    return Resonance(f0_hz=float(f0), q=float(np.pi * f0 * tau))
