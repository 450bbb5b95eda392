import math

import pytest

from isavex import codes, model, ten


def found_from(inputs, shift=()):
    return [(x, codes.ideal_code(x) + (1 if index in shift else 0)) for index, x in enumerate(inputs)]


INPUTS = [-0.45 + 0.1 * k + 0.0003 for k in range(10)]


def test_ideal_model_agrees_with_ideal_codes():
    modelled, rms = ten.agreement(found_from(INPUTS), model.Parameters(), 0)
    assert rms == 0
    assert list(modelled) == [codes.ideal_code(x) for x in INPUTS]


def test_rms_of_a_known_difference():
    _, rms = ten.agreement(found_from(INPUTS, shift=(0, 3, 5, 9)), model.Parameters(), 0)
    assert rms == pytest.approx(math.sqrt(0.4))


def test_no_inputs_fail():
    with pytest.raises(ValueError):
        ten.agreement([], model.Parameters(), 0)


def test_pieces_run_at_once_with_their_priorities_and_failures_raise(monkeypatch, tmp_path):
    import threading
    import time

    inside, most, asked = [], [], {}
    lock = threading.Lock()

    def fake_run(text, folder, timeout, priority):
        with lock:
            inside.append(folder)
            most.append(len(inside))
            asked[folder.name] = priority
        time.sleep(0.2)
        with lock:
            inside.remove(folder)
        if folder.name == "b" and "fail" in text:
            raise ten.spice.SimulationError("piece b failed")
        return folder.name

    monkeypatch.setattr(ten.spice, "run_text", fake_run)
    assert ten.run_pieces("* text\n", tmp_path, lambda: "model") == (["a", "b"], "model")
    assert max(most) == 2
    assert asked == {"a": ten.cores.PIECE_A, "b": ten.cores.PIECE_B}
    assert ten.cores.PIECE_A < ten.cores.PIECE_B < ten.cores.SETTLE < ten.cores.BLOCKS
    with pytest.raises(ten.spice.SimulationError):
        ten.run_pieces("* fail\n", tmp_path)
