"""Output buffer of the trng cell: set inverter, sf pair, output drivers and keepers, left half."""

from dataclasses import dataclass

from .. import tech
from ..geometry import snap
from ..primitives import BAR_REACH, RING_WIDTH, LayoutError, mos
from .sheet import centre

SITE = 0.70

PAIRS = (("Mset_p", "Mreset_p", "pmos"), ("Mset_n", "Mreset_n", "nmos"),
         ("Msf_p", "Mrf_p", "pmos"), ("Msf_n", "Mrf_n", "nmos"),
         ("Mup_out", "Mup_outb", "pmos"), ("Mdown_outb", "Mdown_out", "nmos"),
         ("Mkeep_out_p", "Mkeep_outb_p", "pmos"), ("Mkeep_out_n", "Mkeep_outb_n", "nmos"))


@dataclass
class Buffer:
    """The rows of the n-well ties, the top of the cell, and the out line."""

    ntap_y1: float
    ntap_y2: float
    ntap_top_y1: float
    ring_top_y: float
    left: float
    out_line: tuple
    pmos_sources: list


def draw_buffer(sheet, core):
    pick = {}
    for left, right, kind in PAIRS:
        pick[left] = sheet.matched("buffer", (left, right), kind, (1,))
    for entry in pick.values():
        if abs(entry.l - pick["Mset_n"].l) > 1e-9:
            raise LayoutError("buffer: every buffer device must have the same length to share the row pitch")

    ly, half = sheet.layout, sheet.half
    parts = {}
    for name, entry in pick.items():
        gate = "top" if entry.kind == "pmos" else "bottom"
        parts[name] = mos(ly, name[1:].lower(), entry.kind, entry.w, entry.l, 1, gate=gate)
    wf_p = max(e.w for e in pick.values() if e.kind == "pmos")
    wf_n = max(e.w for e in pick.values() if e.kind == "nmos")

    # rows: pmos tops aligned under the n-well tie, nmos bottoms aligned over it
    ntap_y1 = snap(core.pmos_row_top + BAR_REACH + tech.POLY_SPACE_ACTIV)
    ntap_y2 = snap(ntap_y1 + RING_WIDTH)
    y_top_p = snap(ntap_y2 + 0.5 + wf_p)
    gate_reach = 0.66
    ntap_top_y1 = snap(y_top_p + gate_reach + 0.18)
    ntap_top_y2 = snap(ntap_top_y1 + RING_WIDTH)
    y_g = snap(ntap_top_y2 + 0.18 + gate_reach)
    ring_top_y = snap(y_g + wf_n + 0.33)

    # columns from the axis outward: set inverter, sf gate, output drivers, keeper.
    # A stacked via needs 0.46 um to the next Metal2 line, hence the uneven pitch.
    x_set = snap(core.x_cross - SITE - 0.1)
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
    sheet.merge_implant([set_p, sf_p, up, keep_p])

    # supplies: pmos sources down to the n-well tie, nmos sources up to the ring
    pmos_sources = [sf_p.pins["sd"][1], up.pins["sd"][1], keep_p.pins["sd"][0]]
    for pin in (set_n.pins["sd"][1], down.pins["sd"][1], keep_n.pins["sd"][0]):
        half.extend(pin, ring_top_y)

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
    half.m2(core.x_cross, core.outn_bottom, local)
    half.via2(core.x_cross, local)
    half.m3(local, x_set, core.x_cross)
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
    y_over = snap(ntap_y1 - 0.3)
    half.m2(core.x_link, core.outp_top, y_over)
    half.via2(core.x_link, y_over)
    half.m3(y_over, x_sf, core.x_link)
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
    ring_outer_top = ring_top_y + RING_WIDTH
    crossing = [snap(ring_outer_top + 0.4), snap(ring_outer_top + 1.4)]
    leg_top = snap(crossing[1] + 0.1)
    half.m2(site_out, y_up, leg_top)
    half.m2(x_keep, min(y_pg, y_drain), leg_top)

    sheet.crossover(("out", "outb"), site_out, -x_keep, crossing)
    return Buffer(ntap_y1=ntap_y1, ntap_y2=ntap_y2, ntap_top_y1=ntap_top_y1, ring_top_y=ring_top_y,
                  left=keep_p.bbox.left, out_line=(site_out, y_up), pmos_sources=pmos_sources)
