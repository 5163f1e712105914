from pathlib import Path

import numpy as np
import pytest

import stage

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "v(vdd)", "v(vin_p_src)", "v(vin_n_src)", "v(res_p)", "v(res_n)"] + \
        [f"v(t{k})" for k in range(1, 7)] + \
        ["v(vrefp)", "v(vrefn)", "p_vdd", "p_vcm", "p_vcmi", "p_vrefp", "p_vrefn"]
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]


def ideal(vin, vref=0.5):
    bits = [int(vin > threshold) for threshold in THRESHOLDS]
    level = sum(bits) - 3
    return bits, 4 * vin - level * vref


def write_table(path, levels, residue_shift=0.0, residue_sign=1.0, power=None, vdd=1.2, end=None):
    power = power or {"p_vdd": 2e-3}
    times, rows = [], []
    count = len(levels)
    stop = end if end is not None else stage.TSTART + count * stage.TPERIOD
    for time in np.arange(0.0, stop + 1e-12, 1e-9):
        index = min(int(max(time - stage.TSTART, 0) // stage.TPERIOD), count - 1)
        vin = levels[index]
        bits, residue = ideal(vin)
        residue = residue_sign * residue + residue_shift[index] if isinstance(residue_shift, list) \
            else residue_sign * residue + residue_shift
        row = [time, vdd, 0.6 + vin / 2, 0.6 - vin / 2, 0.6 + residue / 2, 0.6 - residue / 2]
        row += [vdd * bit for bit in bits]
        row += [0.85, 0.35]
        row += [power.get(name, 0.0) for name in ("p_vdd", "p_vcm", "p_vcmi", "p_vrefp", "p_vrefn")]
        rows.append(row)
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


LEVELS = [0.5, -0.5, 0.0, 0.2, -0.2, 0.05, -0.33, 0.5]


def test_ideal_stage_rebuilds_exactly(tmp_path):
    table = stage.read_table(write_table(tmp_path / "s.txt", LEVELS))
    records = stage.conversions(table, 3, 5)
    assert [record["level"] for record in records] == [2, -2, 0, -3, 3]
    assert abs(stage.worst_error(records)["error"]) < 1e-6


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
