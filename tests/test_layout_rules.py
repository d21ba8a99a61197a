import klayout.db as db
import pytest

from khurep import layout_rules

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

# A tie with Metal1 on it, far from everything else, for cases that test metal alone
QUIET = [(ACTIV, (500, 500, 501, 501)), (PSD, (500, 500, 501, 501)), (METAL1, (500.4, 500.2, 500.56, 500.8))]


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (METAL1, (x0, y0, x1, y1))]


def distance_of(path):
    layout, cell = layout_rules.read_cell(path)
    return layout_rules.tie_distance(layout, cell)


def space_of(path, layer, width, run, space):
    layout, cell = layout_rules.read_cell(path)
    return layout_rules.wide_space(layout, cell, layer, width, run, space)


# LU.B
# The N+ box is 1 um wide, so its far edge lies 1 um beyond the gap to the tie.
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("gap, worst, passes", [(18.95, 19.95, True), (19.05, 20.05, False)])
def test_tie_distance_just_inside_and_outside(tmp_path, side, gap, worst, passes):
    tie_box = (1 + gap, 0, 1.5 + gap, 1) if side == "right" else (-0.5 - gap, 0, -gap, 1)
    path = write(tmp_path / "tie.gds", n_plus(0, 0, 1, 1) + tie(*tie_box))
    assert distance_of(path) == pytest.approx(worst, abs=0.01)
    lines, failed = layout_rules.check_cell(path)
    assert failed is not passes
    assert ("%.2f" % worst) in lines[0]


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_tie_distance_takes_the_worst_device(tmp_path, order):
    near = n_plus(-5, 0, -4, 1)      # far edge 5 um left of the tie
    far = n_plus(11, 0, 12, 1)       # far edge 11.5 um right of the tie
    shapes = near + far if order == "near_first" else far + near
    path = write(tmp_path / "two.gds", shapes + tie(0, 0, 0.5, 1))
    assert distance_of(path) == pytest.approx(11.5, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    path = write(tmp_path / "corner.gds", n_plus(0, 0, 1, 1) + tie(4, 4, 5, 5))
    assert distance_of(path) == pytest.approx(4 * 2 ** 0.5, abs=0.01)


def test_n_plus_inside_nwell_is_not_counted(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + tie(2, 0, 2.5, 1) + n_plus(100, 0, 101, 1) + [(NWELL, (99, -1, 102, 2))]
    path = write(tmp_path / "well.gds", shapes)
    assert distance_of(path) == pytest.approx(2, abs=0.01)


def test_no_tie_fails(tmp_path):
    path = write(tmp_path / "untied.gds", n_plus(0, 0, 1, 1))
    lines, failed = layout_rules.check_cell(path)
    assert failed
    assert "no substrate tie" in lines[0]


# SPACE BESIDE WIDE METAL
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("space, passes", [(0.23, True), (0.21, False)])
def test_metal1_wide_space(tmp_path, side, space, passes):
    wide = (METAL1, (0, 0, 0.4, 3))
    neighbour = (METAL1, (0.4 + space, 0, 0.56 + space, 3)) if side == "right" else (METAL1, (-0.16 - space, 0, -space, 3))
    path = write(tmp_path / "m1.gds", QUIET + [wide, neighbour])
    count, smallest = space_of(path, "Metal1", 0.3, 1.0, 0.22)
    assert count == 1
    assert smallest == pytest.approx(space, abs=0.001)
    assert layout_rules.check_cell(path)[1] is not passes


def test_metal1_short_run_and_narrow_line_are_exempt(tmp_path):
    shapes = QUIET + [
        (METAL1, (0, 0, 0.4, 3)), (METAL1, (0.55, 1, 0.71, 1.9)),      # run of 0.9 um at 0.15 um
        (METAL1, (10, 0, 10.3, 3)), (METAL1, (10.5, 0, 10.66, 3)),     # 0.3 um is not wider than 0.3 um
    ]
    path = write(tmp_path / "exempt.gds", shapes)
    assert space_of(path, "Metal1", 0.3, 1.0, 0.22) == (1, None)
    assert layout_rules.check_cell(path)[1] is False


@pytest.mark.parametrize("order", ["narrow_left", "narrow_right"])
def test_metal2_takes_the_smaller_side(tmp_path, order):
    left, right = (0.30, 0.25) if order == "narrow_left" else (0.25, 0.30)
    shapes = QUIET + [
        (METAL2, (0, 0, 0.5, 4)),
        (METAL2, (-0.2 - left, 0, -left, 4)),
        (METAL2, (0.5 + right, 0, 0.7 + right, 4)),
    ]
    path = write(tmp_path / "m2.gds", shapes)
    assert space_of(path, "Metal2", 0.39, 1.0, 0.24)[1] == pytest.approx(0.25, abs=0.001)
    assert layout_rules.check_cell(path)[1] is False


@pytest.mark.parametrize("space, passes", [(0.65, True), (0.5, False)])
def test_metal2_very_wide_line(tmp_path, space, passes):
    shapes = QUIET + [(METAL2, (0, 0, 11, 12)), (METAL2, (11 + space, 0, 11.3 + space, 12))]
    path = write(tmp_path / "m2wide.gds", shapes)
    assert space_of(path, "Metal2", 10.0, 10.0, 0.60)[1] == pytest.approx(space, abs=0.001)
    assert layout_rules.check_cell(path)[1] is not passes


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("space, passes", [(5.1, True), (4.9, False)])
def test_topmetal2_wide_space(tmp_path, side, space, passes):
    wide = (TOPMETAL2, (0, 0, 6, 60))
    neighbour = (TOPMETAL2, (6 + space, 0, 8 + space, 60)) if side == "right" else (TOPMETAL2, (-2 - space, 0, -space, 60))
    path = write(tmp_path / "tm2.gds", QUIET + [wide, neighbour])
    assert space_of(path, "TopMetal2", 5.0, 50.0, 5.0)[1] == pytest.approx(space, abs=0.001)
    assert layout_rules.check_cell(path)[1] is not passes


# BAD INPUT
def test_missing_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 10)
    assert layout_rules.main([str(path)]) == 1
    assert "not a readable layout" in capsys.readouterr().err


def test_missing_layer_fails(tmp_path, capsys):
    path = write(tmp_path / "metal_only.gds", [(METAL2, (0, 0, 1, 1))])
    assert layout_rules.main([path]) == 1
    assert "Activ" in capsys.readouterr().err


def test_clean_and_violating_cells_set_the_exit_code(tmp_path):
    clean = write(tmp_path / "clean.gds", n_plus(0, 0, 1, 1) + tie(2, 0, 2.5, 1))
    violating = write(tmp_path / "far.gds", n_plus(0, 0, 1, 1) + tie(30, 0, 30.5, 1))
    assert layout_rules.main([clean]) == 0
    assert layout_rules.main([clean, violating]) == 1
