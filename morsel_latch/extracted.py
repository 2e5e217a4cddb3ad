"""Net capacitances of an extracted netlist and the balance of mirrored nets."""

from collections import defaultdict
from pathlib import Path

from .sizes import spice_value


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
