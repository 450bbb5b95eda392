import numpy as np
import pytest

from isavex import startup, waves
from tests import waveforms as wf


def run(errors):
    time = np.arange(0, 10.6e-6, 0.5e-9)
    wave = {
        "ph1": wf.square(time, 200e-9, 3e-9, 100e-9),
        "ph2": wf.square(time, 200e-9, 103e-9, 200e-9),
        "hold": wf.square(time, 2e-6, 0.4e-6, 1.6e-6),
    }
    for name, error in zip(("sh", "one", "two"), errors):
        wave[f"{name}_p"] = 0.6 + error + 0.1 * np.ones_like(time)
        wave[f"{name}_n"] = 0.6 + error - 0.1 * np.ones_like(time)
    return time, wave


def test_errors_of_each_amplifier():
    time, wave = run([4e-3, -7e-3, 1e-3])
    errors = startup.cm_errors(time, wave, 1.2, 0.6)
    assert errors["sh"] == pytest.approx(4e-3)
    assert errors["one"] == pytest.approx(-7e-3)
    assert errors["two"] == pytest.approx(1e-3)


def test_hold_phase_is_taken_only_while_holding():
    time, wave = run([0, 0, 0])
    t = startup.end_of_phase(time, wave["ph1"], wave["hold"], 0.6, 10e-6)
    assert t == pytest.approx(10.5e-6, abs=1e-9)


def test_a_run_that_ends_before_the_instant_fails():
    time, wave = run([0, 0, 0])
    keep = time < 9e-6
    with pytest.raises(waves.WaveError):
        startup.cm_errors(time[keep], {name: value[keep] for name, value in wave.items()}, 1.2, 0.6)
