"""Prob bench: 2000 bits of the extracted cell with the production noise source and the trim controller RTL
running inside the transient through d_cosim (doc/prob.rst)."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import trim, trimcode
from .numerics import BENCH, PERIOD, held_pwl, stop_time
from .waveforms import column, crossing, lag1_error, level_at, read_wrdata, sampled_bits

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BITS = 2000
# reset on the first falling edge, load on the second; the loaded code first decides at rising edge 2
FIRST = 2
CYCLES = FIRST + BITS
HOLD = 9.9e-9

# the co-simulator: every digital input through an adc bridge at vdd/2, every output through a dac bridge
COSIM = """Vrst rst 0 pwl(0 {{vdd}} 12n {{vdd}} 12.1n 0)
Vload load 0 pwl(0 0 12n 0 12.1n {{vdd}} 22n {{vdd}} 22.1n 0)
{code_sources}
aadc [clk rst out load {code_nodes}] [d_clk d_rst d_bit d_load {code_digital}] adc_half
.model adc_half adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
actl [d_clk d_rst d_bit d_load {code_digital}] [{outputs_digital}] trim_ctl
.model trim_ctl d_cosim simulation="ivlng" sim_args=["{vvp}"]
adac [{outputs_digital}] [{outputs}] dac_rail
.model dac_rail dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
"""

OUTPUTS = ([f"trim_c{k}" for k in reversed(range(trimcode.COARSE_BITS))]
           + [f"trim_cb{k}" for k in reversed(range(trimcode.COARSE_BITS))]
           + [f"trim_f{k}" for k in reversed(range(trimcode.FINE_BITS))] + ["ready"])
# what ngspice prints when the ports of the instance and of the Verilog module differ in number, and what
# Icarus prints when it cannot load its file (d_cosim then runs on with no outputs)
PORT_WARNING = re.compile(r"mismatched XSPICE/co-simulator (input|output) counts")
LOAD_ERROR = re.compile(r"Unable to open input file")


class ProbError(RuntimeError):
    pass


def compile_controller(folder, rtl=RTL):
    """trim_ctl and its d_cosim wrapper compiled by iverilog into folder; the path of the .vvp file."""
    if shutil.which("iverilog") is None:
        raise ProbError("iverilog is not installed")
    output = Path(folder) / "trim_ctl.vvp"
    command = ["iverilog", "-g2005", "-o", str(output), "-s", "trim_ctl_cosim",
               str(Path(rtl) / "trim_ctl.v"), str(Path(rtl) / "trim_ctl_cosim.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ProbError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    check_loads(output)
    return output


def check_loads(vvp):
    """vvp runs the file on its own (the wrapper has no stimulus, so it ends at once); ngspice would hang or run
    on with every output at 0 on a file that Icarus cannot load."""
    vvp = Path(vvp)
    if not vvp.is_absolute():
        raise ProbError(f"{vvp}: d_cosim needs the absolute path of the .vvp file")
    if shutil.which("vvp") is None:
        raise ProbError("vvp is not installed")
    # a hang guard only: the file ends in well under a second
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    if result.returncode != 0 or LOAD_ERROR.search(text):
        raise ProbError(f"Icarus cannot load {vvp}: {text.strip()[-300:]}")


def load_word(coarse, fine):
    """load_code of trim_ctl: {coarse[3:0], fine[5:0]}, fine in two's complement."""
    trimcode.check(coarse, fine)
    return coarse << trimcode.FINE_BITS | fine % 2 ** trimcode.FINE_BITS


def cosim_lines(vvp, code):
    """The co-simulator's lines for a deck that runs in the folder of the compiled file. ngspice lowers the case of
    sim_args, so the file is named relative to that folder, by a lower-case name."""
    check_loads(vvp)
    name = Path(vvp).name
    if name != name.lower():
        raise ProbError(f"{vvp}: ngspice lowers the case of sim_args, so the file needs a lower-case name")
    word = load_word(*code)
    bits = [(word >> k) & 1 for k in reversed(range(10))]
    nodes = [f"load_code{k}" for k in reversed(range(10))]
    sources = "\n".join(f"Vload_code{9 - index} {node} 0 {{vdd*{bit}}}" for index, (node, bit) in
                        enumerate(zip(nodes, bits)))
    return COSIM.format(code_sources=sources, code_nodes=" ".join(nodes),
                        code_digital=" ".join(f"d_{node}" for node in nodes),
                        outputs_digital=" ".join(f"d_{output}" for output in OUTPUTS), outputs=" ".join(OUTPUTS),
                        vvp=f"./{name}")


def deck(header, netlist, settings, vvp, code, noise_mv):
    """The prob run: inputs tied to vdd with the held noise at inp, the controller loaded with code."""
    if len(noise_mv) != CYCLES + 1:
        raise ProbError(f"{len(noise_mv)} noise values for {CYCLES} cycles")
    probes = " ".join(["v(clk)", "v(out)", "v(noise)", "v(ready)"] + [f"v({port})" for port in trimcode.PORTS])
    # ngspice lowers trtol from 7 to 1 when the circuit holds any XSPICE device, which nearly doubles the time
    # points; xtrtol keeps the step control under which the settings passed the numerical checks
    control = "\n".join(["set xtrtol=7", settings.tran(stop_time(CYCLES)), f"wrdata prob.txt {probes}"])
    text = BENCH.format(title="prob", header=header, netlist=netlist, instance=trimcode.instance(),
                        trim=cosim_lines(vvp, code), noise=held_pwl(np.asarray(noise_mv) * 1e-3),
                        probe=settings.probe_lines(), options=settings.options(), control=control)
    saved = ".save v(clk) v(out) v(noise)\n"
    if saved not in text:
        raise ProbError("the bench template no longer has its .save line")
    return text.replace(saved, f".save {probes}\n")


def search_deck(header, netlist):
    """The noiseless search for the starting code at zero input, as in the trim bench."""
    return trim.DECK.format(header=header, netlist=netlist, instance=trimcode.instance(),
                            sources="\n".join(trimcode.sources()), preset=trim.PRESET,
                            code=trimcode.parameters(*trimcode.MIDDLE), control="\n".join(trim.search_lines()))


def starting_code(output):
    """The searched code, held inside the bank: a search that runs off an end starts at the end code."""
    coarse, fine = trim.parse(output).balance
    coarse = min(max(coarse, trimcode.COARSE_CODES[0]), trimcode.COARSE_CODES[-1])
    fine = min(max(fine, trimcode.FINE_CODES[0]), trimcode.FINE_CODES[-1])
    return coarse, fine


def check_log(output, cycles=CYCLES):
    """The co-simulator ran: its file loaded, its ports matched and it printed a line a cycle."""
    for line in output.splitlines():
        if PORT_WARNING.search(line):
            raise ProbError(f"d_cosim: {line.strip()}")
        if LOAD_ERROR.search(line):
            raise ProbError(f"Icarus: {line.strip()}")
    reports = rtl_reports(output)
    if len(reports) < cycles - 1:
        raise ProbError(f"the controller reported {len(reports)} cycles, {cycles - 1} expected; "
                        "d_cosim did not run it")
    return reports


def rtl_reports(output):
    """cycle -> (coarse, fine, ready) after each falling edge, as the controller printed it."""
    reports = {}
    for line in output.splitlines():
        if line.startswith("rtl "):
            words = line.split()
            try:
                cycle, coarse, fine, ready = (int(word) for word in words[1:])
            except ValueError:
                raise ProbError(f"cannot read the controller's line {line.strip()!r}") from None
            reports[cycle] = (coarse, fine, ready)
    return reports


def pin_codes(waves, vdd, count):
    """Code and ready on the cell's pins 1 ns after each of count rising clock edges. The first edge comes
    before the reset on the first falling edge, so its code is None."""
    time, clk = column(waves, "time"), column(waves, "v(clk)")
    edge = crossing(time, clk, vdd / 2, True, 0.0)
    codes = [None]
    edge = crossing(time, clk, vdd / 2, True, edge + PERIOD / 2) if edge is not None else None
    while edge is not None and len(codes) < count:
        levels = {}
        for port in [*trimcode.PORTS, "ready"]:
            level = level_at(time, column(waves, f"v({port})"), edge + 1e-9)
            if 0.1 * vdd < level < 0.9 * vdd:
                raise ProbError(f"{port} is at {level:.3f} V 1 ns after the edge at {edge:.4g} s")
            levels[port] = 1 if level > vdd / 2 else 0
        coarse = sum(levels[f"trim_c{k}"] << k for k in range(trimcode.COARSE_BITS))
        if any(levels[f"trim_cb{k}"] == levels[f"trim_c{k}"] for k in range(trimcode.COARSE_BITS)):
            raise ProbError(f"trim_cb is not the complement of trim_c at the edge at {edge:.4g} s")
        unsigned = sum(levels[f"trim_f{k}"] << k for k in range(trimcode.FINE_BITS))
        fine = unsigned - 2 ** trimcode.FINE_BITS * (unsigned >> (trimcode.FINE_BITS - 1))
        codes.append((coarse, fine, levels["ready"]))
        edge = crossing(time, clk, vdd / 2, True, edge + PERIOD / 2)
    if len(codes) < count:
        raise ProbError(f"only {len(codes)} clock edges in the waveform, {count} expected")
    return codes


def compare(pins, reports):
    """The code on the pins at rising edge m is the one the controller reported after falling edge m - 1."""
    for edge in range(1, len(pins)):
        reported = reports.get(edge - 1)
        if reported is None:
            raise ProbError(f"the controller printed no line for cycle {edge - 1}")
        if reported != pins[edge]:
            raise ProbError(f"at rising edge {edge} the pins carry code {pins[edge][:2]} ready {pins[edge][2]}, "
                            f"the controller reported {reported[:2]} ready {reported[2]}")


def judged(path, vdd, cycles=CYCLES):
    """The bits of the run and the pin codes of every cycle."""
    waves = read_wrdata(path)
    bits, _ = sampled_bits(waves, vdd, 0.0, HOLD, cycles)
    return bits, pin_codes(waves, vdd, cycles)


def figures(bits, pins):
    """p, p_error, lag1_error, the codes visited and the cycles with ready low, over the judged cycles."""
    kept = np.asarray(bits[FIRST:], dtype=float)
    judged_pins = pins[FIRST:]
    if len(kept) != BITS or len(judged_pins) != BITS:
        raise ProbError(f"{len(kept)} bits and {len(judged_pins)} codes judged, {BITS} expected")
    p = float(kept.mean())
    return {"p": p, "p_error": abs(p - 0.5), "lag1_error": lag1_error(kept), "ones": int(kept.sum()),
            "visited": sorted({(coarse, fine) for coarse, fine, _ in judged_pins}),
            "ready_low": sum(1 for _, _, ready in judged_pins if not ready)}


def report(corner, start, found):
    """The bench's lines: figures with six decimals, so that a value just past a limit never prints as the limit."""
    low, high = found["visited"][0], found["visited"][-1]
    return ["note: the starting code comes from a noiseless search, not from the controller's power-up search",
            f"start code {corner}: coarse {start[0]} fine {start[1]}",
            f"codes visited: {len(found['visited'])}, from coarse {low[0]} fine {low[1]} to coarse {high[0]} "
            f"fine {high[1]}",
            f"ones = {found['ones']} of {BITS}",
            f"ready_low_cycles = {found['ready_low']}",
            f"p = {found['p']:.6f}",
            f"p_error = {found['p_error']:.6f}",
            f"lag1_error = {found['lag1_error']:.6f}"]
