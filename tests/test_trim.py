# Trim search tests

import itertools
import math
import random

import pytest

from kaybandpass.trim import TrimError, first_at_or_below, search, worst_case

TARGET = 10.7e6
NOMINAL = 1.8
ENDS = (1.71, 1.89)


class Resonator:
    """Monotonic resonator model: f0 falls with FTRIM, 1/Q falls with QTRIM, and each code moves both.

    f0 moves by f_per_volt and 1/Q by inverse_q_per_volt for each volt of supply above 1.8 V.
    """

    def __init__(self, f_top=14.2e6, f_step=0.0118, inverse_q0=1 / 31, q_step=1 / 240, loss_per_ftrim=2e-4,
                 f_per_qtrim=4e-4, f_per_volt=0.0, inverse_q_per_volt=0.0, unstable_as_none=False):
        self.f_top = f_top
        self.f_step = f_step
        self.inverse_q0 = inverse_q0
        self.q_step = q_step
        self.loss_per_ftrim = loss_per_ftrim
        self.f_per_qtrim = f_per_qtrim
        self.f_per_volt = f_per_volt
        self.inverse_q_per_volt = inverse_q_per_volt
        self.unstable_as_none = unstable_as_none
        self.calls = 0

    def f0(self, ftrim, qtrim, volts=NOMINAL):
        return (self.f_top / (1 + self.f_step * ftrim) * (1 + self.f_per_qtrim * qtrim)
                * (1 + self.f_per_volt * (volts - NOMINAL)))

    def inverse_q(self, ftrim, qtrim, volts=NOMINAL):
        return (self.inverse_q0 + self.loss_per_ftrim * ftrim - self.q_step * qtrim
                + self.inverse_q_per_volt * (volts - NOMINAL))

    def __call__(self, ftrim, qtrim, volts):
        assert 0 <= ftrim < 64 and 0 <= qtrim < 16 and 1.7 <= volts <= 1.9
        self.calls += 1
        inverse = self.inverse_q(ftrim, qtrim, volts)
        if inverse <= 0 and self.unstable_as_none:
            return self.f0(ftrim, qtrim, volts), None
        return self.f0(ftrim, qtrim, volts), 1 / inverse


def run(model, **options):
    return search(model, NOMINAL, ENDS, **options)


def least_and_greatest(model, ftrim, qtrim):
    values = [model.inverse_q(ftrim, qtrim, volts) for volts in ENDS]
    return min(values), max(values)


def check_optimal(model, result):
    def worst(code):
        return max(abs(model.f0(code, result.qtrim, volts) / TARGET - 1) for volts in (*ENDS, NOMINAL))

    nearest = min(range(64), key=lambda code: abs(model.f0(code, result.qtrim) - TARGET))
    neighbours = [code for code in (nearest - 1, nearest, nearest + 1) if 0 <= code < 64]
    assert result.ftrim == min(neighbours, key=worst)
    allowed = [code for code in range(16)
               if least_and_greatest(model, result.ftrim, code)[0] > 0
               and least_and_greatest(model, result.ftrim, code)[1] <= 1 / 60]
    best_qtrim = min(allowed, key=lambda code: abs(least_and_greatest(model, result.ftrim, code)[0] - 1 / 170))
    assert result.qtrim == best_qtrim


@pytest.mark.parametrize("loss_per_ftrim, f_per_qtrim", [(0.0, 4e-4), (2e-4, 4e-4), (6e-4, 4e-4), (2e-4, 2.5e-3)])
def test_search_finds_closest_codes(loss_per_ftrim, f_per_qtrim):
    model = Resonator(loss_per_ftrim=loss_per_ftrim, f_per_qtrim=f_per_qtrim)
    result = run(model)
    print(f"FTRIM {result.ftrim} QTRIM {result.qtrim}: f0 {result.f0_hz / 1e6:.4f} MHz, Q {result.q:.1f}, "
          f"{result.rounds} rounds, {model.calls} measurements")
    check_optimal(model, result)
    assert abs(result.f0_hz / TARGET - 1) < 0.01
    assert result.q > 0
    assert model.calls < 120


def test_inverse_q_drift_over_the_supply_is_spanned():
    # 1/Q falls by 0.005 from 1.71 V to 1.89 V; a code chosen at 1.8 V alone would sit near 1/170 at the
    # middle and go unstable at 1.89 V
    model = Resonator(inverse_q_per_volt=-0.005 / 0.18, unstable_as_none=True)
    result = run(model)
    least, greatest = least_and_greatest(model, result.ftrim, result.qtrim)
    print(f"QTRIM {result.qtrim}: 1/Q from {least:.5f} to {greatest:.5f} over the range")
    assert least > 0 and greatest <= 1 / 60
    assert result.inverse_q_span == pytest.approx((least, greatest))
    check_optimal(model, result)
    at_nominal = min(range(16), key=lambda code: abs(model.inverse_q(result.ftrim, code) - 1 / 170))
    assert at_nominal != result.qtrim


def test_f0_drift_keeps_the_neighbour_with_least_worst_error():
    for drift in (0.03, -0.03, 0.06):
        model = Resonator(f_per_volt=drift)
        result = run(model)
        check_optimal(model, result)
        worst = max(abs(model.f0(result.ftrim, result.qtrim, volts) / TARGET - 1) for volts in (*ENDS, NOMINAL))
        assert result.worst_f0_error == pytest.approx(worst)


def test_search_never_picks_an_unstable_code():
    # A coarse Q step puts the code nearest 1/170 just past the stability edge
    model = Resonator(inverse_q0=1 / 40, q_step=1 / 100, unstable_as_none=True)
    result = run(model)
    print(f"coarse Q step: QTRIM {result.qtrim}, Q {result.q:.1f}")
    assert result.q > 0
    check_optimal(model, result)


def test_no_stable_pair_raises():
    model = Resonator(inverse_q0=-1 / 50)
    with pytest.raises(TrimError):
        run(model)
    model = Resonator(inverse_q0=-1 / 50, unstable_as_none=True)
    with pytest.raises(TrimError):
        run(model)


def test_q_too_low_at_one_end_raises():
    # Q cannot reach 60 anywhere
    with pytest.raises(TrimError):
        run(Resonator(inverse_q0=1 / 10, q_step=1 / 2000))


def test_rounds_are_bounded():
    with pytest.raises(TrimError):
        run(Resonator(f_per_qtrim=0.02), max_rounds=1)


def test_missing_f0_raises():
    with pytest.raises(TrimError):
        run(lambda ftrim, qtrim, volts: (None, 100.0))


def test_worst_case_in_every_order():
    results = [(10.75e6, 150.0), (10.62e6, 90.0), (10.70e6, 210.0), (10.77e6, 130.0)]
    picks = {(worst.f0_hz, worst.q) for worst in (worst_case(order) for order in itertools.permutations(results))}
    assert picks == {(10.62e6, 90.0)}
    assert worst_case(results).f0_error == pytest.approx(-0.08 / 10.7)


def test_worst_case_keeps_signs():
    results = [(10.71e6, 150.0), (10.80e6, -40.0)]
    for order in (results, results[::-1]):
        worst = worst_case(order)
        assert worst.f0_error > 0 and worst.q == -40.0


def test_worst_case_tie_is_order_free():
    results = [(10.7e6 * 1.005, 120.0), (10.7e6 * 0.995, 120.0)]
    assert worst_case(results) == worst_case(results[::-1])


def test_worst_case_unstable_point_wins():
    results = [(10.7e6, 150.0), (10.7e6, None)]
    assert worst_case(results).q is None
    assert worst_case(results[::-1]).q is None


def bisection(codes, values, target):
    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if values[middle] <= target:
            high = middle
        else:
            low = middle + 1
    return low


class Counted:
    def __init__(self, values):
        self.values = values
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.values[code]


def test_predicted_search_agrees_with_bisection():
    generator = random.Random(7)
    for trial in range(2000):
        codes = generator.choice((16, 64))
        steps = [generator.uniform(0.2, 3) for _ in range(codes)]
        values = [100 - sum(steps[:code]) for code in range(codes)]
        if generator.random() < 0.3:
            cut = generator.randrange(codes)
            values = values[:cut] + [float("-inf")] * (codes - cut)
        target = generator.uniform(values[0] + 5, values[-1] - 5) if math.isfinite(values[-1]) \
            else generator.uniform(90, 105)
        value = Counted(values)
        code = first_at_or_below(codes, value, target, slope=-1)
        assert code == bisection(codes, values, target), (trial, values, target)
        assert len(value.codes) == len(set(value.codes))
        assert len(value.codes) <= 2 * codes.bit_length()
    print(f"{trial + 1} monotonic curves agree with a bisection")


def test_predicted_search_needs_few_codes_on_a_bank():
    # f0 proportional to 1/C with a binary-weighted bank; both orders of the first two codes
    f0 = [14.2e6 / (1 + 0.0168 * code) for code in range(64)]
    for first in (32, 5):
        value = Counted(f0)
        code = first_at_or_below(64, value, 10.7e6, linear=lambda f: 1 / f, known={first: f0[first]},
                                 slope=0.0168 / 10.7e6)
        print(f"from code {first}: FTRIM {code} after codes {value.codes}")
        assert code == bisection(64, f0, 10.7e6) == 20
        assert len(value.codes) <= 3


def test_predicted_search_ends_and_known_values():
    values = list(range(20, 4, -1))
    assert first_at_or_below(16, Counted(values), 30) == 0
    assert first_at_or_below(16, Counted(values), 1) == 16
    value = Counted(values)
    assert first_at_or_below(16, value, 12.5, known={7: 13, 8: 12}) == 8
    assert value.codes == []


def test_predicted_search_refuses_garbled_values():
    values = [5.0] + [float("nan")] * 7
    with pytest.raises(TrimError):
        first_at_or_below(8, Counted(values), 1.5, slope=-1)
    with pytest.raises(TrimError):
        run(lambda ftrim, qtrim, volts: (float("nan"), 100.0))


def test_search_measures_fewer_points():
    model = Resonator()
    result = run(model)
    print(f"FTRIM {result.ftrim} QTRIM {result.qtrim} from {model.calls} measurements")
    assert result.measurements == model.calls
    assert model.calls <= 22


def test_neighbour_worse_at_the_corner_supply_only():
    # The lower neighbour is better at the supply ends and worst at the corner's supply, in both orders
    for sign in (1, -1):
        table = {}
        for code in range(64):
            for volts in (*ENDS, NOMINAL):
                f0 = 14.2e6 / (1 + 0.0168 * code)
                if code == 19 and volts == NOMINAL:
                    f0 *= 1 + sign * 0.02
                table[code, volts] = f0

        def measure(ftrim, qtrim, volts):
            return table[ftrim, volts] * (1 + 0.0 * qtrim), 1 / (1 / 30 - qtrim / 240)

        result = search(measure, NOMINAL, ENDS)
        worst = {code: max(abs(table[code, volts] / TARGET - 1) for volts in (*ENDS, NOMINAL))
                 for code in (result.ftrim - 1, result.ftrim, result.ftrim + 1)}
        assert worst[result.ftrim] == min(worst.values())
