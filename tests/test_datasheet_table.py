import pytest

import datasheet_table

LIMITS = """
[[spec]]
name = "mismatch_error"
figure = "mismatch.error_mv"
max = 1.0
samples = 3
unit = "mV"

[[spec]]
name = "offset"
figure = "offset.after_mv"
max = 3
samples = 30
statistic = "sigma"
unit = "mV"

[[spec]]
name = "rebuilt_error"
figure = "stage.error_mv"
max = 1.5
unit = "mV"

[[spec]]
name = "amp_phase_margin"
figure = "stability.amp_pm_deg"
min = 60
unit = "deg"
"""

VALUES = """row,where,value,unit,netlist
rebuilt_error,typ,0.174,mV,schematic
rebuilt_error,slow_hot,0.35,mV,schematic
amp_phase_margin,typ,65.94,deg,schematic
amp_phase_margin,fast_cold,71.2,deg,schematic
mismatch_error,typ sample 1,0.55,mV,schematic
mismatch_error,typ sample 2,0.71,mV,schematic
mismatch_error,typ sample 3,0.13,mV,schematic
offset,"slow_hot, sigma of 30 samples",2.1267,mV,schematic
"""


def run(tmp_path, values=VALUES, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "values.csv").write_text(values)
    out = tmp_path / "table.rst"
    code = datasheet_table.main(["--values", str(tmp_path / "values.csv"), "--limits", str(tmp_path / "limits.toml"),
                                 "--label", "test run", "--out", str(out)])
    return code, out.read_text() if out.exists() else None


def test_values_land_under_their_corners(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    rows = text.split("   * - ")
    error = next(row for row in rows if row.startswith("rebuilt_error"))
    cells = [cell.strip() for cell in error.split("\n     -")[1:]]
    assert cells[:6] == ["1.5 mV max", "0.174", "0.35", "", "", "transistors, extracted front, other blocks schematic"]
    margin = next(row for row in rows if row.startswith("amp_phase_margin"))
    cells = [cell.strip() for cell in margin.split("\n     -")[1:]]
    assert cells[:6] == ["60 deg min", "65.94", "", "", "71.2", "transistors, schematic"]
    assert "test run" in text
    mismatch = next(row for row in rows if row.startswith("mismatch_error"))
    cells = [cell.strip() for cell in mismatch.split("\n     -")[1:]]
    assert cells[:2] == ["1 mV max, every sample of 3", "0.71 (worst of 3)"]
    offset = next(row for row in rows if row.startswith("offset"))
    cells = [cell.strip() for cell in offset.split("\n     -")[1:]]
    assert cells[:3] == ["3 mV max, sigma of 30", "", "2.127"]
    assert cells[5].startswith("comparator 4 on the offset bench")


def test_row_without_value_fails(tmp_path):
    code, text = run(tmp_path, values=VALUES.replace("rebuilt_error,", "other_row,"))
    assert code == 1 and text is None


@pytest.mark.parametrize("values", ["row,where,value\nrebuilt_error,typ,abc\n", "name,corner\nx,y\n",
                                    VALUES.replace("rebuilt_error,typ", "rebuilt_error,hot_and_wet")])
def test_garbled_values_fail(tmp_path, values):
    assert run(tmp_path, values=values)[0] == 1


def test_missing_file_fails(tmp_path):
    code = datasheet_table.main(["--values", str(tmp_path / "none.csv"), "--limits", str(tmp_path / "none.toml"),
                                 "--label", "x", "--out", str(tmp_path / "t.rst")])
    assert code == 1
