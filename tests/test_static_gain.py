import numpy as np
import pytest

from isavex import static_gain, waves
from tests import waveforms as wf

VREF = 0.5
VCM = 0.6

# the bench's order: states alternate, four inputs in each
MEASURED = [("normal", 0.45), ("exchanged", -0.45), ("normal", -0.075), ("exchanged", 0.075),
            ("normal", 0.075), ("exchanged", -0.075), ("normal", -0.45), ("exchanged", 0.45)]
WARM_UP = [("normal", 0.3), ("normal", 0.3)]

GAINS = {"normal": 1.996, "exchanged": 2.0012}
LEVELS = {"normal": {-1: -0.4990, 0: 0.0004, 1: 0.5015}, "exchanged": {-1: -0.5022, 0: -0.0003, 1: 0.4981}}
PERIOD = 300e-9


def decision(x):
    return 1 if x > VREF / 4 else -1 if x < -VREF / 4 else 0


def run(measured=MEASURED, decide=decision, drift=0.0):
    """Waves of the bench: two 200 ns warm-up cycles, then 300 ns cycles of 100 ns sampling and
    200 ns amplify; drift adds that many volts a second to every residue."""
    sequence = WARM_UP + measured
    ends = [300e-9, 500e-9] + [800e-9 + PERIOD * k for k in range(len(measured))]
    samples = [200e-9, 400e-9] + [600e-9 + PERIOD * k for k in range(len(measured))]
    time = np.arange(0, ends[-1] + 50e-9, 0.25e-9)
    ph1e = np.zeros_like(time)
    ph2e = np.zeros_like(time)
    residue = np.zeros_like(time)
    hi, lo, exch = (np.zeros_like(time) for _ in range(3))
    for (state, x), sample, end in zip(sequence, samples, ends):
        amplify = (time >= sample + 1e-9) & (time < end)
        ph1e[amplify] = wf.VDD
        ph2e[(time >= sample - 99e-9) & (time < sample)] = wf.VDD
        d = decide(x)
        residue[amplify] = GAINS[state] * x - LEVELS[state][d] + drift * end
        decided = time >= sample + 0.5e-9
        hi[decided] = wf.VDD * (d == 1)
        lo[decided] = wf.VDD * (d >= 0)
        exch[time >= sample - 50e-9] = wf.VDD * (state == "exchanged")
    sets = [sample - 150e-9 for sample in samples]
    xs = [x for _, x in sequence]
    wave = {
        "ph1e": ph1e, "ph2e": ph2e,
        "vinp": wf.step(time, sets, [VCM] + [VCM + x / 2 for x in xs]),
        "vinn": wf.step(time, sets, [VCM] + [VCM - x / 2 for x in xs]),
        "out_p": VCM + residue / 2, "out_n": VCM - residue / 2,
        "hi": hi, "lo": lo, "exch": exch,
    }
    return time, wave


def write(folder, time, wave):
    path = folder / "gain.txt"
    wf.write(path, time, [wave[name] for name in static_gain.NAMES])
    return path


def test_known_gains_and_levels(tmp_path):
    result = static_gain.measure(write(tmp_path, *run()), VREF)
    for state in static_gain.STATES:
        gain, levels, rms = result[state]
        assert gain == pytest.approx(GAINS[state], abs=1e-9)
        assert rms == pytest.approx(0, abs=1e-9)
        for digit in static_gain.DIGITS:
            assert levels[digit] == pytest.approx(LEVELS[state][digit], abs=1e-9)


def test_a_drift_moves_the_states_alike(tmp_path):
    clean = static_gain.measure(write(tmp_path, *run()), VREF)
    drifting = static_gain.measure(write(tmp_path, *run(drift=1e2)), VREF)
    shifts = [drifting[state][1][0] - clean[state][1][0] for state in static_gain.STATES]
    assert shifts[0] == pytest.approx(shifts[1], rel=0.3)


def test_a_wrong_decision_fails(tmp_path):
    def wrong(x):
        return 1 if x == 0.075 else decision(x)

    with pytest.raises(static_gain.FitError):
        static_gain.measure(write(tmp_path, *run(decide=wrong)), VREF)


def test_an_input_near_a_threshold_fails(tmp_path):
    near = [(state, 0.1 if x == 0.075 else x) for state, x in MEASURED]
    with pytest.raises(static_gain.FitError):
        static_gain.measure(write(tmp_path, *run(near)), VREF)


def test_a_missing_cycle_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        static_gain.measure(write(tmp_path, *run(MEASURED[:-1])), VREF)


def test_one_middle_input_fails(tmp_path):
    single = [(state, 0.075 if x == -0.075 else x) for state, x in MEASURED]
    with pytest.raises(static_gain.FitError):
        static_gain.measure(write(tmp_path, *run(single)), VREF)
