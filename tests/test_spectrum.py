import math

import numpy as np
import pytest

from isavex import spectrum

N = spectrum.SAMPLES
K = spectrum.CYCLES


def sine(cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(N) / N + phase)


def test_pure_tone_has_no_spur():
    result = spectrum.figures(spectrum.tone())
    assert result["sfdr_db"] > 200
    assert result["sndr_db"] > 200


def test_third_harmonic_at_minus_70_dbc():
    record = sine(K, 0.47) + sine(3 * K, 0.47 * 10 ** (-70 / 20), 1.0) + 0.1
    result = spectrum.figures(record)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.1)


def test_harmonic_folded_past_nyquist():
    # the 33rd harmonic lands on bin 4191, past nyquist, and folds to 8192 - 4191 = 4001
    record = sine(K, 0.47) + sine(33 * K, 0.47 * 10 ** (-64 / 20))
    assert spectrum.figures(record)["sfdr_db"] == pytest.approx(64.0, abs=0.1)


@pytest.mark.parametrize("second, third", [(-70, -75), (-75, -70)])
def test_worst_spur_is_taken_in_either_order(second, third):
    record = sine(K, 0.4) + sine(2 * K, 0.4 * 10 ** (second / 20)) + sine(3 * K, 0.4 * 10 ** (third / 20))
    result = spectrum.figures(record)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -7 + 10 ** -7.5), abs=0.1)


def test_white_noise_of_known_rms():
    rng = np.random.default_rng(5)
    amplitude, sigma = 0.4, 0.4 / math.sqrt(2) * 10 ** (-50 / 20)
    record = sine(K, amplitude) + sigma * rng.standard_normal(N)
    assert spectrum.figures(record)["sndr_db"] == pytest.approx(50.0, abs=0.2)


def test_tone_level_and_frequency():
    record = spectrum.tone()
    assert record.max() == pytest.approx(0.5 * 10 ** (-0.5 / 20), rel=1e-4)
    bins = spectrum.power(record)
    assert np.argmax(bins) == 127


@pytest.mark.parametrize("record", [np.zeros(N - 1), np.zeros((2, N // 2)), np.zeros(0)])
def test_wrong_length_raises(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(record)


def test_nan_raises():
    record = spectrum.tone()
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(record)


def test_no_tone_raises():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(np.full(N, 3.0))


def test_tone_in_the_wrong_bin_raises():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(sine(131, 0.4))
