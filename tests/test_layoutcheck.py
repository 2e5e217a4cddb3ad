import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from morsel_latch import tech
from morsel_latch.layoutcheck import (
    LayoutCheckError,
    check_guard_rings,
    check_latchup,
    check_wide_metal,
    main,
    read_layout,
)

ROOT = Path(__file__).resolve().parent.parent
DRAW = ROOT / "tests" / "cases" / "layout_checks" / "draw.py"
TRNG = ROOT / "build" / "gds" / "trng.gds"
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("layout_check_cases", DRAW)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write_all(tmp_path_factory.mktemp("layout_checks"))


def violations(check, path):
    return check(read_layout(path)).violations


def trng_path():
    if not TRNG.is_file():
        pytest.fail(f"{TRNG} is missing; make builds it")
    return TRNG


# kit deck

def kit_markers(gds, table, directory):
    """Runs the kit's own deck on gds with only table enabled; returns rule -> marker boxes (um)."""
    deck = KIT_DRC / "ihp-sg13g2.drc"
    if not deck.is_file():
        pytest.fail(f"the kit deck {deck} is missing, so the kit comparison cannot run")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the kit comparison cannot run")
    report = directory / f"{gds.stem}.{table}.lyrdb"
    switches = {
        "input": gds,
        "report": report,
        "log": directory / f"{gds.stem}.{table}.log",
        "tables": table,
        "run_mode": "flat",
        "threads": 1,
        "no_feol": "true",
        "no_beol": "true",
        "no_offgrid": "true",
        "no_angle": "true",
        "no_pin": "true",
        "no_forbidden": "true",
    }
    command = ["klayout", "-b", "-r", str(deck)]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(command, capture_output=True, text=True, timeout=300, env=env)
    assert run.returncode == 0, f"kit deck failed on {gds.name}:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}"

    database = rdb.ReportDatabase("kit")
    database.load(str(report))
    markers = {category.name(): [] for category in database.each_category()}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            if value.is_polygon():
                markers[rule].append(value.polygon().bbox())
            elif value.is_edge_pair():
                markers[rule].append(value.edge_pair().bbox())
            elif value.is_box():
                markers[rule].append(value.box())
            else:
                pytest.fail(f"kit marker of {rule} in {report} is neither a polygon, an edge pair nor a box")
    return markers


def assert_same_place(violation, boxes):
    place = db.DPoint(violation.x, violation.y)
    assert any(box.enlarged(0.005, 0.005).contains(place) for box in boxes), \
        f"{violation} is not at a kit marker {boxes}"


def assert_agrees_with_kit(gds, table, rule, check, flagged, directory):
    markers = kit_markers(gds, table, directory)
    assert rule in markers, f"the kit deck did not run {rule} on {gds.name}"
    ours = [violation for violation in violations(check, gds) if violation.check == rule]
    if not flagged:
        assert markers[rule] == [] and ours == []
        return
    assert len(markers[rule]) == 1 and len(ours) == 1
    assert_same_place(ours[0], markers[rule])


# LU.b

def test_n_plus_within_the_tie_distance_passes(cases):
    assert violations(check_latchup, cases["lu_inside"]) == []


@pytest.mark.parametrize("case, distance, x", [("lu_past", 20.25, 20.25), ("lu_straddle", 20.1, 20.1)])
def test_n_plus_past_the_tie_distance_fails_with_its_distance(cases, case, distance, x):
    (violation,) = violations(check_latchup, cases[case])
    assert violation.check == "LU.b" and violation.layer == "Activ"
    assert violation.value == pytest.approx(distance, abs=0.003)
    assert violation.limit == tech.LATCHUP_TIE_DISTANCE
    assert violation.x == pytest.approx(x, abs=0.003)
    assert 0 <= violation.y <= 0.5
    assert f"N+ {distance:.3f} um from the nearest substrate tie, limit 20.000 um" in str(violation)


@pytest.mark.parametrize("case", ["lu_two_ties_pass", "lu_two_ties_pass_mirrored"])
def test_the_nearer_of_two_ties_counts_in_either_order(cases, case):
    assert violations(check_latchup, cases[case]) == []


@pytest.mark.parametrize("case, x", [("lu_two_ties_fail", 0.3), ("lu_two_ties_fail_mirrored", 0.0)])
def test_distance_is_to_the_nearer_tie_from_the_farthest_point(cases, case, x):
    (violation,) = violations(check_latchup, cases[case])
    assert violation.value == pytest.approx(20.2, abs=0.003)
    assert violation.x == pytest.approx(x, abs=0.003)


def test_a_tie_without_contact_is_no_tie(cases):
    (violation,) = violations(check_latchup, cases["lu_uncontacted_tie"])
    assert "no contacted substrate tie" in violation.detail


def test_no_tie_at_all_is_a_violation(cases):
    (violation,) = violations(check_latchup, cases["lu_no_tie"])
    assert violation.value == float("inf")


def test_latchup_without_its_layers_cannot_run(cases):
    with pytest.raises(LayoutCheckError, match="LU.b cannot run.*Activ"):
        check_latchup(read_layout(cases["m1_wide_fail"]))


@pytest.mark.parametrize("case, flagged", [("lu_inside", False), ("lu_past", True)])
def test_latchup_agrees_with_the_kit_deck(cases, tmp_path, case, flagged):
    assert_agrees_with_kit(cases[case], "latchup", "LU.b", check_latchup, flagged, tmp_path)


def test_straddling_n_plus_fails_here_but_passes_the_kit_deck(cases, tmp_path):
    # The kit flags an N+ polygon only when all of it is out of reach. We
    # follow the rule text ("any portion").
    markers = kit_markers(cases["lu_straddle"], "latchup", tmp_path)
    assert markers["LU.b"] == []
    assert len(violations(check_latchup, cases["lu_straddle"])) == 1


# wide-metal spacing

@pytest.mark.parametrize("case, rule, space", [
    ("m1_wide_fail", "M1.e", 0.219),
    ("m1_huge_fail", "M1.f", 0.599),
    ("m2_wide_fail", "M2.e", 0.239),
    ("tm2_fail", "TM2.bR", 4.99),
])
def test_space_below_the_wide_rule_fails(cases, case, rule, space):
    (violation,) = violations(check_wide_metal, cases[case])
    assert violation.check == rule
    assert violation.value == pytest.approx(space)
    assert f"space {space:.3f} um" in str(violation)


@pytest.mark.parametrize("case", [
    "m1_wide_pass", "m1_narrow", "m1_at_width", "m1_short_run", "m1_huge_pass", "m2_wide_pass", "m2_narrow", "tm2_pass",
])
def test_space_at_or_above_the_wide_rule_or_beside_a_narrow_line_passes(cases, case):
    assert violations(check_wide_metal, cases[case]) == []


def test_limits_and_layers_of_the_wide_rules(cases):
    checks = {
        "m1_wide_fail": ("Metal1", 0.22),
        "m1_huge_fail": ("Metal1", 0.60),
        "m2_wide_fail": ("Metal2", 0.24),
        "tm2_fail": ("TopMetal2", 5.0),
    }
    for case, (layer, limit) in checks.items():
        (violation,) = violations(check_wide_metal, cases[case])
        assert (violation.layer, violation.limit) == (layer, limit)


@pytest.mark.parametrize("case, x", [("m1_two_sides", -0.1095), ("m1_two_sides_mirrored", 0.4195)])
def test_each_side_of_a_wide_line_is_judged_on_its_own(cases, case, x):
    (violation,) = violations(check_wide_metal, cases[case])
    assert violation.value == pytest.approx(0.219)
    assert violation.x == pytest.approx(x, abs=0.001)


def test_wide_metal_on_a_layout_without_metal_cannot_run(cases):
    with pytest.raises(LayoutCheckError, match="wide-metal spacing cannot run"):
        check_wide_metal(read_layout(cases["lu_inside"]))


@pytest.mark.parametrize("table, rule, case, flagged", [
    ("metal1", "M1.e", "m1_wide_fail", True),
    ("metal1", "M1.e", "m1_wide_pass", False),
    ("metal1", "M1.e", "m1_narrow", False),
    ("metal1", "M1.e", "m1_at_width", False),
    ("metal1", "M1.e", "m1_short_run", False),
    ("metal1", "M1.f", "m1_huge_fail", True),
    ("metal1", "M1.f", "m1_huge_pass", False),
    ("metaln", "M2.e", "m2_wide_fail", True),
    ("metaln", "M2.e", "m2_wide_pass", False),
    ("metaln", "M2.e", "m2_narrow", False),
    ("topmetal2", "TM2.bR", "tm2_fail", True),
    ("topmetal2", "TM2.bR", "tm2_pass", False),
])
def test_wide_metal_agrees_with_the_kit_deck(cases, tmp_path, table, rule, case, flagged):
    assert_agrees_with_kit(cases[case], table, rule, check_wide_metal, flagged, tmp_path)


# guard rings

@pytest.mark.parametrize("case", ["ring_p_closed", "ring_n_closed", "ring_n_bar"])
def test_device_inside_a_closed_labelled_ring_passes(cases, case):
    assert violations(check_guard_rings, cases[case]) == []


@pytest.mark.parametrize("case, reason", [
    ("ring_p_gap", "not inside a closed substrate guard ring"),
    ("ring_p_unlabelled", "carries no label, not vss"),
    ("ring_p_wrong_net", "carries vdd, not vss"),
    ("ring_p_outside", "not inside a closed substrate guard ring"),
    ("ring_n_gap", "not inside a closed n-well guard ring"),
    ("ring_n_unlabelled", "carries no label, not vdd"),
    ("ring_n_wrong_net", "carries vss, not vdd"),
    ("ring_n_outside", "not inside a closed n-well guard ring"),
])
def test_ring_that_is_open_unlabelled_or_away_fails(cases, case, reason):
    (violation,) = violations(check_guard_rings, cases[case])
    assert "guard ring" in str(violation)
    assert reason in violation.detail


def test_gap_case_cuts_the_ring_by_one_grid_step(cases):
    flat = read_layout(cases["ring_p_gap"])
    activ = flat.region(tech.ACTIV)
    ring = activ.interacting(db.Region(db.Box(-3300, -3300, -3000, 3300)))
    assert ring.count() == 1 and next(ring.each()).holes() == 0
    closed = ring + db.Region(db.Box(0, -3300, flat.units(tech.GRID), -3000))
    assert next(closed.merged().each()).holes() == 1


# trng cell

def trng_with(edit, tmp_path):
    flat = read_layout(trng_path())
    edit(flat.layout)
    path = tmp_path / "trng_edited.gds"
    flat.layout.write(str(path))
    return path


def cut_substrate_ring(layout):
    cell = layout.cell("ptap_ring")
    shapes = cell.shapes(layout.find_layer(*tech.ACTIV))
    ring = db.Region(shapes).merged()
    box = ring.bbox()
    step = round(tech.GRID / layout.dbu)
    gap = db.Box(box.left - step, box.center().y, box.left + 1000, box.center().y + step)
    shapes.clear()
    shapes.insert(ring - db.Region(gap))


def drop_vdd_label(layout):
    for cell in layout.each_cell():
        shapes = cell.shapes(layout.find_layer(*tech.METAL1_TEXT))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "vdd":
                shapes.erase(shape)


def test_trng_passes_every_check():
    flat = read_layout(trng_path())
    for check in (check_latchup, check_wide_metal, check_guard_rings):
        result = check(flat)
        assert result.violations == [], "\n".join(str(violation) for violation in result.violations)
    assert "34 nmos gates" in " ".join(check_guard_rings(flat).notes)


def test_trng_with_a_cut_substrate_ring_fails(tmp_path):
    result = check_guard_rings(read_layout(trng_with(cut_substrate_ring, tmp_path)))
    assert result.violations
    assert all("not inside a closed substrate guard ring" in str(violation) for violation in result.violations)
    assert {violation.detail.split()[0] for violation in result.violations} == {"nmos"}


def test_trng_without_the_vdd_label_fails(tmp_path):
    result = check_guard_rings(read_layout(trng_with(drop_vdd_label, tmp_path)))
    assert result.violations
    assert all("n-well guard ring whose Metal1 carries no label" in str(violation) for violation in result.violations)


# files and the command line

def test_missing_file_cannot_be_checked(tmp_path):
    with pytest.raises(LayoutCheckError, match="no such file"):
        read_layout(tmp_path / "absent.gds")


def test_file_without_a_cell_cannot_be_checked(cases):
    with pytest.raises(LayoutCheckError, match="no top cell"):
        read_layout(cases["no_cell"])


@pytest.mark.parametrize("content", [b"", b"this is not a layout\n" * 20, "half"])
def test_garbled_file_cannot_be_checked(cases, tmp_path, content):
    if content == "half":
        data = cases["lu_inside"].read_bytes()
        content = data[: len(data) // 2]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(LayoutCheckError, match="not readable as a layout"):
        read_layout(path)


def test_two_top_cells_need_a_name(cases):
    with pytest.raises(LayoutCheckError, match="2 top cells"):
        read_layout(cases["two_tops"])
    assert read_layout(cases["two_tops"], top="other").cell.name == "other"
    with pytest.raises(LayoutCheckError, match="no cell named absent"):
        read_layout(cases["two_tops"], top="absent")


def test_layout_of_another_kit_cannot_be_checked(cases):
    flat = read_layout(cases["nokit"])
    for check in (check_latchup, check_wide_metal, check_guard_rings):
        with pytest.raises(LayoutCheckError, match="cannot run"):
            check(flat)


def test_command_line_prints_violations_and_count(cases, capsys):
    assert main([str(cases["ring_p_gap"])]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "1 violation"
    assert lines[-2].startswith("guard ring GatPoly at (0.000, 0.000): nmos gate")


def test_command_line_fails_on_a_file_it_cannot_check(cases, tmp_path, capsys):
    assert main([str(cases["ring_p_closed"])]) == 0
    assert main([str(cases["ring_p_closed"]), str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert "absent.gds: no such file" in captured.err
    assert captured.out.splitlines()[-1] == "0 violations, 1 file not checked"
    assert main([str(cases["m1_wide_fail"])]) == 2


def test_module_runs_on_trng():
    run = subprocess.run([sys.executable, "-m", "morsel_latch.layoutcheck", str(trng_path())],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "0 violations"
