import numpy as np
import pytest

from isavex import backend, codes, model, vectors


def ideal(x):
    decisions = backend.ideal_conversion(x)
    return decisions, decisions


def test_mid_scale_gives_512_and_the_code_below_511():
    assert vectors.expected_code(*ideal(0.5 * codes.LSB)) == 512
    assert vectors.expected_code(*ideal(-0.5 * codes.LSB)) == 511


def test_plus_300_mv_gives_819():
    assert vectors.expected_code(*ideal(0.3)) == 819
    assert vectors.expected_code(*ideal(-0.3)) == 204


def test_reversed_pass_order_is_caught():
    (digits, final), _ = ideal(0.3)
    right = vectors.expected_code((digits, final), (digits, final))
    reversed_digits = (digits[::-1], final)
    assert vectors.expected_code(reversed_digits, reversed_digits) != right


def test_stage_one_and_stage_two_swapped_is_caught():
    (digits, final), _ = ideal(0.3)
    swapped = [digits[i ^ 1] for i in range(len(digits))]
    assert swapped != digits
    assert vectors.expected_code((swapped, final), (swapped, final)) != vectors.expected_code((digits, final), (digits, final))


def test_final_levels_in_reverse_order_are_caught():
    for x in (0.2 * codes.LSB, 0.45 * codes.LSB, -0.3):
        (digits, final), _ = ideal(x)
        flipped = (digits, 3 - final)
        assert vectors.expected_code(flipped, flipped) != vectors.expected_code((digits, final), (digits, final))


def test_exchange_cancels_a_ratio_error_of_the_model():
    parameters = model.Parameters().with_ratios(1.02, 1.02)
    for x, shift in ((0.3, -3), (-0.4, 2)):
        on = vectors.expected_code(*vectors.stage_decisions([x], 0, True, parameters)[0])
        off = vectors.expected_code(*vectors.stage_decisions([x], 0, False, parameters)[0])
        assert on == codes.ideal_code(x)
        assert off == codes.ideal_code(x) + shift


def test_decisions_follow_the_model():
    x = vectors.inputs(2)
    table = vectors.stage_decisions(x, 2)
    result = model.convert(x, vectors.seeded_parameters(2), 2)
    assert [vectors.expected_code(*pair) for pair in table] == result.codes.tolist()


def test_rows_cover_zero_digits_overrange_and_both_exchange_states():
    table = vectors.rows()
    assert 200 <= len(table) <= 1000
    digits = [d for _, first, second, _ in table for d in first[0] + second[0]]
    assert {-1, 0, 1} <= set(digits)
    assert {row[1][1] for row in table} == {0, 1, 2, 3}
    found = [row[3] for row in table]
    assert min(found) == 1 and max(found) == 1022
    assert sum(row[1] != row[2] for row in table) > len(table) // 2
    states = [row[0] for row in table]
    assert all(a != b for a, b in zip(states, states[1:]))


def test_rows_repeat_exactly():
    assert vectors.rows() == vectors.rows()


def test_expected_code_follows_the_decisions():
    for exch_off, first, second, code in vectors.rows()[:40]:
        assert code == backend.output_code(backend.conversion_value(*first), backend.conversion_value(*second))


def test_file_round_trip(tmp_path):
    path = tmp_path / "vectors.txt"
    table = vectors.write(path, vectors.rows(seeds=(1,), count=5))
    assert path.read_text().splitlines()[0] == vectors.TITLE
    assert vectors.read(path) == [(e, (list(a), f), (list(b), g), c) for e, (a, f), (b, g), c in table]


@pytest.mark.parametrize("text", [
    "",
    "0 1 0",
    "0 " + "0 " * 18 + "512 7",
    "0 " + "0 " * 17 + "x 512",
    "0 2 " + "0 " * 17 + "512",
    "0 " + "0 " * 8 + "4 " + "0 " * 9 + "512",
    "2 " + "0 " * 18 + "512",
    "0 " + "0 " * 18 + "1024",
])
def test_garbled_line_fails(text):
    with pytest.raises(ValueError):
        vectors.parse_line(text)


def test_file_without_title_or_missing_fails(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text(vectors.line((0, ([0] * 8, 2), ([0] * 8, 2), 512)) + "\n")
    with pytest.raises(ValueError):
        vectors.read(path)
    with pytest.raises(OSError):
        vectors.read(tmp_path / "absent.txt")
