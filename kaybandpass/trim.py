"""Resonator trim search"""

from dataclasses import dataclass

F_TARGET_HZ = 10.7e6
Q_TARGET = 170.0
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
    rounds: int
    measurements: int


@dataclass
class Worst:
    f0_hz: float
    f0_error: float
    q: float


def is_stable(q):
    return q is not None and q > 0


def _last_below(codes, value, target):
    """First code whose value is at or below target, for a value that falls as the code rises."""
    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if value(middle) <= target:
            high = middle
        else:
            low = middle + 1
    return low


def search(measure, f_target=F_TARGET_HZ, q_target=Q_TARGET, ftrim_codes=FTRIM_CODES,
           qtrim_codes=QTRIM_CODES, max_rounds=MAX_ROUNDS, start=(None, 0)):
    """Choose FTRIM and QTRIM for a resonator whose measure(ftrim, qtrim) returns (f0_hz, q).

    f0 must fall as FTRIM rises and 1/Q must fall as QTRIM rises. q is None or negative for a
    point that is not stable. FTRIM is set closest to f_target, then QTRIM to the stable code
    whose 1/Q is closest to 1/q_target, and both repeat until neither changes.
    """
    cache = {}

    def point(ftrim, qtrim):
        if (ftrim, qtrim) not in cache:
            f0, q = measure(ftrim, qtrim)
            if f0 is None or not f0 > 0:
                raise TrimError(f"no f0 measured at FTRIM={ftrim} QTRIM={qtrim}")
            cache[ftrim, qtrim] = (float(f0), None if q is None else float(q))
        return cache[ftrim, qtrim]

    def inverse_q(ftrim, qtrim):
        q = point(ftrim, qtrim)[1]
        return 1 / q if is_stable(q) else float("-inf")

    def best_ftrim(qtrim):
        code = _last_below(ftrim_codes, lambda ftrim: point(ftrim, qtrim)[0], f_target)
        candidates = [c for c in (code - 1, code) if 0 <= c < ftrim_codes]
        return min(candidates, key=lambda c: (abs(point(c, qtrim)[0] - f_target), c))

    def best_qtrim(ftrim):
        code = _last_below(qtrim_codes, lambda qtrim: inverse_q(ftrim, qtrim), 1 / q_target)
        candidates = [c for c in (code - 1, code) if 0 <= c < qtrim_codes and is_stable(point(ftrim, c)[1])]
        if not candidates:
            raise TrimError(f"no stable QTRIM code at FTRIM={ftrim}")
        return min(candidates, key=lambda c: (abs(inverse_q(ftrim, c) - 1 / q_target), c))

    ftrim, qtrim = start
    if ftrim is None:
        ftrim = ftrim_codes // 2
    for round_number in range(1, max_rounds + 1):
        new_ftrim = best_ftrim(qtrim)
        new_qtrim = best_qtrim(new_ftrim)
        changed = (new_ftrim, new_qtrim) != (ftrim, qtrim)
        ftrim, qtrim = new_ftrim, new_qtrim
        if not changed:
            f0, q = point(ftrim, qtrim)
            return TrimResult(ftrim, qtrim, f0, q, round_number, len(cache))
    raise TrimError(f"trim did not settle in {max_rounds} rounds (last FTRIM={ftrim} QTRIM={qtrim})")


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
