import pytest

import stage
import startup
from records import write_table

LEVELS = [0.2, -0.2, 0.05, -0.05, 0.3, -0.3, 0.2, -0.2]


def errors_of(shifts):
    return [{"error": shift} if shift is not None else None for shift in shifts]


def test_settled_index():
    assert startup.settled_from(errors_of([None, 5e-3, 1e-3, -1e-3, 0.0])) == 2


def test_a_late_miss_restarts_the_count():
    assert startup.settled_from(errors_of([0.0, 2e-3, 0.0, 0.0])) == 2
    assert startup.settled_from(errors_of([2e-3, 0.0, 0.0, -2e-3])) is None


def test_undecided_conversion_is_not_settled():
    assert startup.settled_from(errors_of([0.0, None, 0.0, 0.0])) == 2


def test_ideal_record_starts_at_once(tmp_path, capsys):
    path = write_table(tmp_path / "s.txt", LEVELS)
    assert startup.main(["--data", str(path), "--conversions", "8"]) == 0
    assert "conversions = 0" in capsys.readouterr().out


def test_early_residue_error_is_counted(tmp_path, capsys):
    shifts = [40e-3, -20e-3, 8e-3, 0.0, 0.0, 0.0, 0.0, 0.0]
    path = write_table(tmp_path / "s.txt", LEVELS, residue_shift=shifts)
    assert startup.main(["--data", str(path), "--conversions", "8"]) == 0
    assert "conversions = 3" in capsys.readouterr().out


def test_never_settling_fails(tmp_path):
    path = write_table(tmp_path / "s.txt", LEVELS, residue_shift=8e-3)
    assert startup.main(["--data", str(path), "--conversions", "8"]) == 1


def test_short_record_fails(tmp_path):
    path = write_table(tmp_path / "s.txt", LEVELS, end=5 * stage.TPERIOD)
    assert startup.main(["--data", str(path), "--conversions", "8"]) == 1


def test_missing_file_fails(tmp_path):
    assert startup.main(["--data", str(tmp_path / "none.txt")]) == 1
