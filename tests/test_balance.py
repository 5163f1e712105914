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
