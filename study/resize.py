"""Resize study of the latch: candidate schematics run through signoff sim.

Each candidate replaces the latch device lines of build/netlist/trng.spice and
gets a configuration of its own under build/resize/, so candidates can run side
by side. Figures land in build/resize/CANDIDATE/figures.txt.

    python3 study/resize.py CANDIDATE energy tt
    python3 study/resize.py CANDIDATE offset tt --samples 40
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.trimcode import CELL_PORTS  # noqa: E402

# per side: (w, l, ng) of the input pair, tail, cross-coupled NMOS and PMOS, and every precharge device
CANDIDATES = {
    "m2": dict(pair=(16, 0.5, 4), tail=(8, 0.13, 2), cross_n=(6, 0.25, 2), cross_p=(6, 0.2, 2), pre=(0.5, 0.13, 1)),
    "r1": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(1.5, 0.2, 1), cross_p=(1.5, 0.2, 1), pre=(0.3, 0.13, 1)),
    "r2": dict(pair=(2, 0.13, 1), tail=(1, 0.13, 2), cross_n=(1, 0.2, 1), cross_p=(1, 0.2, 1), pre=(0.3, 0.13, 1)),
    "r3": dict(pair=(4, 0.25, 1), tail=(2, 0.13, 2), cross_n=(2, 0.25, 1), cross_p=(2, 0.2, 1), pre=(0.3, 0.13, 1)),
    "r4": dict(pair=(8, 0.25, 2), tail=(4, 0.13, 2), cross_n=(3, 0.25, 1), cross_p=(3, 0.2, 1), pre=(0.5, 0.13, 1)),
    "r5": dict(pair=(2, 0.13, 1), tail=(1, 0.13, 2), cross_n=(2, 0.2, 1), cross_p=(2, 0.2, 1), pre=(0.3, 0.13, 1)),
    "r6": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.2, 1), pre=(0.3, 0.13, 1)),
    "s1": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(3, 0.13, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),
    "s2": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.2, 1), pre=(0.3, 0.13, 1)),
    "s3": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(4.5, 0.2, 1), pre=(0.3, 0.13, 1)),
    "s4": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(4, 0.2, 1), cross_p=(4, 0.2, 1), pre=(0.3, 0.13, 1)),
    "s5": dict(pair=(2, 0.13, 1), tail=(2, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.2, 1), pre=(0.3, 0.13, 1)),
    "s6": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),
    "s7": dict(pair=(4, 0.13, 1), tail=(2, 0.13, 2), cross_n=(3, 0.13, 1), cross_p=(3, 0.2, 1), pre=(0.3, 0.13, 1)),
    "s8": dict(pair=(8, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.2, 1), pre=(0.3, 0.13, 1)),
    "t1": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t2": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.25, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t3": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.3, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t4": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(2, 0.2, 1), cross_p=(2, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t5": dict(pair=(2, 0.13, 1), tail=(2, 0.13, 2), cross_n=(2, 0.2, 1), cross_p=(2, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t6": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(4, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t7": dict(pair=(4, 0.2, 1), tail=(4, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),
    "t8": dict(pair=(4, 0.13, 1), tail=(6, 0.13, 2), cross_n=(3, 0.2, 1), cross_p=(3, 0.13, 1), pre=(0.3, 0.13, 1)),

    "u1": dict(pair=(4, 0.13, 1), tail=(4, 0.13, 2), cross_n=(3, 0.25, 1), cross_p=(4, 0.13, 1), pre=(0.3, 0.13, 1)),
}

ROLES = {
    "Min_p": "pair", "Min_q": "pair", "Mtail": "tail",
    "Mn_left": "cross_n", "Mn_right": "cross_n", "Mp_left": "cross_p", "Mp_right": "cross_p",
    "Mpre_outn": "pre", "Mpre_outp": "pre", "Mpre_p": "pre", "Mpre_q": "pre",
}

CONFIG = """name = "resize-{name}"
include = "signoff/trng.limits.toml"

[[cell]]
name = "trng"
layout = "build/gds/trng.gds"
schematic = "build/resize/{name}/trng.spice"
ports = "{ports}"

[[bench]]
name = "resolve"
deck = "build/bench/resolve.spice"
post = "python3 benches/resolve.py"

[[bench]]
name = "offset"
deck = "build/bench/offset.spice"

[[bench]]
name = "energy"
deck = "build/bench/energy.spice"
post = "python3 benches/energy.py"

[[bench]]
name = "history"
deck = "build/bench/history.spice"
post = "python3 benches/history.py"

[[bench]]
name = "t2000"
deck = "build/bench/t2000.spice"
post = "python3 benches/t2000.py"
minutes = 30
"""


def netlist(name):
    sizes = CANDIDATES[name]
    text = (ROOT / "build/netlist/trng.spice").read_text()
    seen = set()

    def resize(match):
        device = match.group(1)
        w, l, ng = sizes[ROLES[device]]
        seen.add(device)
        return f"XM{device[1:]} {match.group(2)} w={w}u l={l}u ng={ng} m=1"

    text = re.sub(r"^X(M\w+) (.*?) w=\S+ l=\S+ ng=\d+ m=1$",
                  lambda m: resize(m) if m.group(1) in ROLES else m.group(0), text, flags=re.M)
    if seen != set(ROLES):
        raise SystemExit(f"resize: latch devices not found in the netlist: {sorted(set(ROLES) - seen)}")
    return text


def main(argv):
    if len(argv) < 3 or argv[0] not in CANDIDATES:
        raise SystemExit(f"usage: resize.py {{{','.join(CANDIDATES)}}} BENCH CORNER [signoff sim options]")
    name, bench, corner, *rest = argv
    folder = ROOT / "build/resize" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trng.spice").write_text(netlist(name))
    config = folder / "trng.toml"
    config.write_text(CONFIG.format(name=name, ports=" ".join(CELL_PORTS)))
    out = f"build/signoff/resize-{name}-{bench}-{corner}{'-mc' if rest else ''}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--schematic",
               "--out", out, *rest]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder / f"{bench}_{corner}{'_mc' if rest else ''}.log"
    log.write_text(run.stdout + run.stderr)
    print(f"{name} {bench} {corner} {' '.join(rest)} rc={run.returncode}")
    print(run.stdout[-3000:])
    return run.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
