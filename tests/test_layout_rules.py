import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
GRID = 0.005

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm1": (126, 0),
    "tm2": (134, 0),
}

NAMES = ["lu_b_nplus_areas", "lu_b_ties", "lu_b_worst_um", "lu_b_violations"] + [
    f"{m}_{what}" for m in ("m1", "m2", "m3", "m4", "m5", "tm2")
    for what in ("space_min_um", "violations")
]


def write(tmp_path, shapes, cells=("cell",), name="layout"):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name in cells:
        cell = layout.create_cell(cell_name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, *args):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *args],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def checked(path, code, *args):
    returncode, figures, stderr = run(path, *args)
    assert returncode == code, stderr
    assert sorted(figures) == sorted(NAMES)
    return figures


def tie(x, y):
    return [("activ", (x, y, x + 1, y + 1)), ("psd", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            ("cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
            ("m1", (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]


def nmos(x1, y1, x2, y2):
    middle = (x1 + x2) / 2
    return [("activ", (x1, y1, x2, y2)), ("gatpoly", (middle - 0.065, y1 - 0.2, middle + 0.065, y2 + 0.2))]


def pair(layer, width, space, run_length, y=0.0, x=0.0):
    return [(layer, (x, y, x + run_length, y + width)),
            (layer, (x, y + width + space, x + run_length, y + 2 * width + space))]


def mirrored(shapes, flip):
    # about x = 0.5, the middle of tie(0, 0), and drawn in the reverse order
    if not flip:
        return shapes
    return [(layer, (1 - x2, y1, 1 - x1, y2)) for layer, (x1, y1, x2, y2) in reversed(shapes)]


def near(value, expected):
    return abs(value - expected) <= GRID


def quiet_metal(figures):
    return all(figures[f"{m}_violations"] == 0 for m in ("m1", "m2", "m3", "m4", "m5", "tm2"))


# a layout that passes both

def test_clean_layout_passes_and_reports_its_figures(tmp_path):
    shapes = tie(0, 0) + nmos(4, 0, 6, 1) + pair("m1", 0.4, 0.25, 2, y=5) + pair("m2", 0.5, 0.3, 2, y=8)
    figures = checked(write(tmp_path, shapes), 0)
    assert figures["lu_b_nplus_areas"] == 1 and figures["lu_b_ties"] == 1
    assert near(figures["lu_b_worst_um"], 5.0)
    assert figures["lu_b_violations"] == 0
    assert near(figures["m1_space_min_um"], 0.25)
    assert near(figures["m2_space_min_um"], 0.30)
    assert figures["m3_space_min_um"] == math.inf
    assert quiet_metal(figures)


# lu.b

def test_nplus_25um_from_the_tie_fails_by_25um(tmp_path):
    figures = checked(write(tmp_path, tie(0, 0) + nmos(20, 0, 26, 1)), 1)
    assert near(figures["lu_b_worst_um"], 25.0)
    assert figures["lu_b_violations"] == 1
    assert quiet_metal(figures)


def test_farthest_point_counts_not_the_nearest_edge(tmp_path):
    # the near edge is 5 um from the tie, the far one 21 um
    figures = checked(write(tmp_path, tie(0, 0) + nmos(6, 0, 22, 1)), 1)
    assert near(figures["lu_b_worst_um"], 21.0)
    assert figures["lu_b_violations"] == 1


def test_distance_is_euclidean_on_the_diagonal(tmp_path):
    # far corner 15 um right and 20 um above the tie's corner: 25 um
    figures = checked(write(tmp_path, tie(0, 0) + nmos(10, 10, 16, 21)), 1)
    assert near(figures["lu_b_worst_um"], 25.0)
    # 12 and 16 um: 20 um, which passes
    figures = checked(write(tmp_path, tie(0, 0) + nmos(9, 9, 13, 17)), 0)
    assert near(figures["lu_b_worst_um"], 20.0)


@pytest.mark.parametrize("far", [20.0, 20.01])
def test_lu_b_limit_is_20um(tmp_path, far):
    code = 0 if far <= 20.0 else 1
    figures = checked(write(tmp_path, tie(0, 0) + nmos(10, 0, 1 + far, 1)), code)
    assert near(figures["lu_b_worst_um"], far)
    assert figures["lu_b_violations"] == code


@pytest.mark.parametrize("flip", [False, True])
def test_worst_of_two_areas_beyond_the_limit(tmp_path, flip):
    shapes = tie(0, 0) + mirrored(nmos(20, 0, 26, 1) + nmos(-31, 0, -25, 1), flip)
    figures = checked(write(tmp_path, shapes), 1)
    assert near(figures["lu_b_worst_um"], 31.0)
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_nplus_areas"] == 2


@pytest.mark.parametrize("flip", [False, True])
def test_worst_of_one_area_inside_and_one_beyond(tmp_path, flip):
    shapes = tie(0, 0) + mirrored(nmos(5, 0, 11, 1) + nmos(-25, 0, -19, 1), flip)
    figures = checked(write(tmp_path, shapes), 1)
    assert near(figures["lu_b_worst_um"], 25.0)
    assert figures["lu_b_violations"] == 1


@pytest.mark.parametrize("flip", [False, True])
def test_nearest_of_two_ties_counts(tmp_path, flip):
    ties = tie(31, 0) + tie(0, 0) if flip else tie(0, 0) + tie(31, 0)
    shapes = ties + nmos(20, 0, 26, 1)
    figures = checked(write(tmp_path, shapes), 0)
    assert near(figures["lu_b_worst_um"], 11.0)
    assert figures["lu_b_ties"] == 2


def test_tie_without_contact_is_no_tie(tmp_path):
    bare = [("activ", (30, 0, 31, 1)), ("psd", (29.9, -0.1, 31.1, 1.1))]
    figures = checked(write(tmp_path, tie(0, 0) + bare + nmos(20, 0, 26, 1)), 1)
    assert near(figures["lu_b_worst_um"], 25.0)
    assert figures["lu_b_ties"] == 1


def test_pplus_in_nwell_is_no_tie(tmp_path):
    well = tie(30, 0) + [("nwell", (29, -1, 32, 2))]
    figures = checked(write(tmp_path, tie(0, 0) + well + nmos(20, 0, 26, 1)), 1)
    assert near(figures["lu_b_worst_um"], 25.0)
    assert figures["lu_b_ties"] == 1


def test_nplus_in_nwell_and_under_pwell_block_is_left_out(tmp_path):
    shapes = (tie(0, 0) + nmos(4, 0, 6, 1) + nmos(60, 0, 62, 1) + [("nwell", (59, -1, 63, 2))]
              + nmos(80, 0, 82, 1) + [("pwell_block", (79, -1, 83, 2))])
    figures = checked(write(tmp_path, shapes), 0)
    assert figures["lu_b_nplus_areas"] == 1
    assert near(figures["lu_b_worst_um"], 5.0)


def test_nplus_with_no_tie_at_all_fails(tmp_path):
    pmos = nmos(10, 0, 12, 1) + [("psd", (9.9, -0.3, 12.1, 1.3)), ("nwell", (9, -1, 13, 2)),
                                  ("cont", (10.1, 0.4, 10.26, 0.56)), ("m1", (10.0, 0.3, 10.4, 0.7))]
    figures = checked(write(tmp_path, pmos + nmos(0, 0, 2, 1)), 1)
    assert figures["lu_b_worst_um"] == math.inf
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_ties"] == 0


# wide-metal spacing on metal1

def test_wide_metal1_pair_at_020_over_2um_fails_once(tmp_path):
    figures = checked(write(tmp_path, tie(0, -5) + pair("m1", 0.4, 0.20, 2)), 1)
    assert near(figures["m1_space_min_um"], 0.20)
    assert figures["m1_violations"] == 1
    assert figures["m2_violations"] == 0 and figures["m2_space_min_um"] == math.inf
    assert figures["lu_b_violations"] == 0


def test_wide_metal1_pair_over_a_08um_run_passes(tmp_path):
    figures = checked(write(tmp_path, tie(0, -5) + pair("m1", 0.4, 0.20, 0.8)), 0)
    assert figures["m1_violations"] == 0
    assert figures["m1_space_min_um"] == math.inf


@pytest.mark.parametrize("run_length, code", [(1.0, 0), (1.01, 1)])
def test_metal1_run_must_exceed_1um(tmp_path, run_length, code):
    figures = checked(write(tmp_path, pair("m1", 0.4, 0.20, run_length)), code)
    assert figures["m1_violations"] == code


def test_only_the_overlap_of_offset_lines_is_the_run(tmp_path):
    shapes = [("m1", (0, 0, 2, 0.4)), ("m1", (1.2, 0.6, 3.2, 1.0))]
    assert checked(write(tmp_path, shapes), 0)["m1_violations"] == 0
    shapes = [("m1", (0, 0, 2, 0.4)), ("m1", (0.9, 0.6, 2.9, 1.0))]
    assert checked(write(tmp_path, shapes), 1)["m1_violations"] == 1


@pytest.mark.parametrize("width, code", [(0.30, 0), (0.31, 1)])
def test_metal1_line_must_be_wider_than_03um(tmp_path, width, code):
    figures = checked(write(tmp_path, pair("m1", width, 0.20, 2)), code)
    assert figures["m1_violations"] == code


def test_one_wide_line_beside_a_narrow_one_is_enough(tmp_path):
    shapes = [("m1", (0, 0, 2, 0.4)), ("m1", (0, 0.6, 2, 0.76))]
    figures = checked(write(tmp_path, shapes), 1)
    assert near(figures["m1_space_min_um"], 0.20)


def test_two_narrow_metal1_lines_are_not_judged(tmp_path):
    shapes = [("m1", (0, 0, 2, 0.2)), ("m1", (0, 0.4, 2, 0.6))]
    figures = checked(write(tmp_path, shapes), 0)
    assert figures["m1_space_min_um"] == math.inf


@pytest.mark.parametrize("flip", [False, True])
def test_smallest_of_two_metal1_spaces(tmp_path, flip):
    first, second = pair("m1", 0.4, 0.20, 2, y=0), pair("m1", 0.4, 0.25, 2, y=5)
    if flip:
        first, second = pair("m1", 0.4, 0.25, 2, y=0), pair("m1", 0.4, 0.20, 2, y=5)
    figures = checked(write(tmp_path, second + first), 1)
    assert near(figures["m1_space_min_um"], 0.20)
    assert figures["m1_violations"] == 1


@pytest.mark.parametrize("flip", [False, True])
def test_two_metal1_violations_count_twice(tmp_path, flip):
    spaces = (0.20, 0.19) if flip else (0.19, 0.20)
    shapes = pair("m1", 0.4, spaces[0], 2, y=0) + pair("m1", 0.4, spaces[1], 2, y=5)
    figures = checked(write(tmp_path, shapes), 1)
    assert near(figures["m1_space_min_um"], 0.19)
    assert figures["m1_violations"] == 2


def test_12um_lines_at_05um_over_12um_fail_the_06um_rule(tmp_path):
    figures = checked(write(tmp_path, pair("m1", 12, 0.5, 12)), 1)
    assert near(figures["m1_space_min_um"], 0.5)
    assert figures["m1_violations"] == 1


@pytest.mark.parametrize("width, space, run_length, code", [
    (12, 0.6, 12, 0), (12, 0.5, 10, 0), (10, 0.5, 12, 0), (10.01, 0.5, 12, 1), (12, 0.5, 10.01, 1)])
def test_06um_rule_needs_width_and_run_above_10um(tmp_path, width, space, run_length, code):
    figures = checked(write(tmp_path, pair("m1", width, space, run_length)), code)
    assert figures["m1_violations"] == code


# metal2 to metal5 and topmetal2

def test_wide_metal2_pair_at_022_fails(tmp_path):
    figures = checked(write(tmp_path, pair("m2", 0.5, 0.22, 2)), 1)
    assert near(figures["m2_space_min_um"], 0.22)
    assert figures["m2_violations"] == 1
    assert figures["m1_violations"] == 0 and figures["m1_space_min_um"] == math.inf


def test_metal2_at_024_passes(tmp_path):
    figures = checked(write(tmp_path, pair("m2", 0.5, 0.24, 2)), 0)
    assert near(figures["m2_space_min_um"], 0.24)


def test_metal2_line_of_035um_is_not_wide(tmp_path):
    # wide on metal1's terms, so a rule taken from metal1 would flag it
    figures = checked(write(tmp_path, pair("m2", 0.35, 0.21, 2)), 0)
    assert figures["m2_violations"] == 0


def test_metal1_line_of_035um_is_wide(tmp_path):
    figures = checked(write(tmp_path, pair("m1", 0.35, 0.21, 2)), 1)
    assert figures["m1_violations"] == 1


def test_metal1_at_023_passes_where_metal2_would_fail(tmp_path):
    assert checked(write(tmp_path, pair("m1", 0.5, 0.23, 2)), 0)["m1_violations"] == 0
    assert checked(write(tmp_path, pair("m2", 0.5, 0.23, 2)), 1)["m2_violations"] == 1


@pytest.mark.parametrize("layer", ["m3", "m4", "m5"])
def test_upper_thin_metals_take_the_metal2_rule(tmp_path, layer):
    figures = checked(write(tmp_path, pair(layer, 0.5, 0.23, 2)), 1)
    assert figures[f"{layer}_violations"] == 1
    assert near(figures[f"{layer}_space_min_um"], 0.23)
    others = [m for m in ("m1", "m2", "m3", "m4", "m5", "tm2") if m != layer]
    assert all(figures[f"{m}_violations"] == 0 for m in others)


@pytest.mark.parametrize("layer", ["m3", "m4", "m5"])
def test_upper_thin_metal_line_of_035um_is_not_wide(tmp_path, layer):
    assert checked(write(tmp_path, pair(layer, 0.35, 0.21, 2)), 0)[f"{layer}_violations"] == 0


@pytest.mark.parametrize("layer", ["m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("run_length, code", [(0.8, 0), (1.0, 0), (1.01, 1)])
def test_thin_metal_run_must_exceed_1um(tmp_path, layer, run_length, code):
    assert checked(write(tmp_path, pair(layer, 0.5, 0.23, run_length)), code)[f"{layer}_violations"] == code


@pytest.mark.parametrize("layer", ["m1", "m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("width, space, run_length, code", [
    (12, 0.5, 12, 1), (12, 0.6, 12, 0), (10, 0.5, 12, 0), (12, 0.5, 10, 0)])
def test_06um_rule_on_every_thin_metal(tmp_path, layer, width, space, run_length, code):
    figures = checked(write(tmp_path, pair(layer, width, space, run_length)), code)
    assert figures[f"{layer}_violations"] == code
    assert near(figures[f"{layer}_space_min_um"], space)


@pytest.mark.parametrize("width, space, run_length, code", [
    (6, 4.0, 60, 1), (6, 4.0, 50, 0), (5, 4.0, 60, 0), (6, 5.0, 60, 0)])
def test_topmetal2_5um_rule(tmp_path, width, space, run_length, code):
    figures = checked(write(tmp_path, pair("tm2", width, space, run_length)), code)
    assert figures["tm2_violations"] == code
    if code or space == 5.0:
        assert near(figures["tm2_space_min_um"], space)


def test_topmetal1_is_not_judged(tmp_path):
    shapes = pair("tm1", 6, 1.7, 60) + pair("m1", 0.4, 0.3, 2, y=20)
    figures = checked(write(tmp_path, shapes), 0)
    assert quiet_metal(figures)


# inputs that cannot be read

def test_missing_file_fails(tmp_path):
    returncode, figures, stderr = run(tmp_path / "absent.gds")
    assert returncode == 2 and not figures and "cannot read" in stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    returncode, figures, _ = run(path)
    assert returncode == 2 and not figures


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    returncode, figures, _ = run(path)
    assert returncode == 2 and not figures


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path, tie(0, 0) + nmos(4, 0, 6, 1))
    assert run(path, "--cell", "absent")[0] == 2
    assert run(path, "--cell", "cell")[0] == 0


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path, tie(0, 0) + nmos(4, 0, 6, 1), cells=("one", "two"))
    assert run(path)[0] == 2
    assert run(path, "--cell", "two")[0] == 0


def test_empty_layout_fails(tmp_path):
    assert run(write(tmp_path, [], cells=()))[0] == 2
    assert run(write(tmp_path, [], name="blank"))[0] == 2


def test_layers_of_no_rule_fail(tmp_path):
    path = write(tmp_path, [("tm1", (0, 0, 5, 5))])
    returncode, figures, stderr = run(path)
    assert returncode == 2 and not figures and "nothing" in stderr


@pytest.mark.parametrize("dropped, name", [("psd", "pSD"), ("cont", "Cont"), ("m1", "Metal1")])
def test_devices_without_a_needed_layer_fail(tmp_path, dropped, name):
    shapes = [s for s in tie(0, 0) + nmos(4, 0, 6, 1) if s[0] != dropped]
    returncode, figures, stderr = run(write(tmp_path, shapes))
    assert returncode == 2 and not figures
    assert f"no {name}" in stderr
