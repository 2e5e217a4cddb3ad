"""Noise sources for transient benches, sized per device from .noise (doc/noise.rst).

ngspice devices make no noise in a transient, so each latch device gets a current source from drain
to source whose white amplitude comes from the device's own drain current density in a static .noise
case. Two static cases set the operating points: ``eval``, clk high with the inner nodes at their
voltages halfway through the integration, for the devices that conduct then, and ``reset``, clk low,
for the precharge devices, whose noise is the kT/C left on the nodes.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import trimcode
from .numerics import NumericsError, run_ngspice
from .sizes import SizeError, logical_lines
from .waveforms import WaveformError, read_wrdata

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = tuple(trimcode.CELL_PORTS)
# nets of the latch core and the trim array; a device with a terminal elsewhere belongs to the buffer
LATCH_NETS = {"p", "q", "outp", "outn", "tail", "clk", "inp", "inn", "vdd", "vss", *trimcode.PORTS}
INNER = ("p", "q", "outp", "outn", "tail")

# held period of the sources: at most a third of the regeneration time constant, which the hand
# check reads as 17 ps at tt and the simulation as 32 ps (doc/hand_checks.rst)
NT = 5e-12
# the eval case holds the inner nodes through noiseless resistors, low enough that the cross-coupled
# pair stays stable about its mid-integration point
R_HOLD = 2000.0
# .noise sweep and the band of the fit
FREQUENCIES = (1e3, 1e12, 10)
FIT_BAND = (1e3, 2e10)
# the fit must follow every point of the band within this fraction
FIT_TOLERANCE = 0.25
# a device whose white density is below this fraction of the largest in its case is off in that
# case; it gets no source, and its fit is not judged
OFF_FRACTION = 1e-3
# transient of the static check: length in held periods and step cap
STATIC_PERIODS = 32000
STATIC_STEP = 2.5e-12
# the band of the comparison: above the 1/f corners of the devices, which the white sources leave
# out, up to the first null of the held shape
STATIC_BAND = (0.5e9, 2e10)
# Welch segments of the transient: 3277 points of STATIC_STEP, 8.2 ns, half overlapped
SEGMENT = 3277
BOLTZMANN = 1.380649e-23


# numpy 2 renamed trapz
_integrate = getattr(np, "trapezoid", None) or np.trapz


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    params: str

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"

    @property
    def role(self):
        """Type, gate net and channel nets, the same on the schematic and on the extracted cell."""
        drain, gate, source, _ = self.nets
        ends = "-".join(sorted((drain, source)))
        return f"{self.kind} {gate} {ends}"

    @property
    def case(self):
        """The static case that sizes this device: the precharge devices in reset, the rest in eval."""
        return "reset" if self.kind == "pmos" and self.nets[1] == "clk" else "eval"

    @property
    def element(self):
        return self.path.split(".")[-1]


def _logical_lines(text):
    try:
        return logical_lines(text)
    except SizeError as error:
        raise NoiseError(str(error)) from None


def subcircuits(text):
    """Each .subckt of a netlist as (ports, element lines)."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NoiseError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flatten(text, top="trng", prefix="xdut"):
    """The transistors of the top cell, with nets named as the top cell names them."""
    cells = subcircuits(text)
    if top not in cells:
        raise NoiseError(f"the netlist has no .subckt {top}")
    ports, _ = cells[top]
    if tuple(ports) != PORTS:
        raise NoiseError(f".subckt {top} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    devices = []

    def walk(name, path, mapping, depth):
        if depth > 4:
            raise NoiseError(f"{path}: the hierarchy is deeper than four levels")
        cell_ports, lines = cells[name]
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            params = " ".join(word for word in words[1:] if "=" in word)
            if not nodes:
                raise NoiseError(f"cannot read {line!r}")
            model, nets = nodes[-1].lower(), [node.lower() for node in nodes[:-1]]
            local = [mapping.get(net, f"{path}.{net}" if path != prefix else net) for net in nets]
            element = f"{path}.{words[0].lower()}"
            if model in MODELS:
                if len(local) != 4:
                    raise NoiseError(f"{element}: a transistor needs four nets, not {len(local)}")
                devices.append(Device(element, model, tuple(local), params))
            elif model in cells:
                sub_ports, _ = cells[model]
                if len(sub_ports) != len(local):
                    raise NoiseError(f"{element}: {len(local)} nets for the {len(sub_ports)} ports of {model}")
                walk(model, element, dict(zip(sub_ports, local)), depth + 1)
            else:
                raise NoiseError(f"{element}: no .subckt {model} in the netlist")

    walk(top, prefix, {port: port for port in ports}, 0)
    return devices


def latch_devices(devices):
    """The devices whose terminals all lie on latch nets; the static cases size only these.

    A device whose drain and source are one net (the fine trim varactors) is left out. Its channel
    noise circulates inside it, and a source from that net to itself would inject nothing.
    """
    chosen = [device for device in devices
              if set(device.nets) <= LATCH_NETS and device.nets[0] != device.nets[2]]
    if not chosen:
        raise NoiseError("no latch device found; is the tail net named tail?")
    return chosen


def node(net):
    """A net of the top cell as a bench sees it: ports by their bench names, inner nets through xdut."""
    return net if net in PORTS else f"xdut.{net}"


def fit_density(frequency, density, band=FIT_BAND):
    """White part W and 1/f coefficient K of a one-sided density S(f) = W + K / f, in the band.

    The fit weights each point by its own size, so that the white floor and the 1/f rise count alike,
    and neither part may be negative. Returns W, K and the largest relative misfit in the band.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise NoiseError("frequency and density must be two columns of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the density holds nan or inf")
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise NoiseError("the density and its frequencies must be positive")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise NoiseError(f"fewer than four points between {band[0]:g} and {band[1]:g} Hz")
    f, s = frequency[inside], density[inside]
    matrix = np.column_stack((1 / s, 1 / (f * s)))
    (white, flicker), _ = nnls(matrix, np.ones_like(s))
    model = white + flicker / f
    misfit = float(np.max(np.abs(model / s - 1)))
    return float(white), float(flicker), misfit


def amplitude(white, held=NT):
    """Standard deviation of a held source of period `held` whose low-frequency one-sided density is
    `white`: a held sequence of variance NA^2 has the two-sided density NA^2 held, so the one-sided
    density 2 NA^2 held must equal white."""
    if white < 0 or held <= 0:
        raise NoiseError(f"cannot size a source for density {white} and period {held}")
    return math.sqrt(white / (2 * held))


def source_line(device, sigma, kind="trrandom", held=NT):
    """A current source from drain to source, placed by hierarchical names."""
    drain, _, source, _ = device.nets
    name = "Inz_" + re.sub(r"\W", "_", device.path.removeprefix("xdut."))
    if kind == "trrandom":
        value = f"trrandom(2 {held:.4g} 0 {sigma:.6e} 0)"
    elif kind == "trnoise":
        value = f"trnoise({sigma:.6e} {held:.4g} 0 0)"
    else:
        raise NoiseError(f"no source kind {kind!r}")
    return f"{name} {node(drain)} {node(source)} dc 0 {value}"


# ----------------------------------------------------------------------------- decks

HEAD = """* {title}
.include {header}
.include {netlist}
"""

SUPPLIES = """Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp inp 0 dc {vdd} ac 1
Vinn inn 0 {vdd}
Cout out vss 10f
Coutb outb vss 10f
"""


def cell_lines(vdd, code=trimcode.MIDDLE):
    """The cell and its supplies, inputs, loads and trim pins, with vdd written as a number."""
    trim = [trimcode.parameters(*code), *trimcode.sources(vdd=f"{vdd:g}")]
    return "\n".join([trimcode.instance(), *trim]) + "\n" + SUPPLIES.format(vdd=vdd)


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{lines}
.endc
.end
"""


def operating_deck(header, netlist, vdd):
    """One noiseless clock edge with both inputs at vdd; the inner nodes are read just before the edge
    (reset) and where p and q have fallen to half of vdd (eval)."""
    body = cell_lines(vdd) + f"Vclk clk 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)\n.option reltol=1e-5\n"
    probes = " ".join(f"v({node(net)})" for net in INNER)
    lines = ["tran 1p 5.2n 0 1p", f"wrdata op.txt {probes}"]
    return HEAD.format(title="operating points", header=header, netlist=netlist) + body + \
        CONTROL.format(lines="\n".join(lines))


def operating_points(path, vdd):
    """Inner node voltages of the two static cases from the operating deck's waveform."""
    try:
        waves = read_wrdata(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    time = waves["time"]
    columns = {net: waves.get(f"v({node(net)})") for net in INNER}
    if any(value is None for value in columns.values()):
        raise NoiseError(f"{path}: the waveform lacks {', '.join(n for n, v in columns.items() if v is None)}")
    before = np.searchsorted(time, 4.95e-9)
    if before >= len(time):
        raise NoiseError(f"{path}: the run ends before the clock edge")
    reset = {net: float(columns[net][before]) for net in INNER}
    middle = (columns["p"] + columns["q"]) / 2
    after = np.nonzero((time > 5e-9) & (middle < vdd / 2))[0]
    if not len(after):
        raise NoiseError(f"{path}: p and q never fall to half of vdd after the clock edge")
    index = int(after[0])
    evaluation = {net: float(columns[net][index]) for net in INNER}
    # the two halves are mirror images, so each pair is held at its mean
    for case in (reset, evaluation):
        for a, b in (("p", "q"), ("outp", "outn")):
            case[a] = case[b] = (case[a] + case[b]) / 2
    return {"reset": reset, "eval": evaluation}


def bias(case, inner, vdd, code=trimcode.MIDDLE):
    """Voltage of every latch net in a static case, the trim pins at the given code."""
    voltages = dict(inner)
    voltages.update({"clk": vdd if case == "eval" else 0.0, "inp": vdd, "inn": vdd, "vdd": vdd, "vss": 0.0})
    voltages.update({pin: vdd * level for pin, level in trimcode.levels(*code).items()})
    return voltages


def density_deck(header, devices, voltages, title):
    """Each device alone with its terminals held at the case's voltages; its drain current density is
    read through a unit transresistance on the drain source."""
    lines = [f"* {title}", f".include {header}"]
    control = []
    for index, device in enumerate(devices):
        terminals = []
        for role, net in zip("dgsb", device.nets):
            name = f"{role}{index}"
            ac = " ac 1" if role == "g" else ""
            lines.append(f"V{name} {name} 0 dc {voltages[net]:.6f}{ac}")
            terminals.append(name)
        lines.append(f"X{index} {' '.join(terminals)} {device.model} {device.params}")
        lines.append(f"H{index} o{index} 0 Vd{index} 1")
        control += [f"noise v(o{index}) Vg{index} dec {FREQUENCIES[2]} {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
                    "setplot noise1", f"wrdata density{index}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n" + CONTROL.format(lines="\n".join(control))


def read_spectrum(path, column_name="onoise_spectrum"):
    try:
        waves = read_wrdata(path, scale="frequency")
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    if column_name not in waves:
        raise NoiseError(f"{path}: no column {column_name}")
    return waves["frequency"], waves[column_name]


def hold_deck(header, netlist, inner, vdd):
    """The eval case with each inner node held by an ideal source, to read the current it needs."""
    body = cell_lines(vdd) + f"Vclk clk 0 {vdd}\n"
    body += "".join(f"Vhold_{net} {node(net)} 0 {inner[net]:.6f}\n" for net in INNER)
    lines = ["op"] + [f"print i(vhold_{net})" for net in INNER]
    return HEAD.format(title="hold currents", header=header, netlist=netlist) + body + \
        CONTROL.format(lines="\n".join(lines))


def thevenin(output, inner):
    """Source voltages behind R_HOLD that put each inner node at its voltage: the node draws the
    current that the ideal hold source delivered, -i(vhold)."""
    found = {}
    for net, value in re.findall(r"^i\(vhold_(\w+)\)\s*=\s*(\S+)", output, re.M):
        found[net] = float(value)
    missing = [net for net in INNER if net not in found]
    if missing:
        raise NoiseError(f"the hold run printed no current for {', '.join(missing)}")
    return {net: inner[net] - R_HOLD * found[net] for net in INNER}


def hold_lines(case, sources):
    """The eval case holds each inner node through a noiseless resistor from its Thevenin source."""
    if case != "eval":
        return ""
    lines = []
    for net in INNER:
        lines.append(f"Rhold_{net} {node(net)} hold_{net} {R_HOLD:g} noisy=0")
        lines.append(f"Vhold_{net} hold_{net} 0 {sources[net]:.6f}")
    return "\n".join(lines) + "\n"


OUTPUTS = {"eval": (("p", "q"), ("outp", "outn")), "reset": (("p", None), ("q", None), ("outp", None), ("outn", None))}


def output_name(pair):
    a, b = pair
    return f"v({node(a)},{node(b)})" if b else f"v({node(a)})"


def static_deck(header, netlist, case, holds, vdd, sources=None, spectrum="onoise_spectrum"):
    """The static case as a .noise run (sources None) or as a transient with the given source lines;
    holds are the Thevenin voltages of the eval case."""
    clock = vdd if case == "eval" else 0.0
    body = cell_lines(vdd) + f"Vclk clk 0 {clock}\n" + hold_lines(case, holds)
    if sources is None:
        control = []
        for index, pair in enumerate(OUTPUTS[case]):
            control += [f"noise {output_name(pair)} Vinp dec {FREQUENCIES[2]} {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
                        "setplot noise1", f"wrdata static{index}.txt {spectrum}", "destroy all"]
        body += ".option reltol=1e-5\n"
    else:
        body += "\n".join(sources) + "\n"
        # the sources draw from the seed of the header's .option seed; an abstol of 1e-15 A stopped the
        # eval case at ff_hot with the sources sqrt(2) too strong (timestep too small on the clock
        # source), and 1e-12 A with vntol 1e-9 V reads the same ratios to four digits (doc/noise.rst)
        body += ".option reltol=1e-6 vntol=1e-9 abstol=1e-12\n"
        stop = STATIC_PERIODS * NT
        probes = " ".join(output_name(pair) for pair in OUTPUTS[case])
        control = [f"tran {STATIC_STEP:.4g} {stop:.4g} 0 {STATIC_STEP:.4g}", f"wrdata static.txt {probes}"]
    return HEAD.format(title=f"static {case}", header=header, netlist=netlist) + body + \
        CONTROL.format(lines="\n".join(control))


def held_weight(frequency, held=NT):
    """The shape of a held source's density relative to its low-frequency value, sinc^2(pi f held)."""
    return np.sinc(np.asarray(frequency) * held) ** 2


def predicted_rms(frequency, density, band=STATIC_BAND, held=NT):
    """rms in the band of an output from its .noise density (V/sqrt(Hz)) weighted by the held shape."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise NoiseError(f"the .noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    grid = np.geomspace(band[0], band[1], 400)
    # the sweep is logarithmic, so the density is interpolated in log-log
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2))) * held_weight(grid, held)
    return math.sqrt(float(_integrate(power, grid)))


def band_rms(time, value, band=STATIC_BAND, step=STATIC_STEP, segment=SEGMENT):
    """rms in the band of a transient waveform, from a Welch estimate of its one-sided density."""
    time, value = np.asarray(time), np.asarray(value)
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 2 * segment:
        raise NoiseError(f"{len(grid)} points are too few for two Welch segments of {segment}")
    uniform = np.interp(grid, time, value)
    window = np.hanning(segment)
    spectra = []
    for start in range(0, len(uniform) - segment + 1, segment // 2):
        piece = uniform[start:start + segment]
        spectra.append(np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2)
    density = 2 * np.mean(spectra, axis=0) * step / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment, step)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise NoiseError("the Welch spectrum has fewer than two bins in the band")
    return math.sqrt(float(np.sum(density[inside]) * (frequency[1] - frequency[0])))


def worst_error(ratios):
    """The largest |ratio - 1| in percent, and the name that has it."""
    if not ratios:
        raise NoiseError("no ratio to judge")
    name = max(ratios, key=lambda key: abs(ratios[key] - 1))
    return 100 * abs(ratios[name] - 1), name


# ----------------------------------------------------------------------------- runs

@dataclass
class Sizing:
    device: Device
    case: str
    white: float
    flicker: float
    misfit: float
    off: bool = False

    @property
    def sigma(self):
        return amplitude(self.white)

    @property
    def corner_hz(self):
        return self.flicker / self.white if self.white > 0 else math.inf


def _existing(path):
    """An absolute path, since each deck runs in its own folder."""
    path = Path(path).resolve()
    if not path.is_file():
        raise NoiseError(f"no file {path}")
    return path


def _run(folder, name, text):
    try:
        return run_ngspice(folder, name, text)
    except NumericsError as error:
        raise NoiseError(str(error)) from None


def size_sources(folder, header, netlist, vdd):
    """Operating points, then each latch device's drain current density fitted in its own case."""
    folder, header, netlist = Path(folder), _existing(header), _existing(netlist)
    devices = latch_devices(flatten(netlist.read_text()))
    _run(folder, "op", operating_deck(header, netlist, vdd))
    points = operating_points(folder / "op.txt", vdd)
    sizings = []
    for case in ("eval", "reset"):
        members = [device for device in devices if device.case == case]
        if not members:
            raise NoiseError(f"no latch device belongs to the {case} case")
        sub = folder / f"density_{case}"
        _run(sub, "density", density_deck(header, members, bias(case, points[case], vdd), f"densities, {case}"))
        fits = []
        for index, device in enumerate(members):
            frequency, density = read_spectrum(sub / f"density{index}.txt")
            fits.append(Sizing(device, case, *fit_density(frequency, density ** 2)))
        largest = max(item.white for item in fits)
        for item in fits:
            item.off = item.white < OFF_FRACTION * largest
            if not item.off and item.misfit > FIT_TOLERANCE:
                raise NoiseError(f"{item.device.path} ({item.device.role}): white plus 1/f misses the density "
                                 f"by {100 * item.misfit:.0f}% in the band")
        sizings += fits
    return points, sizings


def static_check(folder, header, netlist, vdd, points, sizings, scale=1.0, kind="trrandom"):
    """rms ratio, transient over .noise, of each output of each static case."""
    folder, header, netlist = Path(folder), _existing(header), _existing(netlist)
    ratios = {}
    output, _ = _run(folder / "hold", "hold", hold_deck(header, netlist, points["eval"], vdd))
    holds = thevenin(output, points["eval"])
    for case in ("eval", "reset"):
        sub = folder / f"static_{case}"
        _run(sub, "noise", static_deck(header, netlist, case, holds, vdd))
        sources = [source_line(item.device, scale * item.sigma, kind) for item in sizings
                   if item.case == case and not item.off]
        _run(sub, "tran", static_deck(header, netlist, case, holds, vdd, sources))
        try:
            waves = read_wrdata(sub / "static.txt")
        except WaveformError as error:
            raise NoiseError(str(error)) from None
        for index, pair in enumerate(OUTPUTS[case]):
            frequency, density = read_spectrum(sub / f"static{index}.txt")
            expected = predicted_rms(frequency, density)
            name = output_name(pair)
            if name not in waves:
                raise NoiseError(f"{sub}/static.txt: no column {name}")
            found = band_rms(waves["time"], waves[name])
            label = f"{case} {name}"
            ratios[label] = found / expected
    return ratios


def input_flicker(folder, header, netlist, vdd, points, band=(1e3, 1e7)):
    """The 1/f coefficient K (V^2) of the input-referred noise of the eval case, from .noise of p - q
    referred to inp and fitted as W + K/f below 10 MHz, where the 1/f part stands out."""
    folder, header, netlist = Path(folder), _existing(header), _existing(netlist)
    output, _ = _run(folder / "hold", "hold", hold_deck(header, netlist, points["eval"], vdd))
    holds = thevenin(output, points["eval"])
    _run(folder, "input", static_deck(header, netlist, "eval", holds, vdd, spectrum="inoise_spectrum"))
    frequency, density = read_spectrum(folder / "static0.txt", "inoise_spectrum")
    _, flicker, _ = fit_density(frequency, density ** 2, band=band)
    return flicker


def sampled_signs(time, value, first, period, count):
    """An ideal sign comparator: 1 where the value is above zero at each clock edge."""
    time, value = np.asarray(time), np.asarray(value)
    edges = first + period * np.arange(count)
    if edges[-1] > time[-1]:
        raise NoiseError(f"the waveform ends at {time[-1]:.4g} s, before the last edge at {edges[-1]:.4g} s")
    return (np.interp(edges, time, value) > 0).astype(int)


def proof_run(folder, header, netlist, vdd, sizings, balance_mv, offset_mv, cycles, noisy, name):
    """Clocked cycles at balance + offset, with every sized source on or with none; returns the bits.

    The noiseless run uses the chosen long-run settings. The noisy one caps the step at the held
    period of the sources, which also put a breakpoint at every change.
    """
    from .numerics import CHOSEN, SETTINGS, bench, bits_of, quiet_source, stop_time
    header, netlist = _existing(header), _existing(netlist)
    settings = SETTINGS[CHOSEN]
    stop = stop_time(cycles + 1)
    tran = f"tran {NT:.4g} {stop} 0 {NT:.4g}" if noisy else settings.tran(stop)
    control = "\n".join([f"alterparam balance = {(balance_mv + offset_mv) * 1e-3:.9e}", "reset", tran,
                         f"wrdata {name}.txt v(clk) v(out) v(noise)"])
    text = bench(name, header, netlist, settings, control, noise=quiet_source(settings, cycles + 1))
    if noisy:
        lines = [source_line(item.device, item.sigma) for item in sizings if not item.off]
        text = text.replace(".control", "\n".join(lines) + "\n.control", 1)
    _run(folder, name, text)
    try:
        return bits_of(Path(folder) / f"{name}.txt", vdd, cycles)
    except WaveformError as error:
        raise NoiseError(str(error)) from None


# ----------------------------------------------------------------------------- reference bench

# the sources of the reference bench act in a window around each rising clock edge: from the end of
# reset, where the precharge leaves its kT/C, through the integration and the start of regeneration
WINDOW = (-0.2e-9, 0.8e-9)
WAYS = ("stationary", "gated", "gated_reset")
# a device conducts when its gate overdrive passes this threshold, smoothed over VS (doc/noise.rst)
VT = 0.35
VS = 0.05


def window_pwl(values, edges, held=NT):
    """A pwl source that holds values[i][j] for the j-th period `held` of the window around edges[i],
    and is zero outside the windows."""
    points = [(0.0, 0.0)]
    step = 0.1e-12
    for edge, row in zip(edges, values):
        start = edge + WINDOW[0]
        points.append((start - step, 0.0))
        for index, value in enumerate(row):
            points.append((start + index * held, value))
            points.append((start + (index + 1) * held - step, value))
        points.append((start + len(row) * held, 0.0))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise NoiseError("the windows of the noise sources overlap")
    return "pwl(" + " ".join(f"{time:.7e} {value:.5e}" for time, value in points) + ")"


def conduction(device):
    """A B-source factor near 1 while the device conducts and near 0 while it is off."""
    drain, gate, source, _ = (f"v({node(net)})" for net in device.nets)
    if device.kind == "nmos":
        overdrive = f"{gate}-min({drain},{source})"
    else:
        overdrive = f"max({drain},{source})-{gate}"
    return f"0.5*(1+tanh(({overdrive}-{VT})/{VS}))"


def reference_sources(sizings, way, edges, generator, held=NT):
    """Source lines of the reference bench: pwl noise in the windows, plain (stationary) or multiplied by
    each device's conduction (gated), with the precharge devices only in gated_reset."""
    if way not in WAYS:
        raise NoiseError(f"no reference way {way!r}; the ways are {', '.join(WAYS)}")
    count = int(round((WINDOW[1] - WINDOW[0]) / held))
    lines = []
    for item in sizings:
        if item.off or (way == "gated" and item.case == "reset"):
            continue
        values = generator.normal(0.0, item.sigma, (len(edges), count))
        drain, _, source, _ = item.device.nets
        tag = re.sub(r"\W", "_", item.device.path.removeprefix("xdut."))
        if way == "stationary":
            lines.append(f"Inz_{tag} {node(drain)} {node(source)} {window_pwl(values, edges, held)}")
        else:
            lines.append(f"Vnz_{tag} nz_{tag} 0 {window_pwl(values, edges, held)}")
            lines.append(f"Bnz_{tag} {node(drain)} {node(source)} I = v(nz_{tag})*{conduction(item.device)}")
    return lines


def offset_pattern(offsets_mv, cycles):
    """Offsets for cycles that step through offsets_mv in turn, so that a drift meets each alike."""
    offsets = np.asarray(offsets_mv, float)
    return offsets[np.arange(cycles) % len(offsets)]


def count_ones(bits, pattern):
    """Ones and trials at each distinct offset of the pattern."""
    bits, pattern = np.asarray(bits), np.asarray(pattern)
    if bits.shape != pattern.shape:
        raise NoiseError(f"{len(bits)} bits for a pattern of {len(pattern)} cycles")
    offsets = np.unique(pattern)
    ones = np.array([int(bits[pattern == value].sum()) for value in offsets])
    trials = np.array([int(np.sum(pattern == value)) for value in offsets])
    return offsets, ones, trials


def reference_run(folder, header, netlist, vdd, sizings, way, balance_mv, offsets_mv, cycles, seed):
    """Cycles at balance + the offset pattern with the reference sources of one way; returns the
    offsets, the bits and the cpu seconds. One warm-up cycle runs first and its bit is dropped."""
    from .numerics import CHOSEN, CLOCK_EDGE, PERIOD, SETTINGS, bench, bits_of, held_pwl, stop_time
    header, netlist = _existing(header), _existing(netlist)
    settings = SETTINGS[CHOSEN]
    pattern = offset_pattern(offsets_mv, cycles)
    values = np.concatenate(([pattern[0]], pattern)) * 1e-3
    edges = CLOCK_EDGE + PERIOD * np.arange(cycles + 1)
    generator = np.random.default_rng(seed)
    stop = stop_time(cycles + 1)
    control = "\n".join([f"alterparam balance = {balance_mv * 1e-3:.9e}", "reset", settings.tran(stop),
                         "wrdata reference.txt v(clk) v(out) v(noise)"])
    text = bench(f"reference {way}", header, netlist, settings, control, noise=held_pwl(values))
    lines = reference_sources(sizings, way, edges, generator)
    text = text.replace(".control", "\n".join(lines) + "\n.control", 1)
    _, seconds = _run(folder, "reference", text)
    try:
        bits = bits_of(Path(folder) / "reference.txt", vdd, cycles)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    return pattern, bits, seconds
