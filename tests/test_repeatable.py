import os
import subprocess
import sys

from tests.layout_helpers import NETLIST, ROOT


def test_two_builds_give_the_same_gds(tmp_path):
    outputs = []
    for seed in ("1", "2"):
        out = tmp_path / f"trng_{seed}.gds"
        env = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-m", "morsel_latch.build", str(NETLIST), str(out)],
                       cwd=ROOT, env=env, check=True)
        outputs.append(out.read_bytes())
    assert len(outputs[0]) > 10000
    assert outputs[0] == outputs[1]
