import numpy as np
import pytest

from isavex import settle
from tests import waveforms as wf


def run(final, short_error, exchanged_error):
    time = np.arange(0, 5.05e-6, 0.5e-9)
    wave = {
        "ph1e": wf.square(time, 200e-9, 0, 99e-9),
        "ph1e_long": wf.square(time, 2e-6, 0, 999e-9),
    }
    after = time > 2.2e-6
    late = time > 4.0e-6
    for name, error in (("out", short_error), ("out_x", exchanged_error)):
        residue = np.where(after, final + error, 0.0)
        wave[f"{name}p" if name.endswith("_x") else f"{name}_p"] = 0.6 + residue / 2
        wave[f"{name}n" if name.endswith("_x") else f"{name}_n"] = 0.6 - residue / 2
    for name in ("long", "long_x"):
        residue = np.where(late, final, 0.0)
        wave[f"{name}p" if name.endswith("_x") else f"{name}_p"] = 0.6 + residue / 2
        wave[f"{name}n" if name.endswith("_x") else f"{name}_n"] = 0.6 - residue / 2
    return time, {name.replace("out_xp", "out_xp"): value for name, value in wave.items()}


def test_known_errors_in_each_state():
    time, wave = run(0.48, 0.3e-3, -0.7e-3)
    normal, final = settle.settling_error(time, wave, 1.2, ("out_p", "out_n"), ("long_p", "long_n"))
    exchanged, _ = settle.settling_error(time, wave, 1.2, ("out_xp", "out_xn"), ("long_xp", "long_xn"))
    assert normal == pytest.approx(0.3e-3, abs=1e-6)
    assert exchanged == pytest.approx(0.7e-3, abs=1e-6)
    assert final == pytest.approx(0.48)


def test_main_prints_both_states(tmp_path, monkeypatch, capsys):
    time, wave = run(0.48, 0.1e-3, 0.2e-3)
    wf.write(tmp_path / "settle.txt", time, [wave[name] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = capsys.readouterr().out
    assert "normal_mv = 0.1000" in out
    assert "exchanged_mv = 0.2000" in out


def test_main_fails_when_no_amplify_phase_ends(tmp_path, monkeypatch):
    time, wave = run(0.48, 0.1e-3, 0.2e-3)
    keep = time < 3e-6
    wf.write(tmp_path / "settle.txt", time[keep], [wave[name][keep] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
