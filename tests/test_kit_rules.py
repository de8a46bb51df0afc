import importlib.util
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV, PSD, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}
FIGURES = ["lu_b_violations", "lu_b_worst_um", "wide_space_violations"] + [f"wide_space_{short}_violations" for short in METALS]


def draw(path, shapes, cell="lna_core"):
    """Write boxes, given as (layer, (left, bottom, right, top)) in um, into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


def measure(path, *arguments):
    code, figures, errors = run(path, *arguments)
    assert code in (0, 1), errors
    assert set(FIGURES) <= set(figures), (figures, errors)
    return code, figures, errors


def kit_rules():
    spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LU.b
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.5, -0.5, 2.5, 2.5))]


def nplus_at(distance, below=0.5):
    """A 0.5 um N+ Activ square whose far edge lies the given distance to the right of TIE."""
    return (ACTIV, (1.5 + distance, below, 2 + distance, below + 0.5))


@pytest.mark.parametrize("distance, code", [(25, 1), (15, 0), (20.5, 1), (19.5, 0)])
def test_lu_b_distance(tmp_path, distance, code):
    result, figures, errors = measure(draw(tmp_path / "lu.gds", TIE + [nplus_at(distance)]))
    assert result == code, errors
    assert figures["lu_b_violations"] == (1 if code else 0)
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.02)
    assert figures["wide_space_violations"] == 0
    if code:
        assert re.search(r"violation: LU\.b on N\+ Activ.* is 2\d\.\d{3} um", errors), errors


@pytest.mark.parametrize("near_first", [True, False])
def test_lu_b_worst_is_largest(tmp_path, near_first):
    near = (ACTIV, (-23, 0.5, -22.5, 1))
    far = nplus_at(28)
    areas = [near, far] if near_first else [far, near]
    code, figures, errors = measure(draw(tmp_path / "two.gds", TIE + areas))
    assert code == 1
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(28, abs=0.02)
    distances = sorted(float(value) for value in re.findall(r"is (\d+\.\d+) um from", errors))
    assert distances == pytest.approx([23, 28], abs=0.02), errors


def test_lu_b_every_part_of_a_long_area(tmp_path):
    # the kit's deck passes this strip, since its near end lies 8 um from the tie
    strip = (ACTIV, (10, 0.5, 30, 1.5))
    code, figures, errors = measure(draw(tmp_path / "strip.gds", TIE + [strip]))
    assert code == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(28, abs=0.02)


def test_lu_b_diagonal_is_euclidean(tmp_path):
    corner = (ACTIV, (2 + 14, 2 + 14, 2 + 14.5, 2 + 14.5))
    code, figures, errors = measure(draw(tmp_path / "diagonal.gds", TIE + [corner]))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(14.5 * math.sqrt(2), abs=0.02)


def test_lu_b_wells(tmp_path):
    # N+ in NWell is an ntap, not checked; pSD Activ in NWell or under PWell:block is no tie
    far_ntap = [(ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2))]
    false_ties = [(ACTIV, (20, 0, 21, 1)), (PSD, (19.5, -0.5, 21.5, 1.5)), (NWELL, (19, -1, 22, 2)),
                  (ACTIV, (20, 3, 21, 4)), (PSD, (19.5, 2.5, 21.5, 4.5)), (PWELL_BLOCK, (19, 2, 22, 5))]
    code, figures, errors = measure(draw(tmp_path / "wells.gds", TIE + far_ntap + false_ties + [nplus_at(25)]))
    assert code == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25, abs=0.02)


def test_lu_b_without_ties(tmp_path):
    code, figures, errors = measure(draw(tmp_path / "bare.gds", [nplus_at(5)]))
    assert code == 1
    assert figures["lu_b_violations"] == 1
    assert math.isinf(figures["lu_b_worst_um"])
    assert "no pSD Activ tie" in errors


def test_lu_b_no_nplus_is_noted(tmp_path):
    code, figures, errors = measure(draw(tmp_path / "metal.gds", [(METALS["m1"], (0, 0, 1, 1))]))
    assert code == 0
    assert figures["lu_b_violations"] == 0 and figures["lu_b_worst_um"] == 0
    assert "note: LU.b: no Activ" in errors


def test_lu_b_only_ties_is_noted(tmp_path):
    code, figures, errors = measure(draw(tmp_path / "ties.gds", TIE))
    assert code == 0
    assert "note: LU.b: no N+ Activ" in errors


def test_lu_b_flattens_instances(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    child = layout.create_cell("nplus")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 0.5, 0.5))
    for layer, box in TIE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(26.5, 0.5))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    code, figures, errors = measure(path)
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25, abs=0.02)

    code, figures, errors = measure(path, "--cell", "nplus")
    assert code == 1
    assert "no pSD Activ tie" in errors and math.isinf(figures["lu_b_worst_um"])


# wide-metal spacing: (short name, wider than, run above, least space)
E_RULES = [("m1", 0.3, 1.0, 0.22)] + [(short, 0.39, 1.0, 0.24) for short in ("m2", "m3", "m4", "m5")]
F_RULES = [("m1", 10.0, 10.0, 0.6), ("m4", 10.0, 10.0, 0.6)]
TM2_RULE = [("tm2", 5.0, 50.0, 5.0)]
ALL_RULES = E_RULES + F_RULES + TM2_RULE


def pair(short, width, run, space, narrow=0.3):
    """A line of the given width and a narrow neighbor beside it over the given run."""
    layer = METALS[short]
    length = 1.2 * run + 2
    return [(layer, (0, 0, width, length)), (layer, (width + space, 1, width + space + narrow, 1 + run))]


def rule_id(rule):
    return f"{rule[0]}-{rule[1]:g}"


def check_space(path, short, count):
    code, figures, errors = measure(path)
    assert figures["wide_space_violations"] == count, errors
    for other in METALS:
        assert figures[f"wide_space_{other}_violations"] == (count if other == short else 0), (other, errors)
    assert figures["lu_b_violations"] == 0
    assert code == (1 if count else 0), errors
    return errors


@pytest.mark.parametrize("rule", ALL_RULES, ids=rule_id)
def test_space_just_under(tmp_path, rule):
    short, width, run, space = rule
    errors = check_space(draw(tmp_path / "under.gds", pair(short, width + 0.01, run + 0.1, space - 0.01)), short, 1)
    name = "TopMetal2" if short == "tm2" else f"Metal{short[1]}"
    assert re.search(rf"violation: \w+\.\w+ on {name}: space {space - 0.01:.3f} um under {space:g} um", errors), errors


@pytest.mark.parametrize("rule", ALL_RULES, ids=rule_id)
def test_space_just_over(tmp_path, rule):
    short, width, run, space = rule
    check_space(draw(tmp_path / "over.gds", pair(short, width + 0.01, run + 0.1, space + 0.01)), short, 0)
    check_space(draw(tmp_path / "at.gds", pair(short, width + 0.01, run + 0.1, space)), short, 0)


@pytest.mark.parametrize("rule", ALL_RULES, ids=rule_id)
def test_space_short_run(tmp_path, rule):
    short, width, run, space = rule
    check_space(draw(tmp_path / "short.gds", pair(short, width + 0.01, run - 0.1, space - 0.01)), short, 0)
    check_space(draw(tmp_path / "exact.gds", pair(short, width + 0.01, run, space - 0.01)), short, 0)


@pytest.mark.parametrize("rule", ALL_RULES, ids=rule_id)
def test_space_narrow_line(tmp_path, rule):
    short, width, run, space = rule
    check_space(draw(tmp_path / "narrow.gds", pair(short, width, run + 0.1, space - 0.01)), short, 0)
    check_space(draw(tmp_path / "thinner.gds", pair(short, width - 0.01, run + 0.1, space - 0.01)), short, 0)


def test_space_two_wide_lines_count_once(tmp_path):
    layer = METALS["m2"]
    shapes = [(layer, (0, 0, 0.5, 3)), (layer, (0.7, 0, 1.2, 3))]
    errors = check_space(draw(tmp_path / "both.gds", shapes), "m2", 1)
    assert "space 0.200 um" in errors


def test_space_one_polygon(tmp_path):
    # a wide line with a narrow branch and an L corner, drawn as overlapping boxes
    layer = METALS["m1"]
    shapes = [(layer, (0, 0, 0.5, 3)), (layer, (0.5, 1, 3, 1.2)), (layer, (0, 0, 3, 0.5))]
    check_space(draw(tmp_path / "branch.gds", shapes), "m1", 0)


def test_space_notch(tmp_path):
    # a 0.2 um notch, 2.5 um deep, between two wide arms of one polygon
    layer = METALS["m1"]
    shapes = [(layer, (0, 0, 0.5, 3)), (layer, (0, 0, 1.5, 0.5)), (layer, (0.7, 0, 1.5, 3))]
    check_space(draw(tmp_path / "notch.gds", shapes), "m1", 1)


def test_space_both_rules_on_a_wide_gap(tmp_path):
    # a 0.2 um gap beside a 10 um line over 11 um breaks M1.e and M1.f alike
    errors = check_space(draw(tmp_path / "ef.gds", pair("m1", 10.2, 11, 0.2)), "m1", 2)
    assert "M1.e on Metal1" in errors and "M1.f on Metal1" in errors


def test_space_no_metal_is_noted(tmp_path):
    code, figures, errors = measure(draw(tmp_path / "feol.gds", TIE + [nplus_at(5)]))
    assert code == 0
    assert "note: wide-metal spacing: no shapes on any of Metal1" in errors


# unusable input
def test_missing_gds(tmp_path):
    code, figures, errors = run(tmp_path / "absent.gds")
    assert code == 2 and not figures
    assert "no such file" in errors


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(5).randbytes(4096))
    code, figures, errors = run(path)
    assert code == 2 and not figures


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path / "whole.gds", TIE + [nplus_at(5)]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, figures, errors = run(path)
    assert code == 2 and not figures


def test_wrong_top_cell(tmp_path):
    path = draw(tmp_path / "other.gds", TIE + [nplus_at(5)], cell="other")
    code, figures, errors = run(path, "--cell", "lna_core")
    assert code == 2 and not figures
    assert "no cell named lna_core" in errors


def test_empty_gds(tmp_path):
    code, figures, errors = run(draw(tmp_path / "empty.gds", []))
    assert code == 2 and not figures


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METALS["m1"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    code, figures, errors = run(path)
    assert code == 2 and "several top cells" in errors
    code, figures, errors = run(path, "--cell", "second")
    assert code == 0


def test_bad_usage():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2


def test_functions_directly(tmp_path):
    module = kit_rules()
    path = draw(tmp_path / "direct.gds", TIE + [nplus_at(25)] + pair("m3", 0.4, 1.1, 0.23))
    layout, cell = module.load(path)
    count, worst, messages, notes = module.lu_b(layout, cell)
    assert (count, round(worst, 1)) == (1, 25.0)
    counts, messages, notes = module.wide_space(layout, cell)
    assert counts == {"m1": 0, "m2": 0, "m3": 1, "m4": 0, "m5": 0, "tm2": 0}
    with pytest.raises(module.Unusable):
        module.load(path, "absent")
