from pathlib import Path

import numpy as np
import pytest

import sampling

CASES = Path(__file__).parent / "cases"
CONVERSIONS = sampling.WARMUP + sampling.RECORD
STEP = 0.5e-9
VCMI = 0.4
AMPLITUDE = 0.5


def tone(count=CONVERSIONS, harmonic=0.0):
    phase = 2 * np.pi * sampling.CYCLES * np.arange(count) / sampling.RECORD + 0.3
    return AMPLITUDE * np.sin(phase) + harmonic * np.sin(3 * phase)


def write_table(path, mdac, comparators=None, swap_mdac=False, end=None):
    """Plates hold each conversion's value from 23 to 25 ns and carry a wrong value elsewhere."""
    comparators = comparators or {}
    stop = end if end is not None else sampling.TSTART + CONVERSIONS * sampling.TPERIOD + STEP
    time = np.arange(0.0, stop, STEP)
    index = np.clip(((time - sampling.TSTART) // sampling.TPERIOD).astype(int), 0, len(mdac) - 1)
    offset = time - sampling.TSTART - index * sampling.TPERIOD
    held = (offset >= 23e-9) & (offset <= 25e-9)

    def plates(values):
        value = np.where(held, values[index], -values[index] + 0.1)
        return 0.6 + value / 2, 0.6 - value / 2

    columns = {"time": time}
    mdac_p, mdac_n = plates(mdac)
    if swap_mdac:
        mdac_p, mdac_n = mdac_n, mdac_p
    columns["sum_p"] = np.full_like(time, VCMI)
    columns["sum_n"] = np.full_like(time, VCMI)
    for j in range(4):
        columns[f"xfront.xcaps_p.top{j}"] = mdac_p
        columns[f"xfront.xcaps_n.top{j}"] = mdac_n
    for number, prefix in sampling.COMPARATORS.items():
        plate_p, plate_n = plates(comparators.get(number, mdac))
        columns[f"{prefix}.plate_p"] = plate_p
        columns[f"{prefix}.plate_n"] = plate_n
        columns[f"{prefix}.bottom_p"] = np.full_like(time, VCMI)
        columns[f"{prefix}.bottom_n"] = np.full_like(time, VCMI)
    names = ["time"] + [f"v({name})" for name in columns if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    return path


def figures(path, **options):
    return sampling.measure(sampling.read_table(path), **options)


def test_equal_paths_give_no_difference_and_a_clean_tone(tmp_path):
    result = figures(write_table(tmp_path / "s.txt", tone()))
    assert result["difference_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["sfdr_db"] > 120
    assert result["mdac_amplitude_mv"] == pytest.approx(1000 * AMPLITUDE, rel=1e-6)


def test_third_harmonic_sets_sfdr(tmp_path):
    result = figures(write_table(tmp_path / "s.txt", tone(harmonic=AMPLITUDE * 1e-3)))
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["sfdr_sub_worst_db"] == pytest.approx(60.0, abs=0.05)


def test_worst_comparator_is_picked_in_either_order(tmp_path):
    base = tone()
    first = {1: base + 1e-3, 6: base - 3e-3}
    second = {1: base + 3e-3, 6: base - 1e-3}
    for number, shifts in enumerate((first, second)):
        result = figures(write_table(tmp_path / f"s{number}.txt", base, shifts))
        assert result["difference_mv"] == pytest.approx(3.0, abs=1e-4)
        assert result["difference1_mv"] == pytest.approx(1.0 if number == 0 else 3.0, abs=1e-4)


def test_worst_comparator_sfdr_is_the_lowest(tmp_path):
    base = tone()
    spoiled = {2: tone(harmonic=AMPLITUDE * 1e-2), 5: tone(harmonic=AMPLITUDE * 1e-3)}
    result = figures(write_table(tmp_path / "s.txt", base, spoiled))
    assert result["sfdr_sub_worst_db"] == pytest.approx(40.0, abs=0.05)
    assert result["sfdr_db"] > 120


def test_swapped_mdac_sides_show_as_difference(tmp_path):
    result = figures(write_table(tmp_path / "s.txt", tone(), swap_mdac=True))
    assert result["difference_mv"] == pytest.approx(2000 * AMPLITUDE, rel=0.01)


def test_value_is_taken_after_phi1_falls(tmp_path):
    path = write_table(tmp_path / "s.txt", tone())
    table = sampling.read_table(path)
    times = sampling.sample_times()
    values = sampling.mdac_samples(table, times)
    assert values == pytest.approx(tone()[sampling.WARMUP:], abs=1e-9)


def test_record_inside_warmup_is_rejected(tmp_path):
    path = write_table(tmp_path / "s.txt", tone())
    with pytest.raises(sampling.MeasureError):
        figures(path, first=sampling.WARMUP - 1)
    assert sampling.main(["--data", str(path), "--first", "2"]) != 0


def test_short_record_is_rejected(tmp_path):
    path = write_table(tmp_path / "s.txt", tone(), end=40 * sampling.TPERIOD)
    assert sampling.main(["--data", str(path)]) != 0


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert sampling.main(["--data", str(tmp_path / "absent.txt")]) != 0
    assert sampling.main(["--data", str(CASES / "sampling_garbled.txt")]) != 0
    path = write_table(tmp_path / "s.txt", tone())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(sum_n)", "v(sum_x)")
    path.write_text("\n".join(lines) + "\n")
    assert sampling.main(["--data", str(path)]) != 0


def test_tone_in_the_wrong_bin_fails():
    samples = np.sin(2 * np.pi * 5 * np.arange(sampling.RECORD) / sampling.RECORD)
    with pytest.raises(sampling.MeasureError):
        sampling.sfdr_db(samples)
