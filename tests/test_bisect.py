import pytest

from umtess.characterise import ngspice
from umtess.characterise.bisect import BisectError, bisect


class Rule:
    """A pass rule that passes from `bound` up and counts its calls."""

    def __init__(self, bound):
        self.bound = bound
        self.calls = []

    def __call__(self, x):
        self.calls.append(x)
        return x >= self.bound


@pytest.mark.parametrize("bound", [-0.055, 0.0, 0.013, 0.9])
def test_result_lies_on_the_passing_side_within_one_step(bound):
    rule = Rule(bound)
    found = bisect(rule, -1.0, 1.0, 12)
    step = 2.0 / 2 ** 12
    assert bound <= found < bound + step
    assert len(rule.calls) == 12 + 2


def test_bound_just_inside_and_just_outside_the_last_step():
    step = 2.0 / 2 ** 10
    inside = bisect(Rule(0.25 - step / 100), -1.0, 1.0, 10)
    outside = bisect(Rule(0.25 + step / 100), -1.0, 1.0, 10)
    assert inside == pytest.approx(0.25)
    assert outside == pytest.approx(0.25 + step)


def test_negative_hold_is_found_negative():
    found = bisect(Rule(-47e-12), -2e-9, 0.3e-9, 14)
    assert -47e-12 <= found < -46.8e-12


@pytest.mark.parametrize("verdict", [True, False])
def test_bracket_whose_ends_agree_fails(verdict):
    with pytest.raises(BisectError, match="holds no bound"):
        bisect(lambda x: verdict, -1.0, 1.0, 8)


def test_bracket_the_wrong_way_round_fails():
    with pytest.raises(BisectError, match="wrong way round"):
        bisect(lambda x: x < 0.2, -1.0, 1.0, 8)


def test_simulation_failing_partway_fails():
    calls = []

    def rule(x):
        calls.append(x)
        if len(calls) == 5:
            raise ngspice.SimulationError("ngspice says 'timestep too small'")
        return x >= 0.1

    with pytest.raises(ngspice.SimulationError, match="timestep too small"):
        bisect(rule, -1.0, 1.0, 10)
    assert len(calls) == 5


@pytest.mark.parametrize("low, high, steps, message", [
    (1.0, -1.0, 8, "not an interval"),
    (0.5, 0.5, 8, "not an interval"),
    (float("nan"), 1.0, 8, "not an interval"),
    (-1.0, 1.0, 0, "positive whole number"),
    (-1.0, 1.0, 2.5, "positive whole number"),
])
def test_garbled_bracket_or_steps_fail(low, high, steps, message):
    with pytest.raises(BisectError, match=message):
        bisect(Rule(0.0), low, high, steps)


@pytest.mark.parametrize("verdict", [None, 1, "pass"])
def test_rule_giving_no_verdict_fails(verdict):
    with pytest.raises(BisectError, match="not true or false"):
        bisect(lambda x: verdict, -1.0, 1.0, 8)
