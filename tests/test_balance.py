from pathlib import Path

import pytest

import balance

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def couplings():
    return balance.read_couplings(CASES / "front_couplings.spice")


def rows_of(couplings, p_net, aggressor):
    return [row for row in balance.imbalances(couplings) if row[0] == p_net and row[2] == aggressor]


def test_units_and_both_directions_are_read(couplings):
    assert couplings[("sum_p", "vss")] == pytest.approx(14.2)
    assert couplings[("vss", "sum_p")] == pytest.approx(14.2)
    assert ("sum_p", "sum_n") in couplings and ("x0", "sum_p") not in couplings


def test_clock_imbalance_becomes_differential_charge(couplings):
    (falling,) = rows_of(couplings, "sum_p", "phi1e_t")
    (rising,) = rows_of(couplings, "sum_p", "phi1e_n")
    assert falling[3] == pytest.approx(0.76)
    assert rising[3] == pytest.approx(-0.91)
    assert falling[4] + rising[4] == pytest.approx(1.2 * (0.76 - 0.91))


def test_cross_coupling_is_compared_with_its_mirror(couplings):
    (row,) = rows_of(couplings, "sum_p", "xcaps_n_top1")
    assert row[3] == pytest.approx(5.84 - 2.40)


def test_balanced_vss_shows_no_difference(couplings):
    (row,) = rows_of(couplings, "sum_p", "vss")
    assert row[3] == pytest.approx(0.0)


def test_unreadable_value_stops(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C0 sum_p vss 3.1ff\n")
    with pytest.raises(SystemExit):
        balance.read_couplings(path)


# PAIR AND TOTAL BOUNDS
@pytest.fixture
def bounded():
    return (CASES / "front_bounds.spice").read_text()


def failures_of(tmp_path, text):
    path = tmp_path / "front.spice"
    path.write_text(text)
    return balance.bound_failures(balance.read_couplings(path))


def test_drawn_front_is_within_every_bound(tmp_path, bounded):
    assert failures_of(tmp_path, bounded) == []


@pytest.mark.parametrize("p_net", sorted(balance.BOUNDS))
def test_pair_coupling_above_its_bound_fails(tmp_path, bounded, p_net):
    pair_limit = balance.BOUNDS[p_net][0]
    n_net = balance.mirror(p_net)
    existing = balance.read_couplings(CASES / "front_bounds.spice").get((p_net, n_net), 0.0)
    extra = f"Cextra {p_net} {n_net} {pair_limit - existing + 0.05:.3f}f\n"
    (failure,) = failures_of(tmp_path, bounded.replace(".ends", extra + ".ends"))
    assert failure.startswith(f"{p_net}/{n_net} couple by")


@pytest.mark.parametrize("p_net", sorted(balance.BOUNDS))
@pytest.mark.parametrize("side", ["p", "n"])
def test_total_above_its_bound_fails(tmp_path, bounded, p_net, side):
    total_limit = balance.BOUNDS[p_net][1]
    net = p_net if side == "p" else balance.mirror(p_net)
    total = balance.totals(balance.read_couplings(CASES / "front_bounds.spice"))[net]
    extra = f"Cextra {net} vdd {total_limit - total + 0.05:.3f}f\n"
    (failure,) = failures_of(tmp_path, bounded.replace(".ends", extra + ".ends"))
    assert failure.startswith(f"{net} carries")


def test_own_plate_is_left_out_of_the_bottom_node_only(tmp_path, bounded):
    total = balance.totals(balance.read_couplings(CASES / "front_bounds.spice"))
    assert total["bottom4_p"] == pytest.approx(2.53 + 6.5)
    assert total["bottom4_n"] == pytest.approx(2.53 + 6.3)
    assert total["xcmp4_plate_p"] == pytest.approx(23.5 + 24.1)


def test_missing_sensitive_net_fails(tmp_path, bounded):
    text = "\n".join(line for line in bounded.splitlines() if "g4_n" not in line)
    assert failures_of(tmp_path, text) == ["g4_p/g4_n not in the extraction"]


def test_bounds_fail_the_command(tmp_path, bounded, capsys):
    path = tmp_path / "front.spice"
    path.write_text(bounded.replace(".ends", "Cextra gmdac_p phi1_t 13.5f\n.ends"))
    assert balance.main([str(path)]) == 1
    assert "gmdac_p carries" in capsys.readouterr().err
