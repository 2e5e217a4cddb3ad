import subprocess

import pytest

from morsel_latch import trimcode
from morsel_latch.trim import (END_SEARCH, STEP_SEARCH, Result, TrimBenchError, deck, figures, fine_steps, parse,
                               ranges)
from morsel_latch.trimneed import NeedError, read_need, write_need

SHA = "a" * 64


def result(flips, balance=(7, 6)):
    return Result(dict(flips), balance)


def around(coarse=7, fine=6, values=(1.5, 0.5, -0.5, -1.5)):
    return {(coarse, fine - 1 + i): value for i, value in enumerate(values)}


ENDS = {(0, -32): 120.0, (15, 31): -110.0, (8, 0): -5.0}


# code and pins

def test_levels_follow_binary_coarse_and_twos_complement_fine():
    pins = trimcode.levels(5, -1)
    assert [pins[f"trim_c{k}"] for k in range(4)] == [1, 0, 1, 0]
    assert [pins[f"trim_cb{k}"] for k in range(4)] == [0, 1, 0, 1]
    assert [pins[f"trim_f{k}"] for k in range(6)] == [1] * 6
    assert [trimcode.levels(0, -32)[f"trim_f{k}"] for k in range(6)] == [0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("coarse, fine", [(16, 0), (-1, 0), (0, 32), (0, -33), (1.0, 0), (0, "3")])
def test_a_code_outside_the_banks_is_refused(coarse, fine):
    with pytest.raises(trimcode.TrimError):
        trimcode.levels(coarse, fine)


def test_the_deck_sources_give_the_levels_of_every_code(tmp_path):
    codes = [(0, -32), (15, 31), (8, 0), (5, -1), (10, 17), (3, -20)]
    lines = ["trim code sources", ".param vdd=1.2", trimcode.parameters(0, 0), *trimcode.sources()]
    lines += [f"R{port} {port} 0 1k" for port in trimcode.PORTS] + [".control"]
    for coarse, fine in codes:
        lines += [f"alterparam trim_coarse={coarse}", f"alterparam trim_fine={fine}", "reset", "op",
                  "print " + " ".join(f"v({port})" for port in trimcode.PORTS)]
    lines += [".endc", ".end"]
    (tmp_path / "codes.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("v(trim")]
    assert len(values) == 14 * len(codes)
    for index, code in enumerate(codes):
        got = [round(value / 1.2) for value in values[14 * index:14 * (index + 1)]]
        assert got == list(trimcode.levels(*code).values()), code


def test_every_code_is_judged_on_the_second_decision():
    text = deck("header.spice", "cells.spice")
    assert "pulse(0 {vdd} 5n 20p 20p 4.98n 10n)" in text
    assert "12.52n" in text and "find v(out) at=19.9n" in text
    assert "tran 5p 20n 0 10p" in text


# figures

def test_range_is_the_smaller_way_in_both_orders():
    up = figures(result({**ENDS, **around()}), 2.0)
    assert (up["range_up_mv"], up["range_down_mv"], up["range_mv"]) == (120.0, 110.0, 110.0)
    flipped = {(0, -32): 100.0, (15, 31): -130.0, (8, 0): -5.0}
    down = figures(result({**flipped, **around()}), 2.0)
    assert down["range_mv"] == 100.0


def test_an_end_that_moves_the_wrong_way_gives_a_negative_range():
    flips = {(0, -32): -3.0, (15, 31): -110.0}
    assert ranges(result(flips))[0] == -3.0


@pytest.mark.parametrize("inside", [True, False])
def test_an_end_flip_at_the_window_edge_has_no_figure(inside):
    edge = END_SEARCH[0] * 1000 * (1 - 2.0 ** (1 - END_SEARCH[1]))
    value = edge - 0.01 if inside else edge + 0.001
    flips = {(0, -32): value, (15, 31): -110.0}
    if inside:
        assert ranges(result(flips))[0] == value
    else:
        with pytest.raises(TrimBenchError, match="edge"):
            ranges(result(flips))


def test_the_largest_step_is_taken_in_both_orders():
    rising = figures(result(around(values=(1.5, 1.0, 0.2, -0.8))), 2.0, ends=False)
    falling = figures(result(around(values=(1.5, 0.5, 0.0, -0.3))), 2.0, ends=False)
    assert rising["fine_step_mv"] == pytest.approx(1.0)
    assert falling["fine_step_mv"] == pytest.approx(1.0)
    assert rising["fine_step_sigma"] == pytest.approx(0.5)


def test_a_step_the_wrong_way_is_counted():
    found = figures(result(around(values=(1.5, 0.5, 0.6, -0.4))), 2.0, ends=False)
    assert found["nonmonotonic"] == 1
    assert figures(result(around()), 2.0, ends=False)["nonmonotonic"] == 0


def test_the_step_over_sigma_just_past_the_row():
    steps = around(values=(0.8, 0.4, -0.4001, -0.8))
    assert figures(result(steps), 2.0, ends=False)["fine_step_sigma"] > 0.4


@pytest.mark.parametrize("balance", [(7, 31), (7, -33), (15, 40)])
def test_a_saturated_balance_code_has_no_step(balance):
    with pytest.raises(TrimBenchError, match="saturates"):
        fine_steps(result(around(), balance))


def test_a_step_flip_at_the_window_edge_has_no_figure():
    edge = STEP_SEARCH[0] * 1000 * (1 - 2.0 ** (1 - STEP_SEARCH[1]))
    with pytest.raises(TrimBenchError, match="edge"):
        fine_steps(result(around(values=(edge + 0.001, 0.5, -0.5, -1.5))))


def test_too_few_flips_around_the_balance_fail():
    with pytest.raises(TrimBenchError, match="only"):
        fine_steps(result({(7, 6): 0.5, (7, 7): -0.5}))


@pytest.mark.parametrize("sigma", [0.0, -1.0])
def test_a_sigma_that_is_not_positive_fails(sigma):
    with pytest.raises(TrimBenchError):
        figures(result(around()), sigma, ends=False)


# output

OUTPUT = """flip coarse 0 fine -32 mv 132.166
flip coarse 15 fine 31 mv -137.219
flip coarse 8 fine 0 mv -9.80225
balance coarse 7 fine 6
flip coarse 7 fine 5 mv 1.12793
"""


def test_the_output_is_read():
    found = parse(OUTPUT)
    assert found.balance == (7, 6)
    assert found.flips[(7, 5)] == pytest.approx(1.12793)


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("balance coarse 7 fine 6\n", ""), "no balance"),
    (OUTPUT.replace("mv 1.12793", "mv"), "cannot read"),
    (OUTPUT.replace("mv 1.12793", "mv nan"), "not a number"),
    (OUTPUT.replace("balance coarse 7 fine 6", "balance coarse 7"), "cannot read"),
])
def test_a_garbled_output_fails(text, message):
    with pytest.raises(TrimBenchError, match=message):
        parse(text)


# need record

def test_the_need_record_gives_the_largest_sample(tmp_path):
    path = tmp_path / "need.txt"
    write_need(path, SHA, {"tt": [3.0, -41.5, 12.0], "ss_cold": [40.0, -2.0]}, "a test")
    assert read_need(path, SHA, "tt") == pytest.approx(41.5)
    assert read_need(path, SHA, "ss_cold") == pytest.approx(40.0)


def test_a_need_record_of_another_netlist_fails(tmp_path):
    path = tmp_path / "need.txt"
    write_need(path, SHA, {"tt": [3.0, -41.5]}, "a test")
    with pytest.raises(NeedError, match="sha256"):
        read_need(path, "b" * 64, "tt")
    with pytest.raises(NeedError, match="no row"):
        read_need(path, SHA, "ff_hot")


@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "no_sha.txt"])
def test_a_missing_or_garbled_need_record_fails(case, tmp_path):
    from pathlib import Path
    path = Path(__file__).parent / "cases" / "trim" / case
    with pytest.raises(NeedError):
        read_need(path, SHA, "tt")


@pytest.mark.slow
def test_the_second_decision_after_the_start_is_within_a_tenth_of_a_millivolt_of_the_first_and_third():
    """The schematic at ff_hot, flip point judged on the first, second and third decision at the middle code.

    The bench judges the second. On this cell the three lie within 0.05 mV of each other, where the review of the
    trim direction (T7) had seen about 1 mV between the first and a later one."""
    import os
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "trim"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "decisions.sp"], cwd=case, env=env, capture_output=True, text=True,
                            timeout=1200)
    assert result.returncode == 0, result.stdout[-2000:]
    flips = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["decision"] and len(words) == 4 and words[2] == "flip":
            flips[words[1]] = float(words[3])
    assert set(flips) == {"9.9n", "19.9n", "29.9n"}, result.stdout[-2000:]
    assert abs(flips["19.9n"] - flips["29.9n"]) < 0.1, flips
    assert abs(flips["9.9n"] - flips["19.9n"]) < 0.1, flips


def test_the_planned_sigma_needs_a_record_of_the_same_netlist_and_corner():
    from pathlib import Path
    from morsel_latch.reference import ReferenceError, planned_reference, read_reference_sigma
    record = Path(__file__).parent / "cases" / "noise" / "reference_sigma.txt"
    stored, rows = read_reference_sigma(record)
    assert planned_reference(record, stored, "tt") == rows[("tt", "gated_reset")]
    with pytest.raises(ReferenceError, match="sha256"):
        planned_reference(record, "b" * 64, "tt")
    with pytest.raises(ReferenceError, match="no sigma"):
        planned_reference(record, stored, "nokit_corner")
