"""Post functions of the prob bench and its co-simulation checks (morsel_latch/prob.py, doc/prob.rst)."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from morsel_latch import prob
from morsel_latch.waveforms import WaveformError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def pins_of(codes, ready=1):
    return [(coarse, fine, ready) for coarse, fine in codes]


def judged_run(pattern, ready=None):
    """CYCLES bits whose judged part repeats pattern, and pins at one code."""
    bits = np.zeros(prob.CYCLES, dtype=int)
    bits[prob.FIRST:] = np.resize(pattern, prob.BITS)
    pins = pins_of([(7, 9)] * prob.CYCLES)
    if ready is not None:
        pins = [(c, f, r) for (c, f, _), r in zip(pins, ready)]
    return bits, pins


# ----------------------------------------------------------------------------- figures

def test_p_and_lag1_of_a_known_sequence():
    """1 1 1 0 repeated: p = 0.75, and 1000 of the 1999 neighbouring pairs are 1 1, so
    abs(R(1) - p^2) = abs(1000/1999 - 9/16) = 0.06225."""
    found = prob.figures(*judged_run([1, 1, 1, 0]))
    assert found["p"] == 0.75 and found["p_error"] == 0.25
    assert found["lag1_error"] == pytest.approx(abs(1000 / 1999 - 9 / 16), abs=1e-12)
    assert found["ones"] == 1500 and found["visited"] == [(7, 9)] and found["ready_low"] == 0


def test_codes_visited_and_ready_low_count_only_the_judged_cycles():
    bits, pins = judged_run([1, 0])
    pins[0] = None
    pins[1] = (0, -32, 0)
    pins[prob.FIRST] = (7, 10, 0)
    pins[prob.FIRST + 1] = (7, 10, 0)
    found = prob.figures(bits, pins)
    assert found["visited"] == [(7, 9), (7, 10)] and found["ready_low"] == 2


def values(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value.split()[0])
    return found


def test_a_p_error_just_past_the_limit_prints_past_it():
    """1101 ones of 2000: p_error 0.0505 against the row's 0.05."""
    bits, pins = judged_run([0])
    bits[prob.FIRST:prob.FIRST + 1101] = 1
    printed = values(prob.report("tt", (7, 9), prob.figures(bits, pins)))
    assert printed["p_error"] == pytest.approx(0.0505) and printed["p_error"] > 0.05


def test_a_lag1_error_just_past_the_limit_prints_past_it():
    """A lag-1 error a few millionths above 0.05 must not print as 0.0500."""
    found = prob.figures(*judged_run([1, 0]))
    found["lag1_error"] = 0.050004
    printed = values(prob.report("tt", (7, 9), found))
    assert printed["lag1_error"] > 0.05


@pytest.mark.parametrize("cut", [1, prob.FIRST + 1])
def test_missing_bits_or_codes_fail(cut):
    bits, pins = judged_run([1, 0])
    with pytest.raises(prob.ProbError):
        prob.figures(bits[:-cut], pins)
    with pytest.raises(prob.ProbError):
        prob.figures(bits, pins[:-cut])


# ----------------------------------------------------------------------------- the controller's report

def test_the_reports_are_read_by_cycle():
    reports = prob.rtl_reports("rtl 0 8 -24 0\nnoise\nrtl 1 7 9 0\nrtl 2 7 10 1\n")
    assert reports == {0: (8, -24, 0), 1: (7, 9, 0), 2: (7, 10, 1)}


@pytest.mark.parametrize("text", ["rtl 0 8 x 0\n", "rtl 0 8 -24\n"])
def test_a_garbled_report_fails(text):
    with pytest.raises(prob.ProbError):
        prob.rtl_reports(text)


def test_too_few_reports_fail():
    text = "".join(f"rtl {cycle} 7 9 1\n" for cycle in range(5))
    assert len(prob.check_log(text, cycles=6)) == 5
    with pytest.raises(prob.ProbError):
        prob.check_log(text, cycles=7)


@pytest.mark.parametrize("line", [
    "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 14/0.",
    "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator output counts: 14/15.",
    "trim_ctl_cosim: Unable to open input file.",
])
def test_a_cosimulator_warning_fails(line):
    text = line + "\n" + "".join(f"rtl {cycle} 7 9 1\n" for cycle in range(10))
    with pytest.raises(prob.ProbError):
        prob.check_log(text, cycles=5)


def test_pins_must_carry_the_reported_code_one_edge_later():
    reports = {0: (8, -24, 0), 1: (7, 9, 0), 2: (7, 9, 1)}
    pins = [None, (8, -24, 0), (7, 9, 0), (7, 9, 1)]
    prob.compare(pins, reports)
    for wrong in ([None, (8, -24, 0), (7, 8, 0), (7, 9, 1)], [None, (8, -24, 0), (7, 9, 1), (7, 9, 1)]):
        with pytest.raises(prob.ProbError):
            prob.compare(wrong, reports)
    with pytest.raises(prob.ProbError):
        prob.compare(pins + [(7, 9, 1)], reports)


def test_the_load_word_puts_coarse_above_the_twos_complement_fine_code():
    assert prob.load_word(7, 9) == 7 * 64 + 9
    assert prob.load_word(7, -1) == 7 * 64 + 63
    assert prob.load_word(0, -32) == 32


@pytest.mark.parametrize("output, code", [("balance coarse 7 fine 9\n", (7, 9)),
                                          ("balance coarse 15 fine 32\n", (15, 31)),
                                          ("balance coarse 0 fine -33\n", (0, -32))])
def test_a_search_off_the_end_starts_at_the_end_code(output, code):
    assert prob.starting_code(output) == code


# ----------------------------------------------------------------------------- co-simulation in ngspice

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return prob.compile_controller(tmp_path_factory.mktemp("cosim"), ROOT / "rtl")


CYCLES = 12


def small_deck(vvp, outputs=None, instance_outputs=None):
    """The controller alone: out alternates every two cycles, the trim pins are only probed."""
    lines = prob.cosim_lines(vvp, (7, 9))
    if outputs is not None:
        lines = lines.replace(f"[{' '.join(prob.OUTPUTS)}]", f"[{' '.join(outputs)}]")
    if instance_outputs is not None:
        digital = " ".join(f"d_{name}" for name in prob.OUTPUTS)
        lines = lines.replace(f"[{digital}] trim_ctl", f"[{instance_outputs}] trim_ctl")
    probes = " ".join(["v(clk)", "v(ready)"] + [f"v({port})" for port in prob.trimcode.PORTS])
    return f"""* controller alone
.param vdd={VDD}
Vclk clk 0 pulse(0 {VDD} 5n 20p 20p 4.98n 10n)
Vout out 0 pulse(0 {VDD} 6n 20p 20p 19.98n 40n)
{lines}
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 0.1n {CYCLES * 10}n
wrdata small.txt {probes}
.endc
.end
"""


def run_small(folder, text, vvp):
    """The deck runs in the folder of its compiled controller, as the bench's does."""
    folder.mkdir(parents=True, exist_ok=True)
    if vvp.parent != folder:
        shutil.copy(vvp, folder / vvp.name)
    (folder / "small.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # a hang guard only: the deck runs in about a second
    result = subprocess.run(["ngspice", "-b", "small.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=env)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout + result.stderr


def test_the_controller_runs_in_ngspice_and_drives_the_reported_code(tmp_path, vvp):
    output = run_small(tmp_path, small_deck(vvp), vvp)
    reports = prob.check_log(output, cycles=CYCLES)
    pins = prob.pin_codes(prob.read_wrdata(tmp_path / "small.txt"), VDD, CYCLES)
    prob.compare(pins, reports)
    assert pins[1] == (8, -24, 0) and pins[2][:2] == (7, 9)


def test_a_missing_bare_or_upper_case_file_fails_before_ngspice(tmp_path, vvp):
    with pytest.raises(prob.ProbError):
        prob.cosim_lines(str(tmp_path / "none.vvp"), (7, 9))
    with pytest.raises(prob.ProbError):
        prob.cosim_lines("trim_ctl_cosim", (7, 9))
    upper = tmp_path / "Trim_Ctl.vvp"
    shutil.copy(vvp, upper)
    with pytest.raises(prob.ProbError):
        prob.cosim_lines(upper, (7, 9))


def test_an_output_left_off_the_instance_fails(tmp_path, vvp):
    fewer = " ".join(f"d_{name}" for name in prob.OUTPUTS[:-1])
    text = small_deck(vvp, instance_outputs=fewer)
    text = text.replace(" d_ready] [", "] [").replace(" ready]\n", "]\n")
    output = run_small(tmp_path, text, vvp)
    with pytest.raises(prob.ProbError):
        prob.check_log(output, cycles=CYCLES)


def test_pins_wired_in_the_wrong_order_fail_the_comparison(tmp_path, vvp):
    # two fine bits exchanged: every pin still reads as a level and trim_cb stays the complement
    swapped = list(prob.OUTPUTS)
    first, second = swapped.index("trim_f0"), swapped.index("trim_f3")
    swapped[first], swapped[second] = swapped[second], swapped[first]
    output = run_small(tmp_path, small_deck(vvp, outputs=swapped), vvp)
    reports = prob.check_log(output, cycles=CYCLES)
    pins = prob.pin_codes(prob.read_wrdata(tmp_path / "small.txt"), VDD, CYCLES)
    with pytest.raises(prob.ProbError):
        prob.compare(pins, reports)


def test_a_pin_between_the_rails_fails(tmp_path, vvp):
    run_small(tmp_path, small_deck(vvp), vvp)
    path = tmp_path / "small.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(trim_f0)")
    garbled = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = "0.6"
        garbled.append(" ".join(words))
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(prob.ProbError):
        prob.pin_codes(prob.read_wrdata(path), VDD, CYCLES)


def test_an_out_between_the_rails_fails():
    waves = {"time": np.linspace(0, 30e-9, 301), "v(clk)": np.zeros(301), "v(out)": np.full(301, 0.6),
             "v(noise)": np.zeros(301)}
    waves["v(clk)"][50:100] = VDD
    waves["v(clk)"][150:200] = VDD
    with pytest.raises(WaveformError):
        prob.sampled_bits(waves, VDD, 0.0, prob.HOLD, 2)
