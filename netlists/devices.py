# helpers that print flat kit MOSFET lines with junction areas

NMOS = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"


def fmt(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s


def mos(name, d, g, s, b, model, w, l=0.15, comment=None):
    a = fmt(w * 0.29)
    p = fmt(2 * (w + 0.29))
    line = f"x{name} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} ad={a} as={a} pd={p} ps={p}"
    return line


def n(name, d, g, s, w, l=0.15, model=NMOS):
    return mos(name, d, g, s, "vss", model, w, l)


def p(name, d, g, s, w, l=0.15):
    return mos(name, d, g, s, "vdd", PMOS, w, l)


def inv(name, a, y, wn, wp, l=0.15):
    return [p(name + "p", y, a, "vdd", wp, l), n(name + "n", y, a, "vss", wn, l)]


def nand2(name, a, b, y, wn, wp):
    return [p(name + "pa", y, a, "vdd", wp), p(name + "pb", y, b, "vdd", wp),
            n(name + "na", y, a, name + "_s", wn), n(name + "nb", name + "_s", b, "vss", wn)]


def nand3(name, a, b, c, y, wn, wp):
    return [p(name + "pa", y, a, "vdd", wp), p(name + "pb", y, b, "vdd", wp), p(name + "pc", y, c, "vdd", wp),
            n(name + "na", y, a, name + "_s1", wn), n(name + "nb", name + "_s1", b, name + "_s2", wn),
            n(name + "nc", name + "_s2", c, "vss", wn)]


def nor2(name, a, b, y, wn, wp):
    return [p(name + "pa", name + "_s", a, "vdd", wp), p(name + "pb", y, b, name + "_s", wp),
            n(name + "na", y, a, "vss", wn), n(name + "nb", y, b, "vss", wn)]


def nor3(name, a, b, c, y, wn, wp):
    return [p(name + "pa", name + "_s1", a, "vdd", wp), p(name + "pb", name + "_s2", b, name + "_s1", wp),
            p(name + "pc", y, c, name + "_s2", wp),
            n(name + "na", y, a, "vss", wn), n(name + "nb", y, b, "vss", wn), n(name + "nc", y, c, "vss", wn)]


def oai21(name, a1, a2, b1, y, wn, wp, wpb):
    # y = not((a1 or a2) and b1)
    return [p(name + "pa1", name + "_s", a1, "vdd", wp), p(name + "pa2", y, a2, name + "_s", wp),
            p(name + "pb", y, b1, "vdd", wpb),
            n(name + "na1", y, a1, name + "_m", wn), n(name + "na2", y, a2, name + "_m", wn),
            n(name + "nb", name + "_m", b1, "vss", wn)]
