import klayout.db as db
import pytest

import latchup


def draw(tmp_path, boxes):
    """A one-cell GDS of boxes (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(latchup.ACTIV, x, y, x + 1, y + 1), (latchup.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_far_end_of_a_long_region_is_reported(tmp_path):
    # one region from 5 um to 30 um beyond the tie: the kit's reading passes it, the part beyond 20 um is out
    path = draw(tmp_path, tie(0, 0) + [(latchup.ACTIV, 6, 0, 31, 1)])
    parts, ties, regions = latchup.uncovered(path)
    assert (ties, regions) == (1, 1)
    (part,) = parts
    assert part[0] == pytest.approx(26.0, abs=0.05) and part[2] == pytest.approx(10.0, abs=0.05)
    assert latchup.main([path]) == 1


def test_region_within_reach_and_nwell_are_passed(tmp_path):
    # N+ within 19 um passes; N+ inside NWell is a well tap, not in this rule
    path = draw(tmp_path, tie(0, 0) + [(latchup.ACTIV, 6, 0, 20, 1), (latchup.ACTIV, 50, 0, 52, 1),
                                       (latchup.NWELL, 49, -1, 53, 2)])
    assert latchup.uncovered(path)[0] == []
    assert latchup.main([path]) == 0


def test_reach_is_round_not_square(tmp_path):
    # 15 um across and 15 um up from the tie's corner is 21.2 um away
    path = draw(tmp_path, tie(0, 0) + [(latchup.ACTIV, 16, 16, 17, 17)])
    assert len(latchup.uncovered(path)[0]) == 1


def test_no_tie_leaves_every_region_out(tmp_path):
    path = draw(tmp_path, [(latchup.ACTIV, 0, 0, 2, 1), (latchup.ACTIV, 0, 5, 2, 6)])
    assert len(latchup.uncovered(path)[0]) == 2


def test_digisub_is_refused(tmp_path):
    path = draw(tmp_path, tie(0, 0) + [(latchup.DIGISUB, -5, -5, 5, 5)])
    with pytest.raises(ValueError):
        latchup.uncovered(path)
