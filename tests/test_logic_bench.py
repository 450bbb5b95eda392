import pytest

from isavex import logic_bench

CHECKING = """vectors = 300
codes_checked = 300
code_mismatches = 2
enable_mismatches = 0
done
- isavex_logic_tb.sv:231: Verilog $finish
- Verilator: $finish at 602us; walltime 0.035 s; speed 30.763 ms/s
"""


def test_parse_reads_every_figure_and_ignores_the_rest():
    figures = logic_bench.parse("row 3: code 12, expected 13\n" + CHECKING, logic_bench.CHECKING_FIGURES)
    assert figures == {"vectors": 300, "codes_checked": 300, "code_mismatches": 2, "enable_mismatches": 0}


def test_parse_fails_without_the_closing_line():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(CHECKING.replace("done\n", ""), logic_bench.CHECKING_FIGURES)


def test_parse_fails_on_empty_output():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("", logic_bench.RESET_FIGURES)


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(logic_bench.BenchError, match="code_mismatches"):
        logic_bench.parse(CHECKING.replace("code_mismatches = 2\n", ""), logic_bench.CHECKING_FIGURES)


def test_parse_fails_on_a_repeated_figure():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("code_mismatches = 0\n" + CHECKING, logic_bench.CHECKING_FIGURES)


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "nan", "12abc"])
def test_parse_fails_on_a_value_that_is_not_a_count(value):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(CHECKING.replace("code_mismatches = 2", f"code_mismatches = {value}"), logic_bench.CHECKING_FIGURES)


def fake_tools(monkeypatch, checking=CHECKING, reset="reset_samples = 684\nvalid_codes = 2\nunknown_outputs = 0\ndone\n"):
    def run(command, folder, log, timeout):
        if command[0] == "verilator":
            (folder / "verilator").mkdir(exist_ok=True)
            (folder / "verilator" / "isavex_logic_tb").write_text("")
            return ""
        if command[0] == "iverilog":
            return ""
        if command[0] == "vvp":
            return reset
        return checking

    monkeypatch.setattr(logic_bench, "run", run)


def test_bench_prints_failures_from_both_mismatch_counts(monkeypatch, tmp_path, capsys):
    fake_tools(monkeypatch, CHECKING.replace("enable_mismatches = 0", "enable_mismatches = 3"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 5" in out
    assert "codes_checked = 300" in out
    assert "unknown_outputs = 0" in out


def test_bench_fails_when_fewer_codes_are_checked_than_written(monkeypatch, tmp_path, capsys):
    fake_tools(monkeypatch, CHECKING.replace("codes_checked = 300", "codes_checked = 299"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_fails_when_the_table_read_is_short(monkeypatch, tmp_path, capsys):
    fake_tools(monkeypatch, CHECKING.replace("vectors = 300", "vectors = 4").replace("codes_checked = 300", "codes_checked = 4"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_when_the_reset_test_sees_no_code(monkeypatch, tmp_path, capsys):
    fake_tools(monkeypatch, reset="reset_samples = 684\nvalid_codes = 0\nunknown_outputs = 0\ndone\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_when_a_tool_fails(monkeypatch, tmp_path, capsys):
    def run(command, folder, log, timeout):
        raise logic_bench.BenchError(f"{command[0]} exited with 1")

    monkeypatch.setattr(logic_bench, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_run_fails_on_a_missing_tool(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["absent-tool"], tmp_path, "tool.log", 10)


def test_run_fails_on_a_non_zero_exit(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["sh", "-c", "echo done; exit 1"], tmp_path, "tool.log", 10)
