import numpy as np
import pytest

from isavex import codes, fit, waves
from tests import waveforms as wf
from tests.test_codes import run


def test_exact_line_has_no_error():
    x = np.linspace(-0.45, 0.45, 10)
    slope, offset, worst = fit.best_fit(x, 1024 * x + 512)
    assert slope == pytest.approx(1024)
    assert offset == pytest.approx(512)
    assert worst == pytest.approx(0, abs=1e-9)


def test_one_outlier_sets_the_worst_in_either_order():
    x = np.linspace(-0.45, 0.45, 10)
    line = 1024 * x + 512
    spread = np.sum((x - x.mean()) ** 2)
    for index in (1, 8):
        bent = line.copy()
        bent[index] += 10
        # residual of a lone outlier after least squares: 10 (1 - 1/n - (x - mean)^2 / sxx)
        expected = 10 * (1 - 1 / len(x) - (x[index] - x.mean()) ** 2 / spread)
        assert fit.best_fit(x, bent)[2] == pytest.approx(expected)
    low, high = line.copy(), line.copy()
    low[2] += 3
    low[7] -= 6
    high[2] -= 6
    high[7] += 3
    assert fit.best_fit(x, low)[2] == pytest.approx(fit.best_fit(x, high)[2])


def test_fit_refuses_too_few_or_equal_points():
    with pytest.raises(ValueError):
        fit.best_fit([0.1, 0.2], [1, 2])
    with pytest.raises(ValueError):
        fit.best_fit([0.1, 0.1, 0.1], [1, 2, 3])


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = -100e-6 * np.ones_like(time)
    current[time > 0.5e-6] = -300e-6
    assert fit.mean_power(time, current, 1.2, 0, 1e-6) == pytest.approx(1.2 * 200e-6, rel=1e-3)
    assert fit.mean_power(time, current, 1.2, 0.6e-6, 1e-6) == pytest.approx(1.2 * 300e-6, rel=1e-6)


def test_mean_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        fit.mean_power(time, np.zeros_like(time), 1.2, 0.5e-6, 2e-6)


def ten_inputs(cm_errors=(0, 0, 0)):
    x = np.linspace(-0.45, 0.45, 10)
    time, wave = run([(value, int(np.floor(value * 1024)) + 512) for value in x])
    wave["isupply"] = -250e-6 * np.ones_like(time)
    wave["hold"] = wf.square(time, 2e-6, 0.4e-6, 1.6e-6)
    for name, error in zip(("sh", "one", "two"), cm_errors):
        wave[f"{name}_p"] = 0.6 + error + 0.1 * np.ones_like(time)
        wave[f"{name}_n"] = 0.6 + error - 0.1 * np.ones_like(time)
    return time, wave


def test_main_prints_fit_and_power(tmp_path, monkeypatch, capsys):
    time, wave = ten_inputs()
    wf.write(tmp_path / "adc.txt", time, [wave[name] for name in fit.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert fit.main(["--expect", "10"]) == 0
    out = capsys.readouterr().out
    assert "power_uw = 300.00" in out
    worst = float(out.split("fit_error_lsb = ")[1].split()[0])
    assert 0 < worst < 1


def test_main_fails_without_the_supply_current(tmp_path, monkeypatch):
    time, wave = run([(0.0, 512)] * 3)
    wf.write(tmp_path / "adc.txt", time, [wave[name] for name in codes.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fit.main(["--expect", "3"]) == 1


def test_main_prints_the_worst_startup_error_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for errors in ([2e-3, -9e-3, 5e-3], [5e-3, 2e-3, -9e-3]):
        time, wave = ten_inputs(errors)
        wf.write(tmp_path / "adc.txt", time, [wave[name] for name in fit.NAMES])
        assert fit.main(["--expect", "10"]) == 0
        out = capsys.readouterr().out
        assert "startup_cm_error_mv = 9.000" in out
        assert f"startup_sh_cm_mv = {errors[0] * 1e3:.3f}" in out


def test_main_fails_without_the_amplifier_outputs(tmp_path, monkeypatch):
    time, wave = ten_inputs()
    wf.write(tmp_path / "adc.txt", time, [wave[name] for name in codes.NAMES + ["isupply"]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fit.main(["--expect", "10"]) == 1
