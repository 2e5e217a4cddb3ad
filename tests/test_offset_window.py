"""The bisection of the offset bench (xschem/tb_offset.sch) on a stand-in comparator.

The control script is taken from the schematic as it stands and run on a deck whose device under test is a
behavioural comparator with a known offset, so that the search, its window and the error at the window's edge
are checked without the cell. The stand-in lives in this test only.
"""

import re
import subprocess

import pytest

from tests.layout_helpers import ROOT

SCHEMATIC = ROOT / "xschem" / "tb_offset.sch"

DECK = """* stand-in for the offset bench: a comparator with an offset of vos
.param vdd=1.2 vos={vos}
Vinp inp 0 pwl(0 {{vdd+dpre/2}} 12.5n {{vdd+dpre/2}} 12.52n {{vdd+dtest/2}})
Vinn inn 0 pwl(0 {{vdd-dpre/2}} 12.5n {{vdd-dpre/2}} 12.52n {{vdd-dtest/2}})
Bout out 0 V = (V(inp) - V(inn) > vos) ? vdd : 0
{control}
.end
"""


def control_script():
    match = re.search(r'name=control only_toplevel=true value="(.*?)"\}', SCHEMATIC.read_text(), re.S)
    assert match, f"no control block in {SCHEMATIC}"
    return match.group(1).replace("\\{", "{").replace("\\}", "}")


def run_search(tmp_path, vos):
    deck = tmp_path / "offset.sp"
    deck.write_text(DECK.format(vos=vos, control=control_script()))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


@pytest.mark.parametrize("vos", [0.05, -0.15, 0.1995, -0.1995])
def test_offset_inside_the_window_is_found(tmp_path, vos):
    """Either sign, and just inside the 200 mV window: the offset to the bisection's 0.1 mV."""
    out = run_search(tmp_path, vos)
    match = re.search(r"^offset_mv = (\S+)", out, re.M)
    assert match, out[-2000:]
    assert float(match.group(1)) == pytest.approx(vos * 1e3, abs=0.1)
    assert "error:" not in out


@pytest.mark.parametrize("vos", [0.2001, -0.2001, 0.35])
def test_offset_past_the_window_gives_no_figure(tmp_path, vos):
    """Just past the window on either side, and far past it: an error, and no offset_mv to read."""
    out = run_search(tmp_path, vos)
    assert "error: the flip point lies at the edge of the search window" in out
    assert "offset_mv" not in out
