from pathlib import Path

import pytest

import stage
from records import ideal, write_table

CASES = Path(__file__).parent / "cases"


LEVELS = [0.5, -0.5, 0.0, 0.2, -0.2, 0.05, -0.33, 0.5]


def test_ideal_stage_rebuilds_exactly(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS))
    records = stage.conversions(table, 3, 5)
    assert [record["level"] for record in records] == [2, -2, 0, -3, 3]
    assert abs(stage.worst_error(records)["error"]) < 1e-6


@pytest.mark.parametrize("sample, residue", [
    (stage.T_RESIDUE, stage.T_SAMPLE),      # instants swapped
    (stage.T_SAMPLE, 24.0e-9),              # residue read before hold
    (33.0e-9, stage.T_RESIDUE),             # sample read after the input moved
    (stage.T_SAMPLE, 27.0e-9),              # decisions read before phil
])
def test_wrong_instants_are_caught(tmp_path, monkeypatch, sample, residue):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS))
    monkeypatch.setattr(stage, "T_SAMPLE", sample)
    monkeypatch.setattr(stage, "T_RESIDUE", residue)
    assert abs(stage.worst_error(stage.conversions(table, 3, 5))["error"]) > 0.01


def test_codes_at_plus_and_minus_200_mv(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS))
    records = stage.conversions(table, 3, 2)
    assert records[0]["bits"] == [1, 1, 1, 1, 1, 0]
    assert records[1]["bits"] == [1, 0, 0, 0, 0, 0]
    assert records[0]["residue"] == pytest.approx(-0.2, abs=1e-6)
    assert records[1]["residue"] == pytest.approx(0.2, abs=1e-6)


def test_residue_error_is_divided_by_four(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS, residue_shift=4e-3))
    records = stage.conversions(table, 3, 5)
    assert abs(stage.worst_error(records)["error"]) == pytest.approx(1e-3, rel=1e-3)


def test_swapped_residue_sign_is_caught(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS, residue_sign=-1.0))
    records = stage.conversions(table, 3, 5)
    assert abs(stage.worst_error(records)["error"]) > 0.09


@pytest.mark.parametrize("shifts", [[0, 0, 0, 2e-3, -6e-3, 0, 0, 0], [0, 0, 0, -6e-3, 2e-3, 0, 0, 0]])
def test_worst_error_in_both_orders(tmp_path, shifts):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS, residue_shift=shifts))
    worst = stage.worst_error(stage.conversions(table, 3, 5))
    assert worst["error"] == pytest.approx(-1.5e-3, rel=1e-3)


def test_dac_level_bubble_never_counts_two_levels():
    assert stage.dac_level([1, 1, 0, 1, 0, 0]) == 1
    assert stage.dac_level([0, 0, 0, 0, 0, 0]) == -3
    assert stage.dac_level([1, 1, 1, 1, 1, 1]) == 3


def test_power_clips_sinking_reference(tmp_path):
    power = {"p_vdd": 2e-3, "p_vrefp": 50e-6, "p_vrefn": -20e-6}
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS, power=power))
    assert stage.stage_power(table, 3, 5) == pytest.approx(2.05e-3, rel=1e-6)


def test_record_inside_warmup_fails(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS))
    with pytest.raises(stage.MeasureError):
        stage.conversions(table, 2, 5)


def test_short_data_fails(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS, end=5 * stage.TPERIOD))
    with pytest.raises(stage.MeasureError):
        stage.conversions(table, 3, 5)


def test_undecided_comparator_fails(tmp_path):
    path = write_table(tmp_path / "s.txt", LEVELS, vdd=1.2)
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("v(t1)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.6"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(stage.MeasureError):
        stage.conversions(stage.read_table(path), 3, 5)


def test_garbled_file_fails():
    with pytest.raises(stage.MeasureError):
        stage.read_table(CASES / "stage_garbled.txt")


def test_missing_file_fails(tmp_path):
    assert stage.main(["--data", str(tmp_path / "none.txt")]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "s.txt", LEVELS, residue_shift=2e-3)
    assert stage.main(["--data", str(path), "--conversions", "5"]) == 0
    out = capsys.readouterr().out
    assert "error_mv = 0.5000" in out
    assert "power_mw = 2.0000" in out
