import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from isavex import backend, blocks, model, model_bench, spectrum

RAMP = np.linspace(-0.49, 0.49, 4001)
PER_VOLT = 2 ** 12


def slope(values):
    return np.polyfit(RAMP, np.asarray(values) / PER_VOLT, 1)[0]


def first_order_slope(weight_error):
    # slope of the best-fit line through the decoded error, digit i's weight being off by
    # weight_error(i) vref 2^-i
    error = []
    for x in RAMP:
        digits, _ = backend.ideal_conversion(x)
        error.append(sum(weight_error(i) * d * 0.5 * 2.0 ** -i for i, d in enumerate(digits, 1)))
    return np.polyfit(RAMP, error, 1)[0]


def first_order_slope_error(epsilon):
    # with Cs/Cf = 1 + e a pass has gain 2 + e and dac weight (1 + e) vref
    return first_order_slope(lambda i: epsilon * (i / 2 - 1))


def test_ideal_stages_give_the_ideal_quantiser():
    codes = model.codes(RAMP)
    assert codes.tolist() == [backend.ideal_code(x) for x in RAMP]


def test_ideal_stages_without_exchange_are_the_same():
    assert model.codes(RAMP, exchange=False).tolist() == model.codes(RAMP).tolist()


def test_ideal_decisions_match_the_back_end():
    result = model.convert([0.3, -0.2])
    for row, x in enumerate((0.3, -0.2)):
        digits, final = backend.ideal_conversion(x)
        for conversion in (result.first, result.second):
            assert conversion.digits[row].tolist() == digits
            assert conversion.final[row] == final


def test_ideal_spectrum():
    figures = spectrum.figures(model.codes(spectrum.tone()))
    assert figures["sndr_db"] == pytest.approx(61.5, abs=0.3)


def test_first_residue_with_known_ratio():
    # pair b samples in normal roles: (1 + 1.01) 0.3 - 1.01 vref
    stage = model.Stage(ratio=1.01)
    assert stage.residue(0.3, 1) == pytest.approx(2.01 * 0.3 - 1.01 * 0.5, abs=1e-12)
    assert stage.residue(0.3, 1, exchanged=True) == pytest.approx((1 + 1 / 1.01) * 0.3 - 0.5 / 1.01, abs=1e-12)
    assert stage.residue(-0.2, -1) == pytest.approx(2.01 * -0.2 + 1.01 * 0.5, abs=1e-12)


def test_positive_input_gives_positive_first_digit_and_upper_code():
    result = model.convert([0.3])
    assert result.first.digits[0, 0] == 1
    assert result.second.digits[0, 0] == 1
    assert result.codes[0] == 819


@pytest.mark.parametrize("epsilon", [0.005, -0.005])
def test_ratio_error_is_a_gain_error_of_conversion_a(epsilon):
    result = model.convert(RAMP, model.Parameters().with_ratios(1 + epsilon, 1 + epsilon))
    expected = first_order_slope_error(epsilon)
    assert abs(expected) > 1e-3
    assert slope(result.first.values()) - 1 == pytest.approx(expected, rel=0.05)
    assert slope(result.second.values()) - 1 == pytest.approx(-expected, rel=0.05)


@pytest.mark.parametrize("epsilon", [0.005, -0.005])
def test_ratio_error_cancels_to_first_order_in_the_sum(epsilon):
    result = model.convert(RAMP, model.Parameters().with_ratios(1 + epsilon, 1 + epsilon))
    total = (result.first.values() + result.second.values()) / 2
    assert abs(slope(total) - 1) < 0.02 * abs(first_order_slope_error(epsilon))


def test_exchange_off_keeps_the_error():
    result = model.convert(RAMP, model.Parameters().with_ratios(1.005, 1.005), exchange=False)
    assert slope(result.second.values()) - 1 == pytest.approx(first_order_slope_error(0.005), rel=0.05)


def test_exchange_gain_with_half_percent_ratio_error():
    parameters = model.Parameters().with_ratios(1.005, 1.005)
    on = spectrum.figures(model.codes(spectrum.tone(), parameters))["sfdr_db"]
    off = spectrum.figures(model.codes(spectrum.tone(), parameters, exchange=False))["sfdr_db"]
    assert off < 66
    assert on - off > 10


def test_finite_gain_is_not_cancelled():
    # a gain factor 1 - g on every pass makes digit i's weight (i - 1) g too large
    loop_gain = 10 ** (60 / 20)
    shortfall = 1 - 1 / (1 + 1 / loop_gain)
    parameters = model.Parameters(stage_one=replace(model.STAGE_ONE, loop_gain=loop_gain), stage_two=model.Stage(loop_gain=loop_gain))
    result = model.convert(RAMP, parameters)
    total = (result.first.values() + result.second.values()) / 2
    expected = first_order_slope(lambda i: -shortfall * (i - 1))
    assert expected < -2e-4
    assert slope(result.first.values()) - 1 == pytest.approx(expected, rel=0.1)
    assert slope(total) - 1 == pytest.approx(expected, rel=0.1)


def test_comparator_offset_within_redundancy_is_corrected():
    one = model.Stage(thresholds=(-0.125 + 0.03, 0.01, 0.125 - 0.03))
    two = model.Stage(thresholds=(-0.125 - 0.03, 0.125 + 0.02))
    codes = model.codes(RAMP, model.Parameters(stage_one=one, stage_two=two))
    ideal = np.array([backend.ideal_code(x) for x in RAMP])
    assert np.max(np.abs(codes - ideal)) <= 1


def test_noise_is_seeded():
    parameters = model.Parameters(hold_noise=1e-3)
    first = model.codes(RAMP, parameters, seed=3)
    assert model.codes(RAMP, parameters, seed=3).tolist() == first.tolist()
    assert model.codes(RAMP, parameters, seed=4).tolist() != first.tolist()


def test_noise_of_known_rms_lowers_sndr():
    # 0.5 mV rms at the input against a 0.334 v rms tone and the 282 uV of quantisation
    sigma = 0.5e-3
    figures = spectrum.figures(model.codes(spectrum.tone(), model.Parameters(hold_noise=sigma), seed=1))
    signal = 0.5 * 10 ** (-0.5 / 20) / math.sqrt(2)
    expected = 20 * math.log10(signal / math.hypot(sigma, 1 / 1024 / math.sqrt(12)))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.4)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        model.codes([0.1, math.nan])
    with pytest.raises(ValueError):
        model.codes([0.1], model.Parameters(stage_one=model.Stage()))


@pytest.mark.parametrize("gains, expected", [((12.0, 15.0), 12.0), ((15.0, 12.0), 12.0)])
def test_exchange_gain_takes_the_smaller_sign(gains, expected):
    assert model_bench.worst(gains) == expected


def block_figures(**changes):
    figures = {}
    for stage in ("one", "two"):
        for side in ("p", "n"):
            figures[f"{stage}_a_{side}_ff"] = 200.0
            figures[f"{stage}_b_{side}_ff"] = 200.0
        figures[f"{stage}_dc_gain_db"] = 80.0
        figures[f"{stage}_loop_gain_db"] = 74.0
        figures[f"{stage}_unity_hz"] = 20e6
        figures[f"{stage}_phase_margin_deg"] = 80.0
        figures[f"{stage}_output_noise_uv"] = 300.0
    for name in ("offset_one_low", "offset_one_middle", "offset_one_high", "offset_two_low", "offset_two_high"):
        figures[name] = 0.0
    figures["one_settling_error"] = 2e-4
    figures["one_transfer"] = {state: (2.0, {-1: -0.5, 0: 0.0, 1: 0.5}, 1e-6) for state in model.STATES}
    figures.update(changes)
    return figures


IDEAL_TRANSFER = model.Transfer({state: 2.0 for state in model.STATES}, {state: {-1: -0.5, 0: 0.0, 1: 0.5} for state in model.STATES})


def with_transfer(parameters, transfer=IDEAL_TRANSFER):
    return replace(parameters, stage_one=replace(parameters.stage_one, transfer=transfer))


def test_an_ideal_transfer_is_the_ideal_stage():
    parameters = with_transfer(model.Parameters())
    assert model.codes(RAMP, parameters).tolist() == model.codes(RAMP).tolist()


def test_a_transfer_takes_the_ratio_as_an_ideal_stage_does():
    for ratio in (1.005, 0.995):
        measured = replace(model.STAGE_ONE, ratio=ratio, transfer=IDEAL_TRANSFER)
        ideal = replace(model.STAGE_ONE, ratio=ratio)
        for exchanged in (False, True):
            for x, d in ((0.3, 1), (0.05, 0), (-0.4, -1)):
                assert measured.residue(x, d, exchanged) == pytest.approx(ideal.residue(x, d, exchanged), abs=1e-12)


def test_a_transfer_keeps_the_settling_error():
    measured = replace(model.STAGE_ONE, transfer=IDEAL_TRANSFER, settling_error=1e-3, loop_gain=100.0)
    assert measured.residue(0.3, 1) == pytest.approx((0.6 - 0.5) * (1 - 1e-3), abs=1e-12)


def test_a_transfer_uses_its_state_and_level():
    transfer = model.Transfer({"normal": 1.99, "exchanged": 2.01},
                              {"normal": {-1: -0.49, 0: 0.001, 1: 0.51}, "exchanged": {-1: -0.5, 0: -0.002, 1: 0.5}})
    stage = replace(model.STAGE_ONE, transfer=transfer)
    assert stage.residue(0.3, 1) == pytest.approx(1.99 * 0.3 - 0.51, abs=1e-12)
    assert stage.residue(0.0, 0, exchanged=True) == pytest.approx(0.002, abs=1e-12)


@pytest.mark.parametrize("gain, level", [(3.5, None), (float("nan"), None), (2.0, {-1: 0.1, 0: 0.0, 1: 0.5}), (2.0, {-1: -0.5, 1: 0.5})])
def test_a_garbled_transfer_fails(gain, level):
    level = level or {-1: -0.5, 0: 0.0, 1: 0.5}
    with pytest.raises(ValueError):
        model.Transfer({"normal": gain, "exchanged": 2.0}, {"normal": level, "exchanged": {-1: -0.5, 0: 0.0, 1: 0.5}})


def test_a_common_gain_error_costs_exchange_improvement():
    # exchange cancels the ratio's first-order error but not a gain error that both states share
    clean = with_transfer(model.Parameters())
    common = model.Transfer({state: 2.0 * (1 - 2e-3) for state in model.STATES},
                            {state: {-1: -0.5 * (1 - 2e-3), 0: 0.0, 1: 0.5 * (1 - 2e-3)} for state in model.STATES})
    lossy = with_transfer(model.Parameters(), common)
    assert min(model_bench.exchange_gains(lossy, 0)) < min(model_bench.exchange_gains(clean, 0)) - 5


def test_block_figures_give_ratio_and_gain():
    parameters, printed = blocks.parameters(block_figures(one_b_p_ff=202.0, one_b_n_ff=200.0, two_a_n_ff=202.0), 27.0, "tt")
    assert parameters.stage_one.ratio == pytest.approx(1.005)
    assert parameters.stage_two.ratio == pytest.approx((1 + 200 / 202) / 2)
    assert printed["one_side_ratio_error_p_pct"] == pytest.approx(1.0)
    assert printed["two_side_ratio_error_n_pct"] == pytest.approx(-0.990, abs=1e-3)
    assert parameters.stage_one.loop_gain == pytest.approx(10 ** (74 / 20))
    assert printed["one_beta"] == pytest.approx(10 ** (-6 / 20))


def test_block_figures_give_stage_one_its_transfer():
    lopsided = {"normal": (1.996, {-1: -0.499, 0: 0.0004, 1: 0.501}, 2e-6), "exchanged": (1.998, {-1: -0.5, 0: 0.0, 1: 0.4995}, 3e-6)}
    parameters, printed = blocks.parameters(block_figures(one_transfer=lopsided), 27.0, "tt", 0.5)
    assert parameters.stage_one.transfer.gain == {"normal": 1.996, "exchanged": 1.998}
    assert parameters.stage_two.transfer is None
    assert printed["one_gain_error_normal_pct"] == pytest.approx(-0.2)
    assert printed["one_common_gain_error_pct"] == pytest.approx(-0.15)
    assert printed["one_level_error_normal_zero_mv"] == pytest.approx(0.4)
    assert printed["one_level_error_exchanged_plus_mv"] == pytest.approx(-0.5)
    assert printed["one_fit_rms_exchanged_uv"] == pytest.approx(3.0)
    with pytest.raises(blocks.BlockError):
        blocks.parameters(block_figures(one_transfer={"normal": lopsided["normal"]}), 27.0, "tt", 0.5)


def test_block_figures_give_noise_and_settling():
    parameters, printed = blocks.parameters(block_figures(), 27.0, "tt")
    # 2 kT / 400 fF at 300.15 K
    assert printed["one_ktc_uv"] == pytest.approx(143.9, abs=0.1)
    assert printed["hold_ktc_uv"] == pytest.approx(143.9, abs=0.1)
    assert parameters.stage_two.amplifier_noise == pytest.approx(300e-6)
    assert printed["one_tau_ns"] == pytest.approx(7.958, abs=1e-3)
    assert parameters.stage_one.settling_error == pytest.approx(2e-4)
    assert printed["one_settling_error_ppm"] == pytest.approx(200)
    assert printed["two_tau_ns"] == pytest.approx(7.958, abs=1e-3)
    assert parameters.stage_two.settling_error == pytest.approx(math.exp(-92 / 7.958), rel=1e-3)
    slow, _ = blocks.parameters(block_figures(), 27.0, "ss")
    assert slow.stage_two.settling_error == pytest.approx(math.exp(-88 / 7.958), rel=1e-3)


def test_block_offsets_move_the_thresholds():
    parameters, _ = blocks.parameters(block_figures(offset_one_low=-6.0, offset_one_high=10.0, offset_two_low=4.0), 27.0, "tt")
    assert parameters.stage_one.thresholds == pytest.approx((-0.131, 0.5 / 128, 0.135))
    assert parameters.stage_two.thresholds == pytest.approx((-0.121, 0.125))


def test_missing_or_nan_block_figure_fails():
    log = "\n".join(f"{name} = {value}" for name, value in block_figures().items() if name.startswith("one_"))
    names = [name for name in block_figures() if name.endswith("_ff")]
    with pytest.raises(blocks.BlockError):
        blocks.checked(log, names, "ratios")
    with pytest.raises(blocks.BlockError):
        blocks.checked("one_a_p_ff = nan\n", ["one_a_p_ff"], "ratios")
    assert blocks.checked("one_a_p_ff = 199.4\n", ["one_a_p_ff"], "ratios") == {"one_a_p_ff": 199.4}


def test_garbled_block_figures_fail():
    with pytest.raises(KeyError):
        blocks.parameters({"one_a_p_ff": 200.0}, 27.0, "tt")
    without_bench = block_figures()
    del without_bench["one_settling_error"]
    with pytest.raises(KeyError):
        blocks.parameters(without_bench, 27.0, "tt")
    with pytest.raises(blocks.BlockError):
        blocks.parameters(block_figures(two_a_p_ff=0.0), 27.0, "tt")


def test_shared_run_runs_once_for_any_seed(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, timeout, priority):
        calls.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)

    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(blocks.spice, "run_text", fake_run)
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.lib models mos_tt\n.option seed=1 method=trap\n")
    text = f".include {header}\nbody\n"
    first = blocks.shared_run("settle", text)
    header.write_text("* tt sample 3\n.lib models mos_tt\n.option seed=3 method=trap\n")
    assert blocks.shared_run("settle", text) == first
    header.write_text(".lib models mos_ss\n.option seed=3 method=trap\n")
    assert blocks.shared_run("settle", text) != first
    assert len(calls) == 2


def test_block_runs_give_every_deck_and_the_settling_error(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(blocks, "simulate", lambda deck, folder, priority: asked.append((deck, priority)) or {f"{deck}_x": 1.0})
    monkeypatch.setattr(blocks, "settling", lambda folder, vdd: 3e-4)
    monkeypatch.setattr(blocks, "transfer", lambda folder, vref: {"normal": vref})
    figures = blocks.run_all(tmp_path, 1.2, 0.5, priority=7)
    assert figures == {"comparators_x": 1.0, "ratios_x": 1.0, "loops_x": 1.0, "one_settling_error": 3e-4, "one_transfer": {"normal": 0.5}}
    assert asked == [("comparators", 7), ("ratios", 7), ("loops", 7)]
