from pathlib import Path

import numpy as np
import pytest

import sampling

CASES = Path(__file__).parent / "cases"
CONVERSIONS = sampling.WARMUP + sampling.RECORD
STEP = 25e-12
VDD = 1.2
VCM = 0.6
VCMI = 0.3
AMPLITUDE = 0.5
FREQUENCY = sampling.CYCLES / (sampling.RECORD * sampling.TPERIOD)

# phase structure of one conversion, in ns after its start
PHI1E_RISE = 0.1
PHI1E_FALL = 23.1
SAMPLED = 23.175               # phi1e_t through a quarter of 1.2 V on its 100 ps fall
SWITCH_OFF = 23.7              # the input switches open after phi1 falls
HOLD = 25.1
SHARED = 0.5                   # share of the plate movement that an isolated node follows
HOLD_SHIFT = 0.004             # relative shift of the MDAC's voltage in hold
TAUS = {"mdac": 70e-12, **{number: 90e-12 for number in range(1, 7)}}
TAPS = {1: -0.3125, 2: -0.1875, 3: -0.0625, 4: 0.0625, 5: 0.1875, 6: 0.3125}


def vin(time, harmonic=0.0):
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    return AMPLITUDE * np.sin(phase) + harmonic * np.sin(3 * phase)


def held_values(lag=0.0, harmonic=0.0, count=CONVERSIONS):
    instants = sampling.TSTART + np.arange(count) * sampling.TPERIOD + SAMPLED * 1e-9
    return vin(instants - lag, harmonic)


def step(time, taus=None, name=None, moved=0.0):
    """The bench's 100 mV step, and a path's first-order response to it when named."""
    start = sampling.STEP_AT + moved
    stop = start + 6e-9
    if name is None:
        return sampling.STEP * ((time >= start) & (time < stop))
    tau = (taus or TAUS)[name]
    rise = np.where(time >= start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    fall = np.where(time >= stop, 1 - np.exp(-np.clip(time - stop, 0, None) / tau), 0.0)
    return sampling.STEP * (rise - fall)


def write_table(path, lags=None, harmonics=None, swap_mdac=False, end=None, phi1e=True,
                taus=None, step_moved=0.0, with_step=True):
    """Each path tracks vin (delayed by its lag) until phi1e_t falls, its isolated node then shares
    half of the plate movement until the input switches open, and in hold the MDAC plates go to
    the residue and vcm, with the voltage across them shifted, while the comparator plates go to
    their taps."""
    lags = lags or {}
    harmonics = harmonics or {}
    stop = end if end is not None else sampling.TSTART + CONVERSIONS * sampling.TPERIOD + 1e-9
    fine = sampling.STEP_AT + np.arange(-100e-12, 1e-9, 1e-12)
    time = np.unique(np.round(np.concatenate([np.arange(0.0, stop, STEP), fine]) * 1e15)) * 1e-15
    number = np.clip(((time - sampling.TSTART) // sampling.TPERIOD).astype(int), 0, CONVERSIONS - 1)
    offset = (time - sampling.TSTART - number * sampling.TPERIOD) * 1e9

    # CLOCK
    rise = np.clip((offset - PHI1E_RISE) / 0.1, 0, 1)
    fall = np.clip((offset - PHI1E_FALL) / 0.1, 0, 1)
    clock = VDD * rise * (1 - fall)
    if not phi1e:
        clock = np.full_like(time, VDD)

    # PATHS
    def trace(name):
        lag = lags.get(name, 0.0)
        tracked = vin(time - lag, harmonics.get(name, 0.0))
        if with_step:
            tracked = tracked + step(time, taus, name, step_moved)
        held = held_values(lag, harmonics.get(name, 0.0))[number]
        frozen_at = sampling.TSTART + number * sampling.TPERIOD + SWITCH_OFF * 1e-9
        frozen = vin(frozen_at - lag, harmonics.get(name, 0.0))
        plate = np.where(offset < SWITCH_OFF, tracked, frozen)
        bottom = np.where(offset < SAMPLED, 0.0, SHARED * (plate - held))
        return plate, bottom, held

    source = vin(time) + (step(time, moved=step_moved) if with_step else 0.0)
    columns = {"time": time, "phi1e_t": clock, "vin_p_src": VCM + source / 2, "vin_n_src": VCM - source / 2}
    plate, bottom, held = trace("mdac")
    hold = offset >= HOLD
    virtual_ground = -0.002 * held
    residue = 4 * (held * (1 + HOLD_SHIFT) + virtual_ground)
    sum_difference = np.where(hold, virtual_ground, bottom)
    columns["sum_p"] = VCMI + sum_difference / 2
    columns["sum_n"] = VCMI - sum_difference / 2
    columns["res_p"] = VCM + np.where(hold, residue, 0.0) / 2
    columns["res_n"] = VCM - np.where(hold, residue, 0.0) / 2
    for j in range(4):
        top = np.where(hold, residue if j == 0 else 0.0, plate)
        side_p, side_n = VCM + top / 2, VCM - top / 2
        if swap_mdac:
            side_p, side_n = side_n, side_p
        columns[f"xfront.xcaps_p.top{j}"] = side_p
        columns[f"xfront.xcaps_n.top{j}"] = side_n
    for comparator, prefix in sampling.COMPARATORS.items():
        plate, bottom, held = trace(comparator)
        tap = 2 * TAPS[comparator]
        frozen_bottom = bottom.copy()
        plate = np.where(hold, tap, plate)
        bottom = np.where(hold, frozen_bottom + 0.6 * (tap - held), bottom)
        columns[f"{prefix}.plate_p"] = VCM + plate / 2
        columns[f"{prefix}.plate_n"] = VCM - plate / 2
        columns[f"{prefix}.bottom_p"] = VCMI + bottom / 2
        columns[f"{prefix}.bottom_n"] = VCMI - bottom / 2
    names = ["time"] + [f"v({name})" for name in columns if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return path


def figures(path, **options):
    return sampling.measure(sampling.read_table(path), **options)


def recorded(values):
    return values[sampling.WARMUP:]


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_table(tmp_path_factory.mktemp("plain") / "s.txt")


def test_sampling_instant_is_the_phi1e_fall(plain):
    instants = sampling.sample_instants(sampling.read_table(plain))
    starts = sampling.TSTART + (sampling.WARMUP + np.arange(sampling.RECORD)) * sampling.TPERIOD
    assert instants - starts == pytest.approx(np.full(sampling.RECORD, SAMPLED * 1e-9), abs=1e-15)


def test_held_values_are_the_known_samples(plain):
    table = sampling.read_table(plain)
    expected = recorded(held_values())
    instants = sampling.sample_instants(table)
    assert sampling.mdac_held(table, instants) == pytest.approx(expected, abs=1e-9)
    for prefix in sampling.COMPARATORS.values():
        assert sampling.comparator_held(table, prefix, instants) == pytest.approx(expected, abs=1e-9)
    in_hold = sampling.mdac_held(table, sampling.residue_instants(table))
    assert in_hold == pytest.approx(expected * (1 + HOLD_SHIFT), abs=1e-9)


def test_wrong_instants_would_read_other_values(plain):
    """The record tells the right instants from their usual slips by more than 1 mV."""
    table = sampling.read_table(plain)
    expected = recorded(held_values())
    sample = sampling.sample_instants(table)
    residue = sampling.residue_instants(table)
    prefix = sampling.COMPARATORS[4]
    slips = {
        "MDAC read at the residue instant": sampling.mdac_held(table, residue),
        "comparator read at the residue instant": sampling.comparator_held(table, prefix, residue),
        "MDAC read while phi1 still tracks": sampling.mdac_held(table, sample + 0.3e-9),
        "comparator read while phi1 still tracks": sampling.comparator_held(table, prefix, sample + 0.3e-9),
        "comparator read before phi1e falls": sampling.comparator_held(table, prefix, sample - 1e-9),
        "comparator read on the phi1e rise": sampling.comparator_held(table, prefix, sample - 23.075e-9),
        "comparator read one conversion early": sampling.comparator_held(table, prefix, sample - sampling.TPERIOD),
        "MDAC read one conversion early": sampling.mdac_held(table, sample - sampling.TPERIOD),
    }
    for slip, values in slips.items():
        assert np.max(np.abs(values - expected)) > 1e-3, slip


def test_equal_paths_give_no_difference_and_a_clean_tone(plain):
    result = figures(plain)
    assert result["difference_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["sfdr_db"] > 120
    assert result["mdac_amplitude_mv"] == pytest.approx(1000 * AMPLITUDE, rel=1e-6)
    shift = 1000 * HOLD_SHIFT * np.max(np.abs(recorded(held_values())))
    assert result["mdac_hold_shift_mv"] == pytest.approx(shift, rel=1e-6)


def lag_difference_mv(lag):
    return 1000 * np.max(np.abs(recorded(held_values()) - recorded(held_values(lag))))


def test_time_constant_mismatch_gives_the_known_difference(tmp_path):
    lag = 30e-12
    result = figures(write_table(tmp_path / "s.txt", lags={2: lag}))
    slope = 2 * np.pi * FREQUENCY * AMPLITUDE
    assert result["difference2_mv"] == pytest.approx(lag_difference_mv(lag), rel=1e-4)
    assert result["difference2_mv"] == pytest.approx(1000 * slope * lag, rel=0.03)
    assert result["difference_mv"] == pytest.approx(result["difference2_mv"])
    assert result["difference1_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_slower_mdac_shows_in_every_comparator(tmp_path):
    lag = 20e-12
    result = figures(write_table(tmp_path / "s.txt", lags={"mdac": lag}))
    for number in sampling.COMPARATORS:
        assert result[f"difference{number}_mv"] == pytest.approx(lag_difference_mv(lag), rel=1e-4)


def test_time_constants_of_the_step(plain):
    result = figures(plain)
    assert result["tau_mdac_ps"] == pytest.approx(70.0, abs=0.05)
    assert result["tau_sub_ps"] == pytest.approx(90.0, abs=0.05)


def test_time_constants_follow_their_own_path(tmp_path):
    taus = {**TAUS, "mdac": 95e-12, 1: 45e-12}
    result = figures(write_table(tmp_path / "s.txt", taus=taus))
    assert result["tau_mdac_ps"] == pytest.approx(95.0, abs=0.05)
    assert result["tau_sub_ps"] == pytest.approx(45.0, abs=0.05)


def test_missing_or_moved_step_fails(tmp_path):
    assert sampling.main(["--data", str(write_table(tmp_path / "none.txt", with_step=False))]) != 0
    moved = write_table(tmp_path / "moved.txt", step_moved=sampling.TPERIOD)
    assert sampling.main(["--data", str(moved)]) != 0


def test_third_harmonic_sets_sfdr(tmp_path):
    spur = AMPLITUDE * 1e-3
    harmonics = {name: spur for name in ["mdac", *sampling.COMPARATORS]}
    result = figures(write_table(tmp_path / "s.txt", harmonics=harmonics))
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["sfdr_sub_worst_db"] == pytest.approx(60.0, abs=0.05)


def test_worst_comparator_is_picked_in_either_order(tmp_path):
    first = {1: 10e-12, 6: 30e-12}
    second = {1: 30e-12, 6: 10e-12}
    for number, lags in enumerate((first, second)):
        result = figures(write_table(tmp_path / f"s{number}.txt", lags=lags))
        assert result["difference_mv"] == pytest.approx(lag_difference_mv(30e-12), rel=1e-4)
        assert result["difference1_mv"] == pytest.approx(lag_difference_mv(lags[1]), rel=1e-4)


def test_worst_comparator_sfdr_is_the_lowest(tmp_path):
    harmonics = {2: AMPLITUDE * 1e-2, 5: AMPLITUDE * 1e-3}
    result = figures(write_table(tmp_path / "s.txt", harmonics=harmonics))
    assert result["sfdr_sub_worst_db"] == pytest.approx(40.0, abs=0.05)
    assert result["sfdr_db"] > 120


def test_swapped_mdac_sides_show_as_difference(tmp_path):
    path = write_table(tmp_path / "s.txt", swap_mdac=True)
    table = sampling.read_table(path)
    instants = sampling.sample_instants(table)
    difference = sampling.mdac_held(table, instants) - sampling.comparator_held(table, sampling.COMPARATORS[1], instants)
    assert np.max(np.abs(difference)) == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert sampling.main(["--data", str(path)]) != 0


def test_record_inside_warmup_is_rejected(plain):
    with pytest.raises(sampling.MeasureError):
        figures(plain, first=sampling.WARMUP - 1)
    assert sampling.main(["--data", str(plain), "--first", "2"]) != 0


def test_short_record_is_rejected(tmp_path):
    path = write_table(tmp_path / "s.txt", end=12 * sampling.TPERIOD)
    assert sampling.main(["--data", str(path)]) != 0


def test_missing_clock_edge_fails(tmp_path):
    path = write_table(tmp_path / "s.txt", phi1e=False)
    assert sampling.main(["--data", str(path)]) != 0


def test_missing_and_garbled_inputs_fail(tmp_path, plain):
    assert sampling.main(["--data", str(tmp_path / "absent.txt")]) != 0
    assert sampling.main(["--data", str(CASES / "sampling_garbled.txt")]) != 0
    lines = plain.read_text().splitlines()
    lines[0] = lines[0].replace("v(sum_n)", "v(sum_x)")
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("\n".join(lines) + "\n")
    assert sampling.main(["--data", str(renamed)]) != 0


def test_tone_in_the_wrong_bin_fails():
    samples = np.sin(2 * np.pi * 5 * np.arange(sampling.RECORD) / sampling.RECORD)
    with pytest.raises(sampling.MeasureError):
        sampling.sfdr_db(samples)


def test_front_record_keeps_its_harmonics_apart():
    count, cycles = 25, 6
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    samples = np.sin(phase) + 1e-3 * np.sin(2 * phase) + 3e-4 * np.sin(5 * phase)
    assert sampling.sfdr_db(samples, cycles) == pytest.approx(60.0, abs=0.01)
    assert sampling.amplitude(samples, cycles) == pytest.approx(1.0, abs=1e-9)


def test_record_with_a_common_factor_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        sampling.main(["--data", str(tmp_path / "none.txt"), "--count", "24", "--cycles", "6"])


def test_extracted_front_names_are_read(tmp_path):
    path = write_table(tmp_path / "s.txt")
    text = path.read_text().split("\n", 1)
    header = text[0].replace("xfront.xcaps_p.top", "xfront.xcaps_p_top").replace("xfront.xcmp4.", "xfront.xcmp4_")
    flat = tmp_path / "flat.txt"
    flat.write_text(header + "\n" + text[1])
    assert figures(flat) == pytest.approx(figures(path))
