import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from morsel_latch.energy import energy_per_bit, measured_window, positive_charge
from morsel_latch.extracted import net_capacitance
from morsel_latch.sizes import logical_lines, spice_value
from morsel_latch.waveforms import WaveformError, read_wrdata
from tests.layout_helpers import ROOT
from tests.wrdata import write_wrdata

CASES = ROOT / "tests" / "cases" / "energy"
POST = ROOT / "benches" / "energy.py"
VDD = 1.2
PERIOD = 10e-9
RAMP = 20e-12
WARMUP = 2
CYCLES = 5
# pytest.approx allows 1e-12 absolute by default, more than any energy here, so every comparison in joules
# gives abs=0


def pwl(time, points):
    """A piecewise-linear waveform through (time, value) points, held flat outside them."""
    when, value = zip(*points)
    return np.interp(time, when, value)


def pulses(edges, offset, width, level, ramp=1e-12):
    """A trapezoid of `level` starting `offset` after every edge; each one integrates to level * width."""
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge + offset
        points += [(start, 0.0), (start + ramp, level), (start + width, level), (start + width + ramp, 0.0)]
    return points


def clock_points(edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + RAMP, VDD), (edge + PERIOD / 2, VDD), (edge + PERIOD / 2 + RAMP, 0.0)]
    return points


def synthetic(path, cycles, supply, clock_current, bits=None):
    """A wrdata file with a 100 MHz clock of `cycles` rising edges, the first at 5 ns."""
    edges = [5e-9 + PERIOD * k for k in range(cycles)]
    stop = edges[-1] + PERIOD
    signals = {"v(clk)": clock_points(edges), "i(vdd)": supply(edges, stop), "i(vclk)": clock_current(edges)}
    bits = bits if bits is not None else [k % 3 == 0 for k in range(cycles)]
    out = [(0.0, 0.0)]
    for edge, bit in zip(edges, bits):
        level = VDD if bit else 0.0
        out += [(edge + 0.5e-9, out[-1][1]), (edge + 0.6e-9, level)]
    signals["v(out)"] = out
    signals["v(noise)"] = [(0.0, 0.0)]
    # every point on a whole picosecond, so that no two rows print the same time
    corners = [when for points in signals.values() for when, _ in points]
    picoseconds = np.union1d(np.rint(np.array(corners) / 1e-12), np.arange(0, round(stop / 1e-12) + 1, 500))
    time = picoseconds * 1e-12
    columns = {name: pwl(time, points) for name, points in signals.items()}
    return write_wrdata(path, time, columns, digits=12)


def constant_supply(current):
    return lambda edges, stop: [(0.0, -current), (stop, -current)]


def no_current(edges):
    return [(0.0, 0.0)]


def into_clock(*trains):
    """i(vclk) for current trains given as flowing into the clock pin, so with the sign flipped."""
    def build(edges):
        trains_points = [pulses(edges, offset, width, level) for offset, width, level in trains]
        when = np.array(sorted({moment for points in trains_points for moment, _ in points}))
        current = sum(pwl(when, points) for points in trains_points)
        return list(zip(when, -current))
    return build


def energy(path, warmup=WARMUP, cycles=CYCLES):
    return energy_per_bit(read_wrdata(path), VDD, warmup, cycles)


# integrals of known waveforms

def test_constant_supply_current(tmp_path):
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(50e-6), no_current)
    result = energy(path)
    assert result.vdd == pytest.approx(VDD * 50e-6 * PERIOD, rel=1e-9, abs=0)
    assert result.clk == pytest.approx(0, abs=1e-24)
    assert result.stop - result.start == pytest.approx(CYCLES * PERIOD, abs=1e-15)


def test_square_clock_current(tmp_path):
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6),
                     into_clock((-0.2e-9, 1e-9, 300e-6)))
    result = energy(path)
    assert result.clk == pytest.approx(VDD * 300e-6 * 1e-9, rel=1e-9, abs=0)
    assert result.per_bit == pytest.approx(result.vdd + result.clk, rel=1e-12, abs=0)


# positive-part rule

@pytest.mark.parametrize("trains", [
    ((0.0, 1e-9, 200e-6), (5e-9, 2e-9, -100e-6)),
    ((0.0, 2e-9, -100e-6), (5e-9, 1e-9, 200e-6)),
], ids=["charge_then_return", "return_then_charge"])
def test_only_the_charging_part_of_the_clock_current_counts(tmp_path, trains):
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6), into_clock(*trains))
    assert energy(path).clk == pytest.approx(VDD * 200e-6 * 1e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("current, expected", [
    ([3.0, -1.0], 1.125),
    ([-1.0, 3.0], 1.125),
    ([1.0, -3.0], 0.125),
    ([-3.0, 1.0], 0.125),
    ([2.0, 4.0], 3.0),
    ([-2.0, -4.0], 0.0),
    ([0.0, 2.0], 1.0),
])
def test_positive_part_splits_a_segment_at_zero(current, expected):
    time = np.array([0.0, 1.0])
    assert positive_charge(time, np.array(current), 0.0, 1.0) == pytest.approx(expected)


def test_positive_part_inside_a_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, -2.0, 0.0])
    assert positive_charge(time, current, 0.5, 2.5) == pytest.approx(0.75 + 0.5)


# window edges

def test_window_just_inside_and_just_past_the_count_of_cycles(tmp_path):
    enough = synthetic(tmp_path / "enough.txt", WARMUP + CYCLES + 1, constant_supply(1e-6), no_current)
    start, stop = measured_window(read_wrdata(enough), VDD, WARMUP, CYCLES)
    assert start == pytest.approx(5e-9 + WARMUP * PERIOD + RAMP / 2, abs=1e-15)
    assert stop == pytest.approx(start + CYCLES * PERIOD, abs=1e-15)
    short = synthetic(tmp_path / "short.txt", WARMUP + CYCLES, constant_supply(1e-6), no_current)
    with pytest.raises(WaveformError, match=f"only {WARMUP + CYCLES} rising clock edges"):
        measured_window(read_wrdata(short), VDD, WARMUP, CYCLES)


def test_window_leaves_out_the_warmup_and_the_cycle_after_it(tmp_path):
    # 1 mA before the window and after its last edge, 50 uA inside it
    def stepped(edges, stop):
        first, last = edges[WARMUP], edges[WARMUP + CYCLES]
        return [(0.0, -1e-3), (first - 1e-12, -1e-3), (first, -50e-6),
                (last + 2 * RAMP, -50e-6), (last + 2 * RAMP + 1e-12, -1e-3), (stop, -1e-3)]

    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, stepped, no_current)
    assert energy(path).vdd == pytest.approx(VDD * 50e-6 * PERIOD, rel=1e-9, abs=0)


def test_supply_with_the_wrong_sign_fails(tmp_path):
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(-1e-6), no_current)
    with pytest.raises(WaveformError, match="wrong sign"):
        energy(path)


# bad input

def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(WaveformError, match="no column i\\(vclk\\)"):
        energy_per_bit(read_wrdata(CASES / "no_clock_current.txt"), VDD, 0, 1)


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(CASES / "garbled.txt")


# post script

def checkout_on_path(**settings):
    """The environment with this checkout on PYTHONPATH, for post scripts where the package is not installed."""
    paths = [str(ROOT), os.environ.get("PYTHONPATH")]
    return dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, paths)), **settings)


def post(folder):
    env = checkout_on_path(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_script_prints_every_figure(tmp_path):
    bits = [k % 3 == 0 for k in range(221)]
    synthetic(tmp_path / "energy.txt", 221, constant_supply(30e-6), into_clock((-0.2e-9, 1e-9, 40e-6)), bits)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(figures["e_vdd_pj"]) == pytest.approx(VDD * 30e-6 * PERIOD * 1e12, abs=1e-4)
    assert float(figures["e_clk_pj"]) == pytest.approx(VDD * 40e-6 * 1e-9 * 1e12, abs=1e-4)
    assert float(figures["e_bit_pj"]) == pytest.approx(0.3600 + 0.0480, abs=2e-4)
    assert int(figures["ones"]) == sum(bits[20:220])


@pytest.mark.parametrize("case, message", [
    ("absent", "no waveform file"),
    ("garbled", "cannot read"),
    ("no_clock_current", "no column i\\(vclk\\)"),
    ("short", "only 220 rising clock edges"),
])
def test_post_script_fails_without_a_figure(tmp_path, case, message):
    if case == "short":
        synthetic(tmp_path / "energy.txt", 220, constant_supply(30e-6), no_current)
    elif case != "absent":
        (tmp_path / "energy.txt").write_text((CASES / f"{case}.txt").read_text())
    result = post(tmp_path)
    assert result.returncode != 0
    assert "_pj" not in result.stdout and "ones" not in result.stdout
    assert re.search(message, result.stderr)


# hand check against the extracted cell at tt (doc/hand_checks.rst)

EXTRACTED = ROOT / "build" / "extracted" / "trng.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
EPSILON_OXIDE = 3.9 * 8.854e-12
# default diffusion of the kit's subcircuit for a device written with as=0
DIFFUSION_LENGTH = 0.34e-6
INPUTS = {"inp", "inn"}
STATIC = {"vdd", "vss", *INPUTS}
# rises per cycle of each net; out and outb together toggle on half the cycles
ACTIVITY = {"clk": 1.0, "p": 1.0, "q": 1.0, "tail": 1.0, "outp": 0.5, "outn": 0.5, "out": 0.25, "outb": 0.25}
BUFFER_ACTIVITY = 0.5
LOAD = {"out": 10e-15, "outb": 10e-15}


def model_constant(kind, name):
    """A constant of the tt model card, such as toxo or cjorbot, with the corner factor of 1."""
    text = MODELS.read_text()
    card = text.split(f".model sg13g2_lv_{kind}_psp psp103va", 1)[1].split(".model", 1)[0]
    match = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)", card)
    assert match, f"{name} not found in the {kind} card of {MODELS}"
    return float(match.group(1))


def extracted_devices(path):
    devices = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): spice_value(value, f"{path.name}: {words[0]}")
                  for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[nets[4]]
        assert params.get("ng", 1) == 1, f"{words[0]} has fingers; Magic writes one device a finger"
        if params["as"] <= 1e-50:
            area = params["w"] * DIFFUSION_LENGTH
            params.update({"as": area, "ad": area, "ps": 2 * (params["w"] + DIFFUSION_LENGTH)})
            params["pd"] = params["ps"]
        devices.append((kind, nets[:4], params))
    assert devices, f"no device in {path}"
    return devices


def hand_energy(path, vdd):
    """Switched capacitance times vdd squared, and the clock pin's share of it, in joules."""
    oxide = {kind: EPSILON_OXIDE / model_constant(kind, "toxo") for kind in ("nmos", "pmos")}
    junction = {kind: [model_constant(kind, name) for name in ("cjorbot", "cjorsti", "cjorgat")]
                for kind in ("nmos", "pmos")}
    capacitance = defaultdict(float, net_capacitance(path))
    channel = 0.0
    for kind, (drain, gate, source, _), size in extracted_devices(path):
        bottom, sidewall, gate_edge = junction[kind]
        capacitance[drain] += size["ad"] * bottom + size["pd"] * sidewall
        capacitance[source] += size["as"] * bottom + size["ps"] * sidewall
        if drain == gate == source:
            continue
        capacitance[drain] += size["w"] * gate_edge
        capacitance[source] += size["w"] * gate_edge
        area = oxide[kind] * size["w"] * size["l"]
        # the input pair's gates stay at vdd, but its channel is charged from p, q and the tail
        if gate in INPUTS:
            channel += area
        elif gate not in STATIC:
            capacitance[gate] += area
    for net, load in LOAD.items():
        capacitance[net] += load
    switched = channel
    for net, value in capacitance.items():
        if net in STATIC or net == "clk":
            continue
        if net not in ACTIVITY and not net.startswith("xbuffer_"):
            raise AssertionError(f"net {net} of {path} has no activity in the hand check")
        switched += ACTIVITY.get(net, BUFFER_ACTIVITY) * value
    return (switched + capacitance["clk"]) * vdd ** 2, capacitance["clk"] * vdd ** 2


@pytest.mark.slow
def test_energy_per_bit_against_switched_capacitance():
    subprocess.run(["signoff", "extract", "signoff/trng.toml", "trng"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    total, clock = hand_energy(EXTRACTED, VDD)
    result = subprocess.run(["signoff", "sim", "signoff/trng.toml", "energy", "--corner", "tt",
                             "--out", "build/hand_energy/tt"], cwd=ROOT, env=checkout_on_path(), capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith("energy tt:")), None)
    assert line, result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.e+-]+)", line)}
    assert {"e_bit_pj", "e_clk_pj", "ones"} <= set(figures), line
    # The hand value counts switched capacitance only, without the current through both devices of a
    # regenerating inverter; the resized latch reads 1.08 of it (doc/hand_checks.rst). 0.5 and 1.1
    # still catch a factor of two either way.
    ratio = figures["e_bit_pj"] * 1e-12 / total
    assert 0.5 < ratio < 1.1, f"{figures['e_bit_pj']} pJ simulated, {total * 1e12:.3f} pJ by hand"
    clock_ratio = figures["e_clk_pj"] * 1e-12 / clock
    assert 0.5 < clock_ratio < 1.1, f"{figures['e_clk_pj']} pJ simulated, {clock * 1e12:.3f} pJ by hand"
    # 200 random bits give 100 ones with a sigma of 7
    assert 60 < figures["ones"] < 140
