import numpy as np
import pytest

from isavex import settle
from tests import waveforms as wf

# amplify phases (clock high) of the bench: normal, long, normal exchanged, long exchanged
PHASES = [(800e-9, 900e-9), (1000e-9, 1300e-9), (1400e-9, 1500e-9), (1600e-9, 1900e-9)]


def run(final, normal_error, exchanged_error, phases=PHASES):
    time = np.arange(0, 1.95e-6, 0.5e-9)
    ph1e = np.zeros_like(time)
    for start, stop in [(k * 200e-9, k * 200e-9 + 99e-9) for k in range(4)] + [(a, b - 1e-9) for a, b in phases]:
        ph1e[(time >= start) & (time < stop)] = wf.VDD
    residue = np.zeros_like(time)
    for (start, stop), error in zip(phases, (normal_error, 0.0, exchanged_error, 0.0)):
        inside = (time >= start) & (time < stop)
        residue[inside] = final + error
    return time, {"ph1e": ph1e, "out_p": 0.6 + residue / 2, "out_n": 0.6 - residue / 2}


def test_known_errors_in_each_state():
    time, wave = run(0.48, 0.3e-3, -0.7e-3)
    normal, exchanged, settled = settle.settling_errors(time, wave, 1.2)
    assert normal == pytest.approx(0.3e-3, abs=1e-7)
    assert exchanged == pytest.approx(0.7e-3, abs=1e-7)
    assert settled == pytest.approx((0.48, 0.48))


def test_states_are_not_swapped():
    time, wave = run(0.48, 0.1e-3, 0.9e-3)
    normal, exchanged, _ = settle.settling_errors(time, wave, 1.2)
    assert normal < exchanged


def test_main_prints_both_states(tmp_path, monkeypatch, capsys):
    time, wave = run(0.48, 0.1e-3, 0.2e-3)
    wf.write(tmp_path / "settle.txt", time, [wave[name] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = capsys.readouterr().out
    assert "normal_mv = 0.1000" in out
    assert "exchanged_mv = 0.2000" in out


def test_main_fails_when_an_amplify_phase_is_missing(tmp_path, monkeypatch):
    time, wave = run(0.48, 0.1e-3, 0.2e-3)
    keep = time < 1.7e-6
    wf.write(tmp_path / "settle.txt", time[keep], [wave[name][keep] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
