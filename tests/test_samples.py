# ==================================================================
# test_samples.py  Error rates of a noise row read from n samples
# ==================================================================

import math

import pytest

from bedcol import samples


def test_two_samples_by_hand():
    # one degree of freedom: s^2 / sigma^2 is the square of a unit normal
    assert samples.printed_over(400.0, 400.0, 2) == pytest.approx(math.erfc(1 / math.sqrt(2)), rel=1e-9)
    assert samples.printed_under(400.0, 400.0, 2) == pytest.approx(math.erf(1 / math.sqrt(2)), rel=1e-9)
    assert samples.printed_over(400.0, 800.0, 2) == pytest.approx(math.erfc(2 / math.sqrt(2)), rel=1e-9)


def test_many_samples_near_the_normal_estimate():
    # s is nearly normal with a spread of sigma / sqrt(2 (n - 1))
    spread = 400.0 / math.sqrt(2 * 400)
    by_hand = 0.5 * math.erfc((420.0 - 400.0) / spread / math.sqrt(2))
    assert samples.printed_over(400.0, 420.0, 401) == pytest.approx(by_hand, rel=0.1)


def test_a_column_just_under_or_over_its_limit():
    # the median of s lies about sigma / (4 (n - 1)) under sigma, so 1 % either side
    assert samples.printed_over(495.0, 500.0, 100) < 0.5 < samples.printed_over(505.0, 500.0, 100)
    assert samples.printed_under(505.0, 500.0, 100) < 0.5 < samples.printed_under(495.0, 500.0, 100)


def test_more_samples_lower_both_rates():
    few, many = samples.rates(400.0, 500.0, 30), samples.rates(400.0, 500.0, 300)
    assert many[0] < few[0] and many[1] < few[1]


def test_count_holds_both_rates_and_one_fewer_does_not():
    count = samples.sample_count(400.0, 500.0, 0.05)
    assert max(samples.rates(400.0, 500.0, count)) <= 0.05
    assert max(samples.rates(400.0, 500.0, count - 1)) > 0.05


@pytest.mark.parametrize("measured, which", [(480.0, 0), (300.0, 1)])
def test_count_is_set_by_the_greater_rate_either_way(measured, which):
    # near the limit the column at the measured noise sets the count; far
    # under it the column 10 % over does
    count = samples.sample_count(measured, 500.0, 0.05)
    before = samples.rates(measured, 500.0, count - 1)
    assert before[which] > 0.05 >= before[1 - which]


@pytest.mark.parametrize("arguments", [(-1.0, 500.0, 10), (400.0, 0.0, 10), (float("nan"), 500.0, 10),
                                       (400.0, 500.0, 1), (400.0, 500.0, 2.5)])
def test_garbled_figures_are_refused(arguments):
    with pytest.raises(samples.SamplesError):
        samples.printed_over(*arguments)


@pytest.mark.parametrize("measured, risk", [(500.0, 0.05), (520.0, 0.05), (400.0, 0.0), (400.0, 0.5)])
def test_count_refuses_a_slice_at_its_limit_or_a_garbled_risk(measured, risk):
    with pytest.raises(samples.SamplesError):
        samples.sample_count(measured, 500.0, risk)


def test_command_prints_both_rates_and_fails_on_a_garbled_count(capsys):
    assert samples.main(["400", "500", "100"]) == 0
    assert "samples = 100" in capsys.readouterr().out
    assert samples.main(["400", "500", "1"]) == 1
