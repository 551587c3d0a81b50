import json
import os
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "kit_rules.py"
ACTIV, PSD, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21)
M1, M2, M3, M4, TM2, IND = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0), (27, 0)
METALS = ("m1", "m2", "m3", "m4", "m5", "tm2")

# boxes in um on (layer, datatype), written by the interpreter that has klayout
WRITER = """
import json, sys
import klayout.db as db
boxes = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
for (layer, datatype), box in boxes:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


@lru_cache(maxsize=None)
def python():
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither python3 nor $PYTHON_EXE has the klayout module")


def gds(tmp_path, boxes):
    path = tmp_path / "core.gds"
    subprocess.run([python(), "-c", WRITER, str(path)], input=json.dumps(boxes), text=True, check=True)
    return path


def run(path, cell="core"):
    return subprocess.run([python(), str(SCRIPT), str(path), cell], capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def check(tmp_path, boxes, passes):
    result = run(gds(tmp_path, boxes))
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    return figures(result)


def tie(x, y):
    return [[ACTIV, [x, y, x + 1, y + 1]], [PSD, [x - 0.2, y - 0.2, x + 1.2, y + 1.2]]]


def nplus(x1, y1, x2, y2):
    return [[ACTIV, [x1, y1, x2, y2]]]


def pair(layer, x, y, width, gap, run):
    return [[layer, [x, y, x + run, y + width]], [layer, [x, y + width + gap, x + run, y + 2 * width + gap]]]


# latch-up, LU.b

def test_nplus_15um_from_a_tie_passes(tmp_path):
    out = check(tmp_path, tie(0, 0) + nplus(5, 0, 16, 1), passes=True)
    assert out["kit_rules.lub_worst_um"] == "15.00"
    assert out["kit_rules.lub_beyond_20um"] == "0"


def test_nplus_25um_from_a_tie_fails(tmp_path):
    out = check(tmp_path, tie(0, 0) + nplus(20, 0, 26, 1), passes=False)
    assert out["kit_rules.lub_worst_um"] == "25.00"
    assert out["kit_rules.lub_beyond_20um"] == "1"


def test_any_part_of_nplus_beyond_20um_fails(tmp_path):
    out = check(tmp_path, tie(0, 0) + nplus(5, 0, 22, 1), passes=False)
    assert out["kit_rules.lub_worst_um"] == "21.00"


def test_distance_is_euclidean(tmp_path):
    # far corner 9 um across and 12 um up from the tie's corner: 15 um, where a box measure says 12
    out = check(tmp_path, tie(0, 0) + nplus(8, 11, 10, 13), passes=True)
    assert out["kit_rules.lub_worst_um"] == "15.00"


def test_nplus_exactly_20um_from_a_tie_passes(tmp_path):
    out = check(tmp_path, tie(0, 0) + nplus(5, 0, 21, 1), passes=True)
    assert out["kit_rules.lub_worst_um"] == "20.00"


@pytest.mark.parametrize("order", [1, -1])
def test_lub_worst_in_either_order(tmp_path, order):
    areas = [nplus(3, 30, 19, 31), nplus(3, 0, 11, 1)]
    out = check(tmp_path, tie(0, 0) + tie(0, 30) + sum(areas[::order], []), passes=True)
    assert out["kit_rules.lub_worst_um"] == "18.00"
    assert out["kit_rules.lub_nplus_areas"] == "2"


def test_nplus_in_a_well_or_pwell_block_is_not_counted(tmp_path):
    boxes = tie(0, 0) + nplus(50, 0, 60, 5) + [[NWELL, [49, -1, 61, 6]]] + nplus(0, 50, 5, 60)
    out = check(tmp_path, boxes + [[PWELL_BLOCK, [-1, 49, 6, 61]]], passes=True)
    assert out["kit_rules.lub_worst_um"] == "none"
    assert out["kit_rules.lub_nplus_areas"] == "0"


def test_nplus_without_any_tie_fails(tmp_path):
    out = check(tmp_path, nplus(0, 0, 1, 1), passes=False)
    assert out["kit_rules.lub_worst_um"] == "inf"


# space beside a wide line

def test_metal2_wide_pair_at_0p23_fails(tmp_path):
    out = check(tmp_path, pair(M2, 0, 0, 0.5, 0.23, 2), passes=False)
    assert out["kit_rules.m2_e_space_um"] == "0.230"
    assert out["kit_rules.m2_e_under"] == "1"


@pytest.mark.parametrize("gap", [0.24, 0.25])
def test_metal2_wide_pair_at_the_rule_or_wider_passes(tmp_path, gap):
    out = check(tmp_path, pair(M2, 0, 0, 0.5, gap, 2), passes=True)
    assert out["kit_rules.m2_e_space_um"] == f"{gap:.3f}"
    assert out["kit_rules.m2_e_under"] == "0"


def test_metal2_wide_line_beside_a_narrow_one_fails(tmp_path):
    boxes = [[M2, [0, 0, 2, 0.5]], [M2, [0, 0.73, 2, 0.95]]]
    out = check(tmp_path, boxes, passes=False)
    assert out["kit_rules.m2_e_space_um"] == "0.230"


@pytest.mark.parametrize("run", [0.9, 1.0])
def test_metal2_short_run_passes(tmp_path, run):
    out = check(tmp_path, pair(M2, 0, 0, 0.5, 0.23, run), passes=True)
    assert out["kit_rules.m2_e_space_um"] == "none"


def test_metal2_lines_of_0p39_are_not_wide_and_of_0p391_are(tmp_path):
    out = check(tmp_path, pair(M2, 0, 0, 0.39, 0.22, 5), passes=True)
    assert out["kit_rules.m2_e_space_um"] == "none"
    out = check(tmp_path, pair(M2, 0, 0, 0.391, 0.22, 5), passes=False)
    assert out["kit_rules.m2_e_space_um"] == "0.220"


def test_metal1_wide_limit_is_0p3_and_0p22(tmp_path):
    out = check(tmp_path, pair(M1, 0, 0, 0.31, 0.21, 2), passes=False)
    assert out["kit_rules.m1_e_space_um"] == "0.210"
    out = check(tmp_path, pair(M1, 0, 0, 0.31, 0.22, 2), passes=True)
    assert out["kit_rules.m1_e_space_um"] == "0.220"


def test_metal3_12um_line_at_0p5_over_12um_fails(tmp_path):
    out = check(tmp_path, pair(M3, 0, 0, 12, 0.5, 12), passes=False)
    assert out["kit_rules.m3_f_space_um"] == "0.500" and out["kit_rules.m3_f_under"] == "1"
    assert out["kit_rules.m3_e_under"] == "0"


def test_metal3_12um_line_at_0p5_over_9um_passes(tmp_path):
    out = check(tmp_path, pair(M3, 0, 0, 12, 0.5, 9), passes=True)
    assert out["kit_rules.m3_f_space_um"] == "none"


def test_topmetal2_4um_space_over_60um_fails_and_5um_passes(tmp_path):
    out = check(tmp_path, pair(TM2, 0, 0, 6, 4, 60), passes=False)
    assert out["kit_rules.tm2_br_space_um"] == "4.000" and out["kit_rules.tm2_br_under"] == "1"
    out = check(tmp_path, pair(TM2, 0, 0, 6, 5, 60), passes=True)
    assert out["kit_rules.tm2_br_space_um"] == "5.000"


def test_topmetal2_short_run_or_inside_ind_passes(tmp_path):
    out = check(tmp_path, pair(TM2, 0, 0, 6, 4, 40), passes=True)
    assert out["kit_rules.tm2_br_space_um"] == "none"
    out = check(tmp_path, pair(TM2, 0, 0, 6, 4, 60) + [[IND, [-5, -5, 65, 25]]], passes=True)
    assert out["kit_rules.tm2_br_space_um"] == "none"


@pytest.mark.parametrize("order", [1, -1])
def test_space_worst_in_either_order(tmp_path, order):
    pairs = [pair(M2, 0, 0, 0.5, 0.30, 2), pair(M2, 0, 10, 0.5, 0.26, 2)]
    out = check(tmp_path, sum(pairs[::order], []), passes=True)
    assert out["kit_rules.m2_e_space_um"] == "0.260"


@pytest.mark.parametrize("order", [1, -1])
def test_places_in_either_order(tmp_path, order):
    pairs = [pair(M4, 0, 0, 0.5, 0.20, 2), pair(M4, 0, 10, 0.5, 0.23, 2)]
    out = check(tmp_path, sum(pairs[::order], []), passes=False)
    assert out["kit_rules.m4_e_space_um"] == "0.200" and out["kit_rules.m4_e_under"] == "2"


def test_every_figure_is_printed(tmp_path):
    out = check(tmp_path, tie(0, 0), passes=True)
    for metal in METALS:
        rules = ("br",) if metal == "tm2" else ("e", "f")
        for rule in rules:
            assert out[f"kit_rules.{metal}_{rule}_space_um"] == "none"
            assert out[f"kit_rules.{metal}_{rule}_under"] == "0"
    assert out["kit_rules.breaches"] == "0"


# inputs that cannot be checked

def assert_cannot_run(result, words):
    assert result.returncode not in (0, 1)
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    assert_cannot_run(run(tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_cannot_run(run(path), "cannot read")


def test_truncated_file_fails(tmp_path):
    path = gds(tmp_path, tie(0, 0) + nplus(5, 0, 16, 1))
    path.write_bytes(path.read_bytes()[:-60])
    assert_cannot_run(run(path), "cannot read")


def test_missing_cell_fails(tmp_path):
    assert_cannot_run(run(gds(tmp_path, tie(0, 0)), cell="cumlo_core"), "has no cell cumlo_core")


def test_empty_layout_fails(tmp_path):
    assert_cannot_run(run(gds(tmp_path, [])), "is empty")


def test_interpreter_without_klayout_says_so(tmp_path):
    result = subprocess.run([python(), "-S", str(SCRIPT), str(tmp_path / "any.gds"), "core"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no klayout module" in result.stderr
