"""Offset trim array of the trng cell: coarse finger pairs on p and q, fine varactor pairs on outn and outp."""

from itertools import zip_longest

import klayout.db as db

from .. import tech
from ..geometry import snap, transform
from ..primitives import MIN_FINGER_WIDTH, RING_WIDTH, STRIP_WIDTH, LayoutError, difference_pair, matched_pair
from ..routing import ENDCAP, VIA_HALF, WIRE
from .sheet import WidthDifference, centre

COARSE_BITS = 4
FINE_BITS = 6

# bits by column from the bottom, outer column first
COARSE_COLUMNS = ((0, 3), (1, 2))
FINE_COLUMNS = ((4, 3, 0), (5, 2, 1))

MIRROR = db.Trans(db.Trans.M90)
DMIRROR = db.DTrans(db.DTrans.M90)
LANDING = VIA_HALF + ENDCAP
# half width of the Metal2 pad that Router.stack draws
STACK_HALF_WIDTH = 0.15
# from the top of the wider active of a fine pair up to its trim_f run
JOIN_RISE = 0.15
SIGNAL_GAP = 0.6
PROBE_SEPARATION = 20.0
SPACE = {tech.ACTIV: tech.ACTIV_SPACE, tech.GATPOLY: tech.POLY_SPACE, tech.METAL1: tech.METAL1_SPACE}


class Tracks:
    """Metal3 boxes drawn or planned so far, to find free heights for horizontal runs.

    A signal run keeps SIGNAL_GAP from every run beside it, since every run adds load to it: the trim runs are
    quiet, but each one beside outn, p or tail still hangs its coupling on that node.
    """

    def __init__(self, boxes):
        self.boxes = [(box, True) for box in boxes]

    @staticmethod
    def run(y, x1, x2):
        half = WIRE[tech.METAL3] / 2
        return db.DBox(min(x1, x2) - LANDING, y - half, max(x1, x2) + LANDING, y + half)

    def free(self, y, x1, x2, signal=False):
        new = self.run(y, x1, x2)
        for old, old_signal in self.boxes:
            need = SIGNAL_GAP if signal or old_signal else tech.METALN_SPACE
            gap = max(old.left - new.right, new.left - old.right, old.bottom - new.top, new.bottom - old.top)
            if gap < need - 1e-9:
                return False
        return True

    def add(self, y, x1, x2, signal=False):
        """Plans a run and its mirror image."""
        self.boxes += [(self.run(y, x1, x2), signal), (self.run(y, -x1, -x2), signal)]

    def nearest(self, y, low, high, x1, x2, signal=False):
        """The free height between low and high nearest to y, or None."""
        steps = round((high - low) / tech.GRID)
        heights = [snap(low + i * tech.GRID) for i in range(steps + 1)]
        free = [h for h in heights if self.free(h, x1, x2, signal)]
        return min(free, key=lambda h: (abs(h - y), h)) if free else None

    def lowest(self, y, x1, x2, ceiling):
        while not self.free(y, x1, x2):
            y = snap(y + tech.GRID)
            if y > ceiling:
                return None
        return y


def metal3_boxes(sheet):
    """Every Metal3 shape so far, with the half cell placed as it is and mirrored."""
    index = sheet.layout.layer(*tech.METAL3)
    region = db.Region(sheet.top.cell.begin_shapes_rec(index))
    half = db.Region(sheet.half.cell.begin_shapes_rec(index))
    region += half + half.transformed(MIRROR)
    return [polygon.bbox().to_dtype(sheet.layout.dbu) for polygon in region.merged().each()]


def left_extents(layout, part, separation):
    """Per layer, the box of the left half of a pair (with the mirror image of its right half) in the frame of
    device A."""
    dbu = layout.dbu
    clip = db.Region(db.DBox(-separation, -100, 0, 100).to_itype(dbu))
    extents = {}
    for spec in SPACE:
        region = db.Region(part.cell.begin_shapes_rec(layout.layer(*spec)))
        region = (region + region.transformed(MIRROR)) & clip
        extents[spec] = region.bbox().to_dtype(dbu).moved(separation / 2, 0)
    return extents


def stacked(y, lower, upper):
    """The lowest origin of a device with extents upper above one at y with extents lower."""
    return snap(max(y + lower[spec].top + space - upper[spec].bottom for spec, space in SPACE.items()))


def reach(extents):
    """Half the width of a device with its dummies."""
    return max(max(-box.left, box.right) for box in extents.values())


def draw_trim(sheet, core, outline):
    ly, top = sheet.layout, sheet.top
    edge = top.cell.dbbox().left
    inner_left = outline.left + RING_WIDTH
    x_limit = core.x_clk_side - WIRE[tech.METAL2] / 2 - tech.METALN_SPACE
    nwell_bottom = top.cell.dbbox_per_layer(ly.layer(*tech.NWELL)).bottom
    active_ceiling = nwell_bottom - tech.NWELL_SPACE_NACTIV
    metal1_ceiling = nwell_bottom + tech.NWELL_ENCLOSE_NTAP - tech.METAL1_SPACE
    x_p_side, p_y = core.p_run
    tracks = Tracks(metal3_boxes(sheet))
    tracks.add(p_y, edge, x_p_side, signal=True)

    metal1_top, metal2 = draw_coarse(sheet, core, tracks, edge, inner_left, x_limit, p_y)
    draw_fine(sheet, core, tracks, edge, x_limit, metal1_top, metal2, active_ceiling, metal1_ceiling)


def draw_coarse(sheet, core, tracks, edge, inner_left, x_limit, p_y):
    """Places the coarse pairs and routes them; returns the top of their Metal1 and their Metal2 lines."""
    ly, top, half = sheet.layout, sheet.top, sheet.half
    metal2_before = db.Region(half.cell.begin_shapes_rec(ly.layer(*tech.METAL2)))
    entries, probes, extents = {}, {}, {}
    for k in range(COARSE_BITS):
        entry = sheet.matched("trim", (f"Mc{k}_p", f"Mc{k}_q"), "nmos", (1,))
        scratch = db.Layout()
        scratch.dbu = tech.DBU
        probe = matched_pair(scratch, "probe", "nmos", entry.w, entry.l, 1, "mirror", gate="top",
                             separation=PROBE_SEPARATION, dogbone=entry.w < MIN_FINGER_WIDTH - 1e-9)
        entries[k], probes[k], extents[k] = entry, probe, left_extents(scratch, probe, PROBE_SEPARATION)

    def local(pin):
        return pin.box.moved(PROBE_SEPARATION / 2, 0)

    # columns: the drain and source lines run over the strips of the contacted fingers, and a dogbone's
    # wider strips take their vias from these lines
    strip = min(abs(local(probes[k].pins["a_sd"][1]).center().x) for k in range(COARSE_BITS))
    stack_offset = strip + WIRE[tech.METAL2] / 2 + tech.METALN_SPACE + STACK_HALF_WIDTH
    x_outer = snap(inner_left + tech.METAL1_SPACE + STRIP_WIDTH / 2 + stack_offset)
    outer_reach = max(reach(extents[k]) for k in COARSE_COLUMNS[0])
    inner_reach = max(reach(extents[k]) for k in COARSE_COLUMNS[1])
    x_inner = snap(x_outer + outer_reach + tech.POLY_SPACE + inner_reach)
    if x_inner + stack_offset + STACK_HALF_WIDTH > x_limit + 1e-9:
        raise LayoutError("trim: the coarse bank does not fit between the substrate ring and the clk line")

    # rows: gate run heights must be free across the whole side, so the inner column steps up where needed
    ring = core.ring_top
    placed = {}
    for column, x in zip(COARSE_COLUMNS, (x_outer, x_inner)):
        stack_x = snap(x - stack_offset) if x == x_outer else snap(x + stack_offset)
        below = None
        for k in column:
            ext = extents[k]
            if below is None:
                y = snap(max(ring + tech.PSD_ENCLOSE_PACTIV_PWELL + tech.PSD_SPACE_NGATE - ext[tech.ACTIV].bottom,
                             ring + tech.METAL1_SPACE - ext[tech.METAL1].bottom,
                             ring + tech.POLY_SPACE_ACTIV - ext[tech.GATPOLY].bottom))
            else:
                y = stacked(placed[below][1], extents[below], ext)
            gate_bottom = local(probes[k].pins["a_gate"][0]).bottom
            y_gate = tracks.lowest(snap(y + gate_bottom + WIRE[tech.METAL1] / 2), edge, stack_x, p_y)
            if y_gate is None:
                raise LayoutError(f"trim: no free Metal3 height for the trim_c{k} run below p")
            y = snap(y_gate - gate_bottom - WIRE[tech.METAL1] / 2)
            tracks.add(y_gate, edge, stack_x)
            placed[k] = (x, y, y_gate, stack_x)
            below = k

    # devices, drain vias, gate runs out to the left edge
    p_lines, tail_lines = {}, {}
    for k, (x, y, y_gate, stack_x) in placed.items():
        entry = entries[k]
        pair = matched_pair(ly, f"trim_c{k}", "nmos", entry.w, entry.l, 1, "mirror", gate="top",
                            separation=snap(-2 * x), dogbone=entry.w < MIN_FINGER_WIDTH - 1e-9)
        sheet.axis_pairs.append((pair, y))
        pins = pair.placed(transform(0, y)).pins
        drain, source = pins["a_sd"]
        p_lines.setdefault(snap(x - strip), []).append(centre(drain))
        tail_lines.setdefault(snap(x + strip), []).append(centre(source))
        half.via1(snap(x - strip), centre(drain))
        half.via1(snap(x + strip), centre(source))
        gate = pins["a_gate"][0]
        half.m1h(y_gate, gate.x, stack_x)
        half.stack(stack_x, y_gate)
        half.m3(y_gate, snap(edge + WIRE[tech.METAL3] / 2), stack_x)
        sheet.label(f"trim_c{k}", tech.METAL3, edge + RING_WIDTH / 2, y_gate)
        sheet.label(f"trim_cb{k}", tech.METAL3, -(edge + RING_WIDTH / 2), y_gate)

    # p: the outer drain line runs up to the core's p run, which reaches out to it, and a link low in the bank
    # joins the inner one, so that no p line rises beside the fine bank
    x_p_side = core.p_run[0]
    x_p = min(p_lines)
    inner_drains = p_lines[max(p_lines)]
    y_link = tracks.nearest((min(inner_drains) + max(inner_drains)) / 2, ring, p_y, x_p, max(p_lines), signal=True)
    if y_link is None:
        raise LayoutError("trim: no free Metal3 height to join the coarse drain lines")
    tracks.add(y_link, x_p, max(p_lines), signal=True)
    for x, ys in p_lines.items():
        half.m2(x, min(ys + [y_link]), p_y if x == x_p else max(ys + [y_link]))
        half.via2(x, y_link)
    half.via2(x_p, p_y)
    half.m3(y_link, x_p, max(p_lines))
    half.m3(p_y, x_p, x_p_side)

    # tail: one Metal3 run across the axis onto the tail link, near the middle of the source strips
    x_tail = min(tail_lines)
    _, link_bottom, link_top = core.tail_link
    sources = [y for ys in tail_lines.values() for y in ys]
    middle = (min(sources) + max(sources)) / 2
    y_tail = tracks.nearest(middle, link_bottom, link_top, x_tail, -x_tail, signal=True)
    if y_tail is None:
        raise LayoutError("trim: no free Metal3 height on the tail link for the coarse sources")
    tracks.add(y_tail, x_tail, 0, signal=True)
    for x, ys in tail_lines.items():
        half.m2(x, min(ys + [y_tail]), max(ys + [y_tail]))
        half.via2(x, y_tail)
    top.m3(y_tail, x_tail, -x_tail)
    top.via2(core.tail_link[0], y_tail)

    drawn = db.Region(half.cell.begin_shapes_rec(ly.layer(*tech.METAL2))) - metal2_before
    metal2 = [polygon.bbox().to_dtype(ly.dbu) for polygon in drawn.merged().each()]
    return max(placed[k][1] + extents[k][tech.METAL1].top for k in placed), metal2


def draw_fine(sheet, core, tracks, edge, x_limit, coarse_top, coarse_metal2, active_ceiling, metal1_ceiling):
    """Places the fine pairs in two columns about one outn line, and routes them."""
    ly, top, half = sheet.layout, sheet.top, sheet.half
    pairs, extents, probes = {}, {}, {}
    for k in range(FINE_BITS):
        left = sheet.device("trim", f"Mf{k}_n", "nmos", (1,))
        right = sheet.device("trim", f"Mf{k}_p", "nmos", (1,))
        if abs(left.l - right.l) > 1e-9:
            raise LayoutError(f"trim.Mf{k}_n and trim.Mf{k}_p must have equal lengths to be drawn as a difference pair")
        scratch = db.Layout()
        scratch.dbu = tech.DBU
        probe = difference_pair(scratch, "probe", "nmos", left.w, left.l, snap(right.w - left.w), PROBE_SEPARATION)
        pairs[k], probes[k], extents[k] = (left, right), probe, left_extents(scratch, probe, PROBE_SEPARATION)

    def local(pin):
        return pin.box.moved(PROBE_SEPARATION / 2, 0)

    # columns either side of the outn line; the gate runs of one column stay a Metal1 space clear of the
    # strips of the other
    strip = max(abs(local(probes[k].pins["a_sd"][1]).center().x) for k in range(FINE_BITS))
    offset = snap(strip + STRIP_WIDTH + tech.METAL1_SPACE)
    x_outn = snap(x_limit - offset - strip - STACK_HALF_WIDTH)
    span = x_outn - offset - strip - STACK_HALF_WIDTH - tech.METALN_SPACE, x_limit + tech.METALN_SPACE
    below_metal2 = [box.top for box in coarse_metal2 if box.right > span[0] and box.left < span[1]]
    floor = max(below_metal2, default=coarse_top) + tech.METALN_SPACE + LANDING

    def rise(k):
        wide = max(pairs[k][0].w, pairs[k][1].w)
        return snap(wide + JOIN_RISE)

    def outline(k):
        """The device extents with the gate via and the trim_f stack."""
        ext = dict(extents[k])
        gate_top = local(probes[k].pins["a_gate"][0]).top
        ext[tech.METAL1] = ext[tech.METAL1] + db.DBox(0, gate_top - WIRE[tech.METAL1] / 2 - LANDING,
                                                      0, rise(k) + LANDING)
        return ext

    def gate_height(k, y):
        return snap(y + local(probes[k].pins["a_gate"][0]).top - WIRE[tech.METAL1] / 2)

    order = [k for row in zip_longest(*FINE_COLUMNS) for k in row if k is not None]
    side = {k: c for c, column in enumerate(FINE_COLUMNS) for k in column}
    placed, below = {}, {}
    landing_clear = 2 * LANDING + tech.METAL1_SPACE
    for k in order:
        c = side[k]
        ext = outline(k)
        if c in below:
            y = stacked(placed[below[c]][1], outline(below[c]), ext)
        else:
            y = snap(max(floor - gate_height(k, 0), coarse_top + tech.METAL1_SPACE - ext[tech.METAL1].bottom))
        # the gate vias of both columns sit on the outn line, so they either merge or keep the Metal1 space
        while True:
            y_join = snap(y + rise(k))
            y_gate = gate_height(k, y)
            clash = any(0 < abs(y_gate - other[2]) < landing_clear for other in placed.values() if other[4] != c)
            if tracks.free(y_join, edge, -edge) and not clash:
                break
            y = snap(y + tech.GRID)
            if y_join > metal1_ceiling:
                raise LayoutError(f"trim: no room for fine pair {k} under the n-well tie ring")
        if y + ext[tech.ACTIV].top > active_ceiling + 1e-9 or y_join + LANDING > metal1_ceiling + 1e-9:
            raise LayoutError(f"trim: fine pair {k} reaches the n-well tie ring")
        tracks.add(y_join, edge, -edge)
        x = snap(x_outn - offset) if c == 0 else snap(x_outn + offset)
        placed[k] = (x, y, y_gate, y_join, c)
        below[c] = k

    # outn: one Metal3 run from the cross-coupled drain line over to the line between the columns. It runs as
    # high as it can, because the trim_f runs below lie beside it over its whole length, and their coupling
    # loads outn more than a longer outn line does.
    gates = [p[2] for p in placed.values()]
    y_outn = tracks.nearest(metal1_ceiling, snap(core.outn_strip.bottom + LANDING), metal1_ceiling,
                            x_outn, core.x_cross, signal=True)
    if y_outn is None:
        raise LayoutError("trim: no free Metal3 height for the outn run to the fine bank")
    tracks.add(y_outn, x_outn, core.x_cross, signal=True)
    half.m2(x_outn, min(gates + [y_outn]), max(gates + [y_outn]))
    half.via2(x_outn, y_outn)
    half.m3(y_outn, x_outn, core.x_cross)
    half.via2(core.x_cross, y_outn)
    if y_outn < core.outn_bottom:
        half.m2(core.x_cross, y_outn, core.outn_bottom)

    for k, (x, y, y_gate, y_join, c) in placed.items():
        left, right = pairs[k]
        pair = difference_pair(ly, f"trim_f{k}", "nmos", left.w, left.l, snap(right.w - left.w), snap(-2 * x))
        sheet.axis_pairs.append((pair, y))
        pins = pair.placed(transform(0, y)).pins
        sheet.width_differences.append(WidthDifference(
            names=(left.name, right.name), widths=(left.w, right.w), length=left.l, kind="nmos", gate="bottom",
            origins=((x, y), (-x, y)), shapes=[(pin.layer, pin.box) for pin in pins["differs"]]))

        # gate over to the outn line
        gate = pins["a_gate"][0]
        half.m1h(y_gate, gate.x, x_outn)
        half.via1(x_outn, y_gate)

        # source and drain joined above the active, where both devices of the pair have their strips
        strips = pins["a_sd"]
        mirrored = [pin.box.transformed(DMIRROR) for pin in reversed(pins["b_sd"])]
        for own, other in zip(strips, mirrored):
            bottom = max(own.box.bottom, other.bottom)
            half.m1(own.box.left, bottom, own.box.right, y_join + WIRE[tech.METAL1] / 2)
        half.m1h(y_join, strips[0].x, strips[1].x)
        outer = strips[0] if c == 0 else strips[1]
        half.stack(outer.x, y_join)
        top.m3(y_join, snap(edge + WIRE[tech.METAL3] / 2), snap(-edge - WIRE[tech.METAL3] / 2))
        sheet.label(f"trim_f{k}", tech.METAL3, edge + RING_WIDTH / 2, y_join)
