import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model
import stage
from stage import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

BITS = {-3: [0, 0, 0, 0, 0, 0], -2: [1, 0, 0, 0, 0, 0], -1: [1, 1, 0, 0, 0, 0], 0: [1, 1, 1, 0, 0, 0],
        1: [1, 1, 1, 1, 0, 0], 2: [1, 1, 1, 1, 1, 0], 3: [1, 1, 1, 1, 1, 1]}
TIMING = {"gain_error": 0.0, "dac_gain_error": 0.0, "offset": 0.0, "kick_previous": 0.0, "kick_input": 0.0,
          "slew": 1e12, "pre_tau": 0.5e-9}


def transistor_rows(levels=(0, -3, 3, 1), middle=0.2, end=0.1):
    return [{"index": 3 + n, "vin": 0.0, "level": level, "middle": middle, "end": end}
            for n, level in enumerate(levels)]


def model_rows(levels=(0, -3, 3, 1), middle=(0.2,) * 4, end=(0.1,) * 4):
    return [{"index": 3 + n, "vin": 0.0, "bits": BITS[level], "middle": m, "end": e}
            for n, (level, m, e) in enumerate(zip(levels, middle, end))]


# AGREEMENT

def test_agreement_known_answer():
    figures = model.agreement(transistor_rows(), model_rows(middle=(0.203, 0.197, 0.203, 0.197),
                                                            end=(0.101, 0.099, 0.101, 0.099)))
    assert figures["residue_rms"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["midhold_rms"] == pytest.approx(3e-3, rel=1e-6)
    assert figures["residue_worst"] == pytest.approx(1e-3, rel=1e-6)


def test_agreement_factor_of_two_is_seen():
    figures = model.agreement(transistor_rows(), model_rows(end=(0.102, 0.098, 0.102, 0.098)))
    assert figures["residue_rms"] == pytest.approx(2e-3, rel=1e-6)


def test_agreement_swapped_residue_sign_is_caught():
    figures = model.agreement(transistor_rows(), model_rows(middle=(-0.2,) * 4, end=(-0.1,) * 4))
    assert figures["residue_rms"] == pytest.approx(0.2, rel=1e-6)
    assert figures["midhold_rms"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("ends", [(0.1005, 0.098, 0.1, 0.1), (0.098, 0.1005, 0.1, 0.1)])
def test_agreement_worst_in_both_orders(ends):
    figures = model.agreement(transistor_rows(), model_rows(end=ends, middle=(0.2, 0.2, 0.2, 0.2)))
    assert figures["residue_worst"] == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("middles", [(0.2, 0.1965, 0.2, 0.2), (0.2, 0.2, 0.2035, 0.2)])
def test_midhold_worst_in_both_orders(middles):
    figures = model.agreement(transistor_rows(), model_rows(middle=middles))
    assert figures["midhold_worst"] == pytest.approx(3.5e-3, rel=1e-6)


def test_agreement_fails_on_another_code():
    with pytest.raises(MeasureError, match="D = "):
        model.agreement(transistor_rows(), model_rows(levels=(0, -3, 2, 1)))


def test_agreement_fails_on_a_missing_conversion():
    with pytest.raises(MeasureError, match="lacks conversion"):
        model.agreement(transistor_rows(), model_rows()[:3])


# MODEL RECORD

def test_record_is_read(tmp_path):
    path = tmp_path / "model.record"
    path.write_text("3 5.0e-02 1 1 1 0 0 0 2.0e-01 1.9e-01\n")
    row = model.read_record(path)[0]
    assert row["bits"] == BITS[0]
    assert (row["middle"], row["end"]) == (0.2, 0.19)


@pytest.mark.parametrize("name", ["model_garbled.record", "model_unknown.record", "no_such.record"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(MeasureError):
        model.read_record(CASES / name)


def test_empty_record_fails(tmp_path):
    (tmp_path / "empty.record").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        model.read_record(tmp_path / "empty.record")


# SPECTRUM

def tone(points=256, cycles=7, spur=0.01, spur_bin=20):
    n = np.arange(points)
    return np.sin(2 * np.pi * cycles * n / points) + spur * np.sin(2 * np.pi * spur_bin * n / points + 0.3)


def test_sndr_known_answer():
    assert model.sndr_db(tone(), 7) == pytest.approx(40.0, abs=1e-6)


def test_sndr_factor_of_two_in_the_spur_is_seen():
    assert model.sndr_db(tone(spur=0.02), 7) == pytest.approx(40.0 - 20 * math.log10(2), abs=1e-6)


def test_sndr_fails_on_the_wrong_bin():
    with pytest.raises(MeasureError, match="bin"):
        model.sndr_db(tone(), 9)


def test_sndr_fails_on_a_short_record():
    with pytest.raises(MeasureError):
        model.sndr_db(tone(points=4, cycles=1), 1)


def ideal_rows(amplitude=0.49, points=512, cycles=31, sign=1.0):
    rows = []
    for n in range(points):
        vin = amplitude * math.sin(2 * math.pi * cycles * n / points)
        level = sum(vin > (2 * k - 7) * 0.5 / 8 for k in range(1, 7)) - 3
        rows.append({"index": n, "bits": BITS[level], "end": sign * (4 * vin - level * 0.5), "vin": vin})
    return rows


def test_ideal_stage_rebuilds_within_half_an_lsb():
    rows = ideal_rows()
    rebuilt = model.rebuilt_tone(rows, 0.5)
    error = rebuilt - np.array([row["vin"] for row in rows])
    assert np.max(np.abs(error)) <= 0.5 / 512 + 1e-12
    assert model.sndr_db(rebuilt, 31) == pytest.approx(6.02 * 10 + 1.76 + 20 * math.log10(0.49 / 0.5), abs=1.0)


def test_swapped_residue_sign_spoils_the_rebuilt_tone():
    rebuilt = model.rebuilt_tone(ideal_rows(sign=-1.0), 0.5)
    assert model.sndr_db(rebuilt, 31) < 30


def test_backend_clips_at_its_range():
    assert list(model.backend_codes([-0.6, -0.5, 0.0, 0.499, 0.6], 0.5)) == [0, 0, 128, 255, 255]


# GAIN FIT

def gain_records(gain_error=2e-3, dac_gain_error=1e-3, offset=1e-4, sign=1):
    records = []
    for vin, level in ((0.45, 3), (-0.45, -3), (0.075, 1), (0.03, 0), (-0.2, -2)):
        levels = stage.cap_levels(BITS[level])
        end = 4 * vin * (1 - gain_error) - level * 0.5 * (1 - dac_gain_error) + offset
        records.append({"vin": vin, "levels": [sign * x for x in levels], "vref": 0.5, "end": end})
    return records


def test_gain_fit_known_answer():
    gains = model.fit_gains(gain_records())
    assert gains["gain_error"] == pytest.approx(2e-3, abs=1e-9)
    assert gains["dac_gain_error"] == pytest.approx(1e-3, abs=1e-9)
    assert gains["offset"] == pytest.approx(1e-4, abs=1e-9)


def test_gain_fit_sees_a_factor_of_two():
    gains = model.fit_gains(gain_records(gain_error=4e-3))
    assert gains["gain_error"] == pytest.approx(4e-3, abs=1e-9)


def test_gain_fit_sees_a_swapped_dac_sign():
    gains = model.fit_gains(gain_records(sign=-1))
    assert gains["dac_gain_error"] == pytest.approx(1.999, abs=1e-6)


def test_gain_fit_fails_without_dac_levels():
    records = [dict(r, levels=[0, 0, 0]) for r in gain_records()]
    with pytest.raises(MeasureError):
        model.fit_gains(records)


def test_cap_levels_follow_dac_logic():
    assert stage.cap_levels(BITS[2]) == [1, 1, 0]
    assert stage.cap_levels(BITS[-2]) == [-1, -1, 0]
    assert stage.cap_levels([0, 0, 1, 0, 0, 0]) == [0, -1, -1]


# HOLD DYNAMICS

def step_response(tau, tau2, level=1, select=26e-9):
    parameters = dict(TIMING, tau=tau, tau2=tau2)
    grid, out = model.hold_response(parameters, [0.1], [0.0], [stage.cap_levels(BITS[level])],
                                    [[select] * 3], 25e-9, 47.9e-9, 0.5)
    return grid, out


@pytest.mark.parametrize("tau, tau2, start", [(1.8e-9, 0.84e-9, 28.5e-9), (3.6e-9, 0.84e-9, 28.5e-9),
                                              (1.8e-9, 0.4e-9, 26.3e-9)])
def test_tail_fit_known_answer(tau, tau2, start):
    grid, out = step_response(tau, tau2)
    tail = grid >= start
    fitted, fitted2 = model.fit_tail(grid[tail], out[:, tail])
    assert fitted == pytest.approx(tau, rel=0.03)
    assert fitted2 == pytest.approx(tau2, rel=0.05)


def test_hold_response_settles_to_the_residue():
    grid, out = step_response(1.8e-9, 0.84e-9, select=32e-9)
    assert out[0, -1] == pytest.approx(4 * 0.1 - 0.5, abs=1e-5)
    assert model.on_grid(grid, out[0], 31.9e-9) == pytest.approx(0.1, abs=2e-3)


def test_two_poles_known_answer():
    tau, tau2 = model.two_poles(1.68e-9, 11.5e-9)
    assert tau2 == pytest.approx(0.84e-9, rel=1e-6)
    assert tau == pytest.approx(1.0 / ((1 / 1.68e-9) ** 2 + (2 * math.pi / 11.5e-9) ** 2) / 0.84e-9, rel=1e-6)
    assert model.two_poles((2e-9, 0.5e-9), 0) == pytest.approx((2.5e-9, 0.4e-9), rel=1e-9)


# DECISIONS

def decision_records(delay=0.7e-9, slope=0.03e-9):
    records = []
    for vin, level in ((0.45, 3), (-0.45, -3), (0.075, 1), (0.03, 0), (-0.2, -2)):
        overdrive = abs(vin - 0.0625)
        records.append({"vin": vin, "held": vin, "held_comparator": vin * 1.002, "bits": BITS[level],
                        "vref": 0.5, "thresholds": [(2 * k - 7) * 0.0625 for k in range(1, 7)],
                        "strobe": 26.5e-9, "ready4": 26.5e-9 + delay + slope * math.log(0.01 / overdrive * 1.0)})
    return records


def test_decision_fit_known_answer():
    fitted = model.fit_decisions([dict(r, ready=27.0e-9, selects=[r["ready4"] + 0.45e-9] + [27.4e-9] * 2)
                                  for r in decision_records()])
    assert fitted["decision"] == pytest.approx(0.7e-9, rel=0.02)
    assert fitted["decision_slope"] == pytest.approx(0.03e-9, rel=0.05)
    assert fitted["gain_difference"] == pytest.approx(2e-3, rel=1e-6)
    assert max(abs(x) for x in fitted["cmp_offset"]) < 1e-12
    assert fitted["select"] == pytest.approx(0.45e-9, rel=1e-6)


def test_decision_fit_fails_on_a_wrong_decision():
    records = [dict(r, ready=27.0e-9, selects=[28.1e-9] * 3) for r in decision_records()]
    records[2]["bits"] = BITS[0]
    with pytest.raises(MeasureError, match="comparator 4"):
        model.fit_decisions(records)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_select_delay_follows_comparator_4(order):
    ready4 = (27.7e-9, 27.8e-9)
    records = [{"ready": 27.0e-9, "ready4": ready4[i], "selects": [ready4[i] + (0.3e-9, 0.5e-9)[i], 27.3e-9, 27.3e-9]}
               for i in order]
    assert model.select_delay(records) == pytest.approx(0.4e-9, rel=1e-6)


def test_select_delay_fails_when_the_bench_is_late():
    with pytest.raises(MeasureError, match="before the bench"):
        model.select_delay([{"ready": 29.0e-9, "ready4": 27.7e-9, "selects": [29.3e-9] * 3}])


# NOISE

def noise_table(tmp_path, density=40e-9):
    frequency = np.logspace(3, 10, 141)
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.9e} {density:.9e}\n" for f in frequency))
    return model.load(path)


def test_noise_known_answer(tmp_path):
    figures = model.noise_figures(noise_table(tmp_path), (CASES / "model_noise_log.txt").read_text(), 27.0)
    assert figures["noise_hold"] == pytest.approx(40e-9 * math.sqrt(1e10 - 1e6), rel=1e-6)
    assert figures["noise_sampled"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12), rel=1e-6)
    assert figures["resistor_ratio"] == pytest.approx(1.0, abs=0.01)


def test_noise_factor_of_two_is_seen(tmp_path):
    figures = model.noise_figures(noise_table(tmp_path, 80e-9), (CASES / "model_noise_log.txt").read_text(), 27.0)
    assert figures["noise_hold"] == pytest.approx(80e-9 * math.sqrt(1e10 - 1e6), rel=1e-6)


def test_silent_resistors_fail(tmp_path):
    text = (CASES / "model_noise_log.txt").read_text().replace("3.7333819729e-09", "1.0e-12")
    with pytest.raises(MeasureError, match="4kTR"):
        model.noise_figures(noise_table(tmp_path), text, 27.0)


def test_noise_log_without_the_check_fails(tmp_path):
    with pytest.raises(MeasureError, match="lacks"):
        model.noise_figures(noise_table(tmp_path), (CASES / "model_noise_short_log.txt").read_text(), 27.0)


# DECKS AND LOGS

def test_compose_drops_the_decks_copy_of_a_listed_cell():
    text = model.compose(CASES / "model_deck.sp", "header.spice", CASES / "model_cells.spice")
    lines = text.split("\n")
    assert lines[:3] == ["* Deck for the composition test", ".include header.spice",
                         f".include {CASES / 'model_cells.spice'}"]
    assert "Rleaf in out 1k" not in text
    assert ".subckt level in out" in text and "Xtwo mid out leaf" in text
    assert lines[-2] == ".end" and text.count(".end\n") == 1


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/tests/cases/no_such.spice\n.end\n")
    with pytest.raises(MeasureError, match="no deck file"):
        model.compose(deck, "header.spice", CASES / "model_cells.spice")


@pytest.mark.parametrize("line", ["Error: no such vector v(res_p)", "doAnalyses: Timestep too small",
                                  "Too many iterations without convergence",
                                  "Warning from checkvalid: vector x is not available or has zero length."])
def test_log_errors_are_found(line):
    assert model.log_errors(f"Circuit: deck\n{line}\nNo. of Data Rows : 12\n")


def test_clean_log_has_no_errors():
    assert model.log_errors("Circuit: deck\nout_cm = 5.8e-01\nNo. of Data Rows : 12\n") == []


def test_crossing_known_answer(tmp_path):
    path = tmp_path / "edge.txt"
    times = np.arange(0, 10.01, 0.5) * 1e-9
    values = np.clip((times - 3e-9) / 2e-9, 0, 1) * 1.2
    path.write_text("time v(x)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(times, values)))
    table = model.load(path)
    assert model.crossing(table, "v(x)", 0, 10e-9, 0.6) == pytest.approx(4e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="does not fall"):
        model.crossing(table, "v(x)", 0, 10e-9, 0.6, rising=False)


# MODEL IN ICARUS

IDEAL = {"gain_error": 0, "dac_gain_error": 0, "offset": 0, "gain_difference": 0, "kick_previous": 0,
         "kick_input": 0, "noise_sampled_v": 0, "noise_hold_v": 0, "vref": 0.5}


def run_bench(folder, parameters, levels):
    (folder / "levels.txt").write_text("".join(f"{level}\n" for level in levels))
    (folder / "model.params").write_text(model.parameter_lines(parameters))
    built = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(ROOT / "model" / "stage_model.sv"),
                            str(ROOT / "model" / "stage_model_bench.sv")], cwd=folder, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", "model.vvp", "+params=model.params", "+levels=levels.txt",
                           "+record=model.record"], cwd=folder, capture_output=True, text=True)


def test_model_settles_to_the_ideal_residue(tmp_path):
    levels = [0.5, -0.5, 0.0, 0.2, -0.21, 0.42, -0.45, 0.05]
    assert run_bench(tmp_path, IDEAL, levels).returncode == 0
    rows = model.read_record(tmp_path / "model.record")
    for row, level in zip(rows[3:], levels[3:]):
        code = sum(level > (2 * k - 7) * 0.5 / 8 for k in range(1, 7)) - 3
        assert stage.dac_level(row["bits"]) == code
        assert row["end"] == pytest.approx(4 * level - code * 0.5, abs=0.2e-3)


def test_model_gain_error_moves_the_residue(tmp_path):
    assert run_bench(tmp_path, dict(IDEAL, gain_error=0.01), [0.5, -0.5, 0.0, 0.2]).returncode == 0
    row = model.read_record(tmp_path / "model.record")[3]
    assert row["end"] == pytest.approx(0.8 * 0.99 - 1.0, abs=0.2e-3)


def test_model_refuses_an_unknown_parameter(tmp_path):
    done = run_bench(tmp_path, dict(IDEAL, no_such_gain=1.0), [0.5, -0.5])
    assert done.returncode != 0 and "unknown parameter" in done.stdout + done.stderr
