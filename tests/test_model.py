import math
from dataclasses import replace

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
    stage = model.Stage(units=model.units_of_ratio(1.01))
    assert stage.residue(0.3, 1) == pytest.approx(2.01 * 0.3 - 1.01 * 0.5, abs=1e-12)
    assert stage.residue(0.3, 1, exchanged=True) == pytest.approx((1 + 1 / 1.01) * 0.3 - 0.5 / 1.01, abs=1e-12)
    assert stage.residue(-0.2, -1) == pytest.approx(2.01 * -0.2 + 1.01 * 0.5, abs=1e-12)
    assert stage.residue(0.1, 0) == pytest.approx(2.01 * 0.1, abs=1e-12)


def test_single_units_give_the_residue_side_by_side():
    # p side a = 99 + 101, b = 100 + 102; n side ideal
    stage = model.Stage(units={"p": (99.0, 101.0, 100.0, 102.0), "n": (100.0, 100.0, 100.0, 100.0)})
    assert stage.gain() == pytest.approx(((200 + 202) / 200 + 2) / 2, abs=1e-12)
    assert stage.level(1) == pytest.approx(0.5 * (202 / 200 + 1) / 2, abs=1e-12)
    assert stage.level(0) == pytest.approx(0.5 * (-2 / 200) / 2, abs=1e-12)
    assert stage.level(0, exchanged=True) == pytest.approx(0.5 * (-2 / 202) / 2, abs=1e-12)
    assert stage.gain(exchanged=True) == pytest.approx(((200 + 202) / 202 + 2) / 2, abs=1e-12)


def test_a_zero_code_unit_error_moves_only_the_zero_code_residues():
    ideal = model.Stage()
    split = model.Stage(units={"p": (1.0, 1.0, 1.01, 0.99), "n": model.IDEAL_UNITS})
    x = np.array([-0.2, -0.1, 0.0, 0.05, 0.1, 0.2])
    for d in (-1, 1):
        assert split.residue(x, np.full(x.size, d)) == pytest.approx(ideal.residue(x, np.full(x.size, d)), abs=1e-12)
    # vref (b1 - b2) / (a1 + a2) on the p side, half of it differentially
    moved = split.residue(x, np.zeros(x.size, dtype=int)) - ideal.residue(x, np.zeros(x.size, dtype=int))
    assert moved == pytest.approx(np.full(x.size, -0.5 * 0.01 / 2), abs=1e-12)
    # exchanged, pair a is the dac and pair b's sum is unchanged
    for d in (-1, 0, 1):
        assert split.residue(x, np.full(x.size, d), exchanged=True) == pytest.approx(ideal.residue(x, np.full(x.size, d), exchanged=True), abs=1e-12)


def test_a_zero_code_unit_error_is_not_cancelled():
    split = model.Parameters(stage_one=replace(model.STAGE_ONE, units={"p": (1.0, 1.0, 1.006, 0.994), "n": (1.0, 1.0, 1.006, 0.994)}))
    on = spectrum.figures(model.codes(spectrum.tone(), split))["sfdr_db"]
    ideal = spectrum.figures(model.codes(spectrum.tone()))["sfdr_db"]
    assert on < ideal - 3


def measured(factor=1.0, zero=0.0, vref=0.5):
    return model.Measured({state: 2 * factor for state in model.STATES},
                          {state: {-1: -vref * factor, 0: zero, 1: vref * factor} for state in model.STATES})


def test_measured_stage_applies_its_own_transfer_only():
    stage = model.Stage(loop_gain=100.0, settling_error=0.1, thresholds=model.STAGE_ONE.thresholds,
                        measured=model.Measured({"normal": 1.99, "exchanged": 2.01}, {"normal": {-1: -0.49, 0: 0.001, 1: 0.51}, "exchanged": {-1: -0.5, 0: -0.002, 1: 0.5}}))
    assert stage.residue(0.2, 1) == pytest.approx(1.99 * 0.2 - 0.51, abs=1e-12)
    assert stage.residue(0.2, 0) == pytest.approx(1.99 * 0.2 - 0.001, abs=1e-12)
    assert stage.residue(-0.2, -1, exchanged=True) == pytest.approx(2.01 * -0.2 + 0.5, abs=1e-12)
    assert stage.residue(0.05, 0, exchanged=True) == pytest.approx(2.01 * 0.05 + 0.002, abs=1e-12)


def test_measured_stage_equal_to_its_units_gives_the_same_codes():
    units = model.Stage(units={"p": (1.0, 1.002, 0.997, 1.004), "n": (0.998, 1.0, 1.003, 0.999)}, thresholds=model.STAGE_ONE.thresholds)
    transfer = model.Measured({state: units.gain(state == "exchanged") for state in model.STATES},
                              {state: {d: units.level(d, state == "exchanged") for d in model.DIGITS} for state in model.STATES})
    same = replace(units, measured=transfer)
    assert model.codes(RAMP, model.Parameters(stage_one=same)).tolist() == model.codes(RAMP, model.Parameters(stage_one=units)).tolist()


@pytest.mark.parametrize("epsilon", [0.005, -0.005])
def test_ratio_error_is_a_gain_error_of_conversion_a(epsilon):
    result = model.convert(RAMP, model.Parameters().with_ratio_error(epsilon))
    expected = first_order_slope_error(epsilon)
    assert abs(expected) > 1e-3
    assert slope(result.first.values()) - 1 == pytest.approx(expected, rel=0.05)
    assert slope(result.second.values()) - 1 == pytest.approx(-expected, rel=0.05)


@pytest.mark.parametrize("epsilon", [0.005, -0.005])
def test_ratio_error_cancels_to_first_order_in_the_sum(epsilon):
    result = model.convert(RAMP, model.Parameters().with_ratio_error(epsilon))
    total = (result.first.values() + result.second.values()) / 2
    assert abs(slope(total) - 1) < 0.02 * abs(first_order_slope_error(epsilon))


def test_exchange_off_keeps_the_error():
    result = model.convert(RAMP, model.Parameters().with_ratio_error(0.005), exchange=False)
    assert slope(result.second.values()) - 1 == pytest.approx(first_order_slope_error(0.005), rel=0.05)


def test_exchange_gain_with_half_percent_ratio_error():
    parameters = model.Parameters().with_ratio_error(0.005)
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


@pytest.mark.parametrize("epsilon", [0.005, -0.005])
def test_exchange_cancels_a_measured_ratio_error(epsilon):
    one = replace(model.STAGE_ONE, measured=measured().with_ratio_error(epsilon))
    result = model.convert(RAMP, model.Parameters(stage_one=one).with_ratio_error(0.0))
    # stage one makes the odd passes: digit i's weight is off by its own pass and the gain of those before
    expected = first_order_slope(lambda i: epsilon / 2 * (i // 2 - i % 2))
    assert abs(expected) > 5e-4
    assert slope(result.first.values()) - 1 == pytest.approx(expected, rel=0.1)
    total = (result.first.values() + result.second.values()) / 2
    assert abs(slope(total) - 1) < 0.03 * abs(expected)


def test_exchange_leaves_a_common_gain_factor_of_stage_one():
    # -0.2% on stage one's passes 1, 3, 5, 7 only
    factor = -0.002
    one = replace(model.STAGE_ONE, measured=measured(1 + factor))
    result = model.convert(RAMP, model.Parameters(stage_one=one))
    expected = first_order_slope(lambda i: factor * (i // 2))
    total = (result.first.values() + result.second.values()) / 2
    assert expected < -5e-4
    assert slope(result.first.values()) - 1 == pytest.approx(expected, rel=0.1)
    assert slope(total) - 1 == pytest.approx(expected, rel=0.1)


def reference_sfdr(x, factor, vref=0.5):
    """Both conversions by hand: stage one's residue (2 x - d vref)(1 + factor), stage two's ideal,
    the back end's sum, and the largest spur of a plain FFT."""
    values = []
    for exchanged in (False, True):
        residue, total = np.array(x, dtype=float), np.zeros(len(x))
        for index in range(8):
            d = (residue > vref / 4).astype(int) - (residue < -vref / 4).astype(int)
            total += d * 2.0 ** (10 - index)
            residue = (2 * residue - d * vref) * ((1 + factor) if index % 2 == 0 else 1.0)
        final = (residue > -vref / 4).astype(int) + (residue > 0).astype(int) + (residue > vref / 4).astype(int)
        values.append(total + np.array([-3, -1, 1, 3])[final])
    codes = np.clip(np.floor((values[0] + values[1]) / 8) + 512, 0, 1023)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    carrier = power[127]
    power[[0, 127]] = 0.0
    return 10 * np.log10(carrier / power.max())


def test_stage_one_gain_factor_moves_sfdr_as_the_reference_does():
    x = spectrum.tone()
    ideal = spectrum.figures(model.codes(x))["sfdr_db"]
    one = replace(model.STAGE_ONE, measured=measured(1 - 0.002))
    found = spectrum.figures(model.codes(x, model.Parameters(stage_one=one)))["sfdr_db"]
    expected = reference_sfdr(x, -0.002)
    assert ideal - found > 3
    assert found == pytest.approx(expected, abs=1.0)
    assert reference_sfdr(x, 0.0) == pytest.approx(ideal, abs=1.0)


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


SIGNAL = 0.5 * 10 ** (-0.5 / 20) / math.sqrt(2)
QUANTISATION = 1 / 1024 / math.sqrt(12)


def sndr(parameters, seed=1):
    return spectrum.figures(model.codes(spectrum.tone(), parameters, seed=seed))["sndr_db"]


def expected_sndr(noise):
    return 20 * math.log10(SIGNAL / math.hypot(noise, QUANTISATION))


def test_noise_of_known_rms_lowers_sndr():
    # 0.5 mV rms at the input against a 0.334 v rms tone and the 282 uV of quantisation
    assert sndr(model.Parameters(hold_noise=0.5e-3)) == pytest.approx(expected_sndr(0.5e-3), abs=0.4)


def test_hold_amplifier_noise_adds_to_its_ktc():
    found = sndr(model.Parameters(hold_noise=0.3e-3, hold_amplifier_noise=0.4e-3))
    assert found == pytest.approx(expected_sndr(0.5e-3), abs=0.4)
    assert found < sndr(model.Parameters(hold_noise=0.3e-3)) - 1


def test_hold_noise_drawn_for_each_conversion_averages_over_the_two():
    # the code is the mean of the two conversions, so independent draws add up to 1/sqrt(2)
    sigma = 1e-3
    found = sndr(model.Parameters(hold_conversion_noise=sigma))
    assert found == pytest.approx(expected_sndr(sigma / math.sqrt(2)), abs=0.4)
    assert found > sndr(model.Parameters(hold_amplifier_noise=sigma)) + 2


# stage one's passes 1, 3, 5, 7 reach the input through 1/2, 1/8, 1/32 and 1/128
ODD_WEIGHTS = np.array([2.0 ** -i for i in (1, 3, 5, 7)])


def test_held_flicker_adds_up_over_a_sample():
    sigma = 2e-3
    held = sndr(model.Parameters(stage_one=replace(model.STAGE_ONE, flicker_noise=sigma)))
    assert held == pytest.approx(expected_sndr(sigma * ODD_WEIGHTS.sum()), abs=0.4)


def test_noise_drawn_on_every_pass_averages_out():
    sigma = 2e-3
    fresh = sndr(model.Parameters(stage_one=replace(model.STAGE_ONE, amplifier_noise=sigma)))
    held = sndr(model.Parameters(stage_one=replace(model.STAGE_ONE, flicker_noise=sigma)))
    # independent on each pass and in each of the two conversions that are averaged
    assert fresh == pytest.approx(expected_sndr(sigma * math.sqrt((ODD_WEIGHTS ** 2).sum() / 2)), abs=0.4)
    assert held < fresh - 3


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        model.codes([0.1, math.nan])
    with pytest.raises(ValueError):
        model.codes([0.1], model.Parameters(stage_one=model.Stage()))


@pytest.mark.parametrize("units", [{"p": (1.0, 1.0, 1.0), "n": model.IDEAL_UNITS}, {"p": (1.0, 1.0, 1.0, -1.0), "n": model.IDEAL_UNITS},
                                   {"p": (1.0, 1.0, 1.0, math.nan), "n": model.IDEAL_UNITS}, {"p": model.IDEAL_UNITS}])
def test_garbled_units_raise(units):
    with pytest.raises(ValueError):
        model.Stage(units=units)


@pytest.mark.parametrize("gain, level", [
    ({"normal": 2.0}, {"normal": {-1: -0.5, 0: 0.0, 1: 0.5}, "exchanged": {-1: -0.5, 0: 0.0, 1: 0.5}}),
    ({"normal": 2.0, "exchanged": math.nan}, {"normal": {-1: -0.5, 0: 0.0, 1: 0.5}, "exchanged": {-1: -0.5, 0: 0.0, 1: 0.5}}),
    ({"normal": 2.0, "exchanged": 0.02}, {"normal": {-1: -0.5, 0: 0.0, 1: 0.5}, "exchanged": {-1: -0.5, 0: 0.0, 1: 0.5}}),
    ({"normal": 2.0, "exchanged": 2.0}, {"normal": {-1: -0.5, 0: 0.0, 1: 0.5}, "exchanged": {-1: -0.5, 1: 0.5}}),
    ({"normal": 2.0, "exchanged": 2.0}, {"normal": {-1: 0.5, 0: 0.0, 1: -0.5}, "exchanged": {-1: -0.5, 0: 0.0, 1: 0.5}}),
    ({"normal": 2.0, "exchanged": 2.0}, {"normal": {-1: -0.5, 0: "0", 1: 0.5}, "exchanged": {-1: -0.5, 0: 0.0, 1: 0.5}}),
])
def test_garbled_measured_transfer_raises(gain, level):
    with pytest.raises(ValueError):
        model.Measured(gain, level)


@pytest.mark.parametrize("gains, expected", [((12.0, 15.0), 12.0), ((15.0, 12.0), 12.0)])
def test_exchange_gain_takes_the_smaller_sign(gains, expected):
    assert model_bench.worst(gains) == expected


def block_figures(**changes):
    figures = {f"two_{unit}_{side}_ff": 100.0 for unit in blocks.UNITS for side in blocks.UNIT_SIDES}
    figures["two_dc_gain_db"] = 80.0
    figures["two_loop_gain_db"] = 74.0
    figures["two_unity_hz"] = 20e6
    figures["two_phase_margin_deg"] = 80.0
    figures["two_held_noise_uv"] = 200.0
    figures["two_pass_noise_uv"] = 500.0
    figures["hold_loop_gain_db"] = 79.0
    figures["hold_held_noise_uv"] = 100.0
    figures["hold_pass_noise_uv"] = 400.0
    figures["two_window_ns"] = 92.0
    for name in ("offset_one_low", "offset_one_middle", "offset_one_high", "offset_two_low", "offset_two_high"):
        figures[name] = 0.0
    # stand-in for the static-gain bench of the drawn stage: -0.17% in both states
    for state in model.STATES:
        figures[f"stage_one_{state}_gain"] = 2 * 0.9983
        figures[f"stage_one_{state}_level_minus_v"] = -0.5 * 0.9983
        figures[f"stage_one_{state}_level_zero_v"] = 0.0
        figures[f"stage_one_{state}_level_plus_v"] = 0.5 * 0.9983
    figures.update(changes)
    return figures


def test_block_figures_give_stage_two_units_and_gain():
    parameters, printed = blocks.parameters(block_figures(two_b1_p_ff=102.0, two_b2_n_ff=98.0), 27.0)
    two = parameters.stage_two
    assert two.units["p"] == (100.0, 100.0, 102.0, 100.0)
    assert two.loop_gain == pytest.approx(10 ** (74 / 20))
    factor = two.gain_factor()
    assert two.gain() == pytest.approx(factor * (1 + (202 / 200 + 198 / 200) / 2))
    # b1 - b2 is +2 on both sides, so the d = 0 errors add
    assert two.level(0) == pytest.approx(factor * 0.5 * (2 / 200 + 2 / 200) / 2)
    assert printed["two_level_error_normal_zero_mv"] == pytest.approx(5.0 * factor)
    assert printed["two_beta"] == pytest.approx(10 ** (-6 / 20))


def test_block_figures_give_stage_one_from_its_static_gain():
    parameters, printed = blocks.parameters(block_figures(stage_one_exchanged_gain=2 * 0.9993, stage_one_normal_level_zero_v=0.0004), 27.0)
    one = parameters.stage_one
    assert one.residue(0.1, 1) == pytest.approx(2 * 0.9983 * 0.1 - 0.5 * 0.9983)
    assert one.residue(0.1, 0) == pytest.approx(2 * 0.9983 * 0.1 - 0.0004)
    assert one.gain(exchanged=True) == pytest.approx(2 * 0.9993)
    assert printed["one_gain_error_normal_pct"] == pytest.approx(-0.17)
    assert printed["one_common_gain_error_pct"] == pytest.approx(-0.12)
    assert printed["one_level_error_normal_zero_mv"] == pytest.approx(0.4)
    assert printed["one_level_error_exchanged_plus_mv"] == pytest.approx(-0.85)


def test_block_figures_give_noise_and_settling():
    parameters, printed = blocks.parameters(block_figures(), 27.0)
    # 2 kT / 400 fF at 300.15 K
    assert printed["ktc_uv"] == pytest.approx(143.9, abs=0.1)
    assert parameters.hold_noise == pytest.approx(143.9e-6, abs=0.1e-6)
    assert parameters.hold_amplifier_noise == pytest.approx(100e-6)
    assert parameters.hold_conversion_noise == pytest.approx(400e-6)
    for stage in (parameters.stage_one, parameters.stage_two):
        assert stage.amplifier_noise == pytest.approx(500e-6)
        assert stage.flicker_noise == pytest.approx(200e-6)
        assert stage.sampled_noise == pytest.approx(143.9e-6, abs=0.1e-6)
    assert printed["two_tau_ns"] == pytest.approx(7.958, abs=1e-3)
    assert parameters.stage_two.settling_error == pytest.approx(math.exp(-92 / 7.958), rel=1e-3)
    shorter, _ = blocks.parameters(block_figures(two_window_ns=88.0), 27.0)
    assert shorter.stage_two.settling_error == pytest.approx(math.exp(-88 / 7.958), rel=1e-3)


def test_block_offsets_move_the_thresholds():
    parameters, _ = blocks.parameters(block_figures(offset_one_low=-6.0, offset_one_high=10.0, offset_two_low=4.0), 27.0)
    assert parameters.stage_one.thresholds == pytest.approx((-0.131, 0.5 / 128, 0.135))
    assert parameters.stage_two.thresholds == pytest.approx((-0.121, 0.125))


def test_missing_or_nan_block_figure_fails():
    log = "\n".join(f"{name} = {value}" for name, value in block_figures().items() if name.startswith("two_a"))
    with pytest.raises(blocks.BlockError):
        blocks.checked(log, blocks.WANTED["ratios"], "ratios")
    with pytest.raises(blocks.BlockError):
        blocks.checked("two_a1_p_ff = nan\n", ["two_a1_p_ff"], "ratios")
    assert blocks.checked("two_a1_p_ff = 99.7\n", ["two_a1_p_ff"], "ratios") == {"two_a1_p_ff": 99.7}


def test_garbled_block_figures_fail():
    with pytest.raises(KeyError):
        blocks.parameters({"two_a1_p_ff": 100.0}, 27.0)
    with pytest.raises(blocks.BlockError):
        blocks.parameters(block_figures(two_a2_n_ff=0.0), 27.0)
    with pytest.raises(blocks.BlockError):
        blocks.parameters(block_figures(two_window_ns=140.0), 27.0)


@pytest.mark.parametrize("changes", [{"stage_one_normal_gain": math.nan}, {"stage_one_exchanged_level_plus_v": -0.5}, {"stage_one_normal_gain": 0.2}])
def test_garbled_static_gain_fails(changes):
    with pytest.raises(blocks.BlockError):
        blocks.parameters(block_figures(**changes), 27.0)
    figures = block_figures()
    del figures["stage_one_exchanged_level_zero_v"]
    with pytest.raises(blocks.BlockError):
        blocks.measured_stage_one(figures)
