"""Trim code of the trng cell and the bench lines that drive its pins."""

COARSE_BITS = 4
FINE_BITS = 6
COARSE_CODES = range(2 ** COARSE_BITS)
FINE_CODES = range(-2 ** (FINE_BITS - 1), 2 ** (FINE_BITS - 1))
PORTS = ([f"trim_c{k}" for k in range(COARSE_BITS)] + [f"trim_cb{k}" for k in range(COARSE_BITS)]
         + [f"trim_f{k}" for k in range(FINE_BITS)])
CELL_PORTS = ["clk", "inp", "inn", *PORTS, "out", "outb", "vdd", "vss"]

# benches that do not search the code run the cell here, half way along the coarse bank with the fine bank
# centred
MIDDLE = (8, 0)


class TrimError(ValueError):
    pass


def check(coarse, fine):
    if not isinstance(coarse, int) or coarse not in COARSE_CODES:
        raise TrimError(f"coarse code {coarse!r} is outside 0 to {COARSE_CODES[-1]}")
    if not isinstance(fine, int) or fine not in FINE_CODES:
        raise TrimError(f"fine code {fine!r} is outside {FINE_CODES[0]} to {FINE_CODES[-1]}")


def levels(coarse, fine):
    """Logic level (0 or 1) of every trim port for a code.

    The coarse code is plain binary: code 0 turns on every finger on q, code 15 every finger on p. The fine
    code is two's complement. Raising either code lowers the balance, apart from the two coarse steps that
    doc/trim.rst names.
    """
    check(coarse, fine)
    pins = {}
    for k in range(COARSE_BITS):
        pins[f"trim_c{k}"] = (coarse >> k) & 1
    for k in range(COARSE_BITS):
        pins[f"trim_cb{k}"] = 1 - pins[f"trim_c{k}"]
    unsigned = fine % 2 ** FINE_BITS
    for k in range(FINE_BITS):
        pins[f"trim_f{k}"] = (unsigned >> k) & 1
    return pins


def instance(name="xdut", cell="trng"):
    return f"{name} {' '.join(CELL_PORTS)} {cell}"


def sources(coarse="trim_coarse", fine="trim_fine", vdd="vdd"):
    """SPICE lines of one source per trim port, each set from the code parameters, so that a deck can step
    the code with alterparam. The sources are named Vtrim_<port>."""
    lines = []
    for k in range(COARSE_BITS):
        bit = f"(floor({coarse}/{2 ** k})-2*floor({coarse}/{2 ** (k + 1)}))"
        lines.append(f"Vtrim_c{k} trim_c{k} 0 {{{vdd}*{bit}}}")
        lines.append(f"Vtrim_cb{k} trim_cb{k} 0 {{{vdd}*(1-{bit})}}")
    unsigned = f"({fine}+{2 ** FINE_BITS}*({fine}<0))"
    for k in range(FINE_BITS):
        bit = f"(floor({unsigned}/{2 ** k})-2*floor({unsigned}/{2 ** (k + 1)}))"
        lines.append(f"Vtrim_f{k} trim_f{k} 0 {{{vdd}*{bit}}}")
    return lines


def parameters(coarse, fine):
    check(coarse, fine)
    return f".param trim_coarse={coarse} trim_fine={fine}"


def current_vectors():
    """The branch currents of the trim sources, as ngspice names them."""
    return [f"i(vtrim_{port.removeprefix('trim_')})" for port in PORTS]
