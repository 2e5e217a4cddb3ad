import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from morsel_latch import trimcode
from morsel_latch.noise import (BOLTZMANN, NT, Device, NoiseError, amplitude, band_rms, bias, cell_lines,
                                density_deck, fit_density, flatten, latch_devices, operating_points, predicted_rms,
                                read_spectrum, proof_run, sampled_signs, size_sources, source_line, worst_error)
from morsel_latch.numerics import CHOSEN, SETTINGS, find_balance, run_ngspice
from morsel_latch.waveforms import lag1_error, read_wrdata
from tests.layout_helpers import extract

CASES = Path(__file__).parent / "cases" / "noise"
ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.geomspace(1e3, 1e12, 91)


@pytest.mark.parametrize("white, flicker", [
    (4.5e-23, 1.2e-15),   # the input device in eval: corner near 27 MHz
    (4.5e-23, 4.5e-27),   # white far above 1/f: corner near 0.1 kHz
    (1e-26, 1e-15),       # 1/f far above white over most of the band: corner at 100 GHz
])
def test_fit_recovers_both_parts_in_either_order_of_size(white, flicker):
    found_white, found_flicker, misfit = fit_density(FREQUENCY, white + flicker / FREQUENCY, band=(1e3, 1e12))
    assert found_white == pytest.approx(white, rel=1e-3)
    assert found_flicker == pytest.approx(flicker, rel=1e-3)
    assert misfit < 1e-6


def test_fit_reports_a_shape_it_cannot_follow():
    # a density that rises with frequency is neither white nor 1/f
    _, _, misfit = fit_density(FREQUENCY, 1e-24 * (FREQUENCY / 1e6) ** 2, band=(1e3, 1e12))
    assert misfit > 0.5


@pytest.mark.parametrize("spoil, message", [
    (lambda s: np.where(np.arange(len(s)) == 10, -s, s), "must be positive"),
    (lambda s: np.where(np.arange(len(s)) == 10, np.nan, s), "nan or inf"),
    (lambda s: s[:-1], "one length"),
])
def test_fit_refuses_a_bad_density(spoil, message):
    density = 4.5e-23 + 1.2e-15 / FREQUENCY
    with pytest.raises(NoiseError, match=message):
        fit_density(FREQUENCY, spoil(density))


def test_fit_needs_points_in_its_band():
    with pytest.raises(NoiseError, match="fewer than four points"):
        fit_density(FREQUENCY, 4.5e-23 + 0 * FREQUENCY, band=(1.5e3, 2e3))


def test_missing_and_garbled_spectra_fail(tmp_path):
    with pytest.raises(NoiseError, match="no waveform file"):
        read_spectrum(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 x\n 1e5 1e-12\n")
    with pytest.raises(NoiseError, match="cannot read"):
        read_spectrum(path)
    path.write_text(" time onoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n 1e5 1e-12\n")
    with pytest.raises(NoiseError, match="starting with frequency"):
        read_spectrum(path)


def test_amplitude_of_a_held_source():
    # a held sequence of sigma NA and period NT has the one-sided density 2 NA^2 NT at low frequency
    assert amplitude(2 * (1e-6) ** 2 * NT) == pytest.approx(1e-6)
    with pytest.raises(NoiseError):
        amplitude(-1.0)


def kit_parameter(model, name):
    """A parameter of a model card of the kit's PSP library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    text = library.read_text()
    start = text.index(f".model {model} ")
    card = text[start:text.index(".model", start + 1)]
    return float(re.search(rf"\b{name}\s*=\s*(\S+)", card).group(1))


def test_amplitude_against_a_hand_calculation_for_the_precharge_device(tmp_path):
    """The precharge pmos in the reset case, tt: at zero drain-source voltage the channel noise is
    fnto 4 kT gds0, where the kit's pmos card sets the thermal noise factor fnto to 1.85. So
    NA = sqrt(fnto 2 kT gds0 / NT). gds0 comes from a dc run at +-1 mV, the density from the product's
    .noise deck; a factor of 2 in the density or a one-sided/two-sided mix-up is 41% in NA."""
    fnto = kit_parameter("sg13g2_lv_pmos_psp", "fnto")
    assert fnto == 1.85
    output, _ = run_ngspice_case(tmp_path / "gds0", "gds0", (CASES / "gds0.sp").read_text())
    gds0 = float(re.search(r"^gds0\s*=\s*(\S+)", output, re.M).group(1))
    hand = math.sqrt(fnto * 2 * BOLTZMANN * 300.15 * gds0 / NT)

    device = Device("xdut.x5", "sg13_lv_pmos", ("p", "clk", "vdd", "vdd"), "w=0.3u l=0.13u ng=1")
    voltages = {"p": 1.2, "clk": 0.0, "vdd": 1.2}
    deck = density_deck(CASES / "header_tt.spice", [device], voltages, "precharge density")
    run_ngspice_case(tmp_path / "density", "density", deck)
    frequency, density = read_spectrum(tmp_path / "density" / "density0.txt")
    white, _, _ = fit_density(frequency, density ** 2)
    assert amplitude(white) == pytest.approx(hand, rel=0.1)


def run_ngspice_case(folder, name, text):
    return run_ngspice(folder, name, text)


PORTS = " ".join(trimcode.CELL_PORTS)
NETLIST = f"""* two levels, as xschem writes them
.subckt trng {PORTS}
xlatch clk inp inn tail outp outn p q vdd vss latch
Xbuf outp outn out outb vdd vss buffer
xtrim p q tail outp trim_c0 trim_f0 vss trim
.ends
.subckt latch clk inp inn tail outp outn p q vdd vss
XMin_p p inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMtail tail clk vss vss sg13_lv_nmos w=4u
+ l=0.13u ng=2 m=1
XMpre_p p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMinner outp inner vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt buffer outp outn out outb vdd vss
XMset set outn outp vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
.subckt trim p q tail outp trim_c0 trim_f0 vss
XMc0_p p trim_c0 tail vss sg13_lv_nmos w=0.15u l=0.13u
XMf0_p trim_f0 outp trim_f0 vss sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_flatten_names_nets_as_the_top_cell_does():
    devices = {device.path: device for device in flatten(NETLIST)}
    assert devices["xdut.xlatch.xmin_p"].nets == ("p", "inp", "tail", "vss")
    assert devices["xdut.xlatch.xmtail"].params == "w=4u l=0.13u ng=2 m=1"
    assert devices["xdut.xlatch.xminner"].nets == ("outp", "xdut.xlatch.inner", "vss", "vss")
    assert devices["xdut.xbuf.xmset"].nets == ("xdut.xbuf.set", "outn", "outp", "vdd")
    assert devices["xdut.xtrim.xmf0_p"].nets == ("trim_f0", "outp", "trim_f0", "vss")
    # the coarse finger is sized like the input pair beside it; the varactor, whose drain is its source,
    # gets no source
    chosen = {device.path for device in latch_devices(flatten(NETLIST))}
    assert chosen == {"xdut.xlatch.xmin_p", "xdut.xlatch.xmtail", "xdut.xlatch.xmpre_p", "xdut.xtrim.xmc0_p"}
    roles = {device.path: (device.role, device.case) for device in flatten(NETLIST)}
    assert roles["xdut.xlatch.xmpre_p"] == ("pmos clk p-vdd", "reset")
    assert roles["xdut.xlatch.xmin_p"] == ("nmos inp p-tail", "eval")
    assert roles["xdut.xtrim.xmc0_p"] == ("nmos trim_c0 p-tail", "eval")
    assert roles["xdut.xtrim.xmf0_p"] == ("nmos outp trim_f0-trim_f0", "eval")


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(f".subckt trng {PORTS}", ".subckt trng clk inp inn out outb vdd vss"), "has ports"),
    (NETLIST.replace("latch\nXbuf", "latchx\nXbuf"), "no .subckt latchx"),
    (NETLIST.replace("XMin_p p inp tail vss", "XMin_p p inp tail"), "four nets"),
    ("* empty\n", "no .subckt trng"),
])
def test_flatten_refuses_a_netlist_it_cannot_read(text, message):
    with pytest.raises(NoiseError, match=message):
        flatten(text)


def test_static_cases_hold_the_trim_pins_at_the_middle_code():
    voltages = bias("eval", {"p": 0.6, "q": 0.6, "outp": 1.1, "outn": 1.1, "tail": 0.2}, 1.2)
    levels = trimcode.levels(*trimcode.MIDDLE)
    assert {pin: voltages[pin] for pin in trimcode.PORTS} == {pin: 1.2 * level for pin, level in levels.items()}
    lines = cell_lines(1.2).splitlines()
    assert lines[0] == trimcode.instance()
    assert trimcode.parameters(*trimcode.MIDDLE) in lines
    assert trimcode.sources(vdd="1.2") == [line for line in lines if line.startswith("Vtrim_")]


def test_source_line_places_the_source_by_hierarchical_names():
    device = Device("xdut.xlatch.xmin_p", "sg13_lv_nmos", ("p", "inp", "tail", "vss"), "")
    assert source_line(device, 2e-6) == \
        "Inz_xlatch_xmin_p xdut.p xdut.tail dc 0 trrandom(2 5e-12 0 2.000000e-06 0)"
    assert "trnoise(2.000000e-06 5e-12 0 0)" in source_line(device, 2e-6, "trnoise")
    with pytest.raises(NoiseError):
        source_line(device, 2e-6, "white")


def test_operating_points_read_the_mid_integration_and_the_reset(tmp_path):
    time = np.linspace(0, 5.2e-9, 5201)
    fall = np.clip(1.2 - (time - 5e-9) / 50e-12 * 1.2, 0, 1.2)
    lines = [" time v(xdut.p) v(xdut.q) v(xdut.outp) v(xdut.outn) v(xdut.tail)"]
    for t, p in zip(time, fall):
        lines.append(f" {t:.6e} {p:.6e} {p + 0.002:.6e} 1.1 1.1 0.3")
    path = tmp_path / "op.txt"
    path.write_text("\n".join(lines) + "\n")
    points = operating_points(path, 1.2)
    assert points["reset"]["p"] == pytest.approx(1.201)
    assert points["eval"]["p"] == points["eval"]["q"] == pytest.approx(0.6, abs=0.03)
    path.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(NoiseError, match="never fall"):
        operating_points(path, 1.2)
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(NoiseError, match="ends before the clock edge"):
        operating_points(path, 1.2)


def test_predicted_and_transient_rms_of_white_noise_agree():
    generator = np.random.default_rng(5)
    step = 1e-12
    time = np.arange(200000) * step
    value = generator.normal(0, 1e-3, len(time))
    band = (0.5e9, 2e10)
    # one-sided density of white samples of sigma s at step dt is 2 s^2 dt
    frequency = np.geomspace(1e3, 1e12, 91)
    density = np.full_like(frequency, math.sqrt(2 * 1e-6 * step))
    expected = predicted_rms(frequency, density, band=band, held=0.0)
    assert band_rms(time, value, band=band, step=step) == pytest.approx(expected, rel=0.03)
    assert expected == pytest.approx(math.sqrt(2e-6 * step * (band[1] - band[0])), rel=1e-3)


def test_band_rms_needs_a_long_enough_waveform():
    with pytest.raises(NoiseError, match="too few"):
        band_rms(np.arange(100) * 1e-12, np.zeros(100))


@pytest.mark.parametrize("ratios, expected", [
    ({"a": 1.05, "b": 0.92}, (8.0, "b")),
    ({"a": 0.92, "b": 1.05}, (8.0, "a")),
    ({"a": 1.101, "b": 1.0}, (10.1, "a")),
])
def test_worst_error_picks_the_largest_deviation_either_way(ratios, expected):
    error, name = worst_error(ratios)
    assert (round(error, 6), name) == expected


def test_worst_error_needs_a_ratio():
    with pytest.raises(NoiseError):
        worst_error({})


def test_sampled_signs_of_a_known_waveform():
    time = np.array([0, 10e-9, 20e-9, 30e-9])
    value = np.array([1.0, -1.0, -1.0, 1.0])
    assert list(sampled_signs(time, value, 2e-9, 10e-9, 3)) == [1, 0, 0]
    assert list(sampled_signs(time, value, 8e-9, 10e-9, 3)) == [0, 0, 1]
    with pytest.raises(NoiseError, match="before the last edge"):
        sampled_signs(time, value, 2e-9, 10e-9, 4)


def test_held_source_into_an_ideal_comparator_is_uncorrelated_and_trnoise_is_not(tmp_path):
    """2000 clock edges, each in the middle of a held value: lag-1 error under 0.01. The same edges fall
    halfway between two trnoise points, where each value is the mean of two neighbours, so neighbouring
    bits share noise: the correlation of the values is 1/2 and R(1) - p^2 = arcsin(1/2) / (2 pi) = 0.083
    (the documented case of design review finding 9)."""
    run_ngspice_case(tmp_path, "held_sign", (CASES / "held_sign.sp").read_text())
    waves = read_wrdata(tmp_path / "held_sign.txt")
    held = sampled_signs(waves["time"], waves["v(held)"], 5e-9, 10e-9, 2000)
    shared = sampled_signs(waves["time"], waves["v(trn)"], 5e-9, 10e-9, 2000)
    assert abs(lag1_error(held)) < 0.01
    assert 0.4 < held.mean() < 0.6
    assert lag1_error(shared) == pytest.approx(math.asin(0.5) / (2 * math.pi), abs=0.025)


def test_schematic_sizing_leaves_out_the_varactors_and_sizes_the_fingers_that_are_on(tmp_path):
    """On the schematic at tt with the middle code: every latch device and coarse trim finger gets a fit,
    a finger whose gate pin is low is off, one whose pin is high is sized, and no varactor is sized."""
    netlist = ROOT / "build" / "netlist" / "trng.spice"
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    _, sizings = size_sources(tmp_path, CASES / "header_tt.spice", netlist, 1.2)
    found = {item.device.element: item for item in sizings}
    assert not [name for name in found if name.startswith("xmf")]
    levels = trimcode.levels(*trimcode.MIDDLE)
    fingers = {name: item for name, item in found.items() if name.startswith("xmc")}
    assert len(fingers) == 8
    for name, item in fingers.items():
        assert item.off == (levels[item.device.nets[1]] == 0), name
    assert not any(item.off for name, item in found.items() if name.startswith("xmin"))


@pytest.mark.slow
def test_bits_come_from_the_sources(tmp_path):
    """Noise-proof: on the extracted cell at tt, 0.05 mV above the noiseless balance, 20 cycles without
    sources give the same bit every time, and the same cycles with every sized source on do not."""
    extract()
    header, netlist = CASES / "header_tt.spice", ROOT / "build" / "extracted" / "trng.spice"
    _, sizings = size_sources(tmp_path / "size", header, netlist, 1.2)
    balance, _ = find_balance(tmp_path / "balance", header, netlist, SETTINGS[CHOSEN])
    quiet = proof_run(tmp_path / "quiet", header, netlist, 1.2, sizings, balance, 0.05, 20, False, "quiet")
    noisy = proof_run(tmp_path / "noisy", header, netlist, 1.2, sizings, balance, 0.05, 20, True, "noisy")
    assert list(quiet) == [1] * 20
    assert 0 < noisy.sum() < 20
