"""Bisection of a pass/fail boundary with a fixed number of steps."""

import math


class BisectError(Exception):
    pass


def bisect(passes, low, high, steps):
    """The least x in [low, high] at which passes(x) holds, as the passing end of the last
    bracket, within (high - low) / 2**steps above the boundary.

    passes(low) must be false and passes(high) true. A bracket whose ends agree holds no
    boundary and is refused rather than reported as one of its ends.
    """
    if not (isinstance(steps, int) and steps > 0):
        raise BisectError(f"steps must be a positive whole number, not {steps!r}")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise BisectError(f"the bracket [{low}, {high}] is not an interval")

    def judge(x):
        verdict = passes(x)
        if not isinstance(verdict, bool):
            raise BisectError(f"the pass rule gave {verdict!r} at {x:.6g}, not true or false")
        return verdict

    at_low, at_high = judge(low), judge(high)
    if at_low == at_high:
        raise BisectError(f"both ends of [{low:.6g}, {high:.6g}] "
                          f"{'pass' if at_low else 'fail'}, so it holds no bound")
    if at_low:
        raise BisectError(f"[{low:.6g}, {high:.6g}] passes at its low end and fails at its "
                          "high end, the wrong way round")
    for _ in range(steps):
        middle = (low + high) / 2
        if judge(middle):
            high = middle
        else:
            low = middle
    return high
