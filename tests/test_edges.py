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


def test_committed_include_is_the_generator_output():
    committed = (edges.ROOT / "benches" / "edges.inc").read_text()
    assert committed == edges.text(edges.WINDOW, edges.SPACING, edges.RAMP)
