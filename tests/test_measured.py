"""Status of a measurement target."""

from pathlib import Path

from aalsig.measured import main

CASES = Path(__file__).parent / "cases" / "measured"


def test_missed_row_still_succeeds(capsys):
    assert main([str(CASES / "missed.md")]) == 0
    assert "MISSED at this corner: NF at 4 GHz" in capsys.readouterr().out


def test_unmeasured_row_fails(capsys):
    assert main([str(CASES / "not_measured.md")]) == 1
    assert "not measured" in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path / "table.md")]) == 1


def test_table_without_rows_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    assert main([str(table)]) == 1
