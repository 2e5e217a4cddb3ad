import re
import subprocess
from pathlib import Path

import pytest

from morsel_latch.extracted import ExtractionError, devices, imbalance, net_capacitance
from tests.layout_helpers import ROOT, extract

CASES = Path(__file__).parent / "cases" / "extracted"
LIMIT = 100e-18
EXTRACTED = ROOT / "build" / "extracted" / "trng.spice"


def test_balance_just_inside_the_limit():
    totals = net_capacitance(CASES / "q_just_inside.spice")
    assert imbalance(totals, "p", "q", LIMIT) == pytest.approx(-99e-18)


@pytest.mark.parametrize("case", ["p_just_past", "q_just_past"])
def test_balance_just_past_the_limit_either_way(case):
    totals = net_capacitance(CASES / f"{case}.spice")
    with pytest.raises(ExtractionError, match="more than 100 aF"):
        imbalance(totals, "p", "q", LIMIT)


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read the value 'one'"),
    ("no_caps", "no capacitor found"),
    ("absent", "no extracted netlist"),
])
def test_bad_extractions_fail(case, message):
    with pytest.raises(ExtractionError, match=message):
        net_capacitance(CASES / f"{case}.spice")


def test_missing_net_fails():
    totals = net_capacitance(CASES / "q_just_inside.spice")
    with pytest.raises(ExtractionError, match="net outp has no capacitance"):
        imbalance(totals, "outp", "outn", LIMIT)


@pytest.fixture(scope="module")
def extracted():
    extract()
    return net_capacitance(EXTRACTED)


@pytest.mark.parametrize("first, second", [("p", "q"), ("outp", "outn")])
def test_mirrored_latch_nodes_carry_equal_capacitance(extracted, first, second):
    imbalance(extracted, first, second, LIMIT)


def resolve_figures(config, out):
    result = subprocess.run(["signoff", "sim", config, "resolve", "--corner", "tt", "--out", out],
                            cwd=ROOT, capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith("resolve tt:")), None)
    assert line, result.stdout + result.stderr
    offset = float(re.search(r"offset_mv=(-?[\d.e+-]+)", line).group(1))
    times = [float(v) for v in re.search(r"t_resolve_ns=([\d.e+-]+(?:\.\.[\d.e+-]+)?)", line).group(1).split("..")]
    return offset, times


@pytest.mark.slow
def test_thirty_attofarads_on_p_moves_the_balance_and_keeps_the_row(extracted):
    """Design review finding 4: the bench trims its +-1 mV to the balance point."""
    copy = ROOT / "build" / "finding4" / "trng.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    text = EXTRACTED.read_text()
    assert "\n.ends" in text
    copy.write_text(text.replace("\n.ends", "\nCfinding4 p vss 30a\n.ends", 1))
    base, base_times = resolve_figures("signoff/trng.toml", "build/finding4/base")
    moved, times = resolve_figures("tests/cases/finding4/trng.toml", "build/finding4/sim")
    assert max(times) <= 1.0 and max(base_times) <= 1.0
    # hand bound: 30 aF more on p slows its discharge by dC/C, which the pair cancels with
    # dC/C / (gm/Id) at the input; gm/Id is about 3 with the gates at vdd (doc/hand_checks.rst)
    bound = 1e3 * 30e-18 / extracted["p"] / 3
    shift = moved - base
    assert 0 < shift < 2 * bound


@pytest.mark.parametrize("text, value", [("30a", 30e-18), ("1.2fF", 1.2e-15), ("2.5e-15", 2.5e-15), ("0.1p", 1e-13)])
def test_capacitance_units(text, value):
    from morsel_latch.extracted import farads
    assert farads(text, "here") == pytest.approx(value)


def test_capacitance_unknown_unit_fails():
    from morsel_latch.extracted import farads
    with pytest.raises(ExtractionError, match="unknown unit 'q'"):
        farads("3q", "here")


def test_devices_read_with_their_parameters(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b c vss\nX0 a b c vss sg13_lv_nmos ad=0.76p pd=4.38u\n+ as=1.36p ps=8.68u w=4u l=0.13u\n"
                    "C0 a vss 1f\n.ends\n")
    (name, nets, parameters), = devices(path)
    assert (name, nets) == ("X0", ["a", "b", "c", "vss", "sg13_lv_nmos"])
    assert parameters["ad"] == pytest.approx(0.76e-12) and parameters["ps"] == pytest.approx(8.68e-6)


@pytest.mark.parametrize("text, message", [
    (".subckt cell a vss\nC0 a vss 1f\n.ends\n", "no device"),
    ("X0 a b c vss sg13_lv_nmos w=4q l=0.13u\n", "unknown unit"),
])
def test_devices_of_a_garbled_or_empty_netlist_fail(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        devices(path)
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        devices(tmp_path / "absent.spice")
