import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_study():
    spec = importlib.util.spec_from_file_location("trim_study", ROOT / "study" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load_study()

HIERARCHICAL = """* cells
.subckt latch clk inp inn tail outp outn p q vdd vss
XMin_p p inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMin_q q inn tail vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends latch
.subckt buffer outp outn out outb vdd vss
XMup out outp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
.ends buffer
.subckt trng clk inp inn out outb vdd vss
xlatch clk inp inn tail outp outn p q vdd vss latch
xbuffer outp outn out outb vdd vss buffer
.ends
"""

FLAT = """* extracted
.subckt trng clk inp inn out outb vdd vss
X1 tail inp p vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 q inn tail vss sg13_lv_nmos ad=1.36p pd=8.68u
+ as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
Cw8 clk p 5.8808e-16
.ends trng
"""

UNIT = ["Xtrim0 p vdd tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"]


def body(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start + 1:end]


# insertion

def test_unit_goes_into_the_latch_of_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL)
    changed = trim.insert_devices(netlist.read_text(), "latch", UNIT)
    assert body(changed, "latch")[-1] == UNIT[0]
    assert UNIT[0] not in body(changed, "trng") + body(changed, "buffer")


def test_unit_goes_into_the_flat_extracted_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    changed = trim.insert_devices(netlist.read_text(), "trng", UNIT)
    assert body(changed, "trng")[-1] == UNIT[0]
    assert changed.count("Xtrim0") == 1


def test_missing_subcircuit_is_named():
    with pytest.raises(trim.TrimError, match="no subcircuit latch"):
        trim.insert_devices(FLAT, "latch", UNIT)


def test_subcircuit_without_the_trim_nets_is_refused():
    with pytest.raises(trim.TrimError, match="subcircuit buffer has no net p, q, tail"):
        trim.insert_devices(HIERARCHICAL, "buffer", UNIT)


def test_subcircuit_without_q_is_refused():
    text = FLAT.replace("X3 q inn", "X3 r inn")
    with pytest.raises(trim.TrimError, match="has no net q$"):
        trim.insert_devices(text, "trng", UNIT)


def test_unit_lines_have_the_kit_form():
    lines = trim.device_lines(trim.UNITS["diff030_032"])
    assert lines == ["Xtrim0 p vdd tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                     "Xtrim1 q vdd tail vss sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1"]


def test_varactor_pair_has_its_channel_on_the_trim_net():
    lines = trim.device_lines(trim.UNITS["varpair030_034_vss"])
    assert lines == ["Xtrim0 vss outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                     "Xtrim1 vss outn vss vss sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1"]


def test_two_states_of_a_unit_differ_only_in_their_gates_or_trim_net():
    for first, second in trim.DIFFERENCES.values():
        widths = [device[3] for device in trim.UNITS[first]]
        assert widths == [device[3] for device in trim.UNITS[second]], (first, second)


def test_varactor_needs_the_latch_outputs():
    with pytest.raises(trim.TrimError, match="has no net outp$"):
        trim.insert_devices(FLAT, "trng", trim.device_lines(trim.UNITS["var030_outp_vdd"]))


# offset line

def test_one_offset_line_parses():
    log = "No. of Data Rows : 4245\noffset_mv = -0.254059\nNote: Simulation executed\n"
    assert trim.parse_offset(log, "run.log") == pytest.approx(-0.254059)


@pytest.mark.parametrize("log, message", [
    ("No. of Data Rows : 4245\n", "0 offset_mv lines"),
    ("offset_mv = 1.5\noffset_mv = 1.5\n", "2 offset_mv lines"),
    ("offset_mv = $&offset\n", "cannot read"),
    ("offset_mv = nan\n", "offset_mv is nan"),
    ("offset_mv = 149.998\n", "edge"),
])
def test_bad_offset_lines_raise(log, message):
    with pytest.raises(trim.TrimError, match=message) as caught:
        trim.parse_offset(log, "build/trim_study/p015/extracted/tt/run.log")
    assert "p015/extracted/tt/run.log" in str(caught.value)


# base of a shift

@pytest.mark.parametrize("schematic, extracted", [(0.0, -0.4), (-0.4, 0.0)])
def test_shift_uses_the_base_of_its_view_and_corner(schematic, extracted):
    bases = {("schematic", "tt"): schematic, ("extracted", "tt"): extracted,
             ("schematic", "ff_hot"): 7.0, ("extracted", "ff_hot"): -7.0}
    assert trim.shift_of(-10.0, "schematic", "tt", bases) == pytest.approx(-10.0 - schematic)
    assert trim.shift_of(-10.0, "extracted", "tt", bases) == pytest.approx(-10.0 - extracted)
    assert trim.shift_of(-10.0, "extracted", "ff_hot", bases) == pytest.approx(-3.0)


def test_shift_without_its_base_raises():
    with pytest.raises(trim.TrimError, match="no base offset for extracted at ss_cold"):
        trim.shift_of(1.0, "extracted", "ss_cold", {("schematic", "ss_cold"): 0.0})


@pytest.mark.parametrize("first, second", [(0.5, -0.5), (-0.5, 0.5)])
def test_bases_are_read_from_the_folder_of_their_view_and_corner(tmp_path, monkeypatch, first, second):
    monkeypatch.setattr(trim, "WORK", tmp_path)
    expected = {}
    for number, (view, corner) in enumerate((view, corner) for view in trim.VIEWS for corner in trim.CORNERS):
        value = (first if view == "schematic" else second) + number
        folder = tmp_path / f"base_{view}" / "spec" / "resolve" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {value}\n")
        expected[(view, corner)] = value
    assert trim.read_bases() == pytest.approx(expected)


# coarse reach and steps

def test_reach_is_half_the_sum_of_the_step_sizes():
    assert trim.coarse_reach([-25.0, -26.6, -53.0, -112.0]) == pytest.approx(108.3)
    assert trim.coarse_reach([10.0, -10.0]) == pytest.approx(10.0)
    assert trim.coarse_reach([]) == 0


def test_steps_are_differences_of_their_two_units_in_the_same_view_and_corner():
    rows = [{"unit": "coarse060", "view": "schematic", "corner": "tt", "shift_mv": -26.0},
            {"unit": "coarse060_swapped", "view": "schematic", "corner": "tt", "shift_mv": 26.5},
            {"unit": "coarse060", "view": "extracted", "corner": "tt", "shift_mv": -28.0},
            {"unit": "var030_outp_vdd", "view": "schematic", "corner": "tt", "shift_mv": 1.0}]
    shifts = trim.shift_table(rows)
    assert shifts[("coarse060 step", "schematic", "tt")] == pytest.approx(-52.5)
    assert ("coarse060 step", "extracted", "tt") not in shifts
    assert ("var030_outp step", "schematic", "tt") not in shifts
