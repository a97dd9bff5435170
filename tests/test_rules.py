# rutile_lna layout rule tests

from pathlib import Path

import klayout.db as db
import pytest

from rutile import rules

REPOSITORY = Path(__file__).resolve().parents[1]
GDS = REPOSITORY / "build/layout/rutile_lna.gds"

ACTIV, PSD, NWELL, NBULAY, M4, M5, V4, TM1, TV1 = (1, 0), (14, 0), (31, 0), (32, 0), (50, 0), (67, 0), (66, 0), (126, 0), (125, 0)


def draw(folder, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    path = folder / "case.gds"
    layout.write(str(path))
    return rules.Layout(path)


def ring(size):
    """A p+ substrate tie round a square, 2 um wide."""
    shapes = []
    for left, bottom, right, top in ((0, 0, size, 2), (0, size - 2, size, size), (0, 0, 2, size), (size - 2, 0, size, size)):
        shapes += [(PSD, left, bottom, right, top), (ACTIV, left, bottom, right, top)]
    return shapes


# the drawn LNA

@pytest.fixture(scope="module")
def lna():
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    return rules.Layout(GDS, "rutile_lna")


def test_lna_cuts_lie_inside_their_metals(lna):
    assert lna.region((rules.GDS["TopVia1"], 0)).count() > 1000 and lna.region((rules.GDS["TopVia2"], 0)).count() > 100
    loose = rules.loose_cuts(lna)
    print(f"rules: {len(loose)} loose cuts in {GDS.name}")
    assert loose == []


def test_lna_n_active_within_reach_of_a_tie(lna):
    assert (lna.region(ACTIV) - lna.region(PSD) - lna.region(NWELL)).count() > 10
    far = rules.far_from_tie(lna)
    print(f"rules: {len(far)} parts of N+ active beyond {rules.TIE_REACH_UM:g} um of a tie in {GDS.name}")
    assert far == []


# drawn cases

def test_a_cut_over_the_edge_of_its_metal_is_found(tmp_path):
    layout = draw(tmp_path, [(M4, 0, 0, 2, 2), (M5, 0, 0, 2, 1.0), (V4, 0.5, 0.5, 0.69, 0.69),
                             (M5, 5, 0, 7, 2), (TM1, 4, -1, 8, 3), (TV1, 5.8, 1.7, 6.22, 2.12)])
    assert rules.loose_cuts(layout) == [("TopVia1", "Metal5", (6.01, 2.06))]


def test_a_cut_inside_both_metals_passes(tmp_path):
    layout = draw(tmp_path, [(M5, 5, 0, 7, 2), (TM1, 4, -1, 8, 3), (TV1, 5.8, 0.8, 6.22, 1.22)])
    assert rules.loose_cuts(layout) == []


def test_the_far_part_of_a_long_n_active_is_found(tmp_path):
    layout = draw(tmp_path, ring(100) + [(ACTIV, 10, 49, 90, 51)])
    far = rules.far_from_tie(layout)
    assert [place for place, _ in far] == [(50.0, 50.0)]
    assert far[0][1] == pytest.approx(2 * (100 - 2 * 22), rel=0.01)


def test_a_tie_along_the_n_active_clears_it(tmp_path):
    layout = draw(tmp_path, ring(100) + [(ACTIV, 10, 49, 90, 51), (PSD, 10, 45, 90, 47), (ACTIV, 10, 45, 90, 47)])
    assert rules.far_from_tie(layout) == []


def test_a_tie_outside_an_isolated_well_does_not_count(tmp_path):
    well = [(NBULAY, 20, 20, 40, 40), (ACTIV, 28, 28, 32, 32)]
    outside = [(PSD, 10, 28, 14, 32), (ACTIV, 10, 28, 14, 32)]
    inside = [(PSD, 22, 28, 24, 32), (ACTIV, 22, 28, 24, 32)]
    assert [place for place, _ in rules.far_from_tie(draw(tmp_path, well + outside))] == [(30.0, 30.0)]
    assert rules.far_from_tie(draw(tmp_path, well + outside + inside)) == []
