"""Layout primitives: each function draws one cell from its parameters."""

import math
from itertools import groupby

import klayout.db as db

from . import tech
from .geometry import Canvas, Part, Pin, box, snap

END_DIFFUSION = tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE + tech.CONT_SPACE_POLY
INNER_DIFFUSION = 2 * tech.CONT_SPACE_POLY + tech.CONT_SIZE
# a dogbone's contact pads stand Gat.d clear of the gate and still enclose their contacts by Cnt.c
PAD_SPACE_POLY = tech.POLY_SPACE_ACTIV + tech.ACTIV_ENCLOSE_CONT
DOGBONE_END_DIFFUSION = tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE + PAD_SPACE_POLY
DOGBONE_INNER_DIFFUSION = 2 * PAD_SPACE_POLY + tech.CONT_SIZE
CONT_PITCH = tech.CONT_SIZE + tech.CONT_SPACE
STRIP_WIDTH = tech.VIA_SIZE + 2 * tech.METAL1_ENCLOSE_VIA1
MIN_FINGER_WIDTH = tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT
GATE_PAD = tech.CONT_SIZE + 2 * tech.POLY_ENCLOSE_CONT
GATE_GAP = tech.POLY_ENDCAP
GATE_STRIP_HEIGHT = STRIP_WIDTH
RING_WIDTH = MIN_FINGER_WIDTH
BAR_REACH = tech.POLY_ENDCAP + GATE_PAD


class LayoutError(ValueError):
    pass


def contact_row(start, stop, pitch=CONT_PITCH):
    """Centres of as many contacts as fit between start and stop, centred."""
    room = stop - start
    count = max(1, int(math.floor((room - tech.CONT_SIZE) / pitch + 1e-9)) + 1)
    span = (count - 1) * pitch
    first = snap((start + stop) / 2 - span / 2)
    return [snap(first + i * pitch) for i in range(count)]


def contact(canvas, x, y):
    half = tech.CONT_SIZE / 2
    canvas.rect(tech.CONT, x - half, y - half, x + half, y + half)


def strip_area_fix(y1, y2, width, grow_down):
    """Lengthens a Metal1 strip to the minimum area, away from the gate side."""
    need = tech.METAL1_AREA / width
    if y2 - y1 >= need:
        return y1, y2
    if grow_down:
        return snap(y2 - need - tech.GRID), y2
    return y1, snap(y1 + need + tech.GRID)


def mos(layout, name, kind, w, l, ng=1, gate="top", dummies=0, groups=None, dogbone=False):
    """Transistor fingers on one active, origin at the active centre bottom.

    Fingers run in y. Every source and drain gets a contacted Metal1 strip
    that holds a Via1 anywhere along it. Consecutive fingers form gate groups
    (one group by default), and each group is strapped by its own poly bar and
    contacted Metal1 strip on the gate side. Dummy fingers at each end have
    gate, outer diffusion and the end diffusion joined in Metal1 on the far
    side, so each dummy is shorted onto the end diffusion's net.

    dogbone=True draws fingers narrower than the contacted minimum: the active
    is the finger width under the gates, centred on contact pads of the
    contacted minimum, and the rest of the device is laid out as for a finger
    of the contacted minimum.
    """
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"{name}: unknown device kind {kind!r}")
    if gate not in ("top", "bottom"):
        raise LayoutError(f"{name}: gate side must be top or bottom, not {gate!r}")
    if ng < 1 or dummies < 0:
        raise LayoutError(f"{name}: bad finger count ng={ng} dummies={dummies}")
    groups = list(groups or [ng])
    if sum(groups) != ng or min(groups) < 1:
        raise LayoutError(f"{name}: gate groups {groups} do not add up to {ng} fingers")
    finger_width = snap(w / ng)
    if abs(finger_width * ng - w) > 1e-6:
        raise LayoutError(f"{name}: w={w} does not split into {ng} fingers on the {tech.GRID} um grid")
    if dogbone:
        if finger_width >= MIN_FINGER_WIDTH - 1e-9:
            raise LayoutError(f"{name}: finger width {finger_width} um is wide enough for contacts; "
                              "draw it without dogbone")
        if finger_width < tech.ACTIV_WIDTH - 1e-9:
            raise LayoutError(f"{name}: finger width {finger_width} um is below the kit's minimum active width "
                              f"{tech.ACTIV_WIDTH} um")
    elif finger_width < MIN_FINGER_WIDTH - 1e-9:
        raise LayoutError(f"{name}: finger width {finger_width} um is below the contacted minimum "
                          f"{MIN_FINGER_WIDTH:g} um (dogbone=True draws it narrow)")
    if l < tech.POLY_WIDTH - 1e-9:
        raise LayoutError(f"{name}: l={l} um is below the minimum gate length")

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    fingers = ng + 2 * dummies
    end, inner = (DOGBONE_END_DIFFUSION, DOGBONE_INNER_DIFFUSION) if dogbone else (END_DIFFUSION, INNER_DIFFUSION)
    length = 2 * end + fingers * l + (fingers - 1) * inner
    x0 = -length / 2
    if abs(snap(x0) - x0) > 1e-9:
        raise LayoutError(f"{name}: active length {length:.3f} um cannot be centred on the grid")
    gate_x = [snap(x0 + end + j * (l + inner)) for j in range(fingers)]
    edges = [x0] + [e for g in gate_x for e in (g, g + l)] + [-x0]
    regions = [(edges[2 * i], edges[2 * i + 1]) for i in range(fingers + 1)]

    if dogbone:
        top = snap(MIN_FINGER_WIDTH)
        neck = (top - finger_width) / 2
        if abs(snap(neck) - neck) > 1e-9:
            raise LayoutError(f"{name}: finger width {finger_width} um cannot be centred on its contact pads "
                              f"on the {tech.GRID} um grid")
        canvas.rect(tech.ACTIV, x0, neck, -x0, top - neck)
        for i, (left, right) in enumerate(regions):
            pad_left = left if i == 0 else left + tech.POLY_SPACE_ACTIV
            pad_right = right if i == fingers else right - tech.POLY_SPACE_ACTIV
            canvas.rect(tech.ACTIV, pad_left, 0, pad_right, top)
    else:
        top = finger_width
        canvas.rect(tech.ACTIV, x0, 0, -x0, top)

    # source and drain strips
    ys = contact_row(tech.ACTIV_ENCLOSE_CONT, top - tech.ACTIV_ENCLOSE_CONT)
    strip_y1 = ys[0] - tech.CONT_SIZE / 2 - tech.METAL1_ENDCAP_CONT
    strip_y2 = ys[-1] + tech.CONT_SIZE / 2 + tech.METAL1_ENDCAP_CONT
    strip_y1, strip_y2 = strip_area_fix(strip_y1, strip_y2, STRIP_WIDTH, grow_down=(gate == "top"))
    strips = []
    for i, (left, right) in enumerate(regions):
        if i == 0:
            cx = left + tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE / 2
        elif i == fingers:
            cx = right - tech.ACTIV_ENCLOSE_CONT - tech.CONT_SIZE / 2
        else:
            cx = (left + right) / 2
        cx = snap(cx)
        for y in ys:
            contact(canvas, cx, y)
        shape = canvas.rect(tech.METAL1, cx - STRIP_WIDTH / 2, strip_y1, cx + STRIP_WIDTH / 2, strip_y2)
        strips.append(Pin(tech.METAL1, shape))

    # gate fingers, one poly bar and Metal1 strip per group
    sign = 1 if gate == "top" else -1
    bar_near = top + GATE_GAP if gate == "top" else -GATE_GAP
    bar_far = bar_near + sign * GATE_PAD
    bar_y = (bar_near + bar_far) / 2
    for j, gx in enumerate(gate_x):
        dummy = j < dummies or j >= dummies + ng
        if dummy:
            canvas.rect(tech.GATPOLY, gx, -tech.POLY_ENDCAP, gx + l, top + tech.POLY_ENDCAP)
        elif gate == "top":
            canvas.rect(tech.GATPOLY, gx, -tech.POLY_ENDCAP, gx + l, bar_near)
        else:
            canvas.rect(tech.GATPOLY, gx, bar_near, gx + l, top + tech.POLY_ENDCAP)
    gate_pins = []
    first = dummies
    for count in groups:
        members = gate_x[first:first + count]
        first += count
        bar_x1, bar_x2 = members[0], members[-1] + l
        if bar_x2 - bar_x1 < GATE_PAD:
            middle = (bar_x1 + bar_x2) / 2
            bar_x1, bar_x2 = middle - GATE_PAD / 2, middle + GATE_PAD / 2
        canvas.rect(tech.GATPOLY, bar_x1, bar_near, bar_x2, bar_far)
        xs = contact_row(bar_x1 + tech.POLY_ENCLOSE_CONT, bar_x2 - tech.POLY_ENCLOSE_CONT)
        for x in xs:
            contact(canvas, x, bar_y)
        gx1 = xs[0] - tech.CONT_SIZE / 2 - tech.METAL1_ENDCAP_CONT
        gx2 = xs[-1] + tech.CONT_SIZE / 2 + tech.METAL1_ENDCAP_CONT
        gy1 = bar_y - GATE_STRIP_HEIGHT / 2
        gy2 = bar_y + GATE_STRIP_HEIGHT / 2
        if (gx2 - gx1) * (gy2 - gy1) < tech.METAL1_AREA:
            # a narrow group grows its strip away from the active
            gx1, gx2 = snap((gx1 + gx2) / 2 - STRIP_WIDTH / 2), snap((gx1 + gx2) / 2 + STRIP_WIDTH / 2)
            need = snap(tech.METAL1_AREA / STRIP_WIDTH + tech.GRID)
            # the strip is now long in y, so its end near the active needs the endcap enclosure
            end = tech.CONT_SIZE / 2 + tech.METAL1_ENDCAP_CONT
            if gate == "top":
                gy1 = snap(bar_y - end)
                gy2 = gy1 + need
            else:
                gy2 = snap(bar_y + end)
                gy1 = gy2 - need
        gate_pins.append(Pin(tech.METAL1, canvas.rect(tech.METAL1, gx1, gy1, gx2, gy2)))

    # dummy ties on the far side
    ties = []
    if dummies:
        far = -sign
        pad_near = -tech.POLY_ENDCAP if gate == "top" else top + tech.POLY_ENDCAP
        pad_far = pad_near + far * GATE_PAD
        pad_y = (pad_near + pad_far) / 2
        for side in ("left", "right"):
            fingers_here = range(dummies) if side == "left" else range(dummies + ng, fingers)
            for j in fingers_here:
                cx = gate_x[j] + l / 2
                half = max(GATE_PAD, l) / 2
                canvas.rect(tech.GATPOLY, cx - half, pad_near, cx + half, pad_far)
                contact(canvas, snap(cx), snap(pad_y))
            outer = strips[0] if side == "left" else strips[-1]
            inner = strips[dummies] if side == "left" else strips[fingers - dummies]
            x1 = min(outer.box.left, inner.box.left)
            x2 = max(outer.box.right, inner.box.right)
            y1 = pad_y - GATE_STRIP_HEIGHT / 2
            y2 = pad_y + GATE_STRIP_HEIGHT / 2
            tie = canvas.rect(tech.METAL1, x1, y1, x2, y2)
            ties.append(Pin(tech.METAL1, tie))
            for j in range(dummies + 1):
                strip = strips[j] if side == "left" else strips[fingers - j]
                sx1, sx2 = strip.box.left, strip.box.right
                if gate == "top":
                    canvas.rect(tech.METAL1, sx1, y1, sx2, strip.box.bottom + tech.GRID)
                else:
                    canvas.rect(tech.METAL1, sx1, strip.box.top - tech.GRID, sx2, y2)

    # implant
    if kind == "pmos":
        grow_x = tech.PSD_ENCLOSE_PACTIV_NWELL
        grow_y = tech.PSD_ENCLOSE_PGATE
        canvas.rect(tech.PSD, x0 - grow_x, -grow_y, -x0 + grow_x, top + grow_y)

    real_strips = strips[dummies:fingers - dummies + 1]
    outline = db.DBox()
    for layer_index in layout.layer_indexes():
        outline += cell.dbbox_per_layer(layer_index)
    return Part(cell, {"sd": real_strips, "gate": gate_pins, "tie": ties}, outline)


def guard_ring(layout, name, kind, inner):
    """A closed ring of contacted ties around the box inner (um).

    kind "ptap" is a substrate ring (P+ Activ in pSD). kind "ntap" is an
    n-well tie ring (N+ Activ), with the NWell drawn over the ring and its
    inside at the rule enclosure.
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"{name}: ring kind must be ptap or ntap, not {kind!r}")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    width = RING_WIDTH
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for sx1, sy1, sx2, sy2 in sides:
        canvas.rect(tech.ACTIV, sx1, sy1, sx2, sy2)
        canvas.rect(tech.METAL1, sx1, sy1, sx2, sy2)
        horizontal = (sx2 - sx1) > (sy2 - sy1)
        if horizontal:
            for x in contact_row(sx1 + tech.ACTIV_ENCLOSE_CONT, sx2 - tech.ACTIV_ENCLOSE_CONT,
                                 CONT_PITCH + tech.CONT_SPACE):
                contact(canvas, x, snap((sy1 + sy2) / 2))
        else:
            for y in contact_row(sy1 + tech.ACTIV_ENCLOSE_CONT + width, sy2 - tech.ACTIV_ENCLOSE_CONT - width,
                                 CONT_PITCH + tech.CONT_SPACE):
                contact(canvas, snap((sx1 + sx2) / 2), y)
    if kind == "ptap":
        grow = tech.PSD_ENCLOSE_PACTIV_PWELL
        outer = box(x1 - width - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)
        hole = box(x1 + grow, y1 + grow, x2 - grow, y2 - grow)
        region = db.Region(outer.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu))
        cell.shapes(layout.layer(*tech.PSD)).insert(region)
    else:
        grow = tech.NWELL_ENCLOSE_NTAP
        canvas.rect(tech.NWELL, x1 - width - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)
    outline = box(x1 - width, y1 - width, x2 + width, y2 + width)
    return Part(cell, {"ring": [Pin(tech.METAL1, outline)]}, outline)


def latch(layout, name, half, pairs=()):
    """A cell of the left half `half` and its exact mirror image about x = 0, with the matched pairs
    of the cross-coupled devices, each a (part, y) centred on the axis."""
    if half.dbbox().right > 1e-9:
        raise LayoutError(f"{name}: the half cell {half.name} reaches right of the axis")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    part = Part(half, {}, half.dbbox())
    canvas.place(part, 0, 0)
    canvas.place(part, 0, 0, mirror=True)
    for pair, y in pairs:
        canvas.place(pair, 0, y)
    return Part(cell, {}, cell.dbbox())


KIT = "ihp-sg13g2"
PATTERNS = ("mirror", "abba")


def dummy_span(l, active):
    """Bottom and top of a dummy gate beside `active`: the gate endcap past it, longer where the poly
    area rule needs it."""
    reach = max(tech.POLY_ENDCAP, (tech.POLY_AREA / l - active.height()) / 2)
    y1, y2 = snap(active.bottom - reach), snap(active.top + reach)
    if (y2 - y1) * l < tech.POLY_AREA - 1e-9:
        y2 = snap(y2 + tech.GRID)
    return y1, y2


def dummies(layout, name, l, active, count=1, sides=("left", "right")):
    """Dummy gates of length l on field, `count` at each named end of a row whose active is the box `active`.

    They continue the gate pitch of the row past its end diffusion, so the outer fingers see poly on
    both sides, and add no device to the extracted netlist. The first stands the poly-to-active space
    clear of the row.
    """
    if count < 1:
        raise LayoutError(f"{name}: dummy count must be at least 1, not {count}")
    if l < tech.POLY_WIDTH - 1e-9:
        raise LayoutError(f"{name}: l={l} um is below the minimum gate length")
    unknown = set(sides) - {"left", "right"}
    if unknown or not sides:
        raise LayoutError(f"{name}: dummy sides must be left and or right, not {sides!r}")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    y1, y2 = dummy_span(l, active)
    pitch = l + INNER_DIFFUSION
    for k in range(count):
        offset = tech.POLY_SPACE_ACTIV + k * pitch
        if "left" in sides:
            canvas.rect(tech.GATPOLY, active.left - offset - l, y1, active.left - offset, y2)
        if "right" in sides:
            canvas.rect(tech.GATPOLY, active.right + offset, y1, active.right + offset + l, y2)
    return Part(cell, {}, cell.dbbox())


def check_pair(name, kind, w, l, fingers, pattern, kit, dogbone=False):
    if kit != KIT:
        raise LayoutError(f"{name}: kit {kit!r} is not supported; the primitives draw for {KIT}")
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"{name}: kind must be nmos or pmos, not {kind!r}")
    if pattern not in PATTERNS:
        raise LayoutError(f"{name}: pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"{name}: fingers must be a whole number of at least 1, not {fingers!r}")
    if pattern == "abba" and fingers % 2:
        raise LayoutError(f"{name}: fingers={fingers} is odd; the abba pattern needs an even count per device")
    if l < tech.POLY_WIDTH - 1e-9:
        raise LayoutError(f"{name}: l={l} um is below the kit's minimum gate length {tech.POLY_WIDTH} um")
    if dogbone:
        if not MIN_FINGER_WIDTH - 1e-9 > w / fingers >= tech.ACTIV_WIDTH - 1e-9:
            raise LayoutError(f"{name}: w={w} um over {fingers} fingers is outside the dogbone range, from "
                              f"{tech.ACTIV_WIDTH} um up to the contacted minimum {MIN_FINGER_WIDTH:g} um")
    elif w / fingers < MIN_FINGER_WIDTH - 1e-9:
        raise LayoutError(f"{name}: w={w} um over {fingers} fingers is below the kit's contacted minimum "
                          f"finger width {MIN_FINGER_WIDTH:g} um")


def matched_pair(layout, name, kind, w, l, fingers, pattern, gate="top", separation=None, end_dummies=1,
                 kit=KIT, dogbone=False):
    """Devices A and B of width w each, in `fingers` fingers, as one cell centred on x = 0.

    pattern "mirror" draws B as the mirror image of A about x = 0. Without a separation A and B
    share one active and their common source strip lies on the axis. With one, each device has its
    own active, and separation is the distance between the centres of the two actives. pattern
    "abba" interdigitates them in one active as A B B A, repeated, so both have their centroid on the
    axis.

    Pins: "a_gate", "b_gate", "a_sd", "b_sd", and "sd" and "gate" for every strip from left to right.
    dogbone=True draws fingers below the contacted minimum width as mos() does, in a mirror pair with a
    separation only.
    """
    check_pair(name, kind, w, l, fingers, pattern, kit, dogbone)
    if dogbone and (pattern != "mirror" or separation is None):
        raise LayoutError(f"{name}: dogbone fingers are drawn only in a mirror pair with a separation")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    if pattern == "mirror" and separation is None:
        row = mos(layout, f"{name}_row", kind, 2 * w, l, 2 * fingers, gate=gate, groups=[fingers, fingers])
        placed = [canvas.place(row)]
        strips = placed[0].pins["sd"]
        pins = {"sd": strips, "gate": placed[0].pins["gate"], "a_gate": placed[0].pins["gate"][:1],
                "b_gate": placed[0].pins["gate"][1:], "a_sd": strips[:fingers + 1], "b_sd": strips[fingers:]}
    elif pattern == "mirror":
        device = mos(layout, f"{name}_device", kind, w, l, fingers, gate=gate, dogbone=dogbone)
        half_length = device.bbox.width() / 2
        if separation < 2 * half_length + tech.ACTIV_SPACE - 1e-9:
            raise LayoutError(f"{name}: separation {separation} um is too small for two devices of "
                              f"{2 * half_length:.3f} um")
        # the inner ends share one dummy on the axis where two sets do not fit
        gap = separation - 2 * half_length
        inner_pair = 2 * (tech.POLY_SPACE_ACTIV + end_dummies * l + (end_dummies - 1) * INNER_DIFFUSION)
        shared = bool(end_dummies) and gap - inner_pair < tech.POLY_SPACE - 1e-9
        if shared and (end_dummies > 1 or gap - l < 2 * tech.POLY_SPACE_ACTIV - 1e-9):
            raise LayoutError(f"{name}: separation {separation} um leaves {gap:.3f} um between the actives, "
                              "too little for the inner dummies")
        a = canvas.place(device, -separation / 2, 0)
        b = canvas.place(device, separation / 2, 0, mirror=True)
        placed = [a, b]
        b_sd = list(reversed(b.pins["sd"]))
        pins = {"sd": a.pins["sd"] + b_sd, "gate": a.pins["gate"] + b.pins["gate"], "a_gate": a.pins["gate"],
                "b_gate": b.pins["gate"], "a_sd": a.pins["sd"], "b_sd": b_sd}
    else:
        order = "".join("ab" if k % 2 == 0 else "ba" for k in range(fingers)).upper()
        runs = ["".join(run) for _, run in groupby(order)]
        groups = [len(run) for run in runs]
        row = mos(layout, f"{name}_row", kind, 2 * w, l, 2 * fingers, gate=gate, groups=groups)
        placed = [canvas.place(row)]
        gates = placed[0].pins["gate"]
        strips = placed[0].pins["sd"]
        owners = [run[0] for run in runs]
        pins = {"sd": strips, "gate": gates,
                "a_gate": [pin for pin, owner in zip(gates, owners) if owner == "A"],
                "b_gate": [pin for pin, owner in zip(gates, owners) if owner == "B"],
                "a_sd": [strips[i] for i in range(len(strips)) if _touches(order, i, "A")],
                "b_sd": [strips[i] for i in range(len(strips)) if _touches(order, i, "B")]}
    if end_dummies and len(placed) == 1:
        canvas.place(dummies(layout, f"{name}_dummies", l, _active_box(layout, placed[0]), end_dummies))
    elif end_dummies:
        active = _active_box(layout, placed[0])
        ends = dummies(layout, f"{name}_dummies", l, active, end_dummies, ("left",) if shared else ("left", "right"))
        canvas.place(ends)
        canvas.place(ends, mirror=True)
        if shared:
            y1, y2 = dummy_span(l, active)
            canvas.rect(tech.GATPOLY, -l / 2, y1, l / 2, y2)
    return Part(cell, pins, cell.dbbox())


def difference_pair(layout, name, kind, w, l, delta, separation, gate="bottom", kit=KIT):
    """Device A of width w and device B of width w + delta, one finger each, as one cell centred on x = 0.

    B is the mirror image of A about x = 0 but for its width. The gate sides of both lie on one line, so only
    the shapes that the width sets differ: the active, the finger past its gate bar, and the contacts and
    strips of source and drain. separation is the distance between the centres of the two actives.

    Pins: "a_gate", "b_gate", "a_sd", "b_sd", and "differs", the shapes in which the cell is not its own
    mirror image, on both sides.
    """
    check_pair(name, kind, w, l, 1, "mirror", kit)
    check_pair(name, kind, snap(w + delta), l, 1, "mirror", kit)
    if gate not in ("top", "bottom"):
        raise LayoutError(f"{name}: gate side must be top or bottom, not {gate!r}")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    device_a = mos(layout, f"{name}_a", kind, w, l, 1, gate=gate)
    device_b = mos(layout, f"{name}_b", kind, snap(w + delta), l, 1, gate=gate)
    length = max(device_a.bbox.width(), device_b.bbox.width())
    if separation < length + tech.ACTIV_SPACE - 1e-9:
        raise LayoutError(f"{name}: separation {separation} um is too small for two devices of {length:.3f} um")
    # a gate on top sits over the active, so B drops by its extra width to keep the gate sides on one line
    b_y = 0 if gate == "bottom" else -snap(delta)
    a = canvas.place(device_a, -separation / 2, 0)
    b = canvas.place(device_b, separation / 2, b_y, mirror=True)

    mirror = db.Trans(db.Trans.M90)
    differs = []
    for spec in tech.DRAWN_LAYERS.values():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        side_a = db.Region(device_a.cell.begin_shapes_rec(index)).transformed(a.trans.to_itrans(layout.dbu))
        side_b = db.Region(device_b.cell.begin_shapes_rec(index)).transformed(b.trans.to_itrans(layout.dbu))
        difference = (side_a ^ side_b.transformed(mirror)).merged()
        difference += difference.transformed(mirror)
        for piece in difference.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            differs.append(Pin(spec, piece.bbox().to_dtype(layout.dbu)))
    pins = {"a_gate": a.pins["gate"], "b_gate": b.pins["gate"], "a_sd": a.pins["sd"],
            "b_sd": list(reversed(b.pins["sd"])), "differs": differs}
    return Part(cell, pins, cell.dbbox())


def _touches(order, strip, owner):
    """Whether the source or drain strip `strip` (0 left of the first finger) borders a finger of owner."""
    left = order[strip - 1] if strip > 0 else None
    right = order[strip] if strip < len(order) else None
    return owner in (left, right)


def _active_box(layout, placed):
    """The active of a placed row, in the coordinates of the cell it is placed in."""
    index = layout.layer(*tech.ACTIV)
    return placed.part.cell.dbbox_per_layer(index).transformed(placed.trans)
