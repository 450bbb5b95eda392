import numpy as np

from isavex import backend, codes


def test_review_case_at_plus_300_mv():
    digits, final = backend.ideal_conversion(0.3)
    assert digits == [1, 0, 1, 0, -1, 0, 1, 0]
    assert final == 0
    assert backend.ideal_code(0.3) == 819


def test_fine_ramp_is_monotonic_with_no_missing_inner_code():
    x = np.linspace(-0.5, 0.5, 40001)
    out = np.array([backend.ideal_code(value) for value in x])
    assert np.all(np.diff(out) >= 0)
    assert set(out) == set(range(1, 1023))


def test_end_codes_are_out_of_reach():
    # the two conversions sum to at most 2 * 2043 eighth-LSB, so the end codes need an input past full scale that the stages cannot give
    assert backend.ideal_code(-0.6) == 1
    assert backend.ideal_code(0.6) == 1022


def test_fine_ramp_within_one_lsb_of_ideal_quantiser():
    x = np.linspace(-0.5, 0.5 - codes.LSB / 2, 20001)
    error = [abs(backend.ideal_code(value) - codes.ideal_code(value)) for value in x]
    assert max(error) <= 1


def test_final_levels_are_quarter_lsb_odd_multiples():
    assert backend.conversion_value([0] * 8, 0) == -3
    assert backend.conversion_value([0] * 8, 3) == 3
    assert backend.conversion_value([1] + [0] * 7, 1) == 1024 - 1


def test_sum_clamps_at_both_ends():
    assert backend.output_code(-5000, -5000) == 0
    assert backend.output_code(5000, 5000) == 1023
    assert backend.output_code(0, 0) == 512
    assert backend.output_code(-1, 0) == 511
