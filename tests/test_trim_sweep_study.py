import importlib.util
from pathlib import Path

import pytest

from morsel_latch.trim import TrimBenchError

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


halved_study = load("trim_halved")
sweep_study = load("trim_sweep")

EXTRACTED = """.subckt trng clk inp inn out outb vdd vss
X6 tail inp p vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X7 tail inn q vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
.ends
"""


def test_only_the_device_on_inp_is_halved():
    lines = halved_study.halved(EXTRACTED).splitlines()
    assert lines[1] == "X6 tail inp p vss sg13_lv_nmos ad=0.38p pd=0.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0"
    assert lines[2] == EXTRACTED.splitlines()[2]


@pytest.mark.parametrize("text", [EXTRACTED.replace(" inp p ", " inx p "),
                                  EXTRACTED.replace(" inn q ", " inp q ")])
def test_no_or_two_devices_on_inp_fail(text):
    with pytest.raises(TrimBenchError):
        halved_study.halved(text)


def bits(zero=5.0, shifts=(0.5, 1.0, 2.0, 4.0, 8.0), top=16.0):
    found = {0: zero, -32: zero + top}
    for k, shift in enumerate(shifts):
        found[2 ** k] = zero - shift
    return found


def test_the_sum_of_bits_gives_every_code():
    flips = sweep_study.superposed(bits())
    assert flips[0] == 5.0 and flips[3] == pytest.approx(3.5) and flips[31] == pytest.approx(-10.5)
    assert flips[-1] == pytest.approx(5.0 + 16.0 - 15.5)
    assert flips[-32] == pytest.approx(21.0)
    steps = sweep_study.steps_of(flips)
    assert len(steps) == 63 and min(steps) == pytest.approx(0.5)


def test_a_short_top_bit_gives_a_step_the_wrong_way():
    steps = sweep_study.steps_of(sweep_study.superposed(bits(top=15.0)))
    assert sum(step < 0 for step in steps) == 1
    assert steps[31] == pytest.approx(-0.5)
