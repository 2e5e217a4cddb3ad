"""The trng cell: latch core, output buffer, guard rings and labels.

Everything left of the axis x = 0 is drawn once into the cell trng_half, which
the top cell places as it is and mirrored. Devices that straddle the axis (the
tail and the input pair) and the guard rings are symmetric parts of their own.
Nets that change sides run in crossovers, the only drawn shapes the mirror test
leaves out.

Metal2 runs vertically and Metal3 horizontally. Rows from the bottom: tail,
input pair, cross-coupled NMOS, latch PMOS, n-well tie, buffer PMOS,
buffer NMOS.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .geometry import Canvas, box, snap
from .primitives import BAR_REACH, CONT_PITCH, RING_WIDTH, LayoutError, contact, contact_row, guard_ring, latch, mos
from .routing import WIRE, Router

PITCH_M2 = snap(WIRE[tech.METAL2] + tech.METALN_SPACE)
PITCH_M3 = snap(WIRE[tech.METAL3] + tech.METALN_SPACE)
SITE = 0.70


PORTS = ("clk", "inp", "inn", "out", "outb", "vdd", "vss")
PROBED = ("p", "q", "outp", "outn")


@dataclass
class Crossover:
    """A pair of nets that change sides, drawn in the top cell.

    shapes maps each net to its (layer, box) list; the two lists are mirror
    images of each other apart from the height of the run.
    """

    nets: tuple
    heights: tuple
    shapes: dict = field(default_factory=dict)


@dataclass
class Cell:
    layout: db.Layout
    top: db.Cell
    half: db.Cell
    crossovers: list
    latch_window: db.DBox
    labels: dict


class Drawing:
    """One cell with the router's helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.route = Router(self.canvas)

    def place(self, part, x=0.0, y=0.0, mirror=False):
        return self.canvas.place(part, x, y, mirror)

    def m1(self, x1, y1, x2, y2):
        return self.canvas.rect(tech.METAL1, x1, y1, x2, y2)

    def m1h(self, y, x1, x2):
        return self.route.hline(tech.METAL1, y, x1, x2)

    def m2(self, x, y1, y2):
        return self.route.vline(tech.METAL2, x, y1, y2)

    def m3(self, y, x1, x2, group=None):
        return self.route.hline(tech.METAL3, y, x1, x2, group=group)

    def via1(self, x, y, lower="v"):
        self.route.via1(x, y, lower=lower)

    def via2(self, x, y, group=None):
        self.route.via2(x, y, group)

    def stack(self, x, y):
        self.route.stack(x, y)

    def extend(self, pin, y):
        """Lengthens a Metal1 strip in y to reach y."""
        b = pin.box
        return self.m1(b.left, min(b.bottom, y), b.right, max(b.top, y))


def device(sizes, cell, name, kind, fingers=None):
    entry = sizes[(cell, name)]
    if entry.kind != kind:
        raise LayoutError(f"{cell}.{name} is a {entry.kind} in the schematic; the layout draws a {kind}")
    if fingers is not None and entry.ng not in fingers:
        raise LayoutError(f"{cell}.{name}: the layout draws ng in {fingers}, the schematic has ng={entry.ng}")
    return entry


def alike(cell, entries):
    first = entries[0]
    for other in entries[1:]:
        if (other.w, other.l, other.ng) != (first.w, first.l, first.ng):
            raise LayoutError(f"{cell}.{first.name} and {cell}.{other.name} must have equal sizes "
                              f"to be drawn from one cell")
    return first


def centre(pin):
    return snap(pin.box.center().y)


class Builder:
    def __init__(self, sizes, name="trng"):
        self.sizes = sizes
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = Drawing(self.layout, name)
        self.half = Drawing(self.layout, f"{name}_half")
        self.crossovers = []
        self.labels = {}

    def crossover(self, nets, far, near, heights):
        """Metal3 runs in the top cell for two nets that change sides.

        nets[0] runs at heights[0] from its far end at x = far (left of the
        axis) to its near end at x = near (right of the axis), and its mirror
        image nets[1] at heights[1]. The Metal2 legs at both ends are drawn in
        the half cell by the caller, spanning both heights.
        """
        record = Crossover(tuple(nets), tuple(heights))
        for net, sign, height in ((nets[0], 1, heights[0]), (nets[1], -1, heights[1])):
            group = f"crossover{len(self.crossovers)}:{net}"
            self.top.m3(height, sign * far, sign * near, group=group)
            self.top.via2(sign * far, height, group)
            self.top.via2(sign * near, height, group)
            # the Metal2 landings lie inside the symmetric legs, so only Metal3 and Via2 are set apart
            record.shapes[net] = [item for item in self.top.canvas.groups[group]
                                  if item[0] in (tech.METAL3, tech.VIA2)]
        self.crossovers.append(record)

    def label(self, net, layer, x, y):
        self.labels.setdefault(net, []).append((layer, snap(x), snap(y)))

    def build(self):
        self.latch()
        self.buffer()
        self.rings()
        self.top.place(latch(self.layout, f"{self.name}_core", self.half.cell), 0, 0)
        self.write_labels()
        window = box(-self.ring_outer.right, self.ring_outer.bottom, self.ring_outer.right, self.y_latch_top)
        return Cell(self.layout, self.top.cell, self.half.cell, self.crossovers, window, self.labels)

    # latch
    def latch(self):
        s = self.sizes
        tail = device(s, "latch", "Mtail", "nmos", (2,))
        pair = alike("latch", [device(s, "latch", n, "nmos", (1,)) for n in ("Min_p", "Min_q")])
        cross_n = alike("latch", [device(s, "latch", n, "nmos", (1,)) for n in ("Mn_left", "Mn_right")])
        cross_p = alike("latch", [device(s, "latch", n, "pmos", (1,)) for n in ("Mp_left", "Mp_right")])
        pre = alike("latch", [device(s, "latch", n, "pmos", (1,))
                              for n in ("Mpre_p", "Mpre_q", "Mpre_outn", "Mpre_outp")])

        ly, top, half = self.layout, self.top, self.half
        tail_part = mos(ly, "tail", "nmos", tail.w, tail.l, 2, gate="top")
        # one finger a side on a shared source at the axis; the mirror image keeps the two
        # devices matched without dummies
        pair_part = mos(ly, "input_pair", "nmos", 2 * pair.w, pair.l, 2, gate="bottom", groups=[1, 1])
        n_part = mos(ly, "cross_n", "nmos", cross_n.w, cross_n.l, 1, gate="top")
        p_part = mos(ly, "cross_p", "pmos", cross_p.w, cross_p.l, 1, gate="bottom")
        pre_part = mos(ly, "precharge", "pmos", pre.w, pre.l, 1, gate="bottom")

        # rows: the pair's gate strips hang below it, clear of the clk line on the tail gate
        t = top.place(tail_part, 0, 0)
        y_clk = centre(t.pins["gate"][0])
        clk_top = max(t.pins["gate"][0].box.top, y_clk + WIRE[tech.METAL1] / 2)
        pair_gate_bottom = min(pin.box.bottom for pin in pair_part.pins["gate"])
        y_pair = snap(max(tail.w / 2 + 2 * BAR_REACH + tech.POLY_SPACE,
                          clk_top + tech.METAL1_SPACE - pair_gate_bottom) + 0.01)
        q = top.place(pair_part, 0, y_pair)
        pair_top = y_pair + pair.w
        y_n = snap(max(pair_top + 2 * tech.POLY_ENDCAP + tech.POLY_SPACE, q.bbox.top + tech.METAL1_SPACE) + 0.01)
        # the n-well tie ring runs between the rows, clear of the nmos gate strip
        n_gate_top = y_n + n_part.pins["gate"][0].box.top
        y_p = snap(max(y_n + cross_n.w + 1.86, n_gate_top + tech.METAL1_SPACE + 0.86 + RING_WIDTH) + 0.01)
        self.y_p = y_p
        self.ring_top = -0.33

        # cross-coupled pair, left half: the nmos source sits over the pair's drain, both drains on one column
        pair_drain = q.pins["sd"][0]
        x_n = snap(pair_drain.x - n_part.pins["sd"][1].x)
        x_cross = snap(x_n + n_part.pins["sd"][0].x)
        x_p = snap(x_cross - p_part.pins["sd"][0].x)
        for part, x in ((n_part, x_n), (p_part, x_p)):
            if x + part.bbox.right > -tech.ACTIV_SPACE / 2:
                raise LayoutError("latch: the cross-coupled devices reach the axis")
        n = half.place(n_part, x_n, y_n)
        p = half.place(p_part, x_p, y_p)
        self.x_cross = x_cross

        # precharges beside the cross-coupled pmos
        pre_length = pre_part.bbox.width() - 2 * tech.PSD_ENCLOSE_PACTIV_NWELL
        gap = tech.ACTIV_SPACE + 2 * tech.PSD_ENCLOSE_PACTIV_NWELL
        p_active_left = p.bbox.left + tech.PSD_ENCLOSE_PACTIV_NWELL
        x_pre_out = snap(p_active_left - gap - pre_length / 2)
        pre_out = half.place(pre_part, x_pre_out, y_p)
        x_pre = snap(x_pre_out - pre_length - gap)
        pre_p = half.place(pre_part, x_pre, y_p)

        # side lines
        x_p_side = pre_p.pins["sd"][1].x
        if x_p_side > q.bbox.left - PITCH_M2:
            raise LayoutError("latch: the p side line would run over the input pair")
        x_inp_side = snap(x_p_side - PITCH_M2)
        x_clk_side = snap(x_inp_side - PITCH_M2)
        self.x_clk_side = x_clk_side

        # tail sources to the substrate ring, drain up to the pair's source on the axis
        for index in (0, 2):
            top.extend(t.pins["sd"][index], self.ring_top)
        drain = t.pins["sd"][1]
        source = q.pins["sd"][1]
        top.via1(drain.x, centre(drain))
        top.m2(drain.x, centre(drain), centre(source))
        top.via1(source.x, centre(source))
        # labelled, so that the noise benches reach the tail on the extracted cell (doc/noise.rst)
        self.label("tail", tech.METAL2, drain.x, snap((centre(drain) + centre(source)) / 2))

        # clk from the tail gate to both sides
        top.m1h(y_clk, x_clk_side, -x_clk_side)
        half.via1(x_clk_side, y_clk, lower="h")

        # inp: gate strip out to the side line, which runs down to the port
        gate = q.pins["gate"][0]
        gate_y = centre(gate)
        half.m1h(gate_y, x_inp_side, gate.x)
        half.via1(x_inp_side, gate_y, lower="h")
        self.inp_line = (x_inp_side, gate_y, gate_y)

        # p: pair drain straight up into the cross-coupled source, and a Metal3 run to the precharge's side line
        n_source = n.pins["sd"][1]
        half.m1(pair_drain.box.left, pair_drain.box.top - tech.GRID, pair_drain.box.right,
                n_source.box.bottom + tech.GRID)
        pre_drain = pre_p.pins["sd"][1]
        p_join_y = centre(pair_drain)
        half.stack(pair_drain.x, p_join_y)
        half.m3(p_join_y, x_p_side, pair_drain.x)
        half.via2(x_p_side, p_join_y)
        half.m2(x_p_side, p_join_y, centre(pre_drain))
        half.via1(x_p_side, centre(pre_drain))
        self.label("p", tech.METAL2, x_p_side, snap((p_join_y + y_n) / 2))

        # cross-coupled gates: one Metal2 link, then the crossover to the far drain
        n_gate = n.pins["gate"][0].box
        p_gate = p.pins["gate"][0].box
        x_link = -0.30
        half.m1h(n_gate.center().y, n_gate.left + 0.105, x_link)
        half.m1h(p_gate.center().y, p_gate.left + 0.105, x_link)
        half.via1(x_link, n_gate.center().y, lower="h")
        half.via1(x_link, p_gate.center().y, lower="h")
        half.m2(x_link, n_gate.center().y, p_gate.center().y)
        self.x_link, self.outp_top = x_link, p_gate.center().y
        n_drain = n.pins["sd"][0]
        p_drain = p.pins["sd"][0]
        half.via1(x_cross, centre(n_drain))
        half.via1(x_cross, centre(p_drain))
        y_mid = snap((n_gate.top + p_gate.bottom) / 2)
        self.crossover(("outn", "outp"), x_cross, -x_link, (snap(y_mid - PITCH_M3 / 2), snap(y_mid + PITCH_M3 / 2)))

        # precharge of outn: drain over to the outn line on Metal3
        pre_out_drain = pre_out.pins["sd"][1]
        jog_y = centre(pre_out_drain)
        half.stack(pre_out_drain.x, jog_y)
        half.m3(jog_y, pre_out_drain.x, x_cross)
        half.via2(x_cross, jog_y)

        # precharge gates to clk
        clk_y = snap(y_p - BAR_REACH + tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT)
        half.m1h(clk_y, x_clk_side, pre_out.pins["gate"][0].x)
        half.via1(x_clk_side, clk_y, lower="h")
        self.clk_line = (x_clk_side, y_clk, clk_y)

        self.n, self.p, self.pre_out, self.pre_p, self.q, self.t = n, p, pre_out, pre_p, q, t
        self.merge_implant([p, pre_out, pre_p])
        self.outn_bottom = centre(n_drain)
        self.pmos_sources = [p.pins["sd"][1], pre_out.pins["sd"][0], pre_p.pins["sd"][0]]
        self.y_latch_top = p.bbox.top
        self.pmos_row_top = y_p + cross_p.w
        self.label("outn", tech.METAL2, x_cross, y_mid)

    def merge_implant(self, placed):
        """One pSD rectangle over a row of pmos devices, out to the axis, to avoid pSD notches."""
        outline = db.DBox()
        for item in placed:
            outline += item.bbox
        self.half.canvas.rect(tech.PSD, outline.left, outline.bottom, 0, outline.top)

    # buffer
    def buffer(self):
        s = self.sizes
        pick = {}
        for left, right, kind in (("Mset_p", "Mreset_p", "pmos"), ("Mset_n", "Mreset_n", "nmos"),
                                  ("Msf_p", "Mrf_p", "pmos"), ("Msf_n", "Mrf_n", "nmos"),
                                  ("Mup_out", "Mup_outb", "pmos"), ("Mdown_outb", "Mdown_out", "nmos"),
                                  ("Mkeep_out_p", "Mkeep_outb_p", "pmos"), ("Mkeep_out_n", "Mkeep_outb_n", "nmos")):
            pick[left] = alike("buffer", [device(s, "buffer", n, kind, (1,)) for n in (left, right)])
        for entry in pick.values():
            if abs(entry.l - pick["Mset_n"].l) > 1e-9:
                raise LayoutError("buffer: every buffer device must have the same length to share the row pitch")

        ly, half = self.layout, self.half
        parts = {}
        for name, entry in pick.items():
            gate = "top" if entry.kind == "pmos" else "bottom"
            parts[name] = mos(ly, name[1:].lower(), entry.kind, entry.w, entry.l, 1, gate=gate)
        wf_p = max(e.w for e in pick.values() if e.kind == "pmos")
        wf_n = max(e.w for e in pick.values() if e.kind == "nmos")

        # rows: pmos tops aligned under the n-well tie, nmos bottoms aligned over it
        self.ntap_y1 = snap(self.pmos_row_top + BAR_REACH + tech.POLY_SPACE_ACTIV)
        self.ntap_y2 = snap(self.ntap_y1 + RING_WIDTH)
        y_top_p = snap(self.ntap_y2 + 0.5 + wf_p)
        gate_reach = 0.66
        self.ntap_top_y1 = snap(y_top_p + gate_reach + 0.18)
        self.ntap_top_y2 = snap(self.ntap_top_y1 + RING_WIDTH)
        y_g = snap(self.ntap_top_y2 + 0.18 + gate_reach)
        self.ring_top_y = snap(y_g + wf_n + 0.33)

        # columns from the axis outward: set inverter, sf gate, output drivers, keeper.
        # A stacked via needs 0.46 um to the next Metal2 line, hence the uneven pitch.
        x_set = snap(self.x_cross - SITE - 0.1)
        site_set = snap(x_set - SITE)
        x_sf = snap(x_set - 2 * SITE - 0.05)
        site_sf = snap(x_sf - SITE)
        x_drive = snap(site_sf - SITE)
        site_out = snap(x_drive - SITE - 0.05)
        x_keep = snap(site_out - SITE)

        def row(name, x):
            entry = pick[name]
            y = y_top_p - entry.w if entry.kind == "pmos" else y_g
            return half.place(parts[name], x, y)

        set_p, set_n = row("Mset_p", x_set), row("Mset_n", x_set)
        sf_p, sf_n = row("Msf_p", x_sf), row("Msf_n", x_sf)
        up, down = row("Mup_out", x_drive), row("Mdown_outb", x_drive)
        keep_p, keep_n = row("Mkeep_out_p", x_keep), row("Mkeep_out_n", x_keep)
        self.buffer_left = keep_p.bbox.left
        self.merge_implant([set_p, sf_p, up, keep_p])

        # supplies: pmos sources down to the n-well tie, nmos sources up to the ring
        self.pmos_sources += [sf_p.pins["sd"][1], up.pins["sd"][1], keep_p.pins["sd"][0]]
        for pin in (set_n.pins["sd"][1], down.pins["sd"][1], keep_n.pins["sd"][0]):
            half.extend(pin, self.ring_top_y)

        y_pg = centre(set_p.pins["gate"][0])
        y_ng = centre(set_n.pins["gate"][0])

        def to_site(pin, site):
            y = centre(pin)
            half.m1h(y, site, pin.x)
            half.via1(site, y, lower="h")
            return y

        def drains_to_site(pmos, nmos, site):
            half.m2(site, to_site(pmos.pins["sd"][0], site), to_site(nmos.pins["sd"][0], site))

        def gate_from_site(site, x):
            half.m1h(y_pg, site, x)
            half.via1(site, y_pg, lower="h")

        local = snap(y_top_p + 0.55)

        # outn: latch line up to the set inverter's gate link, which carries on to the sf source
        sf_source = sf_n.pins["sd"][1]
        y_sf_source = centre(sf_source)
        half.via1(x_set, y_pg)
        half.via1(x_set, y_ng)
        half.m2(x_set, y_pg, y_sf_source)
        half.m2(self.x_cross, self.outn_bottom, local)
        half.via2(self.x_cross, local)
        half.m3(local, x_set, self.x_cross)
        half.via2(x_set, local)
        half.via2(x_set, y_sf_source)
        half.m3(y_sf_source, sf_source.x, x_set)
        half.stack(sf_source.x, y_sf_source)

        # outp: the cross-coupled gate link runs up past the latch and over to the sf gate line,
        # which also feeds the set source. A crossover of its own for outp lay nearer the outb run
        # than its mirror lay to the out run, and the held bit then moved the balance, so every outp
        # and outn wire stays in the half cell.
        set_source = set_p.pins["sd"][1]
        y_set_source = centre(set_source)
        # above the latch pmos, whose drains are outn
        y_over = snap(self.ntap_y1 - 0.3)
        half.m2(self.x_link, self.outp_top, y_over)
        half.via2(self.x_link, y_over)
        half.m3(y_over, x_sf, self.x_link)
        half.via2(x_sf, y_over)
        half.m2(x_sf, y_over, y_ng)
        half.via1(x_sf, y_ng)
        half.via2(x_sf, y_set_source)
        half.m3(y_set_source, x_sf, set_source.x)
        half.stack(set_source.x, y_set_source)

        # set: drains to their site, then the sf pmos gate and the outb pull-down gate
        drains_to_site(set_p, set_n, site_set)
        gate_from_site(site_set, x_sf)
        half.via2(site_set, local)
        half.m3(local, x_drive, site_set)
        half.via2(x_drive, local)
        half.m2(x_drive, local, y_ng)
        half.via1(x_drive, y_ng)

        # sf: drains to their site, then the out pull-up gate
        drains_to_site(sf_p, sf_n, site_sf)
        gate_from_site(site_sf, x_drive)

        # out: pull-up and keeper drains to the out line, which also carries the port
        y_up = to_site(up.pins["sd"][0], site_out)
        to_site(keep_p.pins["sd"][1], site_out)
        to_site(keep_n.pins["sd"][1], site_out)

        # outb: pull-down drain over to the keeper gate link
        drain = down.pins["sd"][0]
        y_drain = centre(drain)
        half.stack(drain.x, y_drain)
        half.m3(y_drain, x_keep, drain.x)
        half.via2(x_keep, y_drain)
        half.via1(x_keep, y_pg)
        half.via1(x_keep, y_ng)

        # The out and outb runs cross above the substrate ring, clear of every outp and outn wire. Coupling
        # from out and outb into the latch outputs carries the held bit into the next decision (1.4 fF of
        # it gave 0.069 mV of memory when the runs lay in the buffer pmos row). They swing in opposite
        # senses, so they are kept a micrometre apart.
        ring_outer_top = self.ring_top_y + RING_WIDTH
        crossing = [snap(ring_outer_top + 0.4), snap(ring_outer_top + 1.4)]
        leg_top = snap(crossing[1] + 0.1)
        half.m2(site_out, y_up, leg_top)
        half.m2(x_keep, min(y_pg, y_drain), leg_top)

        self.crossover(("out", "outb"), site_out, -x_keep, crossing)
        self.out_line = (site_out, y_up)
        self.site_out = site_out

    # rings, supplies and ports
    def rings(self):
        ly, top, half = self.layout, self.top, self.half
        left = snap(min(self.buffer_left, self.x_clk_side - 0.3, self.pre_p.bbox.left) - 0.3)
        # n-well tie ring around both pmos rows, with a bar between them
        n_inner = box(left, self.y_p - 0.86, -left, self.ntap_top_y1)
        n_ring = guard_ring(ly, "ntap_ring", "ntap", n_inner)
        top.place(n_ring, 0, 0)
        bar = box(n_inner.left, self.ntap_y1, n_inner.right, self.ntap_y2)
        top.canvas.rect(tech.ACTIV, bar.left, bar.bottom, bar.right, bar.top)
        top.canvas.rect(tech.METAL1, bar.left, bar.bottom, bar.right, bar.top)
        for x in contact_row(bar.left + 0.3, bar.right - 0.3, CONT_PITCH + tech.CONT_SPACE):
            contact(top.canvas, x, snap(bar.center().y))
        for pin in self.pmos_sources:
            half.extend(pin, self.ntap_y1 + 0.1 if pin.box.center().y < self.ntap_y1 else self.ntap_y2 - 0.1)
        self.label("vdd", tech.METAL1, bar.left + 0.3, bar.center().y)

        # substrate ring around the whole cell
        clearance = tech.NWELL_ENCLOSE_NTAP + tech.NWELL_SPACE_PTAP + 0.05
        p_inner = box(n_ring.bbox.left - clearance, self.ring_top, -(n_ring.bbox.left - clearance), self.ring_top_y)
        p_ring = guard_ring(ly, "ptap_ring", "ptap", p_inner)
        top.place(p_ring, 0, 0)
        self.ring_outer = p_ring.bbox
        self.label("vss", tech.METAL1, p_inner.left - RING_WIDTH / 2, p_inner.center().y)

        # port lines to the edges
        bottom = p_ring.bbox.bottom
        x_inp, y1, y2 = self.inp_line
        half.m2(x_inp, bottom, y2)
        x_clk, y1, y2 = self.clk_line
        half.m2(x_clk, bottom, y2)
        x_out, y1 = self.out_line
        self.label("inp", tech.METAL2, x_inp, bottom + 0.3)
        self.label("inn", tech.METAL2, -x_inp, bottom + 0.3)
        self.label("clk", tech.METAL2, x_clk, bottom + 0.3)
        self.label("out", tech.METAL2, x_out, p_ring.bbox.top - 0.3)
        self.label("outb", tech.METAL2, -x_out, p_ring.bbox.top - 0.3)
        self.label("q", tech.METAL2, -self.labels["p"][0][1], self.labels["p"][0][2])
        self.label("outp", tech.METAL2, -self.labels["outn"][0][1], self.labels["outn"][0][2])

    def write_labels(self):
        canvas = self.top.canvas
        for net, places in self.labels.items():
            for layer, x, y in places:
                pin_layer, text_layer = tech.PIN_LAYERS[layer]
                half = 0.1
                if net in PORTS:
                    canvas.rect(pin_layer, x - half, y - half, x + half, y + half)
                canvas.label(text_layer, net, x, y)


def build(sizes, name="trng"):
    return Builder(sizes, name).build()
