import numpy as np
import pytest

from isavex import blocks, static_gain, waves


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=4\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_every_deck_runs_on_the_signoff_header_and_netlist(signoff_files, tmp_path):
    header, netlist = signoff_files
    text = blocks.prelude("comparators", tmp_path)
    assert f".include {header}\n" in text
    assert f".include {netlist}\n" in text
    assert text.index(str(header)) < text.index(str(netlist))


def test_a_missing_header_or_netlist_fails(signoff_files, monkeypatch, tmp_path):
    header, _ = signoff_files
    header.unlink()
    with pytest.raises(blocks.BlockError):
        blocks.prelude("comparators", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(blocks.BlockError):
        blocks.prelude("comparators", tmp_path)


def test_the_loops_run_without_mismatch(signoff_files, tmp_path):
    text = blocks.prelude("loops", tmp_path / "run", nominal=True)
    written = tmp_path / "run" / "loops_header.spice"
    assert f".include {written}\n" in text
    assert written.read_text() == ".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=4\n"


HEADER = """* tt sample 4
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=4 method=trap
"""


def test_mismatch_sections_are_dropped_and_counted():
    text, found = blocks.without_mismatch(HEADER)
    assert found == 2
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in text
    assert "_mismatch" not in text
    assert ".option seed=4 method=trap" in text


def test_a_nominal_header_is_unchanged():
    nominal = HEADER.replace("_mismatch", "")
    text, found = blocks.without_mismatch(nominal)
    assert found == 0
    assert text == nominal


def test_every_deck_is_run_and_the_drawn_stage_first():
    assert sorted(blocks.ORDER) == sorted(list(blocks.WANTED) + ["stage_one"])
    assert blocks.ORDER[0] == "stage_one"


def write_phases(path, pulses, vdd=1.2):
    """A wrdata file of the static-gain bench with ph2e high over each (rise, fall) in ns."""
    time = np.arange(0.0, 2000e-9, 0.1e-9)
    ph2e = np.zeros(time.size)
    for rise, fall in pulses:
        ph2e[(time >= rise * 1e-9) & (time < fall * 1e-9)] = vdd
    columns = []
    for name in static_gain.NAMES:
        columns += [time, ph2e if name == "ph2e" else np.zeros(time.size)]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_amplify_window_is_the_shortest_ph2e_pulse_after_set_up(tmp_path):
    # the pulse before 400 ns is left out, and the 93.0 ns one is the shorter of the rest
    path = write_phases(tmp_path / "gain.txt", [(106.5, 150.0), (506.5, 600.8), (706.5, 799.5), (906.5, 1000.8)])
    assert blocks.amplify_window(path) == pytest.approx(93.0e-9, abs=0.15e-9)
    path = write_phases(tmp_path / "gain.txt", [(506.5, 599.5), (706.5, 800.8)])
    assert blocks.amplify_window(path) == pytest.approx(93.0e-9, abs=0.15e-9)


def test_amplify_window_without_a_whole_pulse_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.amplify_window(write_phases(tmp_path / "gain.txt", [(106.5, 200.8), (1906.5, 2100.0)]))
    with pytest.raises(waves.WaveError):
        blocks.amplify_window(tmp_path / "missing.txt")
