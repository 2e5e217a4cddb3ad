import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from morsel_latch import trimcode
from morsel_latch.energy import (BITS_LIMIT, ENERGY_LIMIT_PCT, INPUT_TOLERANCE, REFERENCE, TRIM_BIN, TRIM_CURRENTS,
                                  Energy, EnergyError, Figures, ReferenceRun, Transient, bench_figures,
                                  binned_positive_charge, clock_charge_near_edges, compare, energy_per_bit,
                                  failed_checks, measured_window, positive_charge, read_reference,
                                  trim_binned_energy, with_settings, write_reference)
from morsel_latch.extracted import devices, net_capacitance
from morsel_latch.numerics import run_ngspice
from morsel_latch.waveforms import WaveformError, read_wrdata
from tests.layout_helpers import ROOT, extract
from tests.test_hand_resolve import hand_time_constant
from tests.test_hand_resolve import ngspice as hand_resolve_ngspice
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


def synthetic(path, cycles, supply, clock_current, bits=None, trim=None, without=()):
    """A wrdata file with a 100 MHz clock of `cycles` rising edges, the first at 5 ns. trim maps a trim
    source current to its waveform, and the others carry none; the columns named in without are left out."""
    edges = [5e-9 + PERIOD * k for k in range(cycles)]
    stop = edges[-1] + PERIOD
    signals = {"v(clk)": clock_points(edges), "i(vdd)": supply(edges, stop), "i(vclk)": clock_current(edges)}
    for name in TRIM_CURRENTS:
        signals[name] = (trim or {}).get(name, no_current)(edges)
    bits = bits if bits is not None else [k % 3 == 0 for k in range(cycles)]
    out = [(0.0, 0.0)]
    for edge, bit in zip(edges, bits):
        level = VDD if bit else 0.0
        out += [(edge + 0.5e-9, out[-1][1]), (edge + 0.6e-9, level)]
    signals["v(out)"] = out
    signals["v(noise)"] = [(0.0, 0.0)]
    for name in without:
        del signals[name]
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
    assert result.trim == 0
    assert result.per_bit == pytest.approx(result.vdd + result.clk, rel=1e-12, abs=0)


# trim pins

def test_each_trim_pin_counts_the_charge_it_draws_in(tmp_path):
    # 40 uA for 1 ns into trim_f0 and 10 uA for 2 ns into trim_cb3, each flowing back out half a period later
    trim = {"i(vtrim_f0)": into_clock((0.3e-9, 1e-9, 40e-6), (PERIOD / 2 + 0.3e-9, 1e-9, -40e-6)),
            "i(vtrim_cb3)": into_clock((0.1e-9, 2e-9, 10e-6), (PERIOD / 2 + 0.1e-9, 2e-9, -10e-6))}
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6),
                     into_clock((-0.2e-9, 1e-9, 300e-6)), trim=trim)
    result = energy(path)
    expected = VDD * (40e-6 * 1e-9 + 10e-6 * 2e-9)
    assert result.trim == pytest.approx(expected, rel=1e-6, abs=0)
    assert result.clk == pytest.approx(VDD * 300e-6 * 1e-9, rel=1e-9, abs=0)
    assert result.per_bit == pytest.approx(result.vdd + result.clk + expected, rel=1e-6, abs=0)
    assert trim_binned_energy(read_wrdata(path), VDD, WARMUP, CYCLES) == pytest.approx(expected, rel=1e-6, abs=0)


def test_charge_that_flows_out_of_a_trim_pin_is_not_counted(tmp_path):
    trim = {"i(vtrim_c2)": into_clock((0.3e-9, 1e-9, -40e-6))}
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6), no_current, trim=trim)
    assert energy(path).trim == pytest.approx(0, abs=1e-24)


def test_every_trim_pin_is_read():
    assert TRIM_CURRENTS == tuple(f"i(vtrim_{port.removeprefix('trim_')})" for port in trimcode.PORTS)
    assert len(TRIM_CURRENTS) == 14


def test_binned_trim_charge_leaves_out_the_ringing_of_the_trapezoidal_rule():
    # 40 uA for 201 ps into a capacitor, integrated as the trapezoidal rule does at 2 ps: each step's
    # current is 2 dq / h less the step's before, so the charge of every step is exact and the current
    # rings from each edge on
    step = 2e-12
    time = np.arange(0, 1e-9 + step / 2, step)
    held = (time > 99e-12) & (time < 301e-12)
    charge_so_far = np.cumsum(np.where(held, 40e-6 * step, 0.0)) - np.where(held, 40e-6 * step, 0.0)
    current = np.zeros_like(time)
    for k in range(1, len(time)):
        current[k] = 2 * (charge_so_far[k] - charge_so_far[k - 1]) / step - current[k - 1]
    exact = charge_so_far[-1]
    assert exact == pytest.approx(40e-6 * 200e-12, rel=0.02)
    assert positive_charge(time, current, 0.0, 1e-9) > 1.2 * exact
    assert binned_positive_charge(time, current, 0.0, 1e-9, TRIM_BIN) == pytest.approx(exact, rel=0.02)


def test_binned_charge_is_exact_between_the_points_of_the_waveform():
    time = np.array([0.0, 3.0, 7.0, 10.0])
    current = np.array([1.0, -2.0, 4.0, -1.0])
    for width in (0.7, 1.0, 2.5, 10.0):
        edges = np.append(np.arange(0.0, 10.0, width), 10.0)
        moved = [positive_charge(time, current, a, b) - positive_charge(time, -current, a, b)
                 for a, b in zip(edges, edges[1:])]
        expected = sum(value for value in moved if value > 0)
        assert binned_positive_charge(time, current, 0.0, 10.0, width) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(WaveformError, match="bins of 0"):
        binned_positive_charge(time, current, 0.0, 10.0, 0.0)


@pytest.mark.parametrize("missing", ["i(vtrim_c0)", "i(vtrim_f5)"])
def test_a_missing_trim_current_fails(tmp_path, missing):
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6), no_current, without=[missing])
    with pytest.raises(WaveformError, match=re.escape(f"no column {missing}")):
        energy(path)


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
    with pytest.raises(WaveformError, match="no column i\\(vtrim_f5\\)"):
        energy_per_bit(read_wrdata(CASES / "no_trim_current.txt"), VDD, 0, 1)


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


def test_post_script_prints_the_energy_then_fails_on_a_netlist_that_is_not_the_reference(tmp_path):
    bits = [k % 3 == 0 for k in range(221)]
    synthetic(tmp_path / "energy.txt", 221, constant_supply(30e-6), into_clock((-0.2e-9, 1e-9, 40e-6)), bits,
              trim={"i(vtrim_f1)": into_clock((0.3e-9, 1e-9, 5e-6))})
    (tmp_path / "cells.spice").write_text(f".subckt trng {' '.join(trimcode.CELL_PORTS)}\n.ends\n")
    result = post(tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(figures["e_vdd_pj"]) == pytest.approx(VDD * 30e-6 * PERIOD * 1e12, abs=1e-4)
    assert float(figures["e_clk_pj"]) == pytest.approx(VDD * 40e-6 * 1e-9 * 1e12, abs=1e-4)
    assert float(figures["e_trim_pj"]) == pytest.approx(VDD * 5e-6 * 1e-9 * 1e12, abs=1e-5)
    assert float(figures["e_trim_binned_pj"]) == pytest.approx(VDD * 5e-6 * 1e-9 * 1e12, abs=1e-5)
    assert float(figures["e_bit_pj"]) == pytest.approx(0.3600 + 0.0480 + 0.0060, abs=2e-4)
    assert int(figures["ones"]) == sum(bits[20:220])
    # without the reference of this netlist the check cannot run, so the run fails and gives no check figure
    assert result.returncode == 1
    assert "energy_error_pct" not in figures and "bits_differing" not in figures
    assert re.search("is not the .* of the energy reference|written before the trim array", result.stderr)


def test_post_script_fails_without_the_netlist(tmp_path):
    synthetic(tmp_path / "energy.txt", 221, constant_supply(30e-6), no_current)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "energy_error_pct" not in result.stdout
    assert "cells.spice" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("absent", "no waveform file"),
    ("garbled", "cannot read"),
    ("no_clock_current", "no column i\\(vclk\\)"),
    ("no_trim_current", "no column i\\(vtrim_f5\\)"),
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


# the bench decks

def deck_lines(name):
    """The lines of a bench deck as xschem writes it, each continuation joined to its line."""
    subprocess.run(["make", "-s", f"build/bench/{name}.spice"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    lines = []
    for line in (ROOT / "build" / "bench" / f"{name}.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("name", ["resolve", "history", "offset", "energy"])
def test_bench_deck_drives_the_trim_pins_at_the_middle_code(name):
    lines = deck_lines(name)
    assert [line for line in lines if line.startswith("xdut ")] == [trimcode.instance()]
    assert [line for line in lines if line.lower().startswith("vtrim_")] == trimcode.sources()
    assert [line for line in lines if line.startswith(".param trim_")] == [trimcode.parameters(*trimcode.MIDDLE)]


def test_energy_deck_saves_and_writes_every_trim_current():
    lines = deck_lines("energy")
    for start in (".save ", "wrdata energy.txt "):
        found = [line for line in lines if line.startswith(start)]
        assert len(found) == 1, f"{len(found)} lines start with {start!r}"
        assert set(TRIM_CURRENTS) <= set(found[0].split())


# clock charge near the edges

def test_net_clock_charge_near_the_edges_leaves_out_what_flows_back(tmp_path):
    # 200 uA for 1 ns into the pin, then 100 uA for 0.5 ns back out, both within a quarter period of the edge
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6),
                     into_clock((-0.2e-9, 1e-9, 200e-6), (1e-9, 0.5e-9, -100e-6)))
    waves = read_wrdata(path)
    assert clock_charge_near_edges(waves, VDD, WARMUP, CYCLES) == pytest.approx(VDD * 150e-6 * 1e-9, rel=1e-6, abs=0)
    assert energy_per_bit(waves, VDD, WARMUP, CYCLES).clk == pytest.approx(VDD * 200e-6 * 1e-9, rel=1e-6, abs=0)


def test_net_clock_charge_leaves_out_the_falling_edge(tmp_path):
    # the charge that flows out at the falling edge, half a period later, lies outside the windows
    path = synthetic(tmp_path / "w.txt", WARMUP + CYCLES + 1, constant_supply(1e-6),
                     into_clock((-0.2e-9, 1e-9, 200e-6), (PERIOD / 2 - 0.2e-9, 1e-9, -200e-6)))
    assert clock_charge_near_edges(read_wrdata(path), VDD, WARMUP, CYCLES) == pytest.approx(
        VDD * 200e-6 * 1e-9, rel=1e-6, abs=0)


# transient settings of the deck

DECK = """* energy bench
.option reltol=1e-4 method=gear
.control
let window = 0.02
let maxstep = 50e-12
tran 10p 19.9n 0 $&maxstep
.endc
"""


def test_settings_replace_the_option_and_the_maximum_step():
    deck = with_settings(DECK, Transient(1e-5, "trap", 2e-12))
    assert ".option reltol=1e-05 method=trap\n" in deck
    assert "let maxstep = 2e-12\n" in deck
    assert "gear" not in deck and "50e-12" not in deck
    assert deck.count("\n") == DECK.count("\n")


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".option reltol=1e-4 method=gear\n", ""), "0 '.option"),
    (DECK.replace("let maxstep = 50e-12\n", ""), "0 'let maxstep"),
    (DECK.replace("let maxstep = 50e-12\n", "let maxstep = 50e-12\nlet maxstep = 5e-12\n"), "2 'let maxstep"),
    (DECK + ".option reltol=1e-3 method=trap\n", "2 '.option"),
])
def test_settings_need_each_line_once(deck, message):
    with pytest.raises(EnergyError, match=message):
        with_settings(deck, REFERENCE)


# check against the reference run

BITS = np.array([k % 2 for k in range(8)])
HELD_INPUTS = np.linspace(-1e-3, 1e-3, 8)


def reference_run(corner="tt", e_bit=0.2, e_clk=0.02, e_clk_edges=0.02, e_trim=0.0, e_trim_binned=0.0, bits=BITS,
                  inputs=HELD_INPUTS):
    return ReferenceRun(corner, -0.1, e_bit, e_bit - e_clk - e_trim, e_clk, e_clk_edges, e_trim, e_trim_binned,
                        int(bits.sum()), bits, inputs)


def figures_of(e_bit_pj, e_clk_pj=0.02, e_trim_pj=0.0, bits=BITS, inputs=HELD_INPUTS):
    vdd, clk, trim = (e_bit_pj - e_clk_pj - e_trim_pj) * 1e-12, e_clk_pj * 1e-12, e_trim_pj * 1e-12
    return Figures(Energy(vdd, clk, trim, 0.0, 1e-9, 8), clk, trim, bits, inputs)


@pytest.mark.parametrize("ratio, failed", [
    (1 + ENERGY_LIMIT_PCT / 100 * 0.99, []),
    (1 + ENERGY_LIMIT_PCT / 100 * 1.01, ["energy"]),
    (1 - ENERGY_LIMIT_PCT / 100 * 0.99, []),
    (1 - ENERGY_LIMIT_PCT / 100 * 1.01, ["energy"]),
], ids=["just_under_high", "just_past_high", "just_under_low", "just_past_low"])
def test_energy_just_inside_and_just_past_its_limit_either_way(ratio, failed):
    checks = compare(figures_of(0.2 * ratio), reference_run())
    assert checks["energy_error_pct"] == pytest.approx(abs(ratio - 1) * 100, rel=1e-9)
    assert failed_checks(checks["energy_error_pct"], checks["bits_differing"]) == failed


@pytest.mark.parametrize("flipped", [0, 7], ids=["first", "last"])
def test_one_bit_the_other_way_fails(flipped):
    bits = BITS.copy()
    bits[flipped] ^= 1
    checks = compare(figures_of(0.2, bits=bits), reference_run())
    assert checks["bits_differing"] == BITS_LIMIT + 1
    assert failed_checks(checks["energy_error_pct"], checks["bits_differing"]) == ["bits"]


@pytest.mark.parametrize("moved", [0, 7], ids=["first", "last"])
def test_runs_on_other_inputs_cannot_be_compared(moved):
    inputs = HELD_INPUTS.copy()
    inputs[moved] += 2 * INPUT_TOLERANCE
    with pytest.raises(EnergyError, match="do not share their noise"):
        compare(figures_of(0.2, inputs=inputs), reference_run())
    inputs[moved] = HELD_INPUTS[moved] + INPUT_TOLERANCE / 2
    assert compare(figures_of(0.2, inputs=inputs), reference_run())["bits_differing"] == 0


def test_runs_of_other_lengths_cannot_be_compared():
    with pytest.raises(EnergyError, match="7 bits against 8"):
        compare(figures_of(0.2, bits=BITS[:7], inputs=HELD_INPUTS[:7]), reference_run())


def test_energy_error_is_against_the_supply_and_net_clock_charge_of_the_reference():
    # a ringing reference: its positive clock part reads 0.05 pJ, its net charge near the edges 0.02 pJ
    reference = reference_run(e_bit=0.23, e_clk=0.05, e_clk_edges=0.02)
    assert reference.per_bit_pj == pytest.approx(0.2, abs=1e-12)
    assert compare(figures_of(0.2), reference)["energy_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert compare(figures_of(0.23), reference)["energy_error_pct"] == pytest.approx(15.0, rel=1e-9)


def test_a_reference_without_supply_energy_cannot_be_compared():
    with pytest.raises(EnergyError, match="not positive"):
        compare(figures_of(0.2), reference_run(e_bit=0.02, e_clk=0.02))


def test_energy_error_counts_the_binned_trim_energy_of_the_reference():
    # a ringing reference: its positive trim part reads 0.01 pJ, its binned trim energy 0.008 pJ
    reference = reference_run(e_bit=0.21, e_trim=0.01, e_trim_binned=0.008)
    assert reference.per_bit_pj == pytest.approx(0.18 + 0.02 + 0.008, abs=1e-12)
    assert compare(figures_of(0.208, e_trim_pj=0.008), reference)["energy_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # a bench that left out its trim pins would read 0.2 pJ, just under 4% low
    assert compare(figures_of(0.2), reference)["energy_error_pct"] == pytest.approx(100 * 0.008 / 0.208, rel=1e-9)


def test_clock_error_is_against_the_net_charge_of_the_reference():
    checks = compare(figures_of(0.2, e_clk_pj=0.0204), reference_run(e_clk=0.05, e_clk_edges=0.02))
    assert checks["clock_error_pct"] == pytest.approx(2.0, rel=1e-9)


# the reference record

def test_record_reads_back_what_was_written(tmp_path):
    runs = [reference_run("tt", 0.17),
            reference_run("ff_hot", 0.25, e_trim=0.0061, e_trim_binned=0.0052, bits=1 - BITS)]
    write_reference(tmp_path / "r.txt", "ab" * 32, REFERENCE, runs, "tests")
    sha, settings, read = read_reference(tmp_path / "r.txt")
    assert sha == "ab" * 32 and settings == REFERENCE.describe()
    assert list(read) == ["tt", "ff_hot"]
    assert read["ff_hot"].e_bit_pj == pytest.approx(0.25) and read["ff_hot"].ones == 4
    assert read["ff_hot"].e_trim_pj == pytest.approx(0.0061)
    assert read["ff_hot"].e_trim_binned_pj == pytest.approx(0.0052)
    assert read["ff_hot"].per_bit_pj == pytest.approx(0.25 - 0.02 - 0.0061 + 0.02 + 0.0052, abs=1e-9)
    assert np.array_equal(read["ff_hot"].bits, 1 - BITS)
    assert np.allclose(read["tt"].inputs, HELD_INPUTS, rtol=0, atol=1e-10)


def written(tmp_path):
    path = tmp_path / "r.txt"
    write_reference(path, "ab" * 32, REFERENCE, [reference_run("tt"), reference_run("ff_hot")], "tests")
    return path, path.read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("0.20000", "0.2x"), "cannot read '0.2x' as a number"),
    (lambda text: text.replace("0.20000", "nan", 1), "not a finite number"),
    (lambda text: "\n".join(l for l in text.splitlines() if not l.startswith("bits ff_hot")), "ff_hot has no bits"),
    (lambda text: "\n".join(l for l in text.splitlines() if not l.startswith("netlist_sha256")), "missing"),
    (lambda text: text.replace("bits tt 0101", "bits tt 1101"), "do not agree with its row"),
    (lambda text: text + text.splitlines()[4] + "\n", "corner tt twice"),
    (lambda text: text + "bits ss_cold 01\n", "which has no row"),
    (lambda text: text + "a stray line\n", "cannot read 'a stray line'"),
    (lambda text: text.replace(" 0.000000 0.000000 4\n", " 0.000000 4\n", 1), "cannot read 'tt"),
    (lambda text: text.replace(" e_trim_pj e_trim_binned_pj", ""), "written before the trim array"),
])
def test_garbled_record_fails(tmp_path, edit, message):
    path, text = written(tmp_path)
    path.write_text(edit(text))
    with pytest.raises(EnergyError, match=message):
        read_reference(path)


def test_record_of_the_netlist_before_the_trim_array_fails():
    with pytest.raises(EnergyError, match="no e_trim_pj column, so it was written before the trim array"):
        read_reference(CASES / "untrimmed_record.txt")


def test_missing_record_and_empty_run_list_fail(tmp_path):
    with pytest.raises(EnergyError, match="no energy reference"):
        read_reference(tmp_path / "absent.txt")
    with pytest.raises(EnergyError, match="no reference run"):
        write_reference(tmp_path / "r.txt", "ab" * 32, REFERENCE, [], "tests")


RECORD = ROOT / "tests" / "cases" / "energy" / "reference.txt"


def test_stored_reference_is_of_the_reference_settings_at_three_corners():
    _, settings, runs = read_reference(RECORD)
    assert settings == REFERENCE.describe()
    assert sorted(runs) == ["ff_hot", "ss_cold", "tt"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_trapezoidal_reference_rings_on_the_clock_current(corner):
    # why the reference's energy per bit takes the net clock charge near the edges: at 2 ps the
    # trapezoidal rule still adds more than a tenth to the positive part of i(vclk)
    run = read_reference(RECORD)[2][corner]
    assert run.e_clk_pj > 1.1 * run.e_clk_edges_pj
    assert run.per_bit_pj == pytest.approx(run.e_vdd_pj + run.e_clk_edges_pj + run.e_trim_binned_pj, abs=1e-12)


# hand check against the extracted cell at tt (doc/hand_checks.rst)

EXTRACTED = ROOT / "build" / "extracted" / "trng.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
EPSILON_OXIDE = 3.9 * 8.854e-12
# default diffusion of the kit's subcircuit for a device written with as=0
DIFFUSION_LENGTH = 0.34e-6
INPUTS = {"inp", "inn"}
STATIC = {"vdd", "vss", *INPUTS, *trimcode.PORTS}
# rises per cycle of each net; out and outb together toggle on half the cycles
ACTIVITY = {"clk": 1.0, "p": 1.0, "q": 1.0, "tail": 1.0, "outp": 0.5, "outn": 0.5, "out": 0.25, "outb": 0.25}
BUFFER_ACTIVITY = 0.5
LOAD = {"out": 10e-15, "outb": 10e-15}
# The outputs start regenerating from about the 1 mV that the bench's input leaves between them and
# leave mid-rail at half the swing, so the through current lasts about tau ln(0.6 V / 1 mV).
REGENERATION_START = 1e-3


def model_constant(kind, name):
    """A constant of the tt model card, such as toxo or cjorbot, with the corner factor of 1."""
    text = MODELS.read_text()
    card = text.split(f".model sg13g2_lv_{kind}_psp psp103va", 1)[1].split(".model", 1)[0]
    match = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)", card)
    assert match, f"{name} not found in the {kind} card of {MODELS}"
    return float(match.group(1))


def extracted_devices(path):
    found = []
    for name, nets, params in devices(path):
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[nets[4]]
        assert params.get("ng", 1) == 1, f"{name} has fingers; Magic writes one device a finger"
        if params["as"] <= 1e-50:
            area = params["w"] * DIFFUSION_LENGTH
            params.update({"as": area, "ad": area, "ps": 2 * (params["w"] + DIFFUSION_LENGTH)})
            params["pd"] = params["ps"]
        found.append((kind, nets[:4], params))
    return found


def hand_energy(path, vdd, code=trimcode.MIDDLE):
    """Switched capacitance times vdd squared, and the clock pin's share of it, in joules, with the trim
    pins at the given code."""
    levels = trimcode.levels(*code)
    oxide = {kind: EPSILON_OXIDE / model_constant(kind, "toxo") for kind in ("nmos", "pmos")}
    junction = {kind: [model_constant(kind, name) for name in ("cjorbot", "cjorsti", "cjorgat")]
                for kind in ("nmos", "pmos")}
    capacitance = defaultdict(float, net_capacitance(path))
    channel = 0.0
    found = extracted_devices(path)
    # the poly dummies of the matched pairs are nets on no device terminal, which no driver charges
    terminals = {net for _, nets, _ in found for net in nets}
    for net in [net for net in capacitance if net not in terminals]:
        del capacitance[net]
    for kind, (drain, gate, source, _), size in found:
        bottom, sidewall, gate_edge = junction[kind]
        capacitance[drain] += size["ad"] * bottom + size["pd"] * sidewall
        capacitance[source] += size["as"] * bottom + size["ps"] * sidewall
        if drain == gate == source:
            continue
        area = oxide[kind] * size["w"] * size["l"]
        # A fine trim varactor sits with its channel on a static pin, so the gate's driver charges both
        # overlaps, and the oxide too while the pin is low and the channel inverts.
        if drain == source:
            capacitance[gate] += 2 * size["w"] * gate_edge + (area if levels.get(drain) == 0 else 0.0)
            continue
        capacitance[drain] += size["w"] * gate_edge
        capacitance[source] += size["w"] * gate_edge
        # the gates of the input pair and of the coarse trim fingers that are on stay high, but their
        # channels are charged from p, q and the tail
        if gate in INPUTS or levels.get(gate) == 1:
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


TRIM_CELL = f"""* trim devices, as Magic writes them
.subckt trng {' '.join(trimcode.CELL_PORTS)}
X0 trim_f0 outp trim_f0 vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 p trim_c3 tail vss sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X2 p trim_c0 tail vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u
Cw0 outp vss 1e-15
Cw1 trim_f0 vss 2e-15
Cw2 trim_c3 p 0.5e-15
.ends
"""


def without_line(text, start):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(start))


@pytest.mark.parametrize("code", [trimcode.MIDDLE, (7, -1)], ids=["middle", "fine_pins_high"])
def test_hand_check_counts_the_trim_devices(tmp_path, code):
    """Each trim device's share of the switched capacitance, from the hand check with and without it:
    the varactor's overlaps and, with its pin low, its oxide on outp; the channel of an on finger; the
    overlaps and junctions of every finger on p and the tail. Coarse code 8 turns on the finger on
    trim_c3, code 7 the one on trim_c0."""
    oxide = EPSILON_OXIDE / model_constant("nmos", "toxo")
    bottom, sidewall, gate_edge = (model_constant("nmos", name) for name in ("cjorbot", "cjorsti", "cjorgat"))
    levels = trimcode.levels(*code)

    def share(line):
        whole, part = tmp_path / "whole.spice", tmp_path / "part.spice"
        whole.write_text(TRIM_CELL)
        part.write_text(without_line(TRIM_CELL, line))
        return (hand_energy(whole, VDD, code)[0] - hand_energy(part, VDD, code)[0]) / VDD ** 2

    def finger(width, area, perimeter, gate):
        channel = oxide * width * 0.13e-6 if levels[gate] == 1 else 0.0
        junctions = area * bottom + perimeter * sidewall
        return channel + (ACTIVITY["p"] + ACTIVITY["tail"]) * (width * gate_edge + junctions)

    varactor = 2 * 0.3e-6 * gate_edge + (oxide * 0.3e-6 * 0.13e-6 if levels["trim_f0"] == 0 else 0.0)
    assert share("X0 ") == pytest.approx(ACTIVITY["outp"] * varactor, rel=1e-9)
    assert share("X1 ") == pytest.approx(finger(1.2e-6, 0.408e-12, 3.08e-6, "trim_c3"), rel=1e-9)
    assert share("X2 ") == pytest.approx(finger(0.15e-6, 0.051e-12, 0.98e-6, "trim_c0"), rel=1e-9)
    # wiring on a trim pin is not switched; its coupling to p is, from the p side
    assert share("Cw1 ") == pytest.approx(0.0, abs=1e-24)
    assert share("Cw2 ") == pytest.approx(ACTIVITY["p"] * 0.5e-15, rel=1e-9)


def through_energy(vdd):
    """Energy per cycle of the current through both devices of the two latch inverters while the
    outputs regenerate near mid-rail, in joules: the current of one inverter at the regeneration point
    of tests/cases/hand_resolve/op.sp, for both inverters, over the time the outputs take to grow from
    REGENERATION_START to half the swing with the hand time constant."""
    output = hand_resolve_ngspice("op.sp")
    found = re.findall(r"^through (\S+)$", output, re.M)
    assert len(found) == 1, f"no single 'through' line in the output of op.sp: {found}"
    current = float(found[0])
    assert current > 0, f"the inverter at the regeneration point draws {current} A from vdd"
    duration = hand_time_constant() * math.log(vdd / 2 / REGENERATION_START)
    return 2 * current * duration * vdd


@pytest.mark.slow
def test_energy_per_bit_against_switched_capacitance():
    extract()
    total, clock = hand_energy(EXTRACTED, VDD)
    total += through_energy(VDD)
    result = subprocess.run(["signoff", "sim", "signoff/trng.toml", "energy", "--corner", "tt",
                             "--out", "build/hand_energy/tt"], cwd=ROOT, env=checkout_on_path(), capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith("energy tt:")), None)
    assert line, result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.e+-]+)", line)}
    assert {"e_bit_pj", "e_clk_pj", "ones"} <= set(figures), line
    # The hand value is the switched capacitance and the current through both devices of each
    # regenerating inverter (doc/hand_checks.rst). 0.5 and 1.1 catch a factor of two either way.
    ratio = figures["e_bit_pj"] * 1e-12 / total
    assert 0.5 < ratio < 1.1, f"{figures['e_bit_pj']} pJ simulated, {total * 1e12:.3f} pJ by hand"
    clock_ratio = figures["e_clk_pj"] * 1e-12 / clock
    assert 0.5 < clock_ratio < 1.1, f"{figures['e_clk_pj']} pJ simulated, {clock * 1e12:.3f} pJ by hand"
    # 200 random bits give 100 ones with a sigma of 7
    assert 60 < figures["ones"] < 140


# the bench's settings against the reference at the corner where they matter most

FF_HOT_VDD = 1.32
# the bench's setting before this check (Gear, reltol 1e-4, 50 ps), which reads ff_hot about 4% low
COARSE = Transient(reltol=1e-4, method="gear", maxstep=50e-12)


@pytest.mark.slow
def test_the_bench_passes_and_a_50_ps_step_fails_the_check_at_ff_hot(tmp_path):
    out = "build/energy_check/ff_hot"
    result = subprocess.run(["signoff", "sim", "signoff/trng.toml", "energy", "--corner", "ff_hot", "--out", out],
                            cwd=ROOT, env=checkout_on_path(), capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith("energy ff_hot:")), None)
    assert line, result.stdout + result.stderr
    bench = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.e+-]+)", line)}
    assert bench["energy_error_pct"] <= ENERGY_LIMIT_PCT and bench["bits_differing"] <= BITS_LIMIT, line

    folder = ROOT / out / "spec" / "energy" / "ff_hot"
    shutil.copy(folder / "cells.spice", tmp_path / "cells.spice")
    run_ngspice(tmp_path, "run", with_settings((folder / "run.sp").read_text(), COARSE))
    figures = bench_figures(read_wrdata(tmp_path / "energy.txt"), FF_HOT_VDD)
    checks = compare(figures, read_reference(RECORD)[2]["ff_hot"])
    assert "energy" in failed_checks(checks["energy_error_pct"], checks["bits_differing"]), checks
