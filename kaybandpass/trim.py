"""Resonator trim search"""

import math
from dataclasses import dataclass

F_TARGET_HZ = 10.7e6
Q_TARGET = 170.0
Q_FLOOR = 60.0
FTRIM_CODES = 64
QTRIM_CODES = 16
MAX_ROUNDS = 6

# First guesses of the slopes, used only to choose which code to measure next: the bank's
# C_max/C_min over its 63 steps, and the Q cell's step of Gm/210 in 1/Q
BANK_SPAN = 2.06
INVERSE_Q_STEP = 1 / 210


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    ftrim: int
    qtrim: int
    f0_hz: float
    q: float
    worst_f0_error: float
    inverse_q_span: tuple
    rounds: int
    measurements: int


@dataclass
class Worst:
    f0_hz: float
    f0_error: float
    q: float


def is_stable(q):
    return q is not None and q > 0


def _crossing(first, second, target):
    """Code where the line through two (code, value) points reaches target, or None."""
    (code_a, value_a), (code_b, value_b) = first, second
    if code_a == code_b or value_a == value_b:
        return None
    return code_a + (target - value_a) * (code_b - code_a) / (value_b - value_a)


def _nearest_pair(points, target):
    """The two points that bracket target, or else the two whose values lie nearest it."""
    ordered = sorted(points)
    for lower, upper in zip(ordered, ordered[1:]):
        if (lower[1] - target) * (upper[1] - target) <= 0 and lower[1] != upper[1]:
            return lower, upper
    nearest = sorted(ordered, key=lambda point: (abs(point[1] - target), point[0]))
    return (nearest[0], nearest[1]) if len(nearest) > 1 else None


def first_at_or_below(codes, value, target, linear=lambda x: x, known=None, hints=(), slope=None):
    """First code whose value is at or below target, for a value that falls as the code rises.

    On values that fall monotonically the answer is a bisection's, but the next code is predicted
    from a straight line in linear(value) through the points measured so far, so a nearly linear
    curve needs two or three values. known holds values already measured, which cost nothing. hints
    are (code, value) points of a related curve, whose shape guides the first guesses, and slope is
    the guessed change of linear(value) per code when no two points give one. A value that is not
    finite counts as below every target and is never used in a prediction. After as many predicted
    codes as a bisection would need, the rest are bisected, which bounds the count.
    """
    seen = dict(known or {})
    goal = linear(target)

    def usable(points):
        return [(code, linear(number)) for code, number in points if math.isfinite(number)]

    # Start from the values already measured, unless they do not fall with the code
    above, below = -1, codes
    for code, number in seen.items():
        if number <= target or not math.isfinite(number):
            below = min(below, code)
        else:
            above = max(above, code)
    if above >= below:
        above, below = -1, codes

    predictions = codes.bit_length()
    while below - above > 1:
        low, high = above + 1, below - 1
        guess = None
        measured = usable(seen.items())
        if predictions > 0:
            predictions -= 1
            pair = _nearest_pair(measured, goal) if len(measured) > 1 else None
            if pair is not None:
                guess = _crossing(*pair, goal)
            else:
                shape = _nearest_pair(usable(hints), goal) if len(usable(hints)) > 1 else None
                if measured and shape is not None:
                    code, number = measured[0]
                    step = (shape[1][1] - shape[0][1]) / (shape[1][0] - shape[0][0])
                    guess = _crossing((code, number), (code + 1, number + step), goal)
                elif shape is not None:
                    guess = _crossing(*shape, goal)
                elif slope and (measured or usable(hints)):
                    code, number = (measured or usable(hints))[0]
                    guess = _crossing((code, number), (code + 1, number + slope), goal)
        if guess is None or not math.isfinite(guess):
            probe = (low + high) // 2
        else:
            probe = min(max(math.ceil(guess - 1e-9), low), high)
        number = value(probe)
        if math.isnan(number):
            raise TrimError(f"value at code {probe} is not a number")
        seen[probe] = number
        if number <= target or not math.isfinite(number):
            below = probe
        else:
            above = probe
    return below


def search(measure, supply, ends, f_target=F_TARGET_HZ, q_target=Q_TARGET, q_floor=Q_FLOOR,
           ftrim_codes=FTRIM_CODES, qtrim_codes=QTRIM_CODES, max_rounds=MAX_ROUNDS, start=(None, 0)):
    """Choose FTRIM and QTRIM for a resonator whose measure(ftrim, qtrim, volts) returns (f0_hz, q).

    f0 must fall as FTRIM rises and 1/Q must fall as QTRIM rises. q is None or negative for a
    point that is not stable. FTRIM is found at the corner's supply. QTRIM is chosen on the span
    of 1/Q over the two supply ends: the least 1/Q nearest 1/q_target, with the greatest at most
    1/q_floor. Both repeat until neither changes. Then FTRIM and its two neighbours are compared
    at the supply ends and the corner's supply, and the code whose worst f0 error is least is kept.
    A point is measured only when the rules need it, and never twice.
    """
    cache = {}
    supplies = sorted({supply, *ends})
    ftrim_slope = (BANK_SPAN - 1) / (ftrim_codes - 1) / f_target

    def point(ftrim, qtrim, volts):
        key = (ftrim, qtrim, volts)
        if key not in cache:
            f0, q = measure(ftrim, qtrim, volts)
            if f0 is None or not f0 > 0:
                raise TrimError(f"no f0 measured at FTRIM={ftrim} QTRIM={qtrim}, {volts:g} V")
            cache[key] = (float(f0), None if q is None else float(q))
        return cache[key]

    def inverse_q(ftrim, qtrim, volts):
        q = point(ftrim, qtrim, volts)[1]
        return 1 / q if is_stable(q) else float("-inf")

    def span(ftrim, qtrim):
        values = [inverse_q(ftrim, qtrim, volts) for volts in ends]
        return min(values), max(values)

    def acceptable(ftrim, qtrim):
        least, greatest = span(ftrim, qtrim)
        return least > 0 and greatest <= 1 / q_floor

    def measured(ftrim=None, qtrim=None, volts=None):
        return {key: value for key, value in cache.items()
                if (ftrim is None or key[0] == ftrim) and (qtrim is None or key[1] == qtrim)
                and (volts is None or key[2] == volts)}

    def best_ftrim(qtrim):
        known = {key[0]: f0 for key, (f0, _) in measured(qtrim=qtrim, volts=supply).items()}
        nearest_qtrim = sorted({key[1] for key in measured(volts=supply)} - {qtrim}, key=lambda code: abs(code - qtrim))
        hints = ([(key[0], f0) for key, (f0, _) in measured(qtrim=nearest_qtrim[0], volts=supply).items()]
                 if nearest_qtrim else [])
        code = first_at_or_below(ftrim_codes, lambda ftrim: point(ftrim, qtrim, supply)[0], f_target,
                                 linear=lambda f0: 1 / f0, known=known, hints=hints, slope=ftrim_slope)
        candidates = [c for c in (code - 1, code) if 0 <= c < ftrim_codes]
        return min(candidates, key=lambda c: (abs(point(c, qtrim, supply)[0] - f_target), c))

    def best_qtrim(ftrim):
        known = {c: span(ftrim, c)[0] for c in range(qtrim_codes)
                 if all((ftrim, c, volts) in cache for volts in ends)}
        hints = [(key[1], 1 / q if is_stable(q) else float("-inf"))
                 for key, (_, q) in measured(ftrim=ftrim, volts=supply).items()]
        code = first_at_or_below(qtrim_codes, lambda qtrim: span(ftrim, qtrim)[0], 1 / q_target,
                                 known=known, hints=hints, slope=-INVERSE_Q_STEP)

        # A code below the pair nearest the target lies further from it, so it is measured only
        # when neither of the pair keeps 1/Q inside its bounds
        def distance(c):
            return abs(span(ftrim, c)[0] - 1 / q_target), c

        pair = sorted((c for c in (code - 1, code) if 0 <= c < qtrim_codes), key=distance)
        for c in pair:
            if acceptable(ftrim, c):
                return c
        outer = [c for c in (code - 2, code + 1) if 0 <= c < qtrim_codes and acceptable(ftrim, c)]
        if not outer:
            raise TrimError(f"no QTRIM code keeps 1/Q between 0 and 1/{q_floor:g} over the supply range "
                            f"at FTRIM={ftrim}")
        return min(outer, key=distance)

    def worst_error(ftrim, qtrim, over=supplies):
        return max(abs(point(ftrim, qtrim, volts)[0] / f_target - 1) for volts in over)

    ftrim, qtrim = start
    if ftrim is None:
        ftrim = ftrim_codes // 2
    point(ftrim, qtrim, supply)
    for round_number in range(1, max_rounds + 1):
        new_ftrim = best_ftrim(qtrim)
        new_qtrim = best_qtrim(new_ftrim)
        if (new_ftrim, new_qtrim) == (ftrim, qtrim):
            break
        ftrim, qtrim = new_ftrim, new_qtrim
    else:
        raise TrimError(f"trim did not settle in {max_rounds} rounds (last FTRIM={ftrim} QTRIM={qtrim})")

    # Keep the neighbour whose worst error over the supply range is least; the supply ends come
    # first, and a neighbour already worse there is not measured at the corner's supply
    best = None
    for code in (ftrim, ftrim - 1, ftrim + 1):
        if not 0 <= code < ftrim_codes or not acceptable(code, qtrim):
            continue
        if best is not None and (worst_error(code, qtrim, ends), abs(code - ftrim)) > best[0]:
            continue
        key = (worst_error(code, qtrim), abs(code - ftrim))
        if best is None or key < best[0]:
            best = (key, code)
    ftrim = best[1]
    f0, q = point(ftrim, qtrim, supply)
    return TrimResult(ftrim, qtrim, f0, q, worst_error(ftrim, qtrim), span(ftrim, qtrim), round_number,
                      len(cache))


def worst_case(results, f_target=F_TARGET_HZ):
    """Worst of several (f0_hz, q) pairs: the largest |f0 error| and the least Q, signs kept.

    A q of None (not stable) is worse than any number.
    """
    results = list(results)
    if not results:
        raise ValueError("no results to pick from")
    errors = [(f0 - f_target) / f_target for f0, _ in results]
    index = max(range(len(results)), key=lambda k: (abs(errors[k]), errors[k]))
    qs = [q for _, q in results]
    least_q = None if any(q is None for q in qs) else min(qs)
    return Worst(f0_hz=results[index][0], f0_error=errors[index], q=least_q)
