from pathlib import Path

import numpy as np
import pytest

import sampling
from records import write_columns

CASES = Path(__file__).parent / "cases"
NETLIST = [CASES / "sampling_netlist.spice"]
CONVERSIONS = sampling.WARMUP + sampling.RECORD
VDD = 1.2
AMPLITUDE = 0.5
FREQUENCY = sampling.CYCLES / (sampling.RECORD * sampling.TPERIOD)
NS = 1e-9

# phase structure of one conversion, in ns after its start
PHI1E_FALL = 23.4
SAMPLED = 23.475               # phi1e_t through a quarter of 1.2 V on its 100 ps fall
AUTO_ZERO_OFF = 22.9           # the stored preamp state is taken here
SWITCH_OFF = 24.0              # the input switches open, the plates float
PHI2 = 25.0
TAPS = {1: -0.625, 2: -0.375, 3: -0.125, 4: 0.125, 5: 0.375, 6: 0.625}
TAUS = {"mdac": 70e-12, 1: 90e-12, 4: 95e-12}
STORED = 1e-3                  # preamp gate difference stored at auto-zero
FOLLOW = 0.95                  # the preamp gate follows its bottom node by this share


def mim(side):
    return 1.5e-15 * side * side + 40e-18 * 4 * side


# CAPACITANCE OF THE CASE NETLIST
# Per side: the drawn comparator has its own plate at C_S + 1 fF and the other side's at 2 fF,
# 50 fF across, 35 fF to vss and 0.2 fF to its input. The MDAC has 1 fF of wiring to each own
# plate, 0.4 fF from one plate to the other side's node, 20 fF across and 152 fF to quiet nets.
C_S, C_OFF, C_U = mim(8), mim(16), mim(12)
DRAWN = {"sampling": C_S + 1e-15 - 2e-15, "vin": 0.2e-15,
         "total": C_S + C_OFF + 1e-15 + 2e-15 + 2 * 50e-15 + 35e-15 + 0.2e-15}
SCHEMATIC = {"sampling": C_S, "vin": 0.0, "total": C_S + C_OFF}
ROW_WIRE = 5e-15               # comparator 1's bottom nodes in the row
MDAC_OWN = C_U + 1e-15
MDAC = {"sampling": 4 * MDAC_OWN - 0.4e-15, "total": 4 * MDAC_OWN + 0.4e-15 + 2 * 20e-15 + 150e-15 + 2e-15}


def vin(time, harmonic=0.0):
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    return AMPLITUDE * np.sin(phase) + harmonic * np.sin(3 * phase)


def step(time, tau=None):
    start = sampling.STEP_AT
    stop = start + 6 * NS
    if tau is None:
        return sampling.STEP * ((time >= start) & (time < stop))
    rise = np.where(time >= start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    fall = np.where(time >= stop, 1 - np.exp(-np.clip(time - stop, 0, None) / tau), 0.0)
    return sampling.STEP * (rise - fall)


def grid(count=CONVERSIONS):
    base = np.arange(0.0, count * 50 + 1, 0.25)
    fine = (np.arange(count)[:, None] * 50 + 1 + np.arange(22.8, 24.0, 0.01)[None, :]).ravel()
    edge = sampling.STEP_AT / NS + np.arange(-0.1, 1.0, 0.005)
    return np.unique(np.round(np.concatenate([base, fine, edge]), 6)) * NS


def write_record(path, hidden=10e-15, amplifier=300e-15, kicks=None, lags=None, harmonics=None,
                 swap=None, end=None, phi1e=True, hidden_vin=0.0, leak=0.0):
    """A record of known held charge. Every path tracks its input (less its lag) until phi1e_t
    falls, its node then holds the charge of that instant plus its kick, and every node voltage
    follows from that charge and its neighbours, with hidden capacitance that the netlist lacks."""
    kicks, lags, harmonics = kicks or {}, lags or {}, harmonics or {}
    time = grid()
    if end is not None:
        time = time[time <= end]
    number = np.clip(((time - sampling.TSTART) // sampling.TPERIOD).astype(int), 0, CONVERSIONS - 1)
    start = sampling.TSTART + number * sampling.TPERIOD
    offset = (time - start) / NS
    isolated, floating, held_phase = offset >= SAMPLED, offset >= SWITCH_OFF, offset >= PHI2
    source = vin(time) + step(time)
    columns = {"time": time}

    # CLOCK AND INPUT
    rise = np.clip((offset - 0.1) / 0.1, 0, 1)
    fall = np.clip((offset - PHI1E_FALL) / 0.1, 0, 1)
    columns["xstage.phi1e_t"] = VDD * rise * (1 - fall) if phi1e else np.full_like(time, VDD)
    columns["vin_p_src"], columns["vin_n_src"] = 0.6 + source / 2, 0.6 - source / 2
    columns["vin_p"], columns["vin_n"] = columns["vin_p_src"], columns["vin_n_src"]
    for net in ("xstage.gsub", "xstage.xfront.gmdac"):
        columns[f"{net}_p"] = columns[f"{net}_n"] = np.zeros_like(time)

    def track(name):
        lag = lags.get(name, 0.0)
        tracked = vin(time - lag, harmonics.get(name, 0.0)) + step(time, TAUS.get(name, 80e-12))
        frozen = vin(start + SWITCH_OFF * NS - lag, harmonics.get(name, 0.0))
        at_isolation = vin(start + SAMPLED * NS - lag, harmonics.get(name, 0.0))
        return np.where(floating, frozen, tracked), at_isolation

    def pair(name, difference, common):
        columns[f"{name}_p"], columns[f"{name}_n"] = common + difference / 2, common - difference / 2

    # MDAC
    plate, at_isolation = track("mdac")
    charge = -MDAC["sampling"] * at_isolation + MDAC["sampling"] * kicks.get("mdac", 0.0)
    total = MDAC["total"] + amplifier
    levels = np.stack([np.full_like(time, 0.25), np.zeros_like(time), np.full_like(time, -0.25)])
    ground = 2e-4 * np.sign(at_isolation) * (1 + np.exp(-np.clip(offset - PHI2, 0, None) / 4))
    summing = np.where(isolated, (charge + MDAC_OWN * 4 * plate - 0.4e-15 * plate) / total, 0.0)
    summing = np.where(held_phase, ground, summing)
    feedback = (total * summing - charge - MDAC_OWN * levels.sum(axis=0)) / (MDAC_OWN - 0.4e-15)
    tops = [np.where(held_phase, feedback, plate)] + [np.where(held_phase, level, plate) for level in levels]
    pair("xstage.sum", summing, 0.3)
    for j, top in enumerate(tops):
        columns[f"xstage.xfront.xcaps_p_top{j}"] = 0.6 + top / 2
        columns[f"xstage.xfront.xcaps_n_top{j}"] = 0.6 - top / 2
    pair("res", np.where(held_phase, tops[0], 0.0), 0.6)

    # COMPARATORS
    for comparator in range(1, 7):
        nets = sampling.comparator_nets(comparator)
        network = DRAWN if comparator == sampling.DRAWN else SCHEMATIC
        tracked, at_isolation = track(comparator)
        plate = np.where(held_phase, TAPS[comparator] + (tracked - TAPS[comparator]) * np.exp(-np.clip(offset - PHI2, 0, None) / 0.1), tracked)
        coupling = network["vin"] + (hidden_vin if comparator == sampling.DRAWN else 0.0)
        total = network["total"] + hidden + (ROW_WIRE if comparator == 1 else 0.0) - FOLLOW * C_OFF + coupling - network["vin"]
        inputs = vin(time) * coupling
        charge = -network["sampling"] * at_isolation - coupling * vin(start + SAMPLED * NS) - C_OFF * STORED \
            + network["sampling"] * kicks.get(comparator, 0.0)
        bottom = np.where(isolated, (charge + network["sampling"] * plate + C_OFF * STORED + inputs) / total, 0.0)
        below = np.zeros(CONVERSIONS, dtype=bool)
        np.logical_or.at(below, number, 0.3 - np.abs(bottom) / 2 < 0)
        lost = np.where(held_phase & below[number], leak * network["sampling"] * (offset - PHI2), 0.0)
        bottom = bottom + lost / total
        gate = np.where(offset >= AUTO_ZERO_OFF, STORED, 0.0) + FOLLOW * bottom
        pair(nets["plate"], plate, 0.6)
        pair(nets["bottom"], -bottom if swap == comparator else bottom, 0.3)
        pair(nets["g"], gate, 0.8)
    return write_columns(path, columns)


def expected_held(name, kick=0.0, lag=0.0, harmonic=0.0):
    """What each path holds, one value a recorded conversion: its input at the isolation instant,
    less its kick, and for the drawn comparator with the charge of its wiring to vin."""
    starts = sampling.TSTART + np.arange(sampling.WARMUP, CONVERSIONS) * sampling.TPERIOD
    held = vin(starts + SAMPLED * NS - lag, harmonic) - kick
    if name == sampling.DRAWN:
        held = held + DRAWN["vin"] / DRAWN["sampling"] * vin(starts + SAMPLED * NS)
    return held


def figures(path, netlist=NETLIST, **options):
    return sampling.measure(sampling.read_table(path), sampling.read_netlist(netlist), **options)


def held_values(path):
    table = sampling.read_table(path)
    nodes = sampling.build_nodes(sampling.read_netlist(NETLIST))
    starts = sampling.starts_of()
    instants = sampling.sample_instants(table)
    values = {"mdac": sampling.mdac_held(table, nodes["mdac"], starts)[0]}
    for number in range(1, 7):
        values[number] = sampling.comparator_held(table, nodes[number], starts, instants)[0]
    return values


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("plain") / "s.txt")


def test_every_path_reads_its_held_charge(plain):
    values = held_values(plain)
    for name, held in values.items():
        assert held == pytest.approx(expected_held(name), abs=1e-5), name


def across_at_phil(path, number=sampling.DRAWN):
    table = sampling.read_table(path)
    net = sampling.comparator_nets(number)
    reads = sampling.starts_of() + sampling.PHIL
    return sampling.differential(table, net["plate"], reads) - sampling.differential(table, net["bottom"], reads)


def test_hidden_capacitance_does_not_move_the_reading(tmp_path, plain):
    """The voltage across C_S does move with it, by far more than the tolerance."""
    other = write_record(tmp_path / "s.txt", hidden=60e-15, amplifier=100e-15)
    for name, held in held_values(other).items():
        assert held == pytest.approx(held_values(plain)[name], abs=1e-5), name
    assert np.max(np.abs(across_at_phil(other) - across_at_phil(plain))) > 5e-3


def known_difference_mv(first, second, **options):
    return 1000 * np.max(np.abs(expected_held(first, **options) - expected_held(second)))


def test_figures_of_equal_paths(plain):
    result = figures(plain)
    assert result["difference_schematic_mv"] == pytest.approx(0.0, abs=0.02)
    assert result["difference4_mv"] == pytest.approx(known_difference_mv("mdac", 4), abs=0.02)
    assert result["difference4_mv"] > 0.5
    assert result["difference_mv"] == pytest.approx(result["difference4_mv"])
    assert result["mdac_amplitude_mv"] == pytest.approx(1000 * AMPLITUDE, abs=0.01)
    assert result["mdac_gain"] == pytest.approx(1.0, abs=2e-5)
    assert result["gain4"] == pytest.approx(1 + DRAWN["vin"] / DRAWN["sampling"], abs=1e-4)
    assert result["sfdr_db"] > 100
    assert result["drift_mv"] < 0.01
    assert result["rest4_ratio"] == pytest.approx(10e-15 / DRAWN["sampling"], rel=1e-3)
    assert result["rest1_ratio"] == pytest.approx(10e-15 / C_S, rel=1e-3)
    assert result["mdac_rest_ratio"] == pytest.approx(300e-15 / MDAC["sampling"], rel=1e-3)


def test_k_is_the_bottom_step_over_the_plate_step(plain):
    result = figures(plain)
    drawn = DRAWN["sampling"] / (DRAWN["total"] + 10e-15 - FOLLOW * C_OFF)
    schematic = C_S / (SCHEMATIC["total"] + 10e-15 - FOLLOW * C_OFF)
    assert result["k_min"] == pytest.approx(drawn, rel=2e-3)
    assert result["k2_min"] == pytest.approx(schematic, rel=1e-6)
    assert result["k1_min"] < result["k2_min"]


def test_kicks_give_the_known_difference_in_either_order(tmp_path):
    for number, kicks in enumerate(({1: 2e-3, 6: 4e-3}, {1: 4e-3, 6: 2e-3})):
        result = figures(write_record(tmp_path / f"s{number}.txt", kicks=kicks))
        assert result["difference_mv"] == pytest.approx(4.0, abs=0.02)
        assert result["difference1_mv"] == pytest.approx(1000 * kicks[1], abs=0.02)
        assert result["difference_schematic_mv"] == pytest.approx(4.0, abs=0.02)
        assert result["difference4_mv"] == pytest.approx(known_difference_mv("mdac", 4), abs=0.02)


def test_a_slower_mdac_shows_in_every_comparator(tmp_path):
    lag = 100e-12
    result = figures(write_record(tmp_path / "s.txt", lags={"mdac": lag}))
    assert known_difference_mv("mdac", 2, lag=lag) > 1.0
    for number in range(1, 7):
        assert result[f"difference{number}_mv"] == pytest.approx(known_difference_mv("mdac", number, lag=lag), abs=0.02)


def test_third_harmonic_sets_sfdr(tmp_path):
    spur = AMPLITUDE * 1e-3
    result = figures(write_record(tmp_path / "s.txt", harmonics={"mdac": spur, 4: spur * 10}))
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["sfdr4_db"] == pytest.approx(40.0, abs=0.05)
    assert result["sfdr_sub_worst_db"] == pytest.approx(40.0, abs=0.05)


def test_time_constants_of_the_step(plain):
    result = figures(plain)
    assert result["tau_mdac_ps"] == pytest.approx(70.0, abs=0.5)
    assert result["tau_sub_ps"] == pytest.approx(95.0, abs=0.5)
    assert result["tau_sub_schematic_ps"] == pytest.approx(90.0, abs=0.5)


def test_wrong_edges_fail_or_read_wrong(plain, monkeypatch):
    """The auto-zero state read one edge early (before phi1a opens) or one edge late (after phi1e
    falls), or a charge read before the isolation or in the next track phase."""
    for before in (0.75e-9, -0.5e-9):
        monkeypatch.setattr(sampling, "AUTO_ZERO_BEFORE", before)
        assert np.max(np.abs(held_values(plain)[4] - expected_held(4))) > 1e-3
    monkeypatch.undo()
    monkeypatch.setattr(sampling, "HOLD_READS", (23.3e-9,) + sampling.HOLD_READS)
    assert sampling.main(["--data", str(plain), "--netlist", *map(str, NETLIST)]) != 0
    monkeypatch.undo()
    monkeypatch.setattr(sampling, "LATE_HOLD_READS", tuple(read + sampling.TPERIOD / 2 for read in sampling.LATE_HOLD_READS))
    assert sampling.main(["--data", str(plain), "--netlist", *map(str, NETLIST)]) != 0


def test_swapped_sides_fail(tmp_path):
    path = write_record(tmp_path / "s.txt", swap=2)
    assert sampling.main(["--data", str(path), "--netlist", *map(str, NETLIST)]) != 0


def test_an_offset_capacitance_twice_its_size_fails(tmp_path, plain):
    text = NETLIST[0].read_text()
    for side in "pn":
        text = text.replace(f"XCoff_{side} g_{side} bottom_{side} cap_cmim w=16u l=16u", f"XCoff_{side} g_{side} bottom_{side} cap_cmim w=22.6u l=22.6u")
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(text)
    with pytest.raises(sampling.MeasureError, match="negative"):
        figures(plain, netlist=[doubled])


def test_a_schematic_front_is_refused(tmp_path, plain):
    text = NETLIST[0].read_text().replace("X12 bottom4_n", "xcmp4 vin_p vin_n gsub_p gsub_n vtap9 vtap7 g4_p g4_n bottom4_p bottom4_n vcmi "
                                         "phi1a_t phi1a_n phi1e_t phi1e_n phi2_t phi2_n vdd vss cmp_sampling\nX12 bottom4_n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text)
    with pytest.raises(sampling.MeasureError, match="extraction"):
        figures(plain, netlist=[schematic])


def test_records_that_cannot_be_read_fail(tmp_path, plain):
    netlist = ["--netlist", *map(str, NETLIST)]
    assert sampling.main(["--data", str(tmp_path / "absent.txt"), *netlist]) != 0
    assert sampling.main(["--data", str(CASES / "sampling_garbled.txt"), *netlist]) != 0
    assert sampling.main(["--data", str(plain), "--netlist", str(tmp_path / "absent.spice")]) != 0
    lines = plain.read_text().splitlines()
    lines[0] = lines[0].replace("v(xstage.g4_n)", "v(xstage.g4_x)")
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("\n".join(lines) + "\n")
    assert sampling.main(["--data", str(renamed), *netlist]) != 0
    assert sampling.main(["--data", str(plain), "--first", "2", *netlist]) != 0
    short = write_record(tmp_path / "short.txt", end=12 * sampling.TPERIOD)
    assert sampling.main(["--data", str(short), *netlist]) != 0
    still = write_record(tmp_path / "still.txt", phi1e=False)
    assert sampling.main(["--data", str(still), *netlist]) != 0


def test_tone_in_the_wrong_bin_fails():
    samples = np.sin(2 * np.pi * 5 * np.arange(sampling.RECORD) / sampling.RECORD)
    with pytest.raises(sampling.MeasureError):
        sampling.sfdr_db(samples)


def test_record_with_a_common_factor_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        sampling.main(["--data", str(tmp_path / "none.txt"), "--count", "24", "--cycles", "6"])


def test_charge_lost_below_ground_after_phi2_is_not_read(tmp_path):
    """A bottom node that the plate step takes below ground leaks 2 mV a nanosecond of its charge."""
    path = write_record(tmp_path / "s.txt", leak=2e-3)
    for name, held in held_values(path).items():
        assert held == pytest.approx(expected_held(name), abs=1e-5), name
    assert figures(path)["drift_mv"] < 0.01
    plain = write_record(tmp_path / "plain.txt")
    assert np.max(np.abs(across_at_phil(path, 6) - across_at_phil(plain, 6))) > 1e-3


def test_a_coupling_missing_from_the_netlist_shows_as_drift(tmp_path):
    path = write_record(tmp_path / "s.txt", hidden_vin=3e-15)
    with pytest.raises(sampling.MeasureError, match="moves"):
        figures(path)


def test_wire_loads_given_by_parameter(tmp_path):
    netlist = tmp_path / "run.sp"
    netlist.write_text(
        ".lib /kit/cornerCAP.lib cap_typ\n.temp 27\n.param cmp_wire_pn=2.5f cmp_wire_p=7f\n"
        ".subckt sampling_row bottom1_p bottom1_n vss\n"
        "Cbottom1 bottom1_p bottom1_n {cmp_wire_pn}\nCbottom1_p bottom1_p vss {cmp_wire_p}\n"
        "Cbottom1_n bottom1_n vss {cmp_wire_n}\n.ends sampling_row\n")
    read = sampling.read_netlist([netlist])
    found = sampling.capacitors(read, "sampling_row", {"bottom1_p"})
    assert sorted(value for _, _, value, _ in found) == pytest.approx([2.5e-15, 7e-15])
    with pytest.raises(sampling.MeasureError, match="cmp_wire_n"):
        sampling.capacitors(read, "sampling_row", {"bottom1_n"})
