from isavex import cputime


def test_sums_each_run_and_marks_a_missing_count(tmp_path, capsys):
    for bench, corner, text in (("adc_dc", "tt", "x\nTotal analysis time (seconds) = 12.5\n"),
                                ("adc_dc", "slow_hot", "no count here\n"),
                                ("loops_ac", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2.5\n")):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    rows = {(bench, corner): seconds for bench, corner, seconds in cputime.times(tmp_path)}
    assert rows == {("adc_dc", "tt"): 12.5, ("adc_dc", "slow_hot"): None, ("loops_ac", "tt"): 3.5}
    assert cputime.main([str(tmp_path)]) == 0
    assert "not recorded" in capsys.readouterr().out


def test_no_logs_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1


def test_a_command_bench_adds_the_runs_below_it(tmp_path):
    for piece, seconds in (("a", 100), ("b", 80.5)):
        folder = tmp_path / "spec" / "adc_ten" / "tt" / piece
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert cputime.times(tmp_path) == [("adc_ten", "tt", 180.5)]


def test_a_command_bench_count_is_taken_over_its_run_logs(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    (run / "loops").mkdir(parents=True)
    (run / "loops" / "run.log").write_text("Total analysis time (seconds) = 5.0\n")
    (run / "command.log").write_text("sfdr_db = 80\ncpu_s = 91.5\n")
    assert cputime.times(tmp_path) == [("model", "tt", 91.5)]
