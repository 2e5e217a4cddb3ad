"""Hand check of the resolve time at tt on the schematic (doc/hand_checks.rst)."""

import math
import os
import re
import subprocess

import pytest

from morsel_latch.sizes import read_netlist
from tests.layout_helpers import NETLIST, ROOT

CASE = ROOT / "tests" / "cases" / "hand_resolve"
# buffer gates (1.5 um of 0.13 um gate) and sources (two 0.6 um) and the precharge drain on each
# latch output, from the device sizes
OTHER_LOAD = 3.0e-15


def ngspice(deck):
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing; make netlist builds it")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASE, env=env, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def hand_point():
    """Capacitance of one latch output and the net transconductance of its inverter at the regeneration point."""
    output = ngspice("op.sp").splitlines()
    words = next(l for l in output if l.startswith("device ")).split()[1:]
    n_gm, p_gm, n_gds, p_gds, n_cgate, p_cgate, n_cjd, p_cjd, n_cdg, p_cdg = map(float, words)
    array = float(next(l for l in output if l.startswith("array ")).split()[1])
    # each output carries the gates of the far inverter, its own drain junctions, and twice the
    # gate-drain coupling of all four devices, because the two outputs move in opposite senses,
    # and the fine trim varactors
    coupling = 2 * (n_cdg + p_cdg)
    capacitance = n_cgate + p_cgate + n_cjd + p_cjd + 2 * coupling + OTHER_LOAD + array
    return capacitance, n_gm + p_gm - n_gds - p_gds


def hand_time_constant():
    capacitance, transconductance = hand_point()
    return capacitance / transconductance


def test_hand_deck_has_the_sizes_of_the_schematic():
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing; make netlist builds it")
    sizes = read_netlist(NETLIST)
    deck = (CASE / "op.sp").read_text()
    for instance, device in (("XMn", "Mn_left"), ("XMp", "Mp_left")):
        line = next(l for l in deck.splitlines() if l.startswith(instance + " "))
        drawn = sizes[("latch", device)]
        assert f"w={drawn.w:g}u l={drawn.l:g}u ng={drawn.ng}" in line, f"{line} against {drawn}"
    varactors = [device for (cell, name), device in sizes.devices.items() if cell == "trim" and device.nets[1] == "outp"]
    assert len(varactors) == 6
    line = next(l for l in deck.splitlines() if l.startswith("XMv "))
    assert f"w={sum(device.w for device in varactors):g}u l=0.13u" in line, line


@pytest.mark.slow
def test_resolve_time_follows_the_regeneration_time_constant():
    times = {}
    for line in ngspice("tau.sp").splitlines():
        match = re.match(r"resolve (\S+) (\S+)", line)
        if match:
            times[float(match.group(1))] = float(match.group(2))
    assert set(times) == {1e-3, 1e-2, 1e-1}
    assert times[1e-3] > times[1e-2] > times[1e-1]
    simulated = (times[1e-3] - times[1e-1]) / math.log(100)
    hand = hand_time_constant()
    assert 0.5 < simulated / hand < 2.0, f"tau {simulated * 1e12:.1f} ps simulated, {hand * 1e12:.1f} ps from the hand formula"
    # the decade steps must be equal to within a third, or the latch is not regenerating exponentially
    steps = (times[1e-3] - times[1e-2], times[1e-2] - times[1e-1])
    assert abs(steps[0] - steps[1]) < max(steps) / 3
