"""Resonator trim search"""

from dataclasses import dataclass

F_TARGET_HZ = 10.7e6
Q_TARGET = 170.0
Q_FLOOR = 60.0
FTRIM_CODES = 64
QTRIM_CODES = 16
MAX_ROUNDS = 6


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


def _first_at_or_below(codes, value, target):
    """First code whose value is at or below target, for a value that falls as the code rises."""
    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if value(middle) <= target:
            high = middle
        else:
            low = middle + 1
    return low


def search(measure, supply, ends, f_target=F_TARGET_HZ, q_target=Q_TARGET, q_floor=Q_FLOOR,
           ftrim_codes=FTRIM_CODES, qtrim_codes=QTRIM_CODES, max_rounds=MAX_ROUNDS, start=(None, 0)):
    """Choose FTRIM and QTRIM for a resonator whose measure(ftrim, qtrim, volts) returns (f0_hz, q).

    f0 must fall as FTRIM rises and 1/Q must fall as QTRIM rises. q is None or negative for a
    point that is not stable. FTRIM is found at the corner's supply. QTRIM is chosen on the span
    of 1/Q over the two supply ends: the least 1/Q nearest 1/q_target, with the greatest at most
    1/q_floor. Both repeat until neither changes. Then FTRIM and its two neighbours are compared
    at the supply ends and the corner's supply, and the code whose worst f0 error is least is kept.
    """
    cache = {}
    supplies = sorted({supply, *ends})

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

    def best_ftrim(qtrim):
        code = _first_at_or_below(ftrim_codes, lambda ftrim: point(ftrim, qtrim, supply)[0], f_target)
        candidates = [c for c in (code - 1, code) if 0 <= c < ftrim_codes]
        return min(candidates, key=lambda c: (abs(point(c, qtrim, supply)[0] - f_target), c))

    def best_qtrim(ftrim):
        code = _first_at_or_below(qtrim_codes, lambda qtrim: span(ftrim, qtrim)[0], 1 / q_target)
        candidates = [c for c in range(code - 2, code + 2) if 0 <= c < qtrim_codes and acceptable(ftrim, c)]
        if not candidates:
            raise TrimError(f"no QTRIM code keeps 1/Q between 0 and 1/{q_floor:g} over the supply range "
                            f"at FTRIM={ftrim}")
        return min(candidates, key=lambda c: (abs(span(ftrim, c)[0] - 1 / q_target), c))

    def worst_error(ftrim, qtrim):
        return max(abs(point(ftrim, qtrim, volts)[0] / f_target - 1) for volts in supplies)

    ftrim, qtrim = start
    if ftrim is None:
        ftrim = ftrim_codes // 2
    for round_number in range(1, max_rounds + 1):
        new_ftrim = best_ftrim(qtrim)
        new_qtrim = best_qtrim(new_ftrim)
        if (new_ftrim, new_qtrim) == (ftrim, qtrim):
            break
        ftrim, qtrim = new_ftrim, new_qtrim
    else:
        raise TrimError(f"trim did not settle in {max_rounds} rounds (last FTRIM={ftrim} QTRIM={qtrim})")

    # Keep the neighbour whose worst error over the supply range is least
    neighbours = [c for c in (ftrim - 1, ftrim, ftrim + 1) if 0 <= c < ftrim_codes and acceptable(c, qtrim)]
    ftrim = min(neighbours, key=lambda c: (worst_error(c, qtrim), abs(c - ftrim)))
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
