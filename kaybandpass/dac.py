"""DAC pulse-area comparison"""

from dataclasses import dataclass

import numpy as np


@dataclass
class SymbolCharges:
    rise: float
    fall: float
    mismatch: float
    rise_count: int
    fall_count: int


def _check(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of equal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise monotonically")
    if not np.all(np.isfinite(current)):
        raise ValueError("current holds values that are not finite")
    return time, current


def charge(time, current, start, stop, reference=0.0):
    """Integral of current - reference from start to stop, with the ends interpolated."""
    time, current = _check(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current) - reference
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def clock_charges(time, current, start, period, count, reference=0.0):
    """Charge in each of count clock windows from start."""
    return np.array(
        [charge(time, current, start + index * period, start + (index + 1) * period, reference) for index in range(count)]
    )


def mismatch(rise_charge, fall_charge):
    """Relative difference of the two symbols' charge magnitudes, (|rise| - |fall|) / mean."""
    if rise_charge <= 0 or fall_charge >= 0:
        raise ValueError(f"symbols have the wrong sign: rise {rise_charge:.4g} C, fall {fall_charge:.4g} C")
    return (rise_charge + fall_charge) / ((rise_charge - fall_charge) / 2)


def symbol_charges(time, current, start, period, symbols, reference=0.0):
    """Mean charge of rising symbols (+1 after -1) and falling symbols (-1 after +1) in a sequence.

    symbols[k] is the symbol in the clock window that starts at start + k * period.
    """
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not set(np.unique(symbols).tolist()) <= {-1, 1}:
        raise ValueError("symbols must be a 1-D sequence of -1 and +1")
    charges = clock_charges(time, current, start, period, symbols.size, reference)
    rising = np.nonzero((symbols[1:] == 1) & (symbols[:-1] == -1))[0] + 1
    falling = np.nonzero((symbols[1:] == -1) & (symbols[:-1] == 1))[0] + 1
    if rising.size == 0 or falling.size == 0:
        raise ValueError("sequence needs at least one rising and one falling symbol")
    rise = float(np.mean(charges[rising]))
    fall = float(np.mean(charges[falling]))
    return SymbolCharges(rise, fall, mismatch(rise, fall), int(rising.size), int(falling.size))
