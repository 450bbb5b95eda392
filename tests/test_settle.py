import numpy as np
import pytest

from isavex import settle
from tests import waveforms as wf

# amplify phases (clock high) of the bench, in ns: five warm-up phases, then in each exchange state
# two normal phases and two long ones on the samples of the two before
WIDTHS = [100] * 7 + [300, 300] + [100, 100, 300, 300]
MEASURED = {5: 7, 6: 8, 9: 11, 10: 12}


def phases():
    found, start = [], 0
    for width in WIDTHS:
        found.append((start * 1e-9, (start + width - 1) * 1e-9))
        start += width + 100
    return found


def run(errors, final=0.5):
    """errors: the error of each measured normal phase, in the order normal +, normal -,
    exchanged +, exchanged -."""
    time = np.arange(0, 3.35e-6, 0.5e-9)
    ph1e = np.zeros_like(time)
    residue = np.zeros_like(time)
    shorts = dict(zip(MEASURED, errors))
    for index, (start, stop) in enumerate(phases()):
        inside = (time >= start) & (time < stop)
        ph1e[inside] = wf.VDD
        sign = 1 if index % 2 else -1
        held = (time >= start) & (time < stop + 5e-9)
        residue[held] = sign * final + shorts.get(index, 0.0)
    return time, {"ph1e": ph1e, "out_p": 0.6 + residue / 2, "out_n": 0.6 - residue / 2}


def test_worst_sign_in_each_state():
    time, wave = run([0.3e-3, -0.7e-3, 0.2e-3, 0.1e-3])
    found = settle.settling_errors(time, wave, 1.2)
    assert found["normal"][0] == pytest.approx(0.7e-3, abs=1e-7)
    assert found["exchanged"][0] == pytest.approx(0.2e-3, abs=1e-7)
    assert found["normal"][2] == pytest.approx([0.5, -0.5])


def test_states_are_not_swapped():
    time, wave = run([0.1e-3, 0.1e-3, 0.9e-3, 0.0])
    found = settle.settling_errors(time, wave, 1.2)
    assert found["normal"][0] < found["exchanged"][0]


def test_main_prints_both_states_and_signs(tmp_path, monkeypatch, capsys):
    time, wave = run([0.1e-3, 0.15e-3, 0.2e-3, 0.05e-3])
    wf.write(tmp_path / "settle.txt", time, [wave[name] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = capsys.readouterr().out
    assert "normal_mv = 0.1500" in out
    assert "exchanged_mv = 0.2000" in out
    assert "exchanged_negative_mv = 0.0500" in out
    assert "residue_normal_positive_mv = 500.000" in out


def test_same_sign_long_phases_fail():
    time, wave = run([0.0] * 4)
    late = time > 2.6e-6
    for name, sign in (("out_p", 1), ("out_n", -1)):
        wave[name][late] = 0.6 + sign * 0.25
    with pytest.raises(settle.waves.WaveError):
        settle.settling_errors(time, wave, 1.2)


def test_main_fails_when_a_long_phase_is_missing(tmp_path, monkeypatch):
    time, wave = run([0.1e-3] * 4)
    keep = time < 3.1e-6
    wf.write(tmp_path / "settle.txt", time[keep], [wave[name][keep] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_shortfalls_are_fractions_of_the_settled_residue():
    time, wave = run([0.3e-3, -0.7e-3, -0.2e-3, 0.1e-3])
    found = settle.shortfalls(time, wave, 1.2)
    assert found == pytest.approx([-6e-4, -1.4e-3, 4e-4, 2e-4], abs=1e-7)


def test_run_reads_the_shared_simulation(tmp_path, monkeypatch, capsys):
    from isavex import blocks

    shared = tmp_path / "shared"
    shared.mkdir()
    time, wave = run([0.1e-3, 0.15e-3, 0.2e-3, 0.05e-3])
    wf.write(shared / "settle.txt", time, [wave[name] for name in settle.NAMES])
    bench = tmp_path / "bench"
    bench.mkdir()
    asked = []
    monkeypatch.setattr(blocks, "settle_run", lambda folder: asked.append(folder) or shared)
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    assert settle.main(["--run"]) == 0
    out = capsys.readouterr().out
    assert asked == [bench]
    assert (bench / "settle.txt").is_file()
    assert "normal_mv = 0.1500" in out
    assert "cpu_s = " in out


def test_run_that_fails_prints_no_figures(tmp_path, monkeypatch, capsys):
    from isavex import blocks

    def failed(folder):
        raise blocks.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(blocks, "settle_run", failed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--run"]) == 1
    assert "normal_mv" not in capsys.readouterr().out


def test_the_settling_run_keeps_the_decks_cell_includes_after_the_netlist(tmp_path, monkeypatch):
    from isavex import blocks, spice

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib models mos_tt_mismatch\n")
    netlist.write_text(".subckt stage_one a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    asked = []
    monkeypatch.setattr(blocks, "shared_run", lambda name, text: asked.append(text) or tmp_path)
    blocks.settle_run(tmp_path / "run")
    includes = [line.split()[1] for line in asked[0].splitlines() if line.startswith(".include")]
    assert includes.index(str(netlist)) < includes.index(str(spice.ROOT / "cells" / "stage_two.sp"))
    assert str(spice.ROOT / "cells" / "stage_one.sp") not in includes
    assert "mos_tt_mismatch" not in asked[0] and ".subckt stage_pair" in asked[0]
