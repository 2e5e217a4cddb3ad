"""Trim bench: flip points of the trng cell at trim codes, the search for the balance code, and the figures."""

import re
from dataclasses import dataclass

from .trimcode import COARSE_CODES, FINE_CODES, check, instance, parameters, sources

# flip point searches: (half window in V, bisection steps)
END_SEARCH = (0.4, 15)
STEP_SEARCH = (0.012, 12)
PRESET = -0.04

DECK = """* trim bench
.include {header}
.include {netlist}
{instance}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 5n 20p 20p 4.98n 10n)
Vinp inp 0 pwl(0 {{vdd+dpre/2}} 12.5n {{vdd+dpre/2}} 12.52n {{vdd+dtest/2}})
Vinn inn 0 pwl(0 {{vdd-dpre/2}} 12.5n {{vdd-dpre/2}} 12.52n {{vdd-dtest/2}})
Cout out vss 10f
Coutb outb vss 10f
{sources}
.param dpre={preset} dtest=0
{code}
.csparam vdd_level={{vdd}}
.option reltol=1e-4
.control
set num_threads=1
{control}
.endc
.end
"""

# One decision: a cycle after a zero, then the judged cycle, so every code is judged on the second decision
# after the bench starts (at ff_hot the first sits about 1 mV away from the steady balance).
DECIDE = """reset
tran 5p 20n 0 10p
meas tran decision find v(out) at=19.9n
set decision = $&decision
setplot const"""

FLIP = """let lo = -{window}
let hi = {window}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  let pre = mid + {preset}
  alterparam dtest = $&mid
  alterparam dpre = $&pre
{decide}
  if $decision > vdd_level / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let flip = (lo + hi) / 2 * 1000
echo flip coarse $&coarse fine $&fine mv $&flip"""

# Boundary search at zero input: the highest code whose decision is still 0 (flip point above zero). The
# code lowers the balance as it rises, so the decisions run 0...0 1...1 along it.
BOUNDARY = """let lo = {low}
let hi = {high}
while hi - lo > 1
  let {name} = floor((lo + hi) / 2)
  alterparam trim_{name} = $&{name}
{decide}
  if $decision > vdd_level / 2
    let hi = {name}
  else
    let lo = {name}
  end
end
let {name}_found = lo"""


class TrimBenchError(RuntimeError):
    pass


def indent(text, spaces=2):
    return "\n".join(" " * spaces + line if line else line for line in text.splitlines())


def set_code(coarse, fine):
    return [f"let coarse = {coarse}", f"let fine = {fine}", f"alterparam trim_coarse = {coarse}",
            f"alterparam trim_fine = {fine}"]


def flip_lines(window, steps, decide=DECIDE):
    return FLIP.format(window=window, steps=steps, preset=PRESET, decide=indent(decide))


def boundary_lines(name, low, high, decide=DECIDE):
    return BOUNDARY.format(name=name, low=low, high=high, decide=indent(decide))


def search_lines():
    """The balance code: coarse boundary with the fine code at 0, then the fine boundary at that coarse
    code, moved by one coarse code and searched again where the fine code runs out (three tries at most)."""
    lines = ["alterparam dtest = 0", f"alterparam dpre = {PRESET}", "alterparam trim_fine = 0", "let fine = 0",
             boundary_lines("coarse", COARSE_CODES[0] - 1, COARSE_CODES[-1] + 1),
             "let coarse = coarse_found",
             f"if coarse < {COARSE_CODES[0]}", f"  let coarse = {COARSE_CODES[0]}", "end",
             "let tries = 0", "let searching = 1",
             "while searching > 0",
             "  alterparam trim_coarse = $&coarse",
             indent(boundary_lines("fine", FINE_CODES[0] - 1, FINE_CODES[-1] + 1)),
             "  let fine = fine_found",
             "  let searching = 0",
             "  let tries = tries + 1",
             f"  if fine = {FINE_CODES[-1]}",
             f"    if coarse < {COARSE_CODES[-1]}",
             "      if tries < 3",
             "        let coarse = coarse + 1",
             "        let searching = 1",
             "      end",
             "    end",
             "  end",
             f"  if fine < {FINE_CODES[0]}",
             f"    if coarse > {COARSE_CODES[0]}",
             "      if tries < 3",
             "        let coarse = coarse - 1",
             "        let searching = 1",
             "      end",
             "    end",
             "  end",
             "end",
             "echo balance coarse $&coarse fine $&fine"]
    return lines


def step_lines():
    """Flip points at the four fine codes from one below the balance code to two above, inside the bank."""
    lines = ["let first = fine - 1", f"if first < {FINE_CODES[0]}", f"  let first = {FINE_CODES[0]}", "end",
             "let last = fine + 2", f"if last > {FINE_CODES[-1]}", f"  let last = {FINE_CODES[-1]}", "end",
             "let fine = first",
             "while fine <= last",
             "  alterparam trim_fine = $&fine",
             indent(flip_lines(*STEP_SEARCH)),
             "  let fine = fine + 1",
             "end"]
    return lines


def control(ends=True):
    lines = []
    if ends:
        for coarse, fine in ((COARSE_CODES[0], FINE_CODES[0]), (COARSE_CODES[-1], FINE_CODES[-1])):
            lines += set_code(coarse, fine) + [flip_lines(*END_SEARCH)]
        lines += set_code(8, 0) + [flip_lines(*END_SEARCH)]
    lines += search_lines() + step_lines()
    return "\n".join(lines)


# code-by-code sweeps, run outside CI: (half window in V, bisection steps)
COARSE_SWEEP = (0.3, 15)
FINE_SWEEP = (0.12, 14)
# fine codes with one bit set, and zero: the balance of any fine code is their sum if the bits add
SINGLE_BITS = (0, 1, 2, 4, 8, 16, -32)


def coarse_boundary_lines():
    """The balance coarse code with the fine code at 0, as in the search."""
    return ["alterparam dtest = 0", f"alterparam dpre = {PRESET}", "alterparam trim_fine = 0", "let fine = 0",
            boundary_lines("coarse", COARSE_CODES[0] - 1, COARSE_CODES[-1] + 1),
            "let coarse = coarse_found", f"if coarse < {COARSE_CODES[0]}", f"  let coarse = {COARSE_CODES[0]}",
            "end", "alterparam trim_coarse = $&coarse", "echo balance coarse $&coarse fine 0"]


def sweep_control(what):
    """Flip points code by code. "coarse": every coarse code with the fine code at 0. "fine": every fine code at
    the balance coarse code. "bits": zero and each single fine bit at the balance coarse code."""
    lines = []
    if what == "coarse":
        for coarse in COARSE_CODES:
            lines += set_code(coarse, 0) + [flip_lines(*COARSE_SWEEP)]
        return "\n".join(lines)
    if what not in ("fine", "bits"):
        raise TrimBenchError(f"no sweep {what!r}; the sweeps are coarse, fine and bits")
    lines += coarse_boundary_lines()
    codes = FINE_CODES if what == "fine" else SINGLE_BITS
    for fine in codes:
        lines += [f"let fine = {fine}", f"alterparam trim_fine = {fine}", flip_lines(*FINE_SWEEP)]
    return "\n".join(lines)


def deck(header, netlist, ends=True, start=(8, 0), sweep=None):
    check(*start)
    text = control(ends) if sweep is None else sweep_control(sweep)
    return DECK.format(header=header, netlist=netlist, instance=instance(), sources="\n".join(sources()),
                       preset=PRESET, code=parameters(*start), control=text)


@dataclass
class Result:
    flips: dict
    balance: tuple


def parse(output, allow_no_balance=False):
    """Flip points (mV) by code and the balance code from the bench's output."""
    flips = {}
    balance = None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["flip"]:
            match = re.fullmatch(r"flip coarse (-?\d+) fine (-?\d+) mv (\S+)", line.strip())
            if not match:
                raise TrimBenchError(f"cannot read the line {line.strip()!r}")
            value = float(match.group(3))
            if value != value:
                raise TrimBenchError(f"the flip point is not a number in {line.strip()!r}")
            flips[(int(match.group(1)), int(match.group(2)))] = value
        elif words[:1] == ["balance"]:
            match = re.fullmatch(r"balance coarse (-?\d+) fine (-?\d+)", line.strip())
            if not match:
                raise TrimBenchError(f"cannot read the line {line.strip()!r}")
            balance = (int(match.group(1)), int(match.group(2)))
    if balance is None and not allow_no_balance:
        raise TrimBenchError("the bench printed no balance code")
    return Result(flips, balance)


def at_edge(value_mv, search):
    window, steps = search
    edge = window * 1000 * (1 - 2.0 ** (1 - steps))
    return abs(value_mv) >= edge


def ranges(result):
    """Offset cancelled by the end codes each way (mV): up at the lowest code, down at the highest."""
    low, high = (COARSE_CODES[0], FINE_CODES[0]), (COARSE_CODES[-1], FINE_CODES[-1])
    for code in (low, high):
        if code not in result.flips:
            raise TrimBenchError(f"no flip point at the end code {code}")
        if at_edge(result.flips[code], END_SEARCH):
            raise TrimBenchError(f"the flip point at the end code {code} lies at the edge of the "
                                 f"±{END_SEARCH[0] * 1000:.0f} mV search")
    return result.flips[low], -result.flips[high]


def fine_steps(result):
    """Steps of the balance (mV) from each fine code around the balance code to the next, positive when the
    balance falls as the code rises."""
    coarse, fine = result.balance
    if fine < FINE_CODES[0] or fine >= FINE_CODES[-1]:
        raise TrimBenchError(f"the trim saturates: balance code coarse {coarse} fine {fine}")
    near = [f for f in range(fine - 1, fine + 3) if (coarse, f) in result.flips]
    for f in near:
        if at_edge(result.flips[(coarse, f)], STEP_SEARCH):
            raise TrimBenchError(f"the flip point at code coarse {coarse} fine {f} lies at the edge of the "
                                 f"±{STEP_SEARCH[0] * 1000:.0f} mV search")
    steps = [result.flips[(coarse, f)] - result.flips[(coarse, f + 1)] for f in near if f + 1 in near]
    if len(steps) < 2:
        raise TrimBenchError(f"only {len(steps)} fine steps measured around code coarse {coarse} fine {fine}")
    return steps


def figures(result, sigma_mv, need_mv=None, ends=True):
    """Figures of one run. need_mv is the largest offset to cancel, for the cover; without sigma_mv the
    step over sigma is left out."""
    steps = fine_steps(result)
    out = {"balance_coarse": result.balance[0], "balance_fine": result.balance[1],
           "fine_step_mv": max(steps), "nonmonotonic": sum(1 for step in steps if step < 0)}
    if sigma_mv is not None:
        if not sigma_mv > 0:
            raise TrimBenchError(f"the noise sigma {sigma_mv!r} mV is not positive")
        out["fine_step_sigma"] = max(steps) / sigma_mv
    if ends:
        up, down = ranges(result)
        out.update(range_up_mv=up, range_down_mv=down, range_mv=min(up, down))
        if need_mv is not None:
            if not need_mv > 0:
                raise TrimBenchError(f"the need {need_mv!r} mV is not positive")
            out["cover"] = min(up, down) / need_mv
    return out
