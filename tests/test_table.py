from pathlib import Path

import pytest

from alpd_timing import MeasurementError
from alpd_timing.table import main, read_runs

CASES = Path(__file__).parent / "cases"


def table_lines(capsys):
    return capsys.readouterr().out.splitlines()


def test_table_has_one_line_per_input_and_charge(capsys):
    assert main([str(CASES / "sweep_output.txt")]) == 0
    lines = table_lines(capsys)
    assert lines[0].split() == ["corner", "input", "charge", "(fC)", "leading", "edge", "(ns)",
                                "width", "(ns)", "PRE", "peak", "(mV)"]
    body = [line.split() for line in lines[2:]]
    assert [(row[1], row[2]) for row in body] == [
        (label, charge) for label in ("sensor", "injection") for charge in ("30", "75", "150", "342")]


def test_table_takes_each_figure_from_its_own_run(capsys):
    main([str(CASES / "sweep_output.txt")])
    body = {(row[1], row[2]): row[3:] for row in (line.split() for line in table_lines(capsys)[2:])}
    assert body[("sensor", "30")] == ["4.123", "3.366", "50.9"]
    assert body[("sensor", "342")] == ["2.436", "6.330", "574.0"]
    assert body[("injection", "30")] == ["3.353", "3.356", "53.8"]
    assert body[("injection", "150")] == ["2.184", "5.553", "271.6"]


def test_missing_figures_print_as_gaps_and_fail(capsys):
    assert main([str(CASES / "sweep_output_missing.txt")]) == 1
    captured = capsys.readouterr()
    body = {(row[1], row[2]): row[3:] for row in (line.split() for line in captured.out.splitlines()[2:])}
    assert body[("sensor", "30")] == ["missing", "missing", "50.9"]
    assert body[("sensor", "75")] == ["3.259", "5.008", "127.3"]
    assert all(row == ["missing"] * 3 for (label, _), row in body.items() if label == "injection")
    assert "14 figures missing" in captured.err


def test_unreadable_figure_fails_without_a_table(capsys):
    assert main([str(CASES / "sweep_output_garbled.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 1" in captured.err and "lead_30fc_ns 4.1232" in captured.err


@pytest.mark.parametrize("case", ["empty.txt", "no_such_file.txt"])
def test_output_without_a_sweep_run_fails(capsys, case):
    assert main([str(CASES / case)]) == 1
    assert capsys.readouterr().out == ""


def test_non_numeric_value_is_an_error():
    with pytest.raises(MeasurementError, match="not a number"):
        read_runs("sweep tt inject=0: lead_30fc_ns=nan?\n")
