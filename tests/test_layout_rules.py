# ============================================================================
# test_layout_rules.py  -  latch-up and wide-metal checks on drawn cases
# ============================================================================

import pytest

import klayout.db as db

from layout.rules import (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL,
                          PSD, TOPMETAL2, check_file, main)


# ============================================================================
# drawing helpers
# ============================================================================

def write_gds(folder, boxes, name="case"):
    """Write one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 0.78, y + 0.78), (PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)]


def nplus(x, y, width=1.0, height=1.0):
    return [(ACTIV, x, y, x + width, y + height)]


def counts(path):
    (figures,) = check_file(path).values()
    return len(figures["lub_violations"]), len(figures["wide_space_violations"])


# ============================================================================
# LU.b
# ============================================================================

def test_nplus_beside_a_tie_passes(tmp_path):
    path = write_gds(tmp_path, tie(0, 0) + nplus(5, 0))
    assert counts(path) == (0, 0)


# The distances below run from the tie to the far side of a 1 um square.

@pytest.mark.parametrize("reach, expected", [(20.1, 1), (19.9, 0)])
def test_nplus_to_the_right_of_the_tie(tmp_path, reach, expected):
    path = write_gds(tmp_path, tie(0, 0) + nplus(0.78 + reach - 1.0, 0))
    assert counts(path)[0] == expected


@pytest.mark.parametrize("reach, expected", [(20.1, 1), (19.9, 0)])
def test_nplus_to_the_left_of_the_tie(tmp_path, reach, expected):
    path = write_gds(tmp_path, nplus(0, 0) + tie(reach, 0))
    assert counts(path)[0] == expected


def test_far_end_of_a_long_area_counts(tmp_path):
    # the near end is 1 um from the tie, the far end 20.1 um
    path = write_gds(tmp_path, tie(0, 0) + nplus(1.78, 0, width=19.1))
    assert counts(path)[0] == 1


def test_far_end_counts_with_the_tie_on_the_other_side(tmp_path):
    path = write_gds(tmp_path, nplus(0, 0, width=19.1) + tie(20.1, 0))
    assert counts(path)[0] == 1


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_nearest_of_two_ties_decides(tmp_path, order):
    near, far = tie(0, 0), tie(-60, 0)
    ties = near + far if order == "near_first" else far + near
    path = write_gds(tmp_path, ties + nplus(0.78 + 18.9, 0))
    assert counts(path)[0] == 0


@pytest.mark.parametrize("order", ["passing_first", "failing_first"])
def test_each_area_is_counted(tmp_path, order):
    passing, failing = nplus(0.78 + 18.9, 0), nplus(-20.1, 0)
    areas = passing + failing if order == "passing_first" else failing + passing
    path = write_gds(tmp_path, tie(0, 0) + areas)
    assert counts(path)[0] == 1


def test_two_far_areas_count_twice(tmp_path):
    path = write_gds(tmp_path, tie(0, 0) + nplus(0.78 + 19.1, 0) + nplus(-20.1, 0))
    assert counts(path)[0] == 2


@pytest.mark.parametrize("offset, expected", [(14.25, 1), (14.1, 0)])
def test_reach_is_round_at_a_corner(tmp_path, offset, expected):
    # corner to corner: 14.25 um each way is 20.15 um, 14.1 um is 19.94 um
    corner = 0.78 + offset - 1.0
    path = write_gds(tmp_path, tie(0, 0) + nplus(corner, corner))
    assert counts(path)[0] == expected


def test_nplus_inside_a_well_is_exempt(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0) + [(NWELL, 39, -1, 42, 2)]
    assert counts(write_gds(tmp_path, boxes))[0] == 0


def test_tap_inside_a_well_is_no_substrate_tie(tmp_path):
    boxes = tie(0, 0) + [(NWELL, -1, -1, 2, 2)] + nplus(5, 0)
    assert counts(write_gds(tmp_path, boxes))[0] == 1


def test_nplus_with_no_tie_at_all_fails(tmp_path):
    assert counts(write_gds(tmp_path, nplus(0, 0)))[0] == 1


# ============================================================================
# wide-line spacing
# ============================================================================

def pair(layer, width, space, run, narrow=0.2, vertical=False, wide_first=True):
    """A wide line and a narrow neighbour facing it over run, in either order."""
    wide = (0.0, 0.0, width, run)
    other = (width + space, 0.0, width + space + narrow, run)
    boxes = [wide, other] if wide_first else [other, wide]
    if vertical:
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return [(layer, *box) for box in boxes]


def test_metal1_wide_line_at_the_limit_passes(tmp_path):
    assert counts(write_gds(tmp_path, pair(METAL1, 0.31, 0.22, 1.1))) == (0, 0)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("vertical", [False, True])
def test_metal1_space_under_the_limit_fails(tmp_path, wide_first, vertical):
    boxes = pair(METAL1, 0.31, 0.21, 1.1, vertical=vertical, wide_first=wide_first)
    assert counts(write_gds(tmp_path, boxes))[1] == 1


def test_metal1_neighbour_on_the_left_fails(tmp_path):
    boxes = [(METAL1, 0.0, 0.0, 0.2, 1.1), (METAL1, 0.41, 0.0, 0.72, 1.1)]
    assert counts(write_gds(tmp_path, boxes))[1] == 1


@pytest.mark.parametrize("width, space, run", [
    (0.30, 0.21, 1.1),          # line not wider than 0.3 um
    (0.31, 0.21, 1.0),          # run not above 1 um
])
def test_metal1_just_inside_passes(tmp_path, width, space, run):
    assert counts(write_gds(tmp_path, pair(METAL1, width, space, run)))[1] == 0


def test_two_wide_lines_count_once(tmp_path):
    boxes = pair(METAL1, 0.31, 0.21, 1.1, narrow=0.31)
    assert counts(write_gds(tmp_path, boxes))[1] == 1


def test_neighbours_on_both_sides_count_twice(tmp_path):
    boxes = [(METAL1, -0.41, 0.0, -0.21, 1.1), (METAL1, 0.0, 0.0, 0.31, 1.1),
             (METAL1, 0.52, 0.0, 0.72, 1.1)]
    assert counts(write_gds(tmp_path, boxes))[1] == 2


def test_run_counts_only_beside_the_wide_part(tmp_path):
    # a narrow 0.2 um line 3 um long with a 0.31 um wide stretch of 0.5 um
    boxes = [(METAL1, 0.0, 0.0, 0.2, 3.0), (METAL1, 0.0, 1.0, 0.31, 1.5),
             (METAL1, 0.52, 0.0, 0.72, 3.0)]
    assert counts(write_gds(tmp_path, boxes))[1] == 0


def test_notch_beside_a_wide_line_fails(tmp_path):
    # a U of 0.4 um arms, 0.21 um apart over 1.5 um
    boxes = [(METAL1, 0.0, 0.0, 1.01, 0.4), (METAL1, 0.0, 0.0, 0.4, 1.9),
             (METAL1, 0.61, 0.0, 1.01, 1.9)]
    assert counts(write_gds(tmp_path, boxes))[1] == 1


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("width, space, run, expected", [
    (0.40, 0.23, 1.1, 1),
    (0.40, 0.24, 1.1, 0),
    (0.39, 0.23, 1.1, 0),
    (0.40, 0.23, 1.0, 0),
])
def test_upper_metals(tmp_path, layer, width, space, run, expected):
    path = write_gds(tmp_path, pair(layer, width, space, run, narrow=0.21))
    assert counts(path)[1] == expected


@pytest.mark.parametrize("layer", [METAL1, METAL2, METAL5])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.60, 10.1, 0),
    (10.0, 0.59, 10.1, 0),
    (10.1, 0.59, 10.0, 0),
])
def test_very_wide_lines(tmp_path, layer, width, space, run, expected):
    path = write_gds(tmp_path, pair(layer, width, space, run, narrow=0.5))
    assert counts(path)[1] == expected


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 50.1, 1),
    (5.1, 5.0, 50.1, 0),
    (5.0, 4.9, 50.1, 0),
    (5.1, 4.9, 50.0, 0),
])
def test_topmetal2(tmp_path, wide_first, width, space, run, expected):
    path = write_gds(tmp_path, pair(TOPMETAL2, width, space, run, narrow=2.0,
                                    wide_first=wide_first))
    assert counts(path)[1] == expected


def test_lines_on_different_layers_do_not_interact(tmp_path):
    boxes = [(METAL1, 0.0, 0.0, 0.31, 1.1), (METAL2, 0.52, 0.0, 0.72, 1.1)]
    assert counts(write_gds(tmp_path, boxes))[1] == 0


# ============================================================================
# command line
# ============================================================================

def test_clean_file_prints_figures_and_passes(tmp_path, capsys):
    path = write_gds(tmp_path, tie(0, 0) + nplus(5, 0) + pair(METAL1, 0.31, 0.22, 1.1),
                     name="clean")
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "clean lub_violations = 0",
        "clean wide_space_violations = 0",
    ]


def test_violation_fails(tmp_path, capsys):
    path = write_gds(tmp_path, tie(0, 0) + nplus(30, 0), name="far")
    assert main([str(path)]) == 1
    assert "far lub_violations = 1" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = write_gds(tmp_path, nplus(0, 0))
    data = path.read_bytes()
    path.write_bytes(data[:12] + bytes(range(256)) * 4)
    assert main([str(path)]) != 0


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    assert main([str(path)]) != 0


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert main([str(path)]) != 0


def test_layout_with_no_shapes_fails(tmp_path):
    assert main([str(write_gds(tmp_path, []))]) != 0


def test_layout_on_foreign_layers_fails(tmp_path):
    assert main([str(write_gds(tmp_path, [((99, 0), 0, 0, 1, 1)]))]) != 0


def test_no_file_given_fails():
    assert main([]) != 0
