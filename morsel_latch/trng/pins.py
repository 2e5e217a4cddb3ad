"""Port lines and labels of the trng cell."""

from .. import tech
from .trim import COARSE_BITS, FINE_BITS

PORTS = ("clk", "inp", "inn", *(f"trim_c{k}" for k in range(COARSE_BITS)),
         *(f"trim_cb{k}" for k in range(COARSE_BITS)), *(f"trim_f{k}" for k in range(FINE_BITS)),
         "out", "outb", "vdd", "vss")
PROBED = ("p", "q", "outp", "outn")


def draw_ports(sheet, core, buffer, outline):
    """Runs the inp, clk and out lines to the edges of the substrate ring and labels them, with the
    right-hand nets labelled as mirror images of the left-hand ones."""
    half = sheet.half
    bottom = outline.bottom
    x_inp, _, y_inp = core.inp_line
    half.m2(x_inp, bottom, y_inp)
    x_clk, _, y_clk = core.clk_line
    half.m2(x_clk, bottom, y_clk)
    x_out, _ = buffer.out_line
    sheet.label("inp", tech.METAL2, x_inp, bottom + 0.3)
    sheet.label("inn", tech.METAL2, -x_inp, bottom + 0.3)
    sheet.label("clk", tech.METAL2, x_clk, bottom + 0.3)
    sheet.label("out", tech.METAL2, x_out, outline.top - 0.3)
    sheet.label("outb", tech.METAL2, -x_out, outline.top - 0.3)
    sheet.label("q", tech.METAL2, -sheet.labels["p"][0][1], sheet.labels["p"][0][2])
    sheet.label("outp", tech.METAL2, -sheet.labels["outn"][0][1], sheet.labels["outn"][0][2])


def write_labels(sheet):
    canvas = sheet.top.canvas
    for net, places in sheet.labels.items():
        for layer, x, y in places:
            pin_layer, text_layer = tech.PIN_LAYERS[layer]
            half = 0.1
            if net in PORTS:
                canvas.rect(pin_layer, x - half, y - half, x + half, y + half)
            canvas.label(text_layer, net, x, y)
