"""Latch core of the trng cell: tail, input pair, cross-coupled devices and precharges."""

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..geometry import snap, transform
from ..primitives import BAR_REACH, RING_WIDTH, LayoutError, matched_pair, mos
from ..routing import WIRE
from .sheet import PITCH_M2, PITCH_M3, centre


@dataclass
class LatchCore:
    """Where the core left the lines and rows that the buffer, rings and ports join."""

    y_p: float
    ring_top: float
    x_cross: float
    x_clk_side: float
    x_link: float
    outp_top: float
    outn_bottom: float
    inp_line: tuple
    clk_line: tuple
    pmos_sources: list
    left: float
    y_top: float
    pmos_row_top: float
    p_run: tuple
    tail_link: tuple
    outn_strip: db.DBox


def left_device(pair, y):
    """Device A of a matched pair placed on the axis at y, with its pins under the names of mos()."""
    placed = pair.placed(transform(0, y))
    placed.pins = {"sd": placed.pins["a_sd"], "gate": placed.pins["a_gate"]}
    return placed


def draw_core(sheet):
    tail = sheet.device("latch", "Mtail", "nmos", (2,))
    pair = sheet.matched("latch", ("Min_p", "Min_q"), "nmos", (1,))
    cross_n = sheet.matched("latch", ("Mn_left", "Mn_right"), "nmos", (1,))
    cross_p = sheet.matched("latch", ("Mp_left", "Mp_right"), "pmos", (1,))
    pre = sheet.matched("latch", ("Mpre_p", "Mpre_q", "Mpre_outn", "Mpre_outp"), "pmos", (1,))

    ly, top, half = sheet.layout, sheet.top, sheet.half
    tail_part = mos(ly, "tail", "nmos", tail.w, tail.l, 2, gate="top")
    # one finger a side on a shared source at the axis; the mirror image keeps the two
    # devices matched without dummies
    pair_part = matched_pair(ly, "input_pair", "nmos", pair.w, pair.l, 1, "mirror", gate="bottom")
    # one device of each cross-coupled pair, drawn apart to measure its strips before the pair is drawn
    n_part = mos(db.Layout(), "cross_n", "nmos", cross_n.w, cross_n.l, 1, gate="top")
    p_part = mos(db.Layout(), "cross_p", "pmos", cross_p.w, cross_p.l, 1, gate="bottom")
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
    ring_top = -0.33

    # cross-coupled pair, left half: the nmos source sits over the pair's drain, both drains on one column
    pair_drain = q.pins["sd"][0]
    x_n = snap(pair_drain.x - n_part.pins["sd"][1].x)
    x_cross = snap(x_n + n_part.pins["sd"][0].x)
    x_p = snap(x_cross - p_part.pins["sd"][0].x)
    for part, x in ((n_part, x_n), (p_part, x_p)):
        if x + part.bbox.right > -tech.ACTIV_SPACE / 2:
            raise LayoutError("latch: the cross-coupled devices reach the axis")
    n_pair = matched_pair(ly, "cross_n", "nmos", cross_n.w, cross_n.l, 1, "mirror", gate="top",
                          separation=-2 * x_n)
    p_pair = matched_pair(ly, "cross_p", "pmos", cross_p.w, cross_p.l, 1, "mirror", gate="bottom",
                          separation=-2 * x_p)
    sheet.axis_pairs += [(n_pair, y_n), (p_pair, y_p)]
    n = left_device(n_pair, y_n)
    p = left_device(p_pair, y_p)

    # precharges beside the cross-coupled pmos
    pre_length = pre_part.bbox.width() - 2 * tech.PSD_ENCLOSE_PACTIV_NWELL
    gap = tech.ACTIV_SPACE + 2 * tech.PSD_ENCLOSE_PACTIV_NWELL
    p_active_left = x_p + p_part.bbox.left + tech.PSD_ENCLOSE_PACTIV_NWELL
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

    # tail sources to the substrate ring, drain up to the pair's source on the axis
    for index in (0, 2):
        top.extend(t.pins["sd"][index], ring_top)
    drain = t.pins["sd"][1]
    source = q.pins["sd"][1]
    top.via1(drain.x, centre(drain))
    top.m2(drain.x, centre(drain), centre(source))
    top.via1(source.x, centre(source))
    # labelled, so that the noise benches reach the tail on the extracted cell (doc/noise.rst)
    sheet.label("tail", tech.METAL2, drain.x, snap((centre(drain) + centre(source)) / 2))

    # clk from the tail gate to both sides
    top.m1h(y_clk, x_clk_side, -x_clk_side)
    half.via1(x_clk_side, y_clk, lower="h")

    # inp: gate strip out to the side line, which runs down to the port
    gate = q.pins["gate"][0]
    gate_y = centre(gate)
    half.m1h(gate_y, x_inp_side, gate.x)
    half.via1(x_inp_side, gate_y, lower="h")
    inp_line = (x_inp_side, gate_y, gate_y)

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
    sheet.label("p", tech.METAL2, x_p_side, snap((p_join_y + y_n) / 2))

    # cross-coupled gates: one Metal2 link, then the crossover to the far drain
    n_gate = n.pins["gate"][0].box
    p_gate = p.pins["gate"][0].box
    x_link = -0.30
    half.m1h(n_gate.center().y, n_gate.left + 0.105, x_link)
    half.m1h(p_gate.center().y, p_gate.left + 0.105, x_link)
    half.via1(x_link, n_gate.center().y, lower="h")
    half.via1(x_link, p_gate.center().y, lower="h")
    half.m2(x_link, n_gate.center().y, p_gate.center().y)
    n_drain = n.pins["sd"][0]
    p_drain = p.pins["sd"][0]
    half.via1(x_cross, centre(n_drain))
    half.via1(x_cross, centre(p_drain))
    y_mid = snap((n_gate.top + p_gate.bottom) / 2)
    sheet.crossover(("outn", "outp"), x_cross, -x_link, (snap(y_mid - PITCH_M3 / 2), snap(y_mid + PITCH_M3 / 2)))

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

    sheet.merge_implant([p, pre_out, pre_p])
    sheet.label("outn", tech.METAL2, x_cross, y_mid)
    return LatchCore(y_p=y_p, ring_top=ring_top, x_cross=x_cross, x_clk_side=x_clk_side, x_link=x_link,
                     outp_top=p_gate.center().y, outn_bottom=centre(n_drain), inp_line=inp_line,
                     clk_line=(x_clk_side, y_clk, clk_y),
                     pmos_sources=[p.pins["sd"][1], pre_out.pins["sd"][0], pre_p.pins["sd"][0]],
                     left=pre_p.bbox.left, y_top=p.bbox.top, pmos_row_top=y_p + cross_p.w,
                     p_run=(x_p_side, p_join_y), tail_link=(drain.x, centre(drain), centre(source)),
                     outn_strip=n_drain.box)
