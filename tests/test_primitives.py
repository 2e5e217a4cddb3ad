import re
import subprocess
import sys

import klayout.db as db
import pytest

from morsel_latch import tech
from morsel_latch.primitives import LayoutError, dummies, matched_pair
from morsel_latch.extracted import devices
from tests.layout_helpers import ROOT

MIRROR = db.Trans(db.Trans.M90)
EXTRACTED = ROOT / "build" / "extracted" / "trng.spice"
CASES = ROOT / "tests" / "cases" / "sizes"


def fresh():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# mirror and abba

@pytest.mark.parametrize("separation, fingers", [(None, 1), (None, 2), (6.0, 1), (1.65, 1)],
                         ids=["shared_1", "shared_2", "apart", "apart_shared_dummy"])
def test_mirror_pair_is_its_own_mirror_image_on_every_layer(separation, fingers):
    layout = fresh()
    pair = matched_pair(layout, "pair", "nmos", 3.0, 0.25, fingers, "mirror", separation=separation)
    for name, spec in tech.DRAWN_LAYERS.items():
        shapes = region(layout, pair.cell, spec)
        difference = shapes ^ shapes.transformed(MIRROR)
        assert difference.is_empty(), f"{name}: {difference.count()} shapes differ"
    assert len(pair.pins["a_gate"]) == len(pair.pins["b_gate"])


@pytest.mark.parametrize("fingers", [2, 4])
def test_abba_centroids_of_both_devices_coincide_on_the_grid(fingers):
    layout = fresh()
    pair = matched_pair(layout, "pair", "nmos", 4.0, 0.13, fingers, "abba")
    grid = round(tech.GRID / tech.DBU)
    centroids = []
    for pins in (pair.pins["a_gate"], pair.pins["b_gate"]):
        # weight each gate strip by the fingers under it
        gates = region(layout, pair.cell, tech.GATPOLY) & region(layout, pair.cell, tech.ACTIV)
        x = [polygon.bbox().center().x for polygon in gates.each()
             if any(pin.box.left / tech.DBU - 1 <= polygon.bbox().center().x <= pin.box.right / tech.DBU + 1
                    for pin in pins)]
        assert len(x) == fingers
        centroids.append(sum(x) / len(x))
    assert centroids[0] == centroids[1] and centroids[0] % grid == 0


def test_abba_order_places_a_at_both_ends():
    layout = fresh()
    pair = matched_pair(layout, "pair", "pmos", 4.0, 0.13, 2, "abba")
    a = [pin.x for pin in pair.pins["a_gate"]]
    b = [pin.x for pin in pair.pins["b_gate"]]
    assert min(a) < min(b) and max(a) > max(b)


# dummies

def test_dummies_are_poly_on_field():
    layout = fresh()
    for pattern, separation, fingers in (("mirror", None, 1), ("mirror", 1.65, 1), ("abba", None, 2)):
        pair = matched_pair(layout, f"pair_{pattern}_{separation}", "nmos", 3.0, 0.25, fingers, pattern,
                            separation=separation)
        poly = region(layout, pair.cell, tech.GATPOLY)
        active = region(layout, pair.cell, tech.ACTIV)
        gates = (poly & active).count()
        assert gates == 2 * fingers, f"{pattern}: {gates} gates over active"
        field = poly - active.sized(round(tech.POLY_SPACE_ACTIV / tech.DBU) - 1)
        assert not field.is_empty()


def test_dummies_keep_the_poly_area_on_a_short_row():
    layout = fresh()
    part = dummies(layout, "short", 0.13, db.DBox(-0.5, 0, 0.5, 0.15))
    for polygon in region(layout, part.cell, tech.GATPOLY).each():
        assert polygon.area() * tech.DBU ** 2 >= tech.POLY_AREA - 1e-9


# bad parameters

@pytest.mark.parametrize("change, message", [
    (dict(w=0.2), "w=0.2 um over 1 fingers is below the kit's contacted minimum"),
    (dict(l=0.12), "l=0.12 um is below the kit's minimum gate length"),
    (dict(fingers=0), "fingers must be a whole number of at least 1"),
    (dict(fingers=3, pattern="abba"), "fingers=3 is odd"),
    (dict(pattern="ring"), "pattern must be one of mirror, abba, not 'ring'"),
    (dict(kit="nokit"), "kit 'nokit' is not supported"),
    (dict(kind="npn"), "kind must be nmos or pmos"),
    (dict(separation=1.0), "separation 1.0 um is too small"),
])
def test_bad_parameters_raise_layout_error_naming_them(change, message):
    arguments = dict(kind="nmos", w=3.0, l=0.25, fingers=1, pattern="mirror")
    arguments.update(change)
    with pytest.raises(LayoutError, match=re.escape(message)):
        matched_pair(fresh(), "pair", **arguments)


def test_dummies_refuse_a_bad_count_or_side():
    with pytest.raises(LayoutError, match="dummy count"):
        dummies(fresh(), "d", 0.13, db.DBox(0, 0, 1, 1), count=0)
    with pytest.raises(LayoutError, match="dummy sides"):
        dummies(fresh(), "d", 0.13, db.DBox(0, 0, 1, 1), sides=("top",))


@pytest.mark.parametrize("netlist, message", [("absent.spice", "no netlist"), ("garbled_value.spice", "cannot read")])
def test_layout_stops_on_a_missing_or_garbled_sizes_netlist(tmp_path, netlist, message):
    out = tmp_path / "trng.gds"
    result = subprocess.run([sys.executable, "-m", "morsel_latch.build", str(CASES / netlist), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert not out.exists()


# diffusion of the matched devices after extraction

PARTNERS = {"inp": "inn", "p": "q", "outp": "outn"}
PARTNERS.update({value: key for key, value in PARTNERS.items()})


def extracted_diffusion(path):
    """Per device, its kind, gate and a dict from each diffusion net to (area, perimeter)."""
    found = []
    for _, nets, values in devices(path):
        drain, gate, source = nets[:3]
        found.append((nets[4], gate, {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])}))
    return found


def partner_of(device):
    kind, gate, diffusion = device
    return kind, PARTNERS.get(gate, gate), {PARTNERS.get(net, net): value for net, value in diffusion.items()}


def matched_devices(devices):
    """Pairs of devices whose nets swap under the latch's symmetry, each pair once."""
    pairs = []
    for index, device in enumerate(devices):
        kind, gate, diffusion = partner_of(device)
        if gate == device[1]:
            continue
        for other in devices[index + 1:]:
            if other[0] == kind and other[1] == gate and set(other[2]) == set(diffusion):
                pairs.append((device, other))
    return pairs


def test_matched_devices_have_equal_diffusion_after_extraction():
    subprocess.run(["signoff", "extract", "signoff/trng.toml", "trng"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    pairs = matched_devices(extracted_diffusion(EXTRACTED))
    gates = sorted(tuple(sorted((first[1], second[1]))) for first, second in pairs)
    # the input pair and the cross-coupled nmos and pmos
    assert gates == [("inn", "inp"), ("outn", "outp"), ("outn", "outp")], gates
    for first, second in pairs:
        mapped = partner_of(first)[2]
        for net, (area, perimeter) in second[2].items():
            assert (area, perimeter) == pytest.approx(mapped[net], rel=1e-9, abs=1e-18), \
                f"{first[1]}/{second[1]} devices: diffusion on {net} {area}, {perimeter} against {mapped[net]}"
