# ==================================================================
# samples.py  Error rates of a noise row read from a count of samples
# ==================================================================

# A column's noise is printed as the standard deviation of n CDS samples.
# For Gaussian samples (n - 1) s^2 / sigma^2 follows chi-squared with
# n - 1 degrees of freedom, which gives the chance that a column prints on
# the wrong side of its limit.

import argparse
import math
import sys

from scipy.stats import chi2

from bedcol import BedcolError

OVER_LIMIT = 1.10        # the failing column that must be caught lies 10 % over the limit


class SamplesError(BedcolError):
    """A noise figure or a sample count that cannot form an error rate."""


def _check(true_uv, limit_uv, samples):
    if not (math.isfinite(true_uv) and math.isfinite(limit_uv)) or true_uv <= 0 or limit_uv <= 0:
        raise SamplesError(f"noise {true_uv!r} uV and limit {limit_uv!r} uV must be positive numbers")
    if int(samples) != samples or samples < 2:
        raise SamplesError(f"{samples!r} samples: at least 2 whole samples are needed")


def printed_over(true_uv, limit_uv, samples):
    """Chance that a column whose noise is true_uv prints over limit_uv."""
    _check(true_uv, limit_uv, samples)
    free = samples - 1
    return float(chi2.sf(free * (limit_uv / true_uv) ** 2, free))


def printed_under(true_uv, limit_uv, samples):
    """Chance that a column whose noise is true_uv prints under limit_uv."""
    _check(true_uv, limit_uv, samples)
    free = samples - 1
    return float(chi2.cdf(free * (limit_uv / true_uv) ** 2, free))


def rates(measured_uv, limit_uv, samples, over=OVER_LIMIT):
    """The two error rates of a count: a column at the slice's measured noise
    printing over the limit, and a column over the limit by the share over
    printing under it."""
    return (printed_over(measured_uv, limit_uv, samples),
            printed_under(over * limit_uv, limit_uv, samples))


def sample_count(measured_uv, limit_uv, risk, over=OVER_LIMIT, most=100000):
    """The least count at which both error rates are at most risk."""
    if not 0 < risk < 0.5:
        raise SamplesError(f"risk {risk!r} must lie between 0 and 0.5")
    if measured_uv >= limit_uv:
        raise SamplesError(f"the measured {measured_uv:g} uV is not under the limit {limit_uv:g} uV")
    for samples in range(2, most + 1):
        if max(rates(measured_uv, limit_uv, samples, over)) <= risk:
            return samples
    raise SamplesError(f"no count up to {most} holds both error rates at {risk:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bedcol.samples",
                                     description="error rates of a noise row read from n CDS samples")
    parser.add_argument("measured_uv", type=float, help="the slice's measured noise")
    parser.add_argument("limit_uv", type=float, help="the row's limit")
    parser.add_argument("counts", type=int, nargs="+", help="sample counts a column")
    arguments = parser.parse_args(argv)
    try:
        for samples in arguments.counts:
            low, high = rates(arguments.measured_uv, arguments.limit_uv, samples)
            print(f"samples = {samples}  over_at_measured = {low:.3g}  "
                  f"under_at_{OVER_LIMIT:.2f}_limit = {high:.3g}")
    except BedcolError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
