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


@dataclass
class EdgeCharges:
    """Mean window charge for each pair of previous and present symbol, and what follows from them.

    plus and minus are windows that repeat the symbol before them, rise and fall those that change
    it. The offset is the static share that both steady symbols carry alike, and unit is half the
    difference of the steady symbols. Each excess is what a transition adds to its window over the
    steady symbol it ends on, so a pure delay gives excesses of equal size and opposite sign.
    """

    plus: float
    minus: float
    rise: float
    fall: float
    offset: float
    unit: float
    rise_excess: float
    fall_excess: float
    asymmetry: float
    spread: float
    counts: tuple


def _classes(time, current, start, period, symbols, reference=0.0):
    """Window charges after the first, and the windows of each pair of previous and present symbol."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not set(np.unique(symbols).tolist()) <= {-1, 1}:
        raise ValueError("symbols must be a 1-D sequence of -1 and +1")
    charges = clock_charges(time, current, start, period, symbols.size, reference)
    previous, present = symbols[:-1], symbols[1:]
    classes = {
        "plus": (previous == 1) & (present == 1),
        "minus": (previous == -1) & (present == -1),
        "rise": (previous == -1) & (present == 1),
        "fall": (previous == 1) & (present == -1),
    }
    empty = [name for name, members in classes.items() if not np.any(members)]
    if empty:
        raise ValueError(f"sequence has no {' or '.join(empty)} window")
    return charges[1:], classes


def window_means(time, current, start, period, symbols):
    """Mean window charge of each class (plus, minus, rise, fall), signed, whatever the output's polarity."""
    charges, classes = _classes(time, current, start, period, symbols)
    return {name: float(np.mean(charges[members])) for name, members in classes.items()}


def switching_delays(time, current, start, period, symbols):
    """Mean time from the window's start to the current's midpoint between the steady levels, per direction.

    Rise means a change from -1 to +1 in the symbol, whichever way the current moves.
    """
    time, current = _check(time, current)
    means = window_means(time, current, start, period, symbols)
    middle = (means["plus"] + means["minus"]) / 2 / period
    delays = {"rise": [], "fall": []}
    for index in range(1, len(symbols)):
        if symbols[index] == symbols[index - 1]:
            continue
        begin = start + index * period
        inside = (time >= begin) & (time <= begin + period / 2)
        if np.count_nonzero(inside) < 2:
            raise ValueError("too few time points in a transition window")
        moving_up = (means["plus"] > means["minus"]) == (symbols[index] == 1)
        found = crossings(time[inside], current[inside], middle, rising=moving_up)
        if found.size == 0:
            raise ValueError(f"no switching in the window at {begin:.6g} s")
        delays["rise" if symbols[index] == 1 else "fall"].append(found[0] - begin)
    return {name: float(np.mean(values)) for name, values in delays.items()}


def edge_charges(time, current, start, period, symbols, reference=0.0):
    """Split the window charges of a symbol sequence into steady symbols and transitions.

    symbols[k] is the symbol in the clock window that starts at start + k * period, and the
    first window has no known predecessor, so it is left out. asymmetry is the sum of the two
    excesses over unit: the charge that every transition pair leaves behind, as a fraction of a
    symbol. spread is the largest departure of any window from the mean of its class over unit,
    which is large when a transition's effect outlasts its window.
    """
    charges, classes = _classes(time, current, start, period, symbols, reference)
    means = {name: float(np.mean(charges[members])) for name, members in classes.items()}

    # derive the unit, offset and excesses
    unit = (means["plus"] - means["minus"]) / 2
    if unit <= 0:
        raise ValueError(f"steady symbols have the wrong sign: +1 {means['plus']:.4g} C, -1 {means['minus']:.4g} C")
    if means["rise"] <= means["fall"]:
        raise ValueError(f"transitions have the wrong sign: rise {means['rise']:.4g} C, fall {means['fall']:.4g} C")
    rise_excess = means["rise"] - means["plus"]
    fall_excess = means["fall"] - means["minus"]
    spread = max(float(np.max(np.abs(charges[members] - means[name]))) for name, members in classes.items()) / unit
    counts = tuple(int(np.count_nonzero(classes[name])) for name in ("plus", "minus", "rise", "fall"))
    return EdgeCharges(
        plus=means["plus"],
        minus=means["minus"],
        rise=means["rise"],
        fall=means["fall"],
        offset=(means["plus"] + means["minus"]) / 2,
        unit=unit,
        rise_excess=rise_excess,
        fall_excess=fall_excess,
        asymmetry=(rise_excess + fall_excess) / unit,
        spread=spread,
        counts=counts,
    )


def crossings(time, signal, level, rising):
    """Interpolated times at which signal passes level in one direction."""
    time, signal = _check(time, signal)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
