import subprocess
import sys

import klayout.db as db
import pytest

from tests.layout_helpers import ROOT

SCRIPT = ROOT / "study" / "layout_xor.py"


def written(path, extra_box=None, label="a"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trng")
    child = layout.create_cell("child")
    child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(2, 0))))
    top.shapes(layout.layer(8, 25)).insert(db.DText(label, db.DTrans(db.DVector(0.5, 0.5))))
    if extra_box:
        top.shapes(layout.layer(*extra_box[0])).insert(extra_box[1])
    layout.write(str(path))
    return path


def xor(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_equal_builds_give_an_empty_xor(tmp_path):
    result = xor(written(tmp_path / "a.gds"), written(tmp_path / "b.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 differing" in result.stdout


@pytest.mark.parametrize("order", ["extra_after", "extra_before"])
def test_one_box_more_on_either_side_differs(tmp_path, order):
    plain = written(tmp_path / "plain.gds")
    extra = written(tmp_path / "extra.gds", ((10, 0), db.DBox(0, 0, 0.2, 0.2)))
    pair = (plain, extra) if order == "extra_after" else (extra, plain)
    result = xor(*pair)
    assert result.returncode == 1
    assert "10/0: " in result.stdout and "xor 1" in result.stdout


def test_a_renamed_label_differs(tmp_path):
    result = xor(written(tmp_path / "a.gds"), written(tmp_path / "b.gds", label="b"))
    assert result.returncode == 1 and "labels differ" in result.stdout


def test_missing_file_and_missing_top_fail(tmp_path):
    plain = written(tmp_path / "a.gds")
    result = xor(plain, tmp_path / "absent.gds")
    assert result.returncode != 0 and "cannot read" in result.stdout + result.stderr
    result = xor(plain, plain, "nosuchcell")
    assert result.returncode == 2 and "no cell nosuchcell" in result.stderr
