import pytest

from isavex import edges


def test_corners_cover_each_edge_window():
    times = edges.corners(16e-9, 200e-12)
    assert times[0] == 0
    assert times[-1] == pytest.approx(200e-9)
    assert 16e-9 in times and 116e-9 in times
    assert not any(16.1e-9 < t < 100e-9 or 116.1e-9 < t < 200e-9 for t in times)
    steps = [b - a for a, b in zip(times, times[1:]) if b <= 16e-9]
    assert max(steps) == pytest.approx(200e-12)
    assert len([t for t in times if t <= 16e-9]) == 81


def test_ramp_corners_run_past_the_ramp():
    times = edges.ramp_corners(100e-9, 200e-12)
    assert times[-1] == pytest.approx(110e-9)
    assert len(times) == 551


def test_corner_times_increase_in_the_written_source():
    text = edges.ramp_text(1e-6)
    words = text.split("pwl(", 1)[1].replace("+", " ").replace(")", " ").split()
    values = [float(word[:-1]) for word in words if word.endswith("p")]
    assert len(values) == 5501
    assert all(b > a for a, b in zip(values, values[1:]))


def test_committed_includes_are_the_generator_output():
    for path, text in edges.outputs().items():
        assert path.read_text() == text, path.name
