"""Devices and net capacitances of an extracted netlist, and the balance of mirrored nets."""

from collections import defaultdict
from pathlib import Path

from .sizes import logical_lines, spice_value


class ExtractionError(ValueError):
    pass


def farads(text, where):
    return spice_value(text, where, ExtractionError)


def net_capacitance(path):
    """Total capacitance on every net, from the C lines of a netlist, in farads."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extracted netlist at {path}")
    totals = defaultdict(float)
    found = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        where = f"{path.name}:{number}"
        if len(words) < 4:
            raise ExtractionError(f"{where}: a capacitor needs two nets and a value")
        value = farads(words[3], where)
        if value < 0:
            raise ExtractionError(f"{where}: negative capacitance {words[3]}")
        totals[words[1]] += value
        totals[words[2]] += value
        found += 1
    if not found:
        raise ExtractionError(f"{path}: no capacitor found, so it holds no parasitics")
    return dict(totals)


def imbalance(totals, first, second, limit):
    """The capacitance difference of two mirrored nets; raises past the limit (farads)."""
    for net in (first, second):
        if net not in totals:
            raise ExtractionError(f"net {net} has no capacitance in the extracted netlist")
    difference = totals[first] - totals[second]
    if abs(difference) > limit:
        raise ExtractionError(f"{first} and {second} differ by {difference * 1e18:.1f} aF, "
                              f"more than {limit * 1e18:.0f} aF")
    return difference


def devices(path):
    """Every subcircuit instance of a netlist as (name, nets, parameters), parameters in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extracted netlist at {path}")
    found = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): spice_value(value, f"{path.name}: {words[0]}", ExtractionError)
                      for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        found.append((words[0], nets, parameters))
    if not found:
        raise ExtractionError(f"no device in {path}")
    return found
