import numpy as np
import pytest

from isavex import static_gain, waves
from tests import waveforms as wf

VREF = 0.5
VCM = 0.6
CONDITION = static_gain.CONDITIONING

# the bench's sequence: a warm-up, then each measured input after a conditioning cycle in its state
MEASURED = [("normal", 0.23), ("exchanged", -0.23), ("normal", -0.075), ("exchanged", 0.075),
            ("normal", 0.17), ("exchanged", -0.17), ("normal", -0.23), ("exchanged", 0.23),
            ("normal", 0.075), ("exchanged", -0.075), ("normal", -0.17), ("exchanged", 0.17)]
SEQUENCE = [("normal", CONDITION)] + [cycle for state, x in MEASURED for cycle in ((state, CONDITION), (state, x))]

GAINS = {"normal": 1.996, "exchanged": 2.0012}
LEVELS = {"normal": {-1: -0.4990, 0: 0.0004, 1: 0.5015}, "exchanged": {-1: -0.5022, 0: -0.0003, 1: 0.4981}}


def decision(x):
    return 1 if x > VREF / 4 else -1 if x < -VREF / 4 else 0


def residues(sequence, gains=GAINS, levels=LEVELS, decide=decision, memory=0.0):
    """Residue of every cycle; memory carries that share of the previous residue into the next."""
    out, previous = [], 0.0
    for state, x in sequence:
        previous = gains[state] * x - levels[state][decide(x)] + memory * previous
        out.append(previous)
    return out


def run(sequence=SEQUENCE, decide=decision, **options):
    """Waves of the bench: sampling while the clock is low, amplify while it is high, 200 ns cycles."""
    time = np.arange(0, 200e-9 * (len(sequence) + 1) + 1e-9, 0.25e-9)
    sets = [105e-9 + 200e-9 * k for k in range(len(sequence))]
    decided = [200e-9 + 200e-9 * k for k in range(len(sequence))]
    xs = [x for _, x in sequence]
    digits = [decide(x) for x in xs]
    residue = np.zeros_like(time)
    for k, value in enumerate(residues(sequence, decide=decide, **options)):
        residue[(time >= decided[k] + 3e-9) & (time < decided[k] + 100e-9)] = value
    wave = {
        "ph1e": wf.square(time, 200e-9, 3e-9, 99e-9),
        "ph2e": wf.square(time, 200e-9, 103e-9, 199.5e-9),
        "vinp": wf.step(time, sets, [VCM] + [VCM + x / 2 for x in xs]),
        "vinn": wf.step(time, sets, [VCM] + [VCM - x / 2 for x in xs]),
        "out_p": VCM + residue / 2,
        "out_n": VCM - residue / 2,
        "hi": wf.step(time, decided, [0.0] + [wf.VDD * (d == 1) for d in digits]),
        "lo": wf.step(time, decided, [0.0] + [wf.VDD * (d >= 0) for d in digits]),
        "exch": wf.step(time, sets, [0.0] + [wf.VDD * (state == "exchanged") for state, _ in sequence]),
    }
    return time, wave


def write(folder, time, wave):
    wf.write(folder / "gain.txt", time, [wave[name] for name in static_gain.NAMES])


def test_known_gains_and_levels(tmp_path):
    write(tmp_path, *run())
    result = static_gain.measure(tmp_path, VREF)
    for state in static_gain.STATES:
        assert result[f"{state}_gain"] == pytest.approx(GAINS[state], abs=1e-9)
        assert result[f"{state}_fit_rms_uv"] == pytest.approx(0, abs=1e-3)
        for digit, word in static_gain.DIGITS.items():
            assert result[f"{state}_level_{word}_v"] == pytest.approx(LEVELS[state][digit], abs=1e-9)


def test_errors_have_their_sign_and_scale(tmp_path):
    write(tmp_path, *run())
    errors = static_gain.errors(static_gain.measure(tmp_path, VREF), VREF)
    assert errors["normal_gain_error_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert errors["exchanged_gain_error_pct"] == pytest.approx(0.06, abs=1e-6)
    assert errors["common_gain_error_pct"] == pytest.approx(-0.07, abs=1e-6)
    assert errors["normal_level_plus_error_pct"] == pytest.approx(0.3, abs=1e-6)
    assert errors["normal_level_minus_error_pct"] == pytest.approx(0.2, abs=1e-6)
    assert errors["exchanged_level_minus_error_pct"] == pytest.approx(-0.44, abs=1e-6)
    assert errors["exchanged_level_zero_error_pct"] == pytest.approx(-0.06, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.995, 2.001), (2.001, 1.995)])
def test_common_error_is_the_mean_in_either_order(tmp_path, first, second):
    write(tmp_path, *run(gains={"normal": first, "exchanged": second}))
    result = static_gain.measure(tmp_path, VREF)
    assert result["normal_gain"] == pytest.approx(first, abs=1e-9)
    assert result["exchanged_gain"] == pytest.approx(second, abs=1e-9)
    common = static_gain.errors(result, VREF)["common_gain_error_pct"]
    assert common == pytest.approx(100 * ((first + second) / 4 - 1), abs=1e-6)


def test_memory_of_the_previous_residue_leaves_the_gain(tmp_path):
    # only the square of the memory remains, through the conditioning residue
    write(tmp_path, *run(memory=2e-3))
    result = static_gain.measure(tmp_path, VREF)
    for state in static_gain.STATES:
        assert result[f"{state}_gain"] == pytest.approx(GAINS[state], abs=2e-5)


def test_input_is_read_before_the_sampling_kick(tmp_path):
    time, wave = run()
    kick = np.zeros_like(time)
    for k in range(len(SEQUENCE)):
        kick[(time > 199.6e-9 + 200e-9 * k) & (time < 202e-9 + 200e-9 * k)] = 2e-3
    wave["vinp"] = wave["vinp"] + kick
    write(tmp_path, time, wave)
    assert static_gain.measure(tmp_path, VREF)["normal_gain"] == pytest.approx(GAINS["normal"], abs=1e-9)


def test_residue_is_read_before_the_next_sampling_kick(tmp_path):
    time, wave = run()
    kick = np.zeros_like(time)
    for k in range(len(SEQUENCE)):
        kick[(time > 298.3e-9 + 200e-9 * k) & (time < 300e-9 + 200e-9 * k)] = 1e-3
    wave["out_p"] = wave["out_p"] + kick * (wave["out_p"] - VCM)
    write(tmp_path, time, wave)
    assert static_gain.measure(tmp_path, VREF)["exchanged_gain"] == pytest.approx(GAINS["exchanged"], abs=1e-9)


def test_fit_residuals_are_reported(tmp_path):
    # a pattern orthogonal to the gain and the levels: +a and -a within each outer decision
    time, wave = run()
    offsets = {0.23: 10e-6, 0.17: -10e-6, -0.23: 10e-6, -0.17: -10e-6}
    for k, (state, x) in enumerate(SEQUENCE):
        if state == "normal" and x in offsets:
            inside = (time >= 203e-9 + 200e-9 * k) & (time < 300e-9 + 200e-9 * k)
            wave["out_p"][inside] += offsets[x] / 2
            wave["out_n"][inside] -= offsets[x] / 2
    write(tmp_path, time, wave)
    result = static_gain.measure(tmp_path, VREF)
    assert result["normal_fit_rms_uv"] == pytest.approx(10 * np.sqrt(2 / 3), rel=1e-3)
    assert result["exchanged_fit_rms_uv"] == pytest.approx(0, abs=1e-3)
    assert result["normal_gain"] == pytest.approx(GAINS["normal"], abs=1e-9)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path, *run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREFP", "0.85")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.35")
    assert static_gain.main([]) == 0
    out = capsys.readouterr().out
    assert "normal_gain_error_pct = -0.2000" in out
    assert "common_gain_error_pct = -0.0700" in out
    assert "exchanged_level_plus_v = 0.498100" in out
    assert out.count("d +0") == 4
    assert out.count("# ") == len(MEASURED)


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.WaveError):
        static_gain.measure(tmp_path, VREF)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert static_gain.main(["--vref", "0.5"]) == 1


def test_garbled_file_fails(tmp_path):
    time, wave = run()
    wave["out_p"][4000] = np.nan
    write(tmp_path, time, wave)
    with pytest.raises(waves.WaveError):
        static_gain.measure(tmp_path, VREF)
    (tmp_path / "gain.txt").write_text("0 0.6 1e-9 0.6\nnot numbers\n")
    with pytest.raises(waves.WaveError):
        static_gain.measure(tmp_path, VREF)


def test_run_that_stops_early_fails(tmp_path):
    time, wave = run()
    keep = time < 4.75e-6
    write(tmp_path, time[keep], {name: value[keep] for name, value in wave.items()})
    with pytest.raises(waves.WaveError, match="expected"):
        static_gain.measure(tmp_path, VREF)


def test_input_without_conditioning_fails(tmp_path):
    sequence = list(SEQUENCE)
    sequence[5] = ("normal", 0.2)
    write(tmp_path, *run(sequence))
    with pytest.raises(waves.WaveError, match="conditioning"):
        static_gain.measure(tmp_path, VREF)


def test_decision_with_one_input_fails(tmp_path):
    sequence = [(state, 0.075 if (state, x) == ("normal", -0.075) else x) for state, x in SEQUENCE]
    write(tmp_path, *run(sequence))
    with pytest.raises(static_gain.FitError, match="zero"):
        static_gain.measure(tmp_path, VREF)


def test_decision_other_than_the_ideal_fails(tmp_path):
    write(tmp_path, *run(decide=lambda x: 1 if x == CONDITION else 0 if abs(x) < 0.1 else -decision(x)))
    with pytest.raises(static_gain.FitError, match="expected"):
        static_gain.measure(tmp_path, VREF)


def test_input_near_a_threshold_fails(tmp_path):
    sequence = [(state, 0.14 if x == 0.17 else x) for state, x in SEQUENCE]
    write(tmp_path, *run(sequence))
    with pytest.raises(static_gain.FitError, match="threshold"):
        static_gain.measure(tmp_path, VREF)


def test_mid_rail_decision_fails(tmp_path):
    time, wave = run()
    wave["hi"] = np.full_like(time, wf.VDD / 2)
    write(tmp_path, time, wave)
    with pytest.raises(waves.WaveError, match="neither"):
        static_gain.measure(tmp_path, VREF)
