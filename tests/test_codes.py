import numpy as np
import pytest

from isavex import codes, waves
from tests import waveforms as wf

PERIOD = 200e-9


EARLY_LEAD = 1.4e-9


def run(samples, frame_start=1.4e-6, enable_delay=5e-9, release=451e-9, kick=0.0):
    """A converter run: one sample a 2 us frame, valid 2.2 us after each sampling instant. The early
    phase falls EARLY_LEAD before track, and the pins carry kick (differential) for 3 ns from the
    start of track's fall, as the input switches' charge gives them."""
    time = np.arange(0, frame_start + (len(samples) + 1) * 2e-6 + 100e-9, 0.5e-9)
    instants = [frame_start + k * 2e-6 for k in range(len(samples))]
    x = wf.step(time, [t - 1.5e-6 for t in instants[1:]], [s[0] for s in samples])
    for t in instants:
        x = x + kick * ((time >= t - 0.5e-9) & (time < t + 3e-9))
    wave = {
        "vinp": 0.6 + x / 2,
        "vinn": 0.6 - x / 2,
        "ph1": wf.square(time, PERIOD, 3e-9, 100e-9),
        "ph2": wf.square(time, PERIOD, 103e-9, 200e-9),
    }
    track, early = np.zeros_like(time), np.zeros_like(time)
    for t in instants:
        track += wf.VDD * ((time > t - 97e-9) & (time < t))
        early += wf.VDD * ((time > t - 97e-9) & (time < t - EARLY_LEAD))
    wave["track"] = track
    wave["track_e"] = early
    valid = np.zeros_like(time)
    words = np.zeros_like(time, dtype=int)
    for t, (_, code) in zip(instants, samples):
        strobe = t + 2.2e-6
        valid += wf.VDD * ((time > strobe) & (time < strobe + PERIOD))
        words[time > strobe + 1e-9] = code
    wave["valid"] = valid
    wave["rst_n"] = wf.VDD * (time > release)
    for bit in range(10):
        wave[f"code{bit}"] = wf.VDD * ((words >> bit) & 1)
    for name in codes.PH1_ENABLES:
        wave[name] = wf.square(time, 10 * PERIOD, enable_delay, 1e-6 + enable_delay)
    for name in codes.PH2_ENABLES:
        wave[name] = wf.square(time, 10 * PERIOD, 100e-9 + enable_delay, 1.1e-6 + enable_delay)
    return time, wave


def test_ideal_code_known_points():
    assert codes.ideal_code(0.3) == 819
    assert codes.ideal_code(-0.45) == 51
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(-0.6) == 0
    assert codes.ideal_code(0.6) == 1023


def test_conversions_pair_each_code_with_its_own_sample():
    samples = [(-0.45, 51), (0.0, 512), (0.3, 819)]
    time, wave = run(samples)
    found = codes.conversions(time, wave, wf.VDD)
    assert [code for _, code in found] == [51, 512, 819]
    assert np.allclose([x for x, _ in found], [-0.45, 0.0, 0.3], atol=1e-6)


def test_input_is_read_before_the_kick_of_the_input_switches():
    samples = [(-0.45, 51), (0.3, 819)]
    time, wave = run(samples, kick=-2e-3)
    found = codes.conversions(time, wave, wf.VDD)
    assert np.allclose([x for x, _ in found], [-0.45, 0.3], atol=1e-6)
    # the same wave read at track's fall would carry the kick
    late = dict(wave, track_e=wave["track"])
    assert np.allclose([x for x, _ in codes.conversions(time, late, wf.VDD)], [-0.452, 0.298], atol=1e-6)


def test_conversions_need_the_early_phase():
    time, wave = run([(0.0, 512)])
    wave["track_e"] = np.zeros_like(time)
    assert codes.conversions(time, wave, wf.VDD) == []


def test_conversions_read_msb_as_bit_nine():
    time, wave = run([(0.0, 0b1000000001), (0.0, 0b0000000010)])
    assert [code for _, code in codes.conversions(time, wave, wf.VDD)] == [513, 2]


def test_enable_margin_is_the_delay_after_the_clock_edge():
    time, wave = run([(0.0, 512)], enable_delay=2e-9)
    assert codes.enable_margin(time, wave, wf.VDD) == pytest.approx(1e-9, abs=0.3e-9)
    time, wave = run([(0.0, 512)], enable_delay=0.5e-9)
    assert codes.enable_margin(time, wave, wf.VDD) == pytest.approx(2.5e-9, abs=0.3e-9)


def test_enable_margin_takes_the_worst_enable_in_either_order():
    time, wave = run([(0.0, 512)], enable_delay=0.5e-9)
    late = run([(0.0, 512)], enable_delay=2.5e-9)[1]
    for first, second in (("sh_hold_en", "one_sel_a"), ("two_exch", "one_reset")):
        mixed = dict(wave)
        mixed[first] = late[first]
        assert codes.enable_margin(time, mixed, wf.VDD) == pytest.approx(0.5e-9, abs=0.3e-9)
        mixed = dict(wave)
        mixed[second] = late[second]
        assert codes.enable_margin(time, mixed, wf.VDD) == pytest.approx(0.5e-9, abs=0.3e-9)


def test_enable_edge_inside_its_phase_gives_a_negative_margin():
    time, wave = run([(0.0, 512)], enable_delay=20e-9)
    assert codes.enable_margin(time, wave, wf.VDD) < 0


def test_enable_edges_before_reset_release_are_not_counted():
    time, wave = run([(0.0, 512)], enable_delay=0.5e-9)
    early = dict(wave)
    # a glitch inside ph2 while the supply ramps, 150 ns into the run
    early["one_sel_a"] = np.where((time > 150e-9) & (time < 160e-9), 0.0, wave["one_sel_a"])
    assert codes.enable_margin(time, early, wf.VDD) == pytest.approx(2.5e-9, abs=0.3e-9)
    late = dict(early)
    late["rst_n"] = wf.VDD * (time > 50e-9)
    assert codes.enable_margin(time, late, wf.VDD) < -40e-9


def test_enable_margin_fails_without_a_reset_release():
    time, wave = run([(0.0, 512)])
    wave["rst_n"] = np.zeros_like(time)
    with pytest.raises(waves.WaveError):
        codes.enable_margin(time, wave, wf.VDD)


def test_main_prints_worst_error(tmp_path, monkeypatch, capsys):
    time, wave = run([(-0.45, 51), (0.0, 515), (0.3, 818)])
    wf.write(tmp_path / "adc.txt", time, [wave[name] for name in codes.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert codes.main(["--expect", "3"]) == 0
    out = capsys.readouterr().out
    assert "error_lsb = 3" in out
    assert "code_3 = 818" in out


def test_main_fails_on_a_missing_conversion(tmp_path, monkeypatch):
    time, wave = run([(-0.45, 51), (0.0, 512)])
    wf.write(tmp_path / "adc.txt", time, [wave[name] for name in codes.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["--expect", "3"]) == 1


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["--expect", "3"]) == 1


def test_main_fails_on_garbled_data(tmp_path, monkeypatch):
    (tmp_path / "adc.txt").write_text("0 1 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["--expect", "3"]) == 1


def test_read_refuses_the_wrong_vector_count(tmp_path):
    time = np.linspace(0, 1, 5)
    wf.write(tmp_path / "w.txt", time, [time, time])
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "w.txt", ["a", "b", "c"])
