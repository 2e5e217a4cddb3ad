import numpy as np
import pytest

from morsel_latch.benchenv import BenchError, run_settings
from morsel_latch.waveforms import (WaveformError, crossing, held_percent, lag1_error, read_wrdata, resolve_time,
                                    sampled_bits)
from tests.wrdata import write_wrdata

VDD = 1.2
EDGE = 15.01e-9
FALL = 20.01e-9


def write(path, time, columns):
    return write_wrdata(path, time, columns)


def clock(time):
    return np.where((time >= 5e-9) & (time < 10e-9) | (time >= EDGE) & (time < FALL), VDD, 0.0)


def decision(time, start, level_low=0.0):
    """A ramp from level_low to vdd over 100 ps starting at `start`."""
    return np.clip(level_low + (time - start) / 100e-12 * (VDD - level_low), level_low, VDD)


def waves(tmp_path, out, outb):
    time = np.linspace(0, 21e-9, 21001)
    path = write(tmp_path / "w.txt", time, {"v(clk)": clock(time), "v(out)": out(time), "v(outb)": outb(time)})
    return read_wrdata(path)


def falling(time, start):
    return VDD - decision(time, start)


def rise_through(time, when):
    """Rising output that passes 90% of vdd at `when`."""
    return decision(time, when - 90e-12)


def fall_through(time, when):
    """Falling output that passes 10% of vdd at `when`."""
    return falling(time, when - 90e-12)


def sag(time, value, start, level):
    """value held at `level` for 100 ps from `start`."""
    return np.where((time >= start) & (time < start + 100e-12), level, value)


def resolve(w):
    return resolve_time(w, "v(out)", "v(outb)", VDD, 14e-9, 10e-9)


# the clock passes vdd/2 half a sample before EDGE
START = EDGE - 0.5e-12
HALF = 5e-9


@pytest.mark.parametrize("rise, fall, expected", [
    (700e-12, 550e-12, 700e-12),
    (550e-12, 700e-12, 700e-12),
    (HALF - 10e-12, HALF - 160e-12, HALF - 10e-12),
    (HALF + 10e-12, HALF - 140e-12, HALF),
    (HALF - 160e-12, HALF - 10e-12, HALF - 10e-12),
    (HALF - 140e-12, HALF + 10e-12, HALF),
])
def test_later_output_is_timed(tmp_path, rise, fall, expected):
    w = waves(tmp_path, lambda t: rise_through(t, START + rise), lambda t: fall_through(t, START + fall))
    assert resolve(w) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(600e-12, 500e-12), (500e-12, 600e-12)])
@pytest.mark.parametrize("moves, level, held", [
    ("out", 0.899, False), ("out", 0.901, True), ("outb", 0.101, False), ("outb", 0.099, True)])
@pytest.mark.parametrize("when", [START + 650e-12, FALL - 300e-12])
def test_output_leaving_its_level_before_the_falling_edge(tmp_path, rise, fall, moves, level, held, when):
    out = lambda t: rise_through(t, START + rise)
    outb = lambda t: fall_through(t, START + fall)
    if moves == "out":
        w = waves(tmp_path, lambda t: sag(t, out(t), when, level * VDD), outb)
    else:
        w = waves(tmp_path, out, lambda t: sag(t, outb(t), when, level * VDD))
    assert resolve(w) == (pytest.approx(600e-12, abs=1e-12) if held else HALF)


@pytest.mark.parametrize("moves", ["out", "outb"])
def test_excursion_between_the_two_crossings_is_not_judged(tmp_path, moves):
    # the earlier output leaves its level and is back before the later one arrives
    if moves == "out":
        w = waves(tmp_path, lambda t: sag(t, rise_through(t, START + 400e-12), START + 500e-12, 0.5 * VDD),
                  lambda t: fall_through(t, START + 700e-12))
    else:
        w = waves(tmp_path, lambda t: rise_through(t, START + 700e-12),
                  lambda t: sag(t, fall_through(t, START + 400e-12), START + 500e-12, 0.5 * VDD))
    assert resolve(w) == pytest.approx(700e-12, abs=1e-12)


def test_excursion_after_the_falling_clock_edge_is_not_judged(tmp_path):
    w = waves(tmp_path, lambda t: sag(t, rise_through(t, START + 600e-12), FALL + 100e-12, 0.5 * VDD),
              lambda t: fall_through(t, START + 500e-12))
    assert resolve(w) == pytest.approx(600e-12, abs=1e-12)


@pytest.mark.parametrize("top, bottom, expected", [
    (0.901, 0.099, 490e-12), (0.899, 0.0, HALF), (1.0, 0.101, HALF), (0.6, 0.4, HALF)])
def test_outputs_that_stop_short_of_their_levels(tmp_path, top, bottom, expected):
    w = waves(tmp_path, lambda t: np.minimum(decision(t, START + 400e-12), top * VDD),
              lambda t: np.maximum(falling(t, START + 400e-12), bottom * VDD))
    assert resolve(w) == pytest.approx(expected, abs=1e-12)


def test_wrong_decision_reads_half_period(tmp_path):
    # outb dips at the rising edge as a clocked buffer did, and both keep the previous bit
    glitch = lambda t: np.where((t > EDGE) & (t < EDGE + 50e-12), 0.0, VDD)
    w = waves(tmp_path, np.zeros_like, glitch)
    assert resolve(w) == HALF


def test_outputs_not_preset_the_opposite_way_fail(tmp_path):
    w = waves(tmp_path, lambda t: np.full_like(t, VDD), np.zeros_like)
    with pytest.raises(WaveformError, match="did not decide the opposite way"):
        resolve(w)


def test_waveform_without_falling_or_rising_edge_fails(tmp_path):
    time = np.linspace(0, 19e-9, 1901)
    short = write(tmp_path / "e.txt", time, {"v(clk)": clock(time), "v(out)": 0 * time, "v(outb)": 0 * time + VDD})
    with pytest.raises(WaveformError, match="ends before the falling clock edge"):
        resolve(read_wrdata(short))
    time = np.linspace(0, 12e-9, 1201)
    early = write(tmp_path / "f.txt", time, {"v(clk)": clock(time), "v(out)": 0 * time, "v(outb)": 0 * time + VDD})
    with pytest.raises(WaveformError, match="no rising clock edge"):
        resolve(read_wrdata(early))


def test_held_level_takes_the_worse_output_in_either_order(tmp_path):
    time = np.linspace(0, 25e-9, 2501)
    sag_high = write(tmp_path / "a.txt", time, {"v(clk)": clock(time), "v(out)": np.full_like(time, 0.95 * VDD),
                                                "v(outb)": np.full_like(time, 0.01 * VDD)})
    sag_low = write(tmp_path / "b.txt", time, {"v(clk)": clock(time), "v(out)": np.full_like(time, 0.99 * VDD),
                                               "v(outb)": np.full_like(time, 0.05 * VDD)})
    assert held_percent(read_wrdata(sag_high), "v(out)", "v(outb)", VDD, 14e-9, 9.9e-9) == pytest.approx(95)
    assert held_percent(read_wrdata(sag_low), "v(out)", "v(outb)", VDD, 14e-9, 9.9e-9) == pytest.approx(95)


def test_held_level_past_the_waveform_fails(tmp_path):
    time = np.linspace(0, 20e-9, 2001)
    short = write(tmp_path / "c.txt", time, {"v(clk)": clock(time), "v(out)": np.full_like(time, VDD),
                                             "v(outb)": np.zeros_like(time)})
    with pytest.raises(WaveformError, match="outside the waveform"):
        held_percent(read_wrdata(short), "v(out)", "v(outb)", VDD, 14e-9, 9.9e-9)


def test_crossing_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, value, 0.5, True) == pytest.approx(0.5)
    assert crossing(time, value, 0.5, False) == pytest.approx(1.5)
    assert crossing(time, value, 0.5, True, after=1.0) == pytest.approx(2.5)
    assert crossing(time, value, 2.0, True) is None


@pytest.mark.parametrize("text, message", [
    ("", "too few lines"),
    ("time v(out)\n0 0\n1e-9 nan\n2e-9 1\n", "nan or inf"),
    ("time v(out)\n0 0\n1e-9 x\n2e-9 1\n", "cannot read"),
    ("time v(out)\n0 0\n1e-9\n2e-9 1\n", "1 values for 2 columns"),
    ("v(out) time\n0 0\n1e-9 1\n2e-9 1\n", "starting with time"),
    ("time v(out)\n0 0\n2e-9 1\n1e-9 1\n", "4: time goes back"),
    ("time v(out)\n0 0\n0 0\n0 1\n", "too few time points"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_repeated_time_points_are_dropped(tmp_path):
    path = tmp_path / "repeats.txt"
    path.write_text("time v(out)\n0 0\n1e-9 0.5\n1e-9 0.5\n2e-9 1\n2e-9 1\n3e-9 1\n")
    waves = read_wrdata(path)
    assert list(waves["time"]) == [0, 1e-9, 2e-9, 3e-9]
    assert list(waves["v(out)"]) == [0, 0.5, 1, 1]


def test_missing_waveform_and_column_fail(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        read_wrdata(tmp_path / "absent.txt")
    time = np.linspace(0, 21e-9, 101)
    w = read_wrdata(write(tmp_path / "d.txt", time, {"v(clk)": clock(time), "v(out)": time * 0}))
    with pytest.raises(WaveformError, match="no column v\\(outb\\)"):
        resolve(w)


def test_run_settings(tmp_path):
    assert run_settings({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08"}) == (tmp_path, 1.08)
    with pytest.raises(BenchError, match="SIGNOFF_VDD is not set"):
        run_settings({"SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(BenchError, match="not a number"):
        run_settings({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2V"})
    with pytest.raises(BenchError, match="not a folder"):
        run_settings({"SIGNOFF_DIR": str(tmp_path / "none"), "SIGNOFF_VDD": "1.2"})


def test_sampled_bits_and_lag1(tmp_path):
    time = np.linspace(0, 45e-9, 4501)
    edges = [5e-9, 15e-9, 25e-9, 35e-9]
    pattern = [1, 0, 0, 1]
    out = np.zeros_like(time)
    noise = np.zeros_like(time)
    for edge, bit in zip(edges, pattern):
        out[(time >= edge + 0.5e-9) & (time < edge + 10.5e-9)] = bit * VDD
        noise[(time >= edge - 2.5e-9) & (time < edge + 7.5e-9)] = 1e-3 if bit else -1e-3
    clk = np.where(((time - 5e-9) % 10e-9 < 5e-9) & (time >= 5e-9), VDD, 0.0)
    path = write(tmp_path / "bits.txt", time, {"v(clk)": clk, "v(out)": out, "v(noise)": noise})
    bits, inputs = sampled_bits(read_wrdata(path), VDD, 4e-9, 9.9e-9, 3)
    assert list(bits) == [1, 0, 0]
    assert list(np.sign(inputs)) == [1, -1, -1]
    with pytest.raises(WaveformError, match="only 4 decisions"):
        sampled_bits(read_wrdata(path), VDD, 4e-9, 9.9e-9, 5)
    # p = 0.5 and R(1) = 0 for 1 0 1 0, so the error is 0.25; for 1 1 0 0 it is 1/3 - 1/4
    assert lag1_error([1, 0, 1, 0]) == pytest.approx(0.25)
    assert lag1_error([1, 1, 0, 0]) == pytest.approx(1 / 3 - 0.25)
    with pytest.raises(WaveformError, match="at least two bits"):
        lag1_error([1])
