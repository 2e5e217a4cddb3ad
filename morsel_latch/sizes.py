"""Device sizes read from the netlisted xschem schematic, by instance name."""

import re
from dataclasses import dataclass
from pathlib import Path

DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    kind: str
    nets: tuple
    w: float
    l: float
    ng: int


def spice_value(text, where, error=None):
    """A SPICE number with its scale letter (4u, 0.5e-6, 30a, 1.2fF), in base units.

    As in SPICE, the scale is read from the start of the suffix and any unit name after it is ignored.
    """
    error = error or SizeError
    match = NUMBER.match(text.strip())
    if not match:
        raise error(f"{where}: cannot read the value {text!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    scale = "meg" if suffix.startswith("meg") else suffix[:1]
    if scale not in SCALE:
        raise error(f"{where}: unknown unit {suffix!r} in {text!r}")
    return float(number) * SCALE[scale]


def length_um(text, where):
    """A SPICE length such as 4u, 0.5e-6 or 130n, in micrometres."""
    return round(spice_value(text, where) * 1e6, 6)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SizeError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    """Every kit MOS instance of every subcircuit in the netlist."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no netlist at {path}")
    devices = {}
    cell = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            continue
        if keyword == ".ends":
            cell = None
            continue
        if keyword[0] != "x" or cell is None:
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1] not in DEVICE_MODELS:
            continue
        where = f"{path.name}: {cell}.{words[0]}"
        model = positional[-1]
        nets = tuple(positional[:-1])
        if len(nets) != 4:
            raise SizeError(f"{where}: a {model} needs four nets, found {len(nets)}")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise SizeError(f"{where}: no {key}= on the instance")
        try:
            ng = int(params.get("ng", "1"))
            m = int(params.get("m", "1"))
        except ValueError as error:
            raise SizeError(f"{where}: cannot read ng or m ({error})") from None
        if m != 1:
            raise SizeError(f"{where}: m={m}; the layout draws fingers, so give ng instead")
        if ng < 1:
            raise SizeError(f"{where}: ng={ng}")
        name = words[0][1:]
        devices[(cell, name)] = Device(cell, name, DEVICE_MODELS[model], nets,
                                       length_um(params["w"], where), length_um(params["l"], where), ng)
    if not devices:
        raise SizeError(f"{path}: no sg13_lv_nmos or sg13_lv_pmos instance found")
    return Sizes(devices, path)


class Sizes:
    def __init__(self, devices, path):
        self.devices = devices
        self.path = path

    def __getitem__(self, key):
        cell, name = key
        try:
            return self.devices[(cell, name)]
        except KeyError:
            known = sorted(n for c, n in self.devices if c == cell)
            raise SizeError(f"{self.path}: no instance {name} in subcircuit {cell} "
                            f"(found: {', '.join(known) or 'none'})") from None
