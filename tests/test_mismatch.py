import math

import pytest

from isavex.mismatch import figures, summary


def test_figures_takes_the_last_value_of_each_name():
    text = "level = 1\noffset_mv = 2.5\nnoise\noffset_mv = -3e-1\n"
    assert figures(text, ["offset_mv"]) == {"offset_mv": -0.3}


def test_figures_refuses_a_missing_name():
    with pytest.raises(ValueError):
        figures("offset_mv = \nratio = 1\n", ["offset_mv"])


def test_summary_of_known_values():
    mean, sigma, worst, index = summary([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert math.isclose(sigma, math.sqrt(5 / 3))
    assert (worst, index) == (4.0, 3)


@pytest.mark.parametrize("values, worst", [([-5.0, 3.0], -5.0), ([3.0, -5.0], -5.0), ([5.0, -3.0], 5.0)])
def test_summary_worst_is_the_largest_magnitude_in_either_order(values, worst):
    assert summary(values)[2] == worst


def test_summary_needs_two_samples():
    with pytest.raises(ValueError):
        summary([1.0])
