"""Hand estimate of the input-referred noise sigma of each resize candidate, on the schematic sizes.

    python3 study/noise_hand.py [CANDIDATE...] [--corner tt|ss_cold|ff_hot] [--fnto]

The integration node p is held at mid-swing with the gates of the input pair at vdd, the tail at ground
and outn at vdd, which is the state halfway through integration. An ac probe gives the capacitance on p,
and the operating point gives gm/Id of the input device. With the integration gain G = (gm/Id) dV, where
dV = 0.45 V is the fall of p before the cross-coupled pair takes over, the estimate is

    sigma^2 = (kT / Cp) (2 / G^2 + 4 gamma / G)

the first term being the kT/C left on p and q by the precharge, the second the input pair's channel noise
integrated over the same time. gamma = 1 for the short devices. With --fnto the first term is multiplied by
the thermal noise factor fnto of the kit's pmos card (1.85), which the precharge devices carry in .noise and
in the per-device sources (doc/noise.rst).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from resize import CANDIDATES  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/noise_hand"
BOLTZMANN = 1.380649e-23
SWING = 0.45
GAMMA = 1.0
FNTO_PMOS = 1.85
# process, vdd and temperature of the corners of the specification
CORNERS = {"tt": ("tt", 1.2, 27.0), "ss_cold": ("ss", 1.08, -40.0), "ff_hot": ("ff", 1.32, 125.0)}

DECK = """* capacitance on p at mid-integration
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
XMin_p p vdd 0 0 sg13_lv_nmos w={pair[0]}u l={pair[1]}u ng={pair[2]}
XMn_left vdd vdd p 0 sg13_lv_nmos w={cross_n[0]}u l={cross_n[1]}u ng={cross_n[2]}
XMpre_p p vdd vdd vdd sg13_lv_pmos w={pre[0]}u l={pre[1]}u ng={pre[2]}
Vdd vdd 0 {vdd}
Vbias bias 0 {mid}
Rbias bias p 1g
Iprobe 0 p dc 0 ac 1
.control
op
let gm = @n.xmin_p.nsg13_lv_nmos[gm]
let id = @n.xmin_p.nsg13_lv_nmos[ids]
echo bias $&gm $&id
ac lin 1 1g 1g
let cp = imag(1 / v(p)) / (2 * pi * 1e9)
echo probe $&cp
.endc
.end
"""


def estimate(name, corner="tt", fnto=False):
    process, vdd, temp = CORNERS[corner]
    kt = BOLTZMANN * (temp + 273.15)
    folder = WORK / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    (folder / "cp.sp").write_text(DECK.format(models=kit / "models", vdd=vdd, mid=vdd / 2, process=process, temp=temp,
                                                 **CANDIDATES[name]))
    env = dict(os.environ, PDK_ROOT=str(kit.parents[2]), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "cp.sp"], cwd=folder, capture_output=True, text=True, env=env)
    bias = re.search(r"^bias (\S+) (\S+)", done.stdout, re.M)
    probe = re.search(r"^probe (\S+)", done.stdout, re.M)
    if done.returncode or not bias or not probe:
        raise SystemExit(f"{name}: ngspice gave no result; see {folder}\n{done.stdout[-1500:]}{done.stderr[-500:]}")
    gm, current = map(float, bias.groups())
    cp = float(probe.group(1))
    gain = gm / current * SWING
    reset = 2 / gain ** 2 * (FNTO_PMOS if fnto else 1.0)
    integration = 4 * GAMMA / gain
    sigma = math.sqrt(kt / cp * (reset + integration))
    print(f"{name} {corner}{' fnto' if fnto else ''}: Cp {cp * 1e15:.2f} fF, gm/Id {gm / current:.2f} /V, G {gain:.2f}, "
          f"kT/C part {math.sqrt(kt / cp * reset) * 1e3:.2f} mV, integration part "
          f"{math.sqrt(kt / cp * integration) * 1e3:.2f} mV, sigma {sigma * 1e3:.2f} mV")
    return sigma


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("candidates", nargs="*", metavar="CANDIDATE")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--fnto", action="store_true", help="the kit's pmos noise factor on the kT/C part")
    args = parser.parse_args(argv)
    unknown = [name for name in args.candidates if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown candidate {', '.join(unknown)}; the candidates are {', '.join(CANDIDATES)}")
    for name in args.candidates or CANDIDATES:
        estimate(name, args.corner, args.fnto)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
