"""f0 trim from the bit stream"""

import math
from dataclasses import dataclass

import numpy as np

from kaybandpass import spectrum

CHANNEL_HZ = 200e3
SEGMENT = 8192
FTRIM_CODES = 64
FIT_CODES = 3
COARSE_STEP = 8
MAX_RECORDS = 32
TONE_WINDOW_DB = 6.0


class DoutTrimError(RuntimeError):
    pass


def worst_f0_error(chosen, f0_at, target_hz):
    """The f0 error of largest size that the chosen codes leave, as a share of target_hz.

    chosen lists the code of each search, and f0_at maps each code to its f0 at every supply judged.
    Returns the signed error with the code and the supply that give it.
    """
    if not chosen:
        raise DoutTrimError("no search to judge")
    worst = None
    for code in chosen:
        readings = f0_at.get(code)
        if not readings:
            raise DoutTrimError(f"no f0 measured at FTRIM={code}")
        for volts, f0 in readings.items():
            if f0 is None or not math.isfinite(f0) or f0 <= 0:
                raise DoutTrimError(f"f0 at FTRIM={code}, {volts:g} V is {f0}")
            error = f0 / target_hz - 1
            if worst is None or abs(error) > abs(worst[0]):
                worst = (error, code, volts)
    return worst


@dataclass
class DoutTrim:
    ftrim: int
    vertex: float
    noise_db: dict
    records: int


def channel_noise(bits, clock_hz, f_center_hz, tone_hz=None, channel_hz=CHANNEL_HZ, segment=SEGMENT):
    """Mean power per bin of the bit stream in the channel, from half-overlapping windowed segments.

    A tone inside the channel is left out with its window's main lobe.
    """
    values = spectrum.bipolar(bits)
    if values.size < 2 * segment:
        raise ValueError(f"record of {values.size} bits is shorter than two segments of {segment}")
    window = spectrum.blackman_harris(segment)
    total, count = 0.0, 0
    for start in range(0, values.size - segment + 1, segment // 2):
        total = total + np.abs(np.fft.rfft(values[start:start + segment] * window)) ** 2
        count += 1
    power = total / count / np.sum(window**2)
    frequency = np.fft.rfftfreq(segment, 1 / clock_hz)
    keep = np.abs(frequency - f_center_hz) <= channel_hz / 2
    if tone_hz is not None:
        keep &= np.abs(frequency - tone_hz) > (spectrum.MAIN_LOBE_BINS + 1) * clock_hz / segment
    if np.count_nonzero(keep) < 8:
        raise ValueError("channel holds too few bins for this segment length")
    noise = float(np.mean(power[keep]))
    if not noise > 1e-12 * float(np.mean(power)):
        raise ValueError("channel holds no noise")
    return noise


def record_noise(bits, clock_hz, f_center_hz, tone_hz, tone_dbfs, window_db=TONE_WINDOW_DB, segment=SEGMENT):
    """Channel noise of a record taken with a test tone, or infinity where the loop does not work.

    A loop far from fs/4 can sit in a pattern with little in the channel, so a record counts only
    if it carries the test tone within window_db of its level. Returns the noise and the tone in dBFS.
    """
    tone = spectrum.fit_tone(spectrum.bipolar(bits), clock_hz, tone_hz).dbfs
    if abs(tone - tone_dbfs) > window_db:
        return math.inf, tone
    try:
        return channel_noise(bits, clock_hz, f_center_hz, segment=segment), tone
    except ValueError as error:
        if "no noise" not in str(error):
            raise
        return math.inf, tone


def coarse_codes(codes=FTRIM_CODES, coarse_step=COARSE_STEP):
    return list(range(coarse_step // 2, codes, coarse_step))


def search(noise_at, codes=FTRIM_CODES, coarse_step=COARSE_STEP, fit_codes=FIT_CODES, max_records=MAX_RECORDS,
           known=None):
    """Choose FTRIM for the least bit-stream noise in the channel around fs/4.

    noise_at(code) returns the channel noise power of a record taken at that code, or infinity for a
    record in which the loop does not work (a test tone missing, an idle pattern). The noise is least
    where the resonator's f0 sits at fs/4 and rises on either side. The search scans the range in
    coarse steps, because far from fs/4 the loop does not work at all, then walks downhill from the
    best code in halving steps, fits a parabola to the noise over fit_codes codes about the lowest
    one and keeps the code nearest its vertex, within that stretch. known holds records already
    taken, by code, which the search uses in place of new ones.
    """
    measured = {}
    for code, value in (known or {}).items():
        value = float(value)
        if np.isnan(value) or value <= 0:
            raise DoutTrimError(f"record at FTRIM={code} gave noise {value}")
        measured[int(code)] = value

    def noise(code):
        if code not in measured:
            if len(measured) >= max_records:
                raise DoutTrimError(f"no minimum found in {max_records} records")
            value = float(noise_at(code))
            if np.isnan(value) or value <= 0:
                raise DoutTrimError(f"record at FTRIM={code} gave noise {value}")
            measured[code] = value
        return measured[code]

    # Scan the range coarsely
    code = min(coarse_codes(codes, coarse_step), key=noise)
    if not np.isfinite(noise(code)):
        raise DoutTrimError(f"no working record in the coarse scan of {codes} codes")

    # Walk downhill in halving steps
    step = coarse_step // 2
    while step >= 1:
        while True:
            neighbours = [c for c in (code - step, code + step) if 0 <= c < codes]
            best = min(neighbours, key=noise)
            if noise(best) < noise(code):
                code = best
            else:
                break
        step //= 2

    # Fit the noise in dB about the lowest code
    half = fit_codes // 2
    low = min(max(code - half, 0), codes - fit_codes)
    window = np.arange(low, low + fit_codes)
    levels = np.array([10 * np.log10(noise(int(c))) for c in window])
    usable = np.isfinite(levels)
    vertex = float(code)
    if np.count_nonzero(usable) >= 3:
        curvature, slope, _ = np.polyfit(window[usable] - code, levels[usable], 2)
        if curvature > 0:
            vertex = code - slope / (2 * curvature)
    vertex = float(np.clip(vertex, window[0], window[-1]))
    chosen = int(round(vertex))
    return DoutTrim(ftrim=chosen, vertex=vertex,
                    noise_db={c: 10 * np.log10(v) for c, v in sorted(measured.items())},
                    records=len(measured))
