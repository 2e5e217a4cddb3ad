import re
import subprocess
import sys

import klayout.db as db
import pytest

from morsel_latch import tech
from morsel_latch.primitives import MIN_FINGER_WIDTH, LayoutError, difference_pair, dummies, matched_pair, mos
from morsel_latch.extracted import devices
from tests.layout_helpers import ROOT, extract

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


def extracted_sizes(layout, cell):
    """(w, l) in um of every transistor that KLayout's generic MOS extractor finds in the cell."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell("flat")
    top.copy_tree(cell)
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    active = l2n.make_layer(flat.layer(*tech.ACTIV), "active")
    poly = l2n.make_layer(flat.layer(*tech.GATPOLY), "poly")
    diffusion, gate = active - poly, active & poly
    l2n.register(diffusion, "diffusion")
    l2n.register(gate, "gate")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})
    l2n.extract_netlist()
    return sorted((round(device.parameter("W"), 3), round(device.parameter("L"), 3))
                  for circuit in l2n.netlist().each_circuit() for device in circuit.each_device())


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


# dogbone fingers

@pytest.mark.parametrize("w, ng", [(0.15, 1), (0.3, 2), (0.2, 1)])
def test_dogbone_fingers_extract_to_their_width(w, ng):
    layout = fresh()
    part = mos(layout, "narrow", "nmos", w, 0.13, ng, dogbone=True)
    assert extracted_sizes(layout, part.cell) == [(round(w / ng, 3), 0.13)] * ng


def test_dogbone_pads_take_contacts_clear_of_the_gate():
    layout = fresh()
    part = mos(layout, "narrow", "nmos", 0.15, 0.13, 1, dogbone=True)
    active = region(layout, part.cell, tech.ACTIV)
    poly = region(layout, part.cell, tech.GATPOLY)
    contacts = region(layout, part.cell, tech.CONT).interacting(active)
    grid = 1
    # only the neck lies within Gat.d of the poly
    near_poly = active & poly.sized(round(tech.POLY_SPACE_ACTIV / tech.DBU) - grid)
    assert {round(p.bbox().height() * tech.DBU, 3) for p in near_poly.each()} == {0.15}
    assert (contacts.sized(round(tech.ACTIV_ENCLOSE_CONT / tech.DBU)) - active).is_empty(), "Cnt.c"
    assert (contacts.sized(round(tech.CONT_SPACE_POLY / tech.DBU) - grid) & poly).is_empty(), "Cnt.f"
    assert round(active.bbox().height() * tech.DBU, 3) == round(MIN_FINGER_WIDTH, 3)


def test_dogbone_mirror_pair_is_its_own_mirror_image():
    layout = fresh()
    pair = matched_pair(layout, "pair", "nmos", 0.15, 0.13, 1, "mirror", separation=3.0, dogbone=True)
    for name, spec in tech.DRAWN_LAYERS.items():
        shapes = region(layout, pair.cell, spec)
        assert (shapes ^ shapes.transformed(MIRROR)).is_empty(), name
    assert extracted_sizes(layout, pair.cell) == [(0.15, 0.13)] * 2


@pytest.mark.parametrize("w, dogbone, message", [
    (0.1, True, "finger width 0.1 um is below the kit's minimum active width 0.15 um"),
    (0.155, True, "cannot be centred on its contact pads"),
    (0.3, True, "is wide enough for contacts; draw it without dogbone"),
    (0.2, False, "finger width 0.2 um is below the contacted minimum 0.3 um (dogbone=True draws it narrow)"),
])
def test_bad_dogbone_widths_raise_layout_error(w, dogbone, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        mos(fresh(), "narrow", "nmos", w, 0.13, 1, dogbone=dogbone)


def test_dogbone_pairs_need_a_narrow_finger_and_a_separation():
    with pytest.raises(LayoutError, match="dogbone fingers are drawn only in a mirror pair with a separation"):
        matched_pair(fresh(), "pair", "nmos", 0.15, 0.13, 1, "mirror", dogbone=True)
    with pytest.raises(LayoutError, match="w=0.3 um over 1 fingers is outside the dogbone range"):
        matched_pair(fresh(), "pair", "nmos", 0.3, 0.13, 1, "mirror", separation=3.0, dogbone=True)


# difference pairs

def test_difference_pair_without_a_difference_is_a_mirror_pair():
    layout = fresh()
    pair = difference_pair(layout, "pair", "nmos", 0.4, 0.13, 0.0, 3.0)
    assert pair.pins["differs"] == []
    for name, spec in tech.DRAWN_LAYERS.items():
        shapes = region(layout, pair.cell, spec)
        assert (shapes ^ shapes.transformed(MIRROR)).is_empty(), name


@pytest.mark.parametrize("delta, gate", [(0.025, "bottom"), (0.8, "bottom"), (-0.1, "bottom"), (0.4, "top")])
def test_difference_pair_differs_only_in_the_shapes_it_reports(delta, gate):
    layout = fresh()
    pair = difference_pair(layout, "pair", "nmos", 0.4, 0.13, delta, 3.0, gate=gate)
    assert pair.pins["differs"]
    for name, spec in tech.DRAWN_LAYERS.items():
        differs = db.Region()
        for pin in pair.pins["differs"]:
            if pin.layer == spec:
                differs.insert(pin.box.to_itype(layout.dbu))
        assert (differs ^ differs.transformed(MIRROR)).is_empty(), f"{name}: the reported shapes are not symmetric"
        rest = region(layout, pair.cell, spec) - differs
        assert (rest ^ rest.transformed(MIRROR)).is_empty(), f"{name}: shapes differ beyond the reported ones"
    assert extracted_sizes(layout, pair.cell) == sorted([(0.4, 0.13), (round(0.4 + delta, 3), 0.13)])


@pytest.mark.parametrize("change, message", [
    (dict(delta=-0.2), "w=0.2 um over 1 fingers is below the kit's contacted minimum"),
    (dict(separation=1.0), "separation 1.0 um is too small"),
    (dict(gate="left"), "gate side must be top or bottom"),
])
def test_bad_difference_pairs_raise_layout_error(change, message):
    arguments = dict(kind="nmos", w=0.4, l=0.13, delta=0.1, separation=3.0)
    arguments.update(change)
    with pytest.raises(LayoutError, match=re.escape(message)):
        difference_pair(fresh(), "pair", **arguments)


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

PARTNERS = {"inp": "inn", "p": "q", "outp": "outn", **{f"trim_c{k}": f"trim_cb{k}" for k in range(4)}}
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
    """Pairs of devices whose nets swap under the latch's symmetry, each pair once.

    The fine trim pairs differ in width by design (tests/test_mirror.py checks them), so they are left out.
    """
    pairs = []
    for index, device in enumerate(devices):
        kind, gate, diffusion = partner_of(device)
        if gate == device[1] or any(net.startswith("trim_f") for net in diffusion):
            continue
        for other in devices[index + 1:]:
            if other[0] == kind and other[1] == gate and set(other[2]) == set(diffusion):
                pairs.append((device, other))
    return pairs


def test_matched_devices_have_equal_diffusion_after_extraction():
    extract()
    pairs = matched_devices(extracted_diffusion(EXTRACTED))
    gates = sorted(tuple(sorted((first[1], second[1]))) for first, second in pairs)
    # the input pair, the cross-coupled nmos and pmos, and the coarse trim pairs
    coarse = [(f"trim_c{k}", f"trim_cb{k}") for k in range(4)]
    assert gates == [("inn", "inp"), ("outn", "outp"), ("outn", "outp")] + coarse, gates
    for first, second in pairs:
        mapped = partner_of(first)[2]
        for net, (area, perimeter) in second[2].items():
            assert (area, perimeter) == pytest.approx(mapped[net], rel=1e-9, abs=1e-18), \
                f"{first[1]}/{second[1]} devices: diffusion on {net} {area}, {perimeter} against {mapped[net]}"
