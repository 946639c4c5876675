# ==============================================================================
# test_own_rules.py    LU.b and wide-metal checks on drawn cases
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.own_rules import lu_b, tie_reach, wide_metal

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "own_rules.py"

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def draw(shapes, name="TOP"):
    """A one-cell layout from (layer, (x1, y1, x2, y2)) pairs in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout, top


def tie(x, y, size=2.0):
    """Contacted P+ tap with its lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + size, y + size)),
            (PSD,   (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)),
            (CONT,  (x + 0.9, y + 0.9, x + 1.06, y + 1.06))]


def tap_strip(length, width=0.5):
    """P+ tap from the origin along x, with a contact bar across it from x = 0.1 to 0.26.

    The bar spans the strip, so the reach ends in a straight front at
    x = 6.26 rather than in an arc that leaves the strip's corners out.
    """
    return [(ACTIV, (0, 0, length, width)),
            (PSD,   (-0.2, -0.2, length + 0.2, width + 0.2)),
            (CONT,  (0.1, 0, 0.26, width))]


def turned(shapes):
    """The same shapes mirrored about x = y."""
    return [(layer, (y1, x1, y2, x2)) for layer, (x1, y1, x2, y2) in shapes]


def n_active(x, y, width=2.0, height=2.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def lines(layer, wide_width, gap, neighbour_width, length, neighbour_length=None):
    """A line from the origin with a neighbour to its right, both running up."""
    neighbour_length = length if neighbour_length is None else neighbour_length
    left = wide_width + gap
    return [(layer, (0, 0, wide_width, length)),
            (layer, (left, 0, left + neighbour_width, neighbour_length))]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=None)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_n_active_within_reach_passes():
    assert lu_b(*draw(tie(0, 0) + n_active(17, 0))) == []


def test_n_active_out_of_reach_fails():
    violations = lu_b(*draw(tie(0, 0) + n_active(27, 0)))
    assert len(violations) == 1
    assert violations[0].rule == "LU.b"
    assert (violations[0].x, violations[0].y) == pytest.approx((28.0, 1.0))


def test_far_corner_of_large_area_fails():
    # The area comes within 2 um of the tie, but its far corner is 21.9 um away.
    violations = lu_b(*draw(tie(0, 0) + n_active(4, 0, 13, 18)))
    assert len(violations) == 1
    assert violations[0].x > 12 and violations[0].y > 12


def test_reach_is_a_circle():
    # far corners 19.8 um and 20.5 um from the tie corner, along the diagonal
    assert lu_b(*draw(tie(0, 0) + n_active(14.0, 14.0))) == []
    violations = lu_b(*draw(tie(0, 0) + n_active(14.5, 14.5)))
    assert len(violations) == 1
    assert violations[0].x > 16 and violations[0].y > 16


def test_n_active_in_nwell_is_not_counted():
    shapes = tie(0, 0) + n_active(27, 0) + [(NWELL, (26, -1, 30, 3))]
    assert lu_b(*draw(shapes)) == []


@pytest.mark.parametrize("layer", [NSD_BLOCK, PWELL_BLOCK])
def test_blocked_n_active_is_not_counted(layer):
    shapes = tie(0, 0) + n_active(27, 0) + [(layer, (26, -1, 30, 3))]
    assert lu_b(*draw(shapes)) == []


def test_p_active_is_not_counted():
    shapes = tie(0, 0) + n_active(27, 0) + [(PSD, (26.8, -0.2, 29.2, 2.2))]
    assert lu_b(*draw(shapes)) == []


def test_tie_needs_contact_psd_and_p_well():
    no_contact = [shape for shape in tie(0, 0) if shape[0] != CONT]
    assert len(lu_b(*draw(no_contact + n_active(17, 0)))) == 1

    nsd_tap = [(NSD if layer == PSD else layer, box) for layer, box in tie(0, 0)]
    assert len(lu_b(*draw(nsd_tap + n_active(17, 0)))) == 2

    in_nwell = tie(0, 0) + [(NWELL, (-1, -1, 3, 3))]
    assert len(lu_b(*draw(in_nwell + n_active(17, 0)))) == 1


def test_ring_with_one_contact_ties_only_near_it():
    # A 100 um ring with a single contact ties the substrate only within 6 um of that contact.
    sides = ((0, 0, 100, 2), (0, 98, 100, 100), (0, 0, 2, 100), (98, 0, 100, 100))
    ring = [(ACTIV, box) for box in sides]
    ring += [(PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)) for x1, y1, x2, y2 in sides]
    ring += [(CONT, (50, 0.9, 50.16, 1.06))]
    violations = lu_b(*draw(ring + n_active(49, 14) + n_active(10, 10) + n_active(49, 49)))
    assert sorted(v.x for v in violations) == pytest.approx([11.0, 50.0])
    assert sorted(v.y for v in violations) == pytest.approx([11.0, 50.0])

    reach = tie_reach(*draw(ring))
    assert [v.rule for v in reach] == ["LU.d1"]


# ------------------------------------------------------------------------------
# Tie reach, LU.c1 and LU.d1
# ------------------------------------------------------------------------------
# The contact's right edge is at x = 0.26, so a strip of length L extends
# L - 0.26 um beyond it. The kit allows 6.00 um.

@pytest.mark.parametrize("direction", [lambda shapes: shapes, turned], ids=["along_x", "along_y"])
def test_tie_reach_boundary(direction):
    assert tie_reach(*draw(direction(tap_strip(6.255)))) == []
    assert tie_reach(*draw(direction(tap_strip(6.26)))) == []

    violations = tie_reach(*draw(direction(tap_strip(6.265))))
    assert [(v.rule, v.layer) for v in violations] == [("LU.d1", "P+ Activ")]
    assert "0.005" in violations[0].measure


def test_tie_reach_measures_both_ways_from_a_middle_contact():
    middle = [(ACTIV, (-5.9, 0, 6.26, 0.5)), (PSD, (-6.1, -0.2, 6.46, 0.7)), (CONT, (0.1, 0, 0.26, 0.5))]
    assert tie_reach(*draw(middle)) == []

    longer = [(ACTIV, (-5.91, 0, 6.26, 0.5)), (PSD, (-6.11, -0.2, 6.46, 0.7)), (CONT, (0.1, 0, 0.26, 0.5))]
    violations = tie_reach(*draw(longer))
    assert len(violations) == 1
    assert violations[0].x == pytest.approx(-5.905)


def test_lu_b_credits_only_the_reached_tap():
    # The 20 um strip ties the substrate up to x = 6.26, so N+ active may reach to 26.26.
    assert lu_b(*draw(tap_strip(20.0) + n_active(24.255, 0, 2.0, 0.5))) == []

    violations = lu_b(*draw(tap_strip(20.0) + n_active(24.265, 0, 2.0, 0.5)))
    assert len(violations) == 1
    assert "0.005 x 0.500" in violations[0].measure


def test_tie_reach_follows_the_active():
    # The right arm's top is 2.5 um from the contact in a straight line but 19 um along the tap.
    arms = ((0, 0, 0.5, 10), (0, 0, 3, 0.5), (2.5, 0, 3, 10))
    u_tap = [(ACTIV, box) for box in arms] + [(PSD, (-0.2, -0.2, 3.2, 10.2)), (CONT, (0.17, 9.7, 0.33, 9.86))]
    violations = tie_reach(*draw(u_tap))
    assert len(violations) == 1
    assert "3.000 x 10.000" in violations[0].measure

    # N+ active 19.5 um right of the unreached arm
    assert len(lu_b(*draw(u_tap + n_active(22.5, 5, 0.5, 1)))) == 1


def test_gate_across_the_tap_stops_the_reach():
    # Past the gate the tap holds no contact: it ties nothing, and LU.d1 does not judge it.
    tap = tap_strip(4.0) + [(GATPOLY, (1.0, -0.4, 1.5, 0.9))]
    assert tie_reach(*draw(tap)) == []
    assert len(lu_b(*draw(tap + n_active(22.0, 0, 2.0, 0.5)))) == 1
    assert lu_b(*draw(tap_strip(4.0) + n_active(22.0, 0, 2.0, 0.5))) == []


def test_abutted_tie_is_lu_c1():
    # N+ source from x = 0 to 2 with the only contact, P+ tie butted on from 2 on
    butted = [(ACTIV, (0, 0, 9.0, 0.5)), (PSD, (2.0, -0.2, 9.2, 0.7)), (CONT, (0.1, 0, 0.26, 0.5))]
    violations = tie_reach(*draw(butted))
    assert [v.rule for v in violations] == ["LU.c1"]
    assert "2.740" in violations[0].measure

    short = [(ACTIV, (0, 0, 6.26, 0.5)), (PSD, (2.0, -0.2, 6.46, 0.7)), (CONT, (0.1, 0, 0.26, 0.5))]
    assert tie_reach(*draw(short)) == []


def test_tie_reach_is_a_radius():
    # corner of the plate 4.2 um and 4.5 um beyond the contact on both axes, 5.94 um and 6.36 um away
    contact = [(CONT, (0.1, 0.1, 0.26, 0.26))]
    for beyond, expected in ((4.2, 0), (4.5, 1)):
        edge = 0.26 + beyond
        plate = [(ACTIV, (0, 0, edge, edge)), (PSD, (-0.2, -0.2, edge + 0.2, edge + 0.2))] + contact
        assert len(tie_reach(*draw(plate))) == expected


def test_tap_without_contact_is_not_judged():
    bare = [shape for shape in tap_strip(30.0) if shape[0] != CONT]
    assert tie_reach(*draw(bare)) == []


# ------------------------------------------------------------------------------
# Wide metal, Metal1 to Metal5
# ------------------------------------------------------------------------------

def test_metal1_wide_line_space():
    failing = wide_metal(*draw(lines(METAL1, 0.5, 0.20, 0.2, 5.0)))
    assert len(failing) == 1
    assert (failing[0].rule, failing[0].layer) == ("M1.e", "Metal1")
    assert (failing[0].x, failing[0].y) == pytest.approx((0.6, 2.5))
    assert wide_metal(*draw(lines(METAL1, 0.5, 0.25, 0.2, 5.0))) == []


def test_metal1_narrow_line_is_exempt():
    assert wide_metal(*draw(lines(METAL1, 0.28, 0.20, 0.2, 5.0))) == []


def test_metal1_parallel_run():
    assert wide_metal(*draw(lines(METAL1, 0.5, 0.20, 0.2, 5.0, 0.8))) == []
    assert len(wide_metal(*draw(lines(METAL1, 0.5, 0.20, 0.2, 5.0, 1.5)))) == 1


def test_two_wide_lines_count_once():
    assert len(wide_metal(*draw(lines(METAL1, 0.5, 0.20, 0.5, 5.0)))) == 1


def test_notch_in_one_shape_fails():
    u_shape = lines(METAL1, 0.5, 0.20, 0.2, 5.0) + [(METAL1, (0, 0, 0.9, 0.2))]
    assert len(wide_metal(*draw(u_shape))) == 1


def test_metal2_numbers():
    assert len(wide_metal(*draw(lines(METAL2, 0.45, 0.23, 0.2, 5.0)))) == 1
    assert wide_metal(*draw(lines(METAL2, 0.45, 0.25, 0.2, 5.0))) == []
    assert wide_metal(*draw(lines(METAL2, 0.35, 0.23, 0.2, 5.0))) == []
    # the same pairs on Metal1
    assert wide_metal(*draw(lines(METAL1, 0.45, 0.23, 0.2, 5.0))) == []
    assert len(wide_metal(*draw(lines(METAL1, 0.35, 0.20, 0.2, 5.0)))) == 1


@pytest.mark.parametrize("number, layer", [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)])
def test_metal_n_layers(number, layer):
    violations = wide_metal(*draw(lines(layer, 0.45, 0.23, 0.2, 5.0)))
    assert [(v.rule, v.layer) for v in violations] == [(f"M{number}.e", f"Metal{number}")]
    assert wide_metal(*draw(lines(layer, 0.45, 0.25, 0.2, 5.0))) == []
    assert wide_metal(*draw(lines(layer, 0.35, 0.23, 0.2, 5.0))) == []
    assert wide_metal(*draw(lines(layer, 0.45, 0.23, 0.2, 5.0, 0.8))) == []
    assert len(wide_metal(*draw(lines(layer, 0.45, 0.23, 0.2, 5.0, 1.5)))) == 1


def test_lines_on_other_layers_are_ignored():
    assert wide_metal(*draw(lines(TOPMETAL1, 0.5, 0.20, 0.2, 5.0))) == []
    split = [(METAL1, (0, 0, 0.5, 5)), (METAL2, (0.7, 0, 0.9, 5))]
    assert wide_metal(*draw(split)) == []


@pytest.mark.parametrize("number, layer", [(1, METAL1), (2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)])
def test_very_wide_lines(number, layer):
    failing = wide_metal(*draw(lines(layer, 12.0, 0.5, 0.3, 12.0)))
    assert [v.rule for v in failing] == [f"M{number}.f"]
    assert wide_metal(*draw(lines(layer, 12.0, 0.65, 0.3, 12.0))) == []
    assert wide_metal(*draw(lines(layer, 9.0, 0.5, 0.3, 30.0))) == []
    assert wide_metal(*draw(lines(layer, 12.0, 0.5, 0.3, 30.0, 8.0))) == []
    assert len(wide_metal(*draw(lines(layer, 12.0, 0.5, 0.3, 30.0, 12.0)))) == 1


# ------------------------------------------------------------------------------
# Wide metal, rule boundaries
# ------------------------------------------------------------------------------
# A line is wide above the rule's width and a run counts above its length, so
# each boundary value passes and one 5 nm grid step past it fails. The space
# itself passes at its minimum and fails a step below.

METAL_N = [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]
ALL_METALS = [(1, METAL1)] + METAL_N


def test_metal1_width_boundary():
    assert wide_metal(*draw(lines(METAL1, 0.30, 0.20, 0.2, 5.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(METAL1, 0.305, 0.20, 0.2, 5.0)))] == ["M1.e"]


@pytest.mark.parametrize("number, layer", METAL_N)
def test_metal_n_width_boundary(number, layer):
    assert wide_metal(*draw(lines(layer, 0.39, 0.23, 0.2, 5.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(layer, 0.395, 0.23, 0.2, 5.0)))] == [f"M{number}.e"]


@pytest.mark.parametrize("number, layer", ALL_METALS)
def test_parallel_run_boundary(number, layer):
    width, gap = (0.305, 0.20) if number == 1 else (0.395, 0.23)
    assert wide_metal(*draw(lines(layer, width, gap, 0.2, 5.0, 1.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(layer, width, gap, 0.2, 5.0, 1.005)))] == [f"M{number}.e"]


@pytest.mark.parametrize("number, layer", ALL_METALS)
def test_space_boundary(number, layer):
    space = 0.22 if number == 1 else 0.24
    assert wide_metal(*draw(lines(layer, 0.5, space, 0.2, 5.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(layer, 0.5, space - 0.005, 0.2, 5.0)))] == [f"M{number}.e"]


@pytest.mark.parametrize("number, layer", ALL_METALS)
def test_very_wide_boundaries(number, layer):
    assert wide_metal(*draw(lines(layer, 10.0, 0.5, 0.3, 12.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(layer, 10.005, 0.5, 0.3, 12.0)))] == [f"M{number}.f"]
    assert wide_metal(*draw(lines(layer, 12.0, 0.5, 0.3, 30.0, 10.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(layer, 12.0, 0.5, 0.3, 30.0, 10.005)))] == [f"M{number}.f"]
    assert wide_metal(*draw(lines(layer, 12.0, 0.6, 0.3, 12.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(layer, 12.0, 0.595, 0.3, 12.0)))] == [f"M{number}.f"]


def test_topmetal2_boundaries():
    assert wide_metal(*draw(lines(TOPMETAL2, 5.0, 4.0, 2.0, 60.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(TOPMETAL2, 5.005, 4.0, 2.0, 60.0)))] == ["TM2.bR"]
    assert wide_metal(*draw(lines(TOPMETAL2, 6.0, 4.0, 2.0, 60.0, 50.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(TOPMETAL2, 6.0, 4.0, 2.0, 60.0, 50.005)))] == ["TM2.bR"]
    assert wide_metal(*draw(lines(TOPMETAL2, 6.0, 5.0, 2.0, 60.0))) == []
    assert [v.rule for v in wide_metal(*draw(lines(TOPMETAL2, 6.0, 4.995, 2.0, 60.0)))] == ["TM2.bR"]


# ------------------------------------------------------------------------------
# Wide metal, TopMetal2
# ------------------------------------------------------------------------------

def test_topmetal2_numbers():
    failing = wide_metal(*draw(lines(TOPMETAL2, 6.0, 4.0, 2.0, 60.0)))
    assert [(v.rule, v.layer) for v in failing] == [("TM2.bR", "TopMetal2")]
    assert wide_metal(*draw(lines(TOPMETAL2, 6.0, 5.5, 2.0, 60.0))) == []
    assert wide_metal(*draw(lines(TOPMETAL2, 4.5, 4.0, 2.0, 60.0))) == []
    assert wide_metal(*draw(lines(TOPMETAL2, 6.0, 4.0, 2.0, 60.0, 40.0))) == []
    assert len(wide_metal(*draw(lines(TOPMETAL2, 6.0, 4.0, 2.0, 60.0, 55.0)))) == 1


def test_topmetal2_in_inductor_is_exempt():
    shapes = lines(TOPMETAL2, 6.0, 4.0, 2.0, 60.0) + [(IND, (-1, -1, 13, 61))]
    assert wide_metal(*draw(shapes)) == []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(tmp_path, shapes, name="case.gds"):
    layout, _ = draw(shapes)
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_clean_layout_exits_zero(tmp_path):
    result = run_script(write(tmp_path, tie(0, 0) + n_active(17, 0) + lines(METAL1, 0.5, 0.25, 0.2, 5.0)))
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout
    assert "tie_reach_violations = 0" in result.stdout
    assert "wide_metal_violations = 0" in result.stdout


def test_violations_exit_non_zero(tmp_path):
    result = run_script(write(tmp_path, tie(0, 0) + n_active(27, 0) + lines(METAL2, 0.45, 0.22, 0.2, 5.0)))
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout
    assert "tie_reach_violations = 0" in result.stdout
    assert "wide_metal_violations = 1" in result.stdout
    assert "M2.e" in result.stdout and "LU.b" in result.stdout


def test_metal_only_layout_passes_with_note(tmp_path):
    result = run_script(write(tmp_path, lines(METAL1, 0.5, 0.25, 0.2, 5.0)))
    assert result.returncode == 0, result.stderr
    assert "note: LU.b" in result.stdout
    assert "note: LU.c1, LU.d1" in result.stdout


def test_tie_reach_alone_fails_the_run(tmp_path):
    result = run_script(write(tmp_path, tap_strip(6.265)))
    assert result.returncode == 1
    assert "lu_b_violations = 0" in result.stdout
    assert "tie_reach_violations = 1" in result.stdout


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    line = layout.create_cell("LINE")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.5, 5))
    for x in (0.0, 0.7):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0)))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    result = run_script(path)
    assert result.returncode == 1
    assert "wide_metal_violations = 1" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbage_file_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"this is not a stream file\n" * 20)
    result = run_script(garbage)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr

    truncated = write(tmp_path, lines(METAL1, 0.5, 0.25, 0.2, 5.0), "truncated.gds")
    truncated.write_bytes(truncated.read_bytes()[:60])
    assert run_script(truncated).returncode != 0


def swallowed_endel(tmp_path):
    """Two Metal1 boxes, the first XY record's length grown by 4 bytes so that it swallows its ENDEL."""
    path = write(tmp_path, lines(METAL1, 0.5, 0.25, 0.2, 5.0), "missing_endel.gds")
    data = bytearray(path.read_bytes())
    at = 0
    while at < len(data):
        length, kind = int.from_bytes(data[at:at + 2], "big"), data[at + 2]
        if kind == 0x10:                    # XY
            assert data[at + length + 2] == 0x11, "the XY record is not followed by ENDEL"
            data[at:at + 2] = (length + 4).to_bytes(2, "big")
            break
        at += length
    else:
        raise AssertionError("the stream holds no XY record")
    path.write_bytes(bytes(data))
    return path


def test_patched_record_fails(tmp_path):
    # An XY record whose length swallows its ENDEL, which KLayout reads on with a warning
    result = run_script(swallowed_endel(tmp_path))
    assert result.returncode == 2
    assert "not a clean layout" in result.stderr
    assert "lu_b_violations" not in result.stdout


def test_no_input_or_a_folder_fails(tmp_path):
    assert run_script().returncode != 0
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_ring_case_fails_on_both_rules(tmp_path):
    # a 100 um P+ ring with one contact, around two N+ islands
    sides = ((0, 0, 100, 2), (0, 98, 100, 100), (0, 0, 2, 100), (98, 0, 100, 100))
    ring = [(ACTIV, box) for box in sides]
    ring += [(PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)) for x1, y1, x2, y2 in sides]
    ring += [(CONT, (50, 0.9, 50.16, 1.06))]
    ring += [(ACTIV, (49, 14, 51, 16)), (ACTIV, (10, 10, 12, 12))]
    result = run_script(write(tmp_path, ring, "ring_one_contact.gds"))
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout
    assert "tie_reach_violations = 1" in result.stdout
    assert "LU.d1" in result.stdout


def test_layout_without_cells_or_shapes_fails(tmp_path):
    no_cell = tmp_path / "no_cell.gds"
    db.Layout().write(str(no_cell))
    result = run_script(no_cell)
    assert result.returncode != 0
    assert "no top cell" in result.stderr

    empty = write(tmp_path, [], "empty.gds")
    result = run_script(empty)
    assert result.returncode != 0
    assert "neither rule can be judged" in result.stderr


def test_top_cell_choice(tmp_path):
    layout, _ = draw(lines(METAL1, 0.5, 0.20, 0.2, 5.0))
    other = layout.create_cell("OTHER")
    other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))

    assert run_script(path).returncode != 0
    assert run_script(path, "--top", "OTHER").returncode == 0
    assert run_script(path, "--top", "TOP").returncode == 1
    assert run_script(path, "--top", "NOKIT_CELL").returncode != 0
