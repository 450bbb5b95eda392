import numpy as np
import pytest

from isavex import codes, fit, ten, waves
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


def piece(values, cm_errors=(0, 0, 0)):
    """A piece of the ten-input run: one code a frame for each input, as the ideal quantiser gives."""
    time, wave = run([(value, int(np.floor(value * 1024)) + 512) for value in values])
    wave["isupply"] = -250e-6 * np.ones_like(time)
    wave["hold"] = wf.square(time, 2e-6, 0.4e-6, 1.6e-6)
    for name, error in zip(("sh", "one", "two"), cm_errors):
        wave[f"{name}_p"] = 0.6 + error + 0.1 * np.ones_like(time)
        wave[f"{name}_n"] = 0.6 + error - 0.1 * np.ones_like(time)
    return time, wave


def write_pieces(folder, cm_errors=(0, 0, 0), names=fit.NAMES):
    x = np.linspace(-0.45, 0.45, 10)
    for name, values, errors in (("a", x[:5], cm_errors), ("b", x[5:], (0.05, 0.05, 0.05))):
        time, wave = piece(values, errors)
        (folder / name).mkdir(exist_ok=True)
        wf.write(folder / name / "adc.txt", time, [wave[key] for key in names])


def test_figures_of_both_pieces(tmp_path):
    write_pieces(tmp_path)
    found, margin, figures = fit.figures(ten.load(tmp_path, 1.2), 1.2, 0.6)
    assert len(found) == 10
    assert figures["power_uw"] == pytest.approx(300.0)
    assert 0 < figures["fit_error_lsb"] < 1
    assert figures["gain_codes_per_v"] == pytest.approx(1024, rel=0.01)


def test_startup_comes_from_the_ramped_piece_in_either_order(tmp_path):
    for errors in ([2e-3, -9e-3, 5e-3], [5e-3, 2e-3, -9e-3]):
        write_pieces(tmp_path, errors)
        figures = fit.figures(ten.load(tmp_path, 1.2), 1.2, 0.6)[2]
        assert figures["startup_cm_error_mv"] == pytest.approx(9.0)
        assert figures["startup_sh_cm_mv"] == pytest.approx(errors[0] * 1e3)


def test_power_is_the_mean_over_both_pieces(tmp_path):
    write_pieces(tmp_path)
    runs = ten.load(tmp_path, 1.2)
    runs[1][1]["isupply"] = -500e-6 * np.ones_like(runs[1][0])
    assert fit.figures(runs, 1.2, 0.6)[2]["power_uw"] == pytest.approx(450.0, rel=1e-3)


def test_a_piece_without_the_amplifier_outputs_fails(tmp_path):
    write_pieces(tmp_path, names=codes.NAMES + ["isupply"])
    with pytest.raises(waves.WaveError):
        ten.load(tmp_path, 1.2)


def test_a_piece_with_a_missing_conversion_fails(tmp_path):
    write_pieces(tmp_path)
    time, wave = piece(np.linspace(0.05, 0.35, 4))
    wf.write(tmp_path / "b" / "adc.txt", time, [wave[key] for key in fit.NAMES])
    with pytest.raises(waves.WaveError):
        ten.load(tmp_path, 1.2)


def test_the_command_fails_without_the_sign_off_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ten.main([]) == 1
