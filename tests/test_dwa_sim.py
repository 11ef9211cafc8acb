import pytest

from junrot.dwa_sim import BenchError, count_failure_lines, parse_summary

NAMES = ("checks", "failures")

GOOD = """mismatch at 300 ns, after the edge: code 0000111, pointer 2, expected sel 0011100, got 0001110
dwa_tb checks 2405
dwa_tb failures 1
"""


def test_good_summary():
    assert parse_summary(GOOD, "dwa_tb", NAMES) == {"checks": 2405, "failures": 1}
    assert count_failure_lines(GOOD, "dwa_tb") == 1


def test_missing_line_fails():
    text = "dwa_tb checks 2405\n"
    with pytest.raises(BenchError, match="0 summary lines for failures"):
        parse_summary(text, "dwa_tb", NAMES)


@pytest.mark.parametrize("line", ["dwa_tb failures x", "dwa_tb failures -1", "dwa_tb failures 3.5",
                                  "dwa_tb failures", "dwa_tb failures 2 of 9"])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError, match="not a count"):
        parse_summary(f"dwa_tb checks 2405\n{line}\n", "dwa_tb", NAMES)


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 summary lines for failures"):
        parse_summary(GOOD + "dwa_tb failures 0\n", "dwa_tb", NAMES)


def test_no_checks_fails():
    with pytest.raises(BenchError, match="no check was made"):
        parse_summary("dwa_tb checks 0\ndwa_tb failures 0\n", "dwa_tb", NAMES)


def test_other_bench_summary_does_not_count():
    with pytest.raises(BenchError, match="0 summary lines for checks"):
        parse_summary("dwa_reset checks 10\ndwa_reset unknown 0\n", "dwa_tb", NAMES)


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    from pathlib import Path
    from junrot import dwa_sim
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl/dwa.sv").write_text("module dwa (input logic [8:0] in, output logic [6:0] sel);\n")
    for bench in ("dwa_tb.sv", "dwa_reset.sv"):
        (tmp_path / "benches" / bench).write_text((root / "benches" / bench).read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dwa_sim.main(["dwa_sim", str(tmp_path / "run")]) != 0
    assert " = " not in capsys.readouterr().out
