import pytest

from isavex import robustness, spice


def test_body_reads_includes_in_place_and_moves_the_clock():
    text = spice.body(robustness.BENCHES / "adc_dc.sp", 7e-12)
    assert ".param clock_delay=7e-12" in text
    assert ".param clock_delay=0" not in text
    assert "vedges edges 0 pwl(" in text and "vramp_edges ramp_edges 0 pwl(" in text
    assert not any(line.startswith(".include") and "logic.inc" in line for line in text.splitlines())
    assert "$ROOT" not in text


def test_reproducer_swaps_only_the_options():
    text = spice.body(robustness.BENCHES / "stage_one_settle.sp", 0.0, robustness.REPRODUCER_OPTIONS)
    assert robustness.REPRODUCER_OPTIONS in text
    assert "method=gear" not in text
    assert "vedges edges 0 pwl(" in text


def test_a_deck_without_the_clock_parameter_is_refused(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\nv1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        spice.body(deck, 0.0)


def test_the_set_covers_every_corner_and_offset():
    names = [job[0] for job in robustness.jobs(["reproducer", "adc_dc", "adc_ten"])]
    assert len(names) == 20
    assert names[:4] == ["adc_ten_a_tt", "adc_ten_b_tt", "adc_ten_a_slow_cold", "adc_ten_b_slow_cold"]
