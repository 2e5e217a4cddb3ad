"""Hand check of the trim steps and range at tt against the extracted sweep record (doc/hand_checks.rst)."""

import os
import subprocess
from pathlib import Path

import pytest

from morsel_latch.sizes import read_netlist
from tests.layout_helpers import NETLIST
from tests.test_hand_resolve import hand_point

CASE = Path(__file__).parent / "cases" / "trim"
RECORD = CASE / "sweep.txt"
# extracted wiring on each latch output with the array (doc/trim.rst)
WIRING = 10.8e-15


def ngspice(deck):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASE, env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("pair", "inverted", "depleted"):
            values[words[0]] = float(words[1])
    assert set(values) == {"pair", "inverted", "depleted"}, result.stdout[-2000:]
    return values


def record(corner="tt"):
    """Flip points of the coarse codes and of the fine codes at the balance coarse code, from the sweep record."""
    if not RECORD.is_file():
        raise FileNotFoundError(f"{RECORD} is missing; study/trim_sweep.py record writes it")
    lines = RECORD.read_text().splitlines()
    start = lines.index(next(l for l in lines if l.startswith(f"corner {corner} ")))
    rows = {}
    for line in lines[start + 1:]:
        if line.startswith("corner "):
            break
        words = line.split()
        rows.setdefault(words[0], words[1:])
    return [float(v) for v in rows["coarse_flip_mv"]], [float(v) for v in rows["fine_flip_mv"]]


def sizes():
    devices = read_netlist(NETLIST)
    pair = devices[("latch", "Min_p")].w
    coarse = [devices[("trim", f"Mc{k}_p")].w for k in range(4)]
    fine_step = devices[("trim", "Mf0_n")].w - devices[("trim", "Mf0_p")].w
    return pair, coarse, fine_step


def test_coarse_steps_follow_the_width_ratio():
    """A conducting finger of width w is a slice of the input pair, so a complementary pair moves the balance by
    about 2 w / W of the pair's I/gm."""
    pair, coarse, _ = sizes()
    ratio = ngspice("hand.sp")["pair"]
    flips, _ = record()
    for k, width in enumerate(coarse):
        measured = flips[0] - flips[2 ** k]
        hand = 2 * width / pair * ratio * 1e3
        assert 0.5 < measured / hand < 2.0, f"bit {k}: {measured:.2f} mV measured, {hand:.2f} mV by hand"


def test_the_reach_follows_the_width_ratio():
    """Half the coarse bank each way from the middle, plus half the fine span, by hand from the coarse widths."""
    pair, coarse, _ = sizes()
    ratio = ngspice("hand.sp")["pair"]
    flips, fine = record()
    hand = sum(2 * width / pair * ratio * 1e3 for width in coarse) / 2
    measured = (flips[0] - flips[-1]) / 2
    assert 0.5 < measured / hand < 2.0, f"coarse reach {measured:.2f} mV measured, {hand:.2f} mV by hand"


@pytest.mark.xfail(reason="listed miss: the capacitance ratio gives about a third of the measured fine step "
                          "(doc/hand_checks.rst)", strict=False)
def test_fine_step_follows_the_capacitance_ratio():
    """A switched capacitance difference dC on one latch output acts as a current imbalance dC / C there."""
    _, _, step_width = sizes()
    values = ngspice("hand.sp")
    capacitance, _ = hand_point()
    switched = (values["inverted"] - values["depleted"]) * step_width
    hand = switched / (capacitance + WIRING) * values["pair"] * 1e3
    _, fine = record()
    measured = fine[32] - fine[33]
    assert 0.5 < measured / hand < 2.0, f"fine step {measured:.3f} mV measured, {hand:.3f} mV by hand"
