import sys

from isavex import cputime


def test_sums_each_run_and_marks_a_missing_count(tmp_path, capsys):
    for bench, corner, text in (("adc_dc", "tt", "x\nTotal analysis time (seconds) = 12.5\n"),
                                ("adc_dc", "slow_hot", "no count here\n"),
                                ("loops_ac", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2.5\n")):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    rows = {(bench, corner): (seconds, kind) for bench, corner, seconds, kind in cputime.times(tmp_path)}
    assert rows == {("adc_dc", "tt"): (12.5, "wall"), ("adc_dc", "slow_hot"): (None, "wall"), ("loops_ac", "tt"): (3.5, "wall")}
    assert cputime.main([str(tmp_path)]) == 0
    assert "not recorded" in capsys.readouterr().out


def test_no_logs_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1


def test_a_command_bench_adds_the_runs_below_it(tmp_path):
    for piece, seconds in (("a", 100), ("b", 80.5)):
        folder = tmp_path / "spec" / "adc_ten" / "tt" / piece
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert cputime.times(tmp_path) == [("adc_ten", "tt", 180.5, "wall")]


def test_a_command_bench_count_is_cpu_and_taken_over_its_run_logs(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    (run / "loops").mkdir(parents=True)
    (run / "loops" / "run.log").write_text("Total analysis time (seconds) = 5.0\n")
    (run / "command.log").write_text("sfdr_db = 80\ncpu_s = 91.5\n")
    assert cputime.times(tmp_path) == [("model", "tt", 91.5, "cpu")]


def test_a_timed_command_counts_its_children_cpu_not_its_sleep():
    burn = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\ntime.sleep(0.3)"
    code, wall, cpu = cputime.timed([sys.executable, "-c", burn])
    assert code == 0
    assert 0.25 < cpu < 0.5
    assert wall > cpu + 0.2


def test_a_timed_command_passes_its_exit_code_on(capsys):
    assert cputime.main(["--run", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert "exit 3" in capsys.readouterr().out
