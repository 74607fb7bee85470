# Trim search tests

import itertools

import pytest

from kaybandpass.trim import TrimError, search, worst_case

TARGET = 10.7e6


class Resonator:
    """Monotonic resonator model: f0 falls with FTRIM, 1/Q falls with QTRIM, and each code moves both."""

    def __init__(self, f_top=14.2e6, f_step=0.0118, inverse_q0=1 / 31, q_step=1 / 240, loss_per_ftrim=2e-4,
                 f_per_qtrim=4e-4, unstable_as_none=False):
        self.f_top = f_top
        self.f_step = f_step
        self.inverse_q0 = inverse_q0
        self.q_step = q_step
        self.loss_per_ftrim = loss_per_ftrim
        self.f_per_qtrim = f_per_qtrim
        self.unstable_as_none = unstable_as_none
        self.calls = 0

    def f0(self, ftrim, qtrim):
        return self.f_top / (1 + self.f_step * ftrim) * (1 + self.f_per_qtrim * qtrim)

    def inverse_q(self, ftrim, qtrim):
        return self.inverse_q0 + self.loss_per_ftrim * ftrim - self.q_step * qtrim

    def __call__(self, ftrim, qtrim):
        assert 0 <= ftrim < 64 and 0 <= qtrim < 16
        self.calls += 1
        inverse = self.inverse_q(ftrim, qtrim)
        if inverse <= 0 and self.unstable_as_none:
            return self.f0(ftrim, qtrim), None
        return self.f0(ftrim, qtrim), 1 / inverse


def check_optimal(model, result):
    best_ftrim = min(range(64), key=lambda code: abs(model.f0(code, result.qtrim) - TARGET))
    stable = [code for code in range(16) if model.inverse_q(result.ftrim, code) > 0]
    best_qtrim = min(stable, key=lambda code: abs(model.inverse_q(result.ftrim, code) - 1 / 170))
    assert (result.ftrim, result.qtrim) == (best_ftrim, best_qtrim)


@pytest.mark.parametrize("loss_per_ftrim, f_per_qtrim", [(0.0, 4e-4), (2e-4, 4e-4), (6e-4, 4e-4), (2e-4, 2.5e-3)])
def test_search_finds_closest_codes(loss_per_ftrim, f_per_qtrim):
    model = Resonator(loss_per_ftrim=loss_per_ftrim, f_per_qtrim=f_per_qtrim)
    result = search(model)
    print(f"FTRIM {result.ftrim} QTRIM {result.qtrim}: f0 {result.f0_hz / 1e6:.4f} MHz, Q {result.q:.1f}, "
          f"{result.rounds} rounds, {model.calls} measurements")
    check_optimal(model, result)
    assert abs(result.f0_hz / TARGET - 1) < 0.01
    assert result.q > 0
    assert model.calls < 60


def test_search_never_picks_an_unstable_code():
    # A coarse Q step puts the code nearest 1/170 just past the stability edge
    model = Resonator(inverse_q0=1 / 40, q_step=1 / 100, unstable_as_none=True)
    result = search(model)
    print(f"coarse Q step: QTRIM {result.qtrim}, Q {result.q:.1f}")
    assert result.q > 0
    check_optimal(model, result)


def test_no_stable_pair_raises():
    model = Resonator(inverse_q0=-1 / 50)
    with pytest.raises(TrimError):
        search(model)
    model = Resonator(inverse_q0=-1 / 50, unstable_as_none=True)
    with pytest.raises(TrimError):
        search(model)


def test_rounds_are_bounded():
    with pytest.raises(TrimError):
        search(Resonator(f_per_qtrim=0.02), max_rounds=1)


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
