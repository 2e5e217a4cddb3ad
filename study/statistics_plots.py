"""Figures of doc/statistics.rst from the pv and fips benches of one signoff run, run outside CI.

    python3 study/statistics_plots.py RUN_FOLDER

RUN_FOLDER is the spec folder of a signoff run or sim (for example build/stats/spec), which holds fips/<corner>;
the fips bench prints the counts and the fit of its p(v) run as well as the FIPS counts. Writes doc/figures/pv.svg, doc/figures/runs.svg and doc/figures/poker.svg, each naming the folder.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("svg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.fips import BOUNDS  # noqa: E402
from morsel_latch.pvfit import probability  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = ROOT / "doc" / "figures"


def log_of(folder, bench, corner):
    path = Path(folder) / bench / corner / "command.log"
    if not path.is_file():
        raise SystemExit(f"statistics_plots: no log at {path}")
    return path.read_text()


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"statistics_plots: no {name} in the log")
    return float(match.group(1))


def pv_counts(text, corner):
    match = re.search(rf"^counts {corner}: (.+)$", text, re.M)
    if not match:
        raise SystemExit(f"statistics_plots: no counts line for {corner}")
    points = re.findall(r"(-?[\d.]+) mV (\d+)/(\d+)", match.group(1))
    return np.array([[float(v), int(n), int(t)] for v, n, t in points])


def fips_counts(text):
    runs = {}
    match = re.search(r"^runs of length 1 to 5 and 6\+: 0s ([\d ]+); 1s ([\d ]+)$", text, re.M)
    if not match:
        raise SystemExit("statistics_plots: no runs line")
    for bit, group in enumerate(match.groups()):
        runs[bit] = [int(word) for word in group.split()]
    match = re.search(r"^nibble counts 0 to 15: ([\d ]+)$", text, re.M)
    if not match:
        raise SystemExit("statistics_plots: no nibble counts")
    return runs, [int(word) for word in match.group(1).split()], figure(text, "poker_x")


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    folder = Path(argv[0])
    OUT.mkdir(parents=True, exist_ok=True)
    source = f"from {folder}"

    # p(v) and the erf fit
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, corner in zip(axes, CORNERS):
        text = log_of(folder, "fips", corner)
        counts = pv_counts(text, corner)
        u, sigma = figure(text, "pv_u_mv"), figure(text, "pv_sigma_mv")
        grid = np.linspace(counts[:, 0].min(), counts[:, 0].max(), 200)
        axis.plot(counts[:, 0], counts[:, 1] / counts[:, 2], "o", label="counts")
        axis.plot(grid, probability(grid, u, sigma), "-", label=f"fit, sigma {sigma:.3f} mV")
        axis.set_title(corner)
        axis.set_xlabel("offset from the noiseless balance (mV)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("p of a 1")
    fig.suptitle(f"p(v) of the extracted cell, 200 cycles an offset, {source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "pv.svg", metadata={"Date": None})

    # run lengths against the bounds
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    lengths = np.arange(1, 7)
    for axis, corner in zip(axes, CORNERS):
        runs, _, _ = fips_counts(log_of(folder, "fips", corner))
        low = [BOUNDS["runs"][length][0] for length in lengths]
        high = [BOUNDS["runs"][length][1] for length in lengths]
        axis.fill_between(lengths, low, high, step="mid", alpha=0.2, label="FIPS 140-2 bounds")
        axis.plot(lengths - 0.1, runs[0], "o", label="runs of 0s")
        axis.plot(lengths + 0.1, runs[1], "s", label="runs of 1s")
        axis.set_yscale("log")
        axis.set_xticks(lengths, ["1", "2", "3", "4", "5", "6+"])
        axis.set_title(corner)
        axis.set_xlabel("run length")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("runs in 20,000 bits")
    fig.suptitle(f"Runs of the model's 20,000 bits, {source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "runs.svg", metadata={"Date": None})

    # poker counts
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, corner in zip(axes, CORNERS):
        _, nibbles, statistic = fips_counts(log_of(folder, "fips", corner))
        axis.bar(range(16), nibbles)
        axis.axhline(5000 / 16, color="k", linewidth=0.8)
        axis.set_title(f"{corner}, X = {statistic:.2f}")
        axis.set_xlabel("nibble value")
    axes[0].set_ylabel("count of 5000")
    fig.suptitle(f"Poker counts, bounds 2.16 < X < 46.17, {source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "poker.svg", metadata={"Date": None})
    print(f"written to {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
