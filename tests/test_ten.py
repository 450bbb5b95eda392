import math

import pytest

from isavex import codes, model, ten


def found_from(inputs, shift=()):
    return [(x, codes.ideal_code(x) + (1 if index in shift else 0)) for index, x in enumerate(inputs)]


INPUTS = [-0.45 + 0.1 * k + 0.0003 for k in range(10)]


def test_ideal_model_agrees_with_ideal_codes():
    modelled, rms = ten.agreement(found_from(INPUTS), model.Parameters(), 0)
    assert rms == 0
    assert list(modelled) == [codes.ideal_code(x) for x in INPUTS]


def test_rms_of_a_known_difference():
    _, rms = ten.agreement(found_from(INPUTS, shift=(0, 3, 5, 9)), model.Parameters(), 0)
    assert rms == pytest.approx(math.sqrt(0.4))


def test_no_inputs_fail():
    with pytest.raises(ValueError):
        ten.agreement([], model.Parameters(), 0)
