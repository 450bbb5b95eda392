import numpy as np
import pytest

from isavex import sequence, settle, spice
from tests import waveforms as wf

STEP = 0.5e-9


def run(errors=None, final=0.5, stop=None):
    """Waves of the bench's sequence: ph1e 2 ns after the clock, every amplify phase ending at its
    conversion's full-scale residue; a held pass is off by errors[(state, pass, sign)] until 3 ns past
    where a normal phase would end."""
    errors = errors or {}
    cycles = sequence.cycles()
    short = {index: errors.get(key, 0.0) for key, index in sequence.measured().items()}
    time = np.arange(0, stop or sequence.stop_time(), STEP)
    ph1e = np.zeros_like(time)
    residue = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        inside = (time >= cycle.start + 2e-9) & (time < cycle.start + cycle.high + 2e-9)
        ph1e[inside] = wf.VDD
        held = (time >= cycle.start) & (time < cycle.start + cycle.high + 5e-9)
        residue[held] = cycle.sign * final
        early = (time >= cycle.start) & (time < cycle.start + sequence.PHASE + 3e-9)
        residue[early] += short.get(index, 0.0)
    return time, {"ph1e": ph1e, "out_p": 0.6 + residue / 2, "out_n": 0.6 - residue / 2}


def test_sequence_steps_as_the_sequencer():
    cycles = sequence.cycles()
    conversions = [c for c in cycles if c.step == "reset"]
    # signs alternate from one conversion to the next, so every first pass follows the opposite residue
    assert all(a.sign == -b.sign for a, b in zip(conversions, conversions[1:]))
    found = sequence.measured()
    assert sorted(found) == sorted((state, name, sign) for state in sequence.STATES for name in sequence.PASSES for sign in (1, -1))
    for (state, name, sign), index in found.items():
        cycle = cycles[index]
        assert (cycle.step, cycle.state, cycle.sign, cycle.high) == (name, state, sign, sequence.HELD)
        # a first pass comes right after its conversion's reset cycle, a pass inside after the first pass
        assert cycles[index - 1].step == ("reset" if name == "first" else "first")
        # the previous conversion's passes carry the opposite sign
        previous = [c for c in cycles if c.conversion == cycle.conversion - 1]
        assert previous and all(c.sign == -sign for c in previous)
        assert cycle.conversion > 0


def test_enables_follow_the_sequencer():
    found = sequence.enables()

    def level(points, when):
        times, values = zip(*points)
        return np.interp(when, times, values)

    for cycle in sequence.cycles():
        if cycle.start == 0:
            continue
        amplify = cycle.start + cycle.high / 2
        sampling = cycle.start + cycle.high + sequence.PHASE / 2
        at_reset = cycle.step in ("startup", "reset")
        exchanged = cycle.state == "exchanged" and not at_reset
        assert level(found["one_reset"], amplify) == at_reset
        assert level(found["one_exch"], amplify) == exchanged
        assert level(found["one_sel_a"], sampling) == at_reset
        assert level(found["two_reset"], sampling) == at_reset
        assert level(found["two_exch"], sampling) == exchanged


def test_committed_sequence_is_the_generator_output():
    assert sequence.OUTPUT.read_text() == sequence.text()


def test_the_deck_runs_past_the_last_cycle():
    deck = (spice.ROOT / "benches" / "stage_one_settle.sp").read_text()
    stop = [line.split()[2] for line in deck.splitlines() if line.startswith("tran ")]
    assert len(stop) == 1 and float(stop[0].rstrip("u")) * 1e-6 >= sequence.stop_time() - 1e-12


def test_worst_case_in_each_state():
    errors = {("normal", "first", 1): 0.3e-3, ("normal", "inside", -1): -0.7e-3, ("exchanged", "first", -1): 0.2e-3,
              ("exchanged", "inside", 1): 0.1e-3}
    time, wave = run(errors)
    found = settle.settling_errors(time, wave, 1.2)
    worst = settle.worst(found)
    assert worst["normal"] == pytest.approx(0.7e-3, abs=1e-7)
    assert worst["exchanged"] == pytest.approx(0.2e-3, abs=1e-7)
    assert found[("normal", "first", -1)][1] == pytest.approx(-0.5)
    assert found[("normal", "first", 1)][0] == pytest.approx(0.3e-3, abs=1e-7)
    assert len(found) == 8


def test_states_are_not_swapped():
    time, wave = run({("exchanged", "inside", -1): 0.9e-3, ("normal", "first", 1): 0.1e-3})
    worst = settle.worst(settle.settling_errors(time, wave, 1.2))
    assert worst["normal"] < worst["exchanged"]


def test_main_prints_every_case_and_state(tmp_path, monkeypatch, capsys):
    time, wave = run({("normal", "inside", 1): 0.15e-3, ("exchanged", "first", -1): -0.05e-3, ("exchanged", "first", 1): 0.2e-3})
    wf.write(tmp_path / "settle.txt", time, [wave[name] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    out = capsys.readouterr().out
    assert "normal_mv = 0.1500" in out
    assert "exchanged_mv = 0.2000" in out
    assert "exchanged_first_negative_mv = -0.0500" in out
    assert "residue_normal_inside_positive_mv = 500.000" in out


def test_a_held_residue_of_the_wrong_sign_fails():
    time, wave = run()
    end = sequence.cycles()[sequence.measured()[("exchanged", "inside", 1)]]
    late = (time > end.start + 150e-9) & (time < end.start + end.high + 5e-9)
    wave["out_p"][late], wave["out_n"][late] = 0.6 - 0.25, 0.6 + 0.25
    with pytest.raises(settle.waves.WaveError, match="exchanged state, positive"):
        settle.settling_errors(time, wave, 1.2)


def test_a_missing_phase_fails(tmp_path, monkeypatch):
    time, wave = run(stop=sequence.stop_time() - 400e-9)
    wf.write(tmp_path / "settle.txt", time, [wave[name] for name in settle.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_a_phase_of_the_wrong_length_fails():
    time, wave = run()
    held = sequence.cycles()[sequence.measured()[("normal", "first", 1)]]
    # ph1e falls 100 ns after the clock's rise, as if the held phase had the normal length
    early = (time >= held.start + sequence.PHASE + 2e-9) & (time < held.start + held.high + 2e-9)
    wave["ph1e"][early] = 0.0
    with pytest.raises(settle.waves.WaveError, match="one of each expected"):
        settle.settling_errors(time, wave, 1.2)


def test_the_normal_end_is_read_as_late_as_ph1e_falls_after_the_clock_and_the_held_end_before_it():
    time, wave = run({("normal", "inside", -1): 0.2e-3})
    pairs = settle.measured_pairs(time, wave["ph1e"], 0.6)
    cycle = sequence.cycles()[sequence.measured()[("normal", "inside", -1)]]
    short, held = pairs[("normal", "inside", -1)]
    assert short == pytest.approx(cycle.start + sequence.PHASE + 2e-9, abs=STEP)
    assert held == pytest.approx(cycle.start + sequence.HELD, abs=STEP)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_shortfalls_are_fractions_of_the_held_residue():
    time, wave = run({("normal", "first", 1): 0.3e-3, ("normal", "first", -1): -0.7e-3})
    found = dict(zip(settle.settling_errors(time, wave, 1.2), settle.shortfalls(time, wave, 1.2)))
    assert found[("normal", "first", 1)] == pytest.approx(-6e-4, abs=1e-7)
    assert found[("normal", "first", -1)] == pytest.approx(-1.4e-3, abs=1e-7)
    assert found[("exchanged", "inside", -1)] == pytest.approx(0.0, abs=1e-9)


def test_run_reads_the_shared_simulation(tmp_path, monkeypatch, capsys):
    from isavex import blocks

    shared = tmp_path / "shared"
    shared.mkdir()
    time, wave = run({("normal", "first", -1): 0.15e-3})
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
    # the sequence is read in place, so that a change to it changes the shared run's key
    assert "vone_reset l_one_reset 0 pwl(" in asked[0]
    assert "mos_tt_mismatch" not in asked[0] and ".subckt stage_pair" in asked[0]
