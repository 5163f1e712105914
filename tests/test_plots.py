import shutil
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

import plots
from records import ideal, write_table

CASES = Path(__file__).parent / "cases"

BENCH_LEVELS = [0.5, -0.5, 0.0,
                0.2, -0.2, 0.05, -0.05, 0.075, -0.075, 0.175, -0.175,
                0.3, -0.3, 0.325, -0.325, 0.33, -0.33, 0.5, -0.5]
SAMPLES = 3
AFTER_MV = {"typ": [-1.75, 0.75, 2.25], "slow_hot": [0.25, -2.75, 1.25],
            "slow_cold": [3.25, -0.25, 0.75], "fast_cold": [-0.75, 1.75, -2.25]}
BEFORE_MV = {"typ": [-3, 9, 15], "slow_hot": [-9, 3, -15], "slow_cold": [21, -3, 3], "fast_cold": [-27, 9, 3]}
NAMES = ("residue_transfer.png", "settling.png", "comparator_offset.png", "model_spectrum.png")


def offset_log(after, before):
    text = (CASES / "plots_offset_run.txt").read_text()
    return text.replace("after_mv = -1.75", f"after_mv = {after}").replace("before_mv = -3", f"before_mv = {before}")


def stage_run(folder, levels=BENCH_LEVELS, **shape):
    folder.mkdir(parents=True)
    write_table(folder / "stage.txt", levels, **shape)
    shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")


def model_run(folder, vref=0.5):
    """An ideal stage on the model bench's coherent tone, with its warm-up conversions."""
    folder.mkdir(parents=True)
    lines = []
    count = plots.model.TONE_WARMUP + plots.model.TONE_POINTS
    for index in range(count):
        vin = plots.model.TONE_AMPLITUDE * np.sin(2 * np.pi * plots.model.TONE_CYCLES
                                                 * (index - plots.model.TONE_WARMUP) / plots.model.TONE_POINTS)
        bits, residue = ideal(vin, vref)
        lines.append(f"{index} {vin:.9e} " + " ".join(map(str, bits)) + f" {residue:.9e} {residue:.9e}")
    (folder / "model_tone.record").write_text("\n".join(lines) + "\n")
    (folder / "model_tone.params").write_text(f"vref {vref}\ngain_error 0\n")


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("run") / "stage"
    stage_run(run / "spec" / "stage" / "typ")
    for corner in plots.CORNERS[1:]:
        shutil.copytree(run / "spec" / "stage" / "typ", run / "spec" / "stage" / corner)
    for corner in plots.CORNERS:
        for number in range(1, SAMPLES + 1):
            folder = run / "spec" / "offset" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(offset_log(AFTER_MV[corner][number - 1], BEFORE_MV[corner][number - 1]))
            shutil.copy(CASES / "plots_cells_schematic.spice", folder / "cells.spice")
    model_run(run / "spec" / "model" / "typ")
    return run


@pytest.fixture
def run(clean_run, tmp_path):
    copy = tmp_path / "stage"
    shutil.copytree(clean_run, copy)
    return copy


def stage_levels(folder):
    return plots.stage_levels(plots.stage_table(folder), folder / "stage.txt")


def settling_traces(folder):
    return plots.settling_traces(plots.stage_table(folder), folder / "stage.txt")


def make_plots(run, out, *extra):
    out.mkdir(exist_ok=True)
    return plots.main(["--run", str(run), "--label", "test run", "--out", str(out), "--samples", str(SAMPLES), *extra])


# KNOWN ANSWERS

def test_ideal_model_tone_is_quantisation_limited(run):
    tone = plots.model_tone(run)
    assert 60.0 < tone["sndr"] < 63.0

def test_ideal_transfer_matches_the_stage_rule():
    vin = np.array([-0.5, -0.33, -0.2, -0.05, 0.05, 0.075, 0.2, 0.3, 0.33, 0.5])
    assert plots.ideal_residue(vin) == pytest.approx([ideal(value)[1] for value in vin], abs=1e-12)
    assert plots.ideal_residue(np.array([0.2, -0.33])) == pytest.approx([-0.2, 0.18], abs=1e-12)


def test_levels_are_read_at_the_sampling_instant(clean_run):
    vin, residue = stage_levels(clean_run / "spec" / "stage" / "typ")
    assert vin == pytest.approx(BENCH_LEVELS[3:], abs=1e-6)
    assert residue[:2] == pytest.approx([-0.2, 0.2], abs=1e-6)
    assert residue == pytest.approx(plots.ideal_residue(vin), abs=1e-6)


def test_settling_starts_at_the_rise_of_phi2(clean_run):
    traces = settling_traces(clean_run / "spec" / "stage" / "typ")
    assert [trace[0] for trace in traces] == [0.5, -0.5]
    for level, times, residue, final in traces:
        assert times[0] == pytest.approx(0.0, abs=0.11)
        assert times[-1] == pytest.approx(23.5, abs=0.11)
        assert np.interp(1.0, times, residue) == pytest.approx(level * (1 - np.exp(-1)), abs=2e-3)
        assert final == pytest.approx(level, abs=1e-6)


def test_settling_refuses_other_levels(tmp_path):
    stage_run(tmp_path / "typ", BENCH_LEVELS[:-2] + [-0.5, 0.5])
    with pytest.raises(plots.PlotError, match="not \\+0.5 V"):
        settling_traces(tmp_path / "typ")


def test_offset_figures_from_the_run_log(clean_run):
    figures, source = plots.offset_samples(clean_run, SAMPLES)
    assert list(figures["slow_hot"]["after_mv"]) == AFTER_MV["slow_hot"]
    assert list(figures["fast_cold"]["before_mv"]) == BEFORE_MV["fast_cold"]
    assert source == "schematic only"


def test_sigma_is_the_sample_deviation():
    assert plots.sigma([-1.75, 0.75]) == pytest.approx(1.767767, rel=1e-6)


def test_source_names_the_extracted_cell(tmp_path):
    for name in ("extracted", "schematic"):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / f"plots_cells_{name}.spice", tmp_path / name / "cells.spice")
    assert plots.netlist_source([tmp_path / "extracted"]) == "sampling_front extracted, other blocks schematic"
    assert plots.netlist_source([tmp_path / "schematic"]) == "schematic only"
    for order in ([tmp_path / "extracted", tmp_path / "schematic"], [tmp_path / "schematic", tmp_path / "extracted"]):
        with pytest.raises(plots.PlotError, match="differ"):
            plots.netlist_source(order)


# WHOLE RUN

def test_whole_run_gives_small_plots(run, tmp_path):
    assert make_plots(run, tmp_path / "doc") == 0
    for name in NAMES:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 100_000
        assert image.imread(path).shape[:2] == (500, 800)


def test_overrange_levels_are_added(run, tmp_path):
    overrange = tmp_path / "overrange"
    levels = BENCH_LEVELS[:11] + [0.9, -0.9, 0.325, -0.325, 0.6, -0.6, 0.5, -0.5]
    stage_run(overrange / "spec" / "stage" / "typ_level10_-0.9_level13_0.6_level14_-0.6_level9_0.9", levels)
    assert make_plots(run, tmp_path / "doc", "--overrange", str(overrange)) == 0
    vin, _ = stage_levels(plots.overrange_folder(overrange))
    assert vin[8:10] == pytest.approx([0.9, -0.9], abs=1e-6)


def test_two_overrange_runs_fail(run, tmp_path, capsys):
    overrange = tmp_path / "overrange"
    stage_run(overrange / "spec" / "stage" / "typ_level9_0.9")
    stage_run(overrange / "spec" / "stage" / "typ_level9_0.6")
    assert make_plots(run, tmp_path / "doc", "--overrange", str(overrange)) == 1
    assert "expected one stage run at typ" in capsys.readouterr().err


# MISSING OR GARBLED INPUT

def damage_missing_stage_table(run):
    (run / "spec" / "stage" / "slow_cold" / "stage.txt").unlink()
    return "no data file"


def damage_missing_corner(run):
    shutil.rmtree(run / "spec" / "stage" / "fast_cold")
    return "no stage run at fast_cold"


def damage_garbled_table(run):
    shutil.copy(CASES / "stage_garbled.txt", run / "spec" / "stage" / "slow_hot" / "stage.txt")
    return "not a number"


def damage_missing_column(run):
    path = run / "spec" / "stage" / "typ" / "stage.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    drop = rows[0].index("v(res_n)")
    path.write_text("\n".join(" ".join(row[:drop] + row[drop + 1:]) for row in rows) + "\n")
    return "column v(res_n) missing"


def damage_short_table(run):
    path = run / "spec" / "stage" / "typ" / "stage.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")
    return "data covers"


def damage_missing_cell_list(run):
    (run / "spec" / "stage" / "typ" / "cells.spice").unlink()
    return "no cell list"


def damage_missing_figure(run):
    path = run / "spec" / "offset" / "slow_cold_sample_2" / "run.log"
    path.write_text(path.read_text().replace("after_mv = -0.25", "after_mv search ended at its range limit"))
    return "no after_mv printed"


def damage_garbled_figure(run):
    path = run / "spec" / "offset" / "typ_sample_3" / "run.log"
    path.write_text(path.read_text().replace("before_mv = 15", "before_mv = 1.5.0"))
    return "before_mv is not a number"


def damage_missing_sample(run):
    shutil.rmtree(run / "spec" / "offset" / "fast_cold_sample_2")
    return "needs samples 1 to 3, found 1, 3"


def damage_missing_log(run):
    (run / "spec" / "offset" / "typ_sample_1" / "run.log").unlink()
    return "no log"


def damage_missing_model_record(run):
    (run / "spec" / "model" / "typ" / "model_tone.record").unlink()
    return "no model record"


def damage_short_model_record(run):
    path = run / "spec" / "model" / "typ" / "model_tone.record"
    path.write_text("\n".join(path.read_text().splitlines()[:2000]) + "\n")
    return "not 4096"


def damage_missing_run(run):
    shutil.rmtree(run)
    return "no run folder"


@pytest.mark.parametrize("damage", [
    damage_missing_stage_table, damage_missing_corner, damage_garbled_table, damage_missing_column,
    damage_short_table, damage_missing_cell_list, damage_missing_figure, damage_garbled_figure,
    damage_missing_sample, damage_missing_log, damage_missing_model_record, damage_short_model_record,
    damage_missing_run,
])
def test_bad_run_fails_and_draws_nothing(run, tmp_path, capsys, damage):
    message = damage(run)
    assert make_plots(run, tmp_path / "doc") == 1
    assert message in capsys.readouterr().err
    assert not list((tmp_path / "doc").iterdir())
