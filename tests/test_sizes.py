from pathlib import Path

import pytest

from morsel_latch.sizes import SizeError, length_um, read_netlist

CASES = Path(__file__).parent / "cases" / "sizes"


def test_reads_sizes_in_every_unit_form():
    sizes = read_netlist(CASES / "good.spice")
    assert sizes[("latch", "Min_p")].w == 8.0
    assert sizes[("latch", "Min_q")].w == 8.0
    assert sizes[("latch", "Min_q")].l == 0.5
    assert sizes[("latch", "Min_p")].ng == 4
    pre = sizes[("latch", "Mpre_p")]
    assert (pre.kind, pre.w, pre.l, pre.nets) == ("pmos", 0.5, 0.13, ("p", "clk", "vdd", "vdd"))


def test_missing_instance_names_what_was_found():
    sizes = read_netlist(CASES / "good.spice")
    with pytest.raises(SizeError, match="no instance Mtail in subcircuit latch.*Min_p"):
        sizes[("latch", "Mtail")]


@pytest.mark.parametrize("case, message", [
    ("garbled_value", "cannot read the value 'u8'"),
    ("unknown_unit", "unknown unit 'q'"),
    ("missing_length", "no l= on the instance"),
    ("multiplier", "m=2"),
    ("garbled_fingers", "cannot read ng or m"),
    ("three_nets", "needs four nets"),
    ("empty", "no sg13_lv_nmos or sg13_lv_pmos instance"),
])
def test_bad_netlists_stop_with_a_clear_error(case, message):
    with pytest.raises(SizeError, match=message):
        read_netlist(CASES / f"{case}.spice")


def test_missing_netlist_fails():
    with pytest.raises(SizeError, match="no netlist"):
        read_netlist(CASES / "absent.spice")


@pytest.mark.parametrize("text, value", [("4u", 4.0), ("0.5e-6", 0.5), ("130n", 0.13), ("1m", 1000.0), ("2", 2e6)])
def test_length_units(text, value):
    assert length_um(text, "here") == pytest.approx(value)
