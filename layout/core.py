# mixer_core and lo_pair, written to build/gds; units are um on the 5 nm grid
# the kit's klayout pcells need gdsfactory, so every device is drawn from its layers in the form magic reads
import os
import klayout.db as db

LAY = dict(diff=(65, 20), tap=(65, 44), nsdm=(93, 44), psdm=(94, 20), poly=(66, 20), polyres=(66, 13),
           rpm=(86, 20), npc=(95, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
           m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44))
METALS = ["li", "m1", "m2", "m3", "m4"]
# cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure kept in the metal rectangle)
CUTS = [("mcon", 0.17, 0.19, 0.06), ("via1", 0.15, 0.17, 0.09), ("via2", 0.20, 0.20, 0.09), ("via3", 0.20, 0.20, 0.10)]
P = 0.48  # finger pitch: 0.15 gate + 0.33 source/drain strip


def g(v):
    return int(round(v * 200)) * 5  # um to dbu (1 nm), snapped to 5 nm


class Cell:
    def __init__(self, layout, name):
        self.ly, self.c = layout, layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.c.shapes(self.ly.layer(*LAY[layer])).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        """An array of square cuts centred in the rectangle, kept margin inside it."""
        x1, y1, x2, y2 = min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin
        nx, ny = int((x2 - x1 - size) // (size + space) + 1e-9) + 1, int((y2 - y1 - size) // (size + space) + 1e-9) + 1
        assert nx > 0 and ny > 0, (layer, x1, y1, x2, y2)
        sx, sy = (x1 + x2 - (nx - 1) * (size + space) - size) / 2, (y1 + y2 - (ny - 1) * (size + space) - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """Metal rectangles from lo to hi (names in METALS) joined by arrays of cuts."""
        a, b = METALS.index(lo), METALS.index(hi)
        for i in range(a, b + 1):
            self.box(METALS[i], x1, y1, x2, y2)
        for i in range(a, b):
            layer, size, space, margin = CUTS[i]
            self.cuts(layer, x1, y1, x2, y2, size, space, margin)

    def pin(self, metal, net, x1, y1, x2, y2):
        """A port: pin shape and its text on the metal's pin purpose (Magic reads 6x/16 text as a port)."""
        layer = self.ly.layer(LAY[metal][0], 16)
        self.c.shapes(layer).insert(db.Box(g(x1), g(y1), g(x2), g(y2)))
        self.c.shapes(layer).insert(db.Text(net, db.Trans(db.Vector(g((x1 + x2) / 2), g((y1 + y2) / 2)))))


def ring(c, x1, y1, x2, y2, m1=(), w=0.41, psdm=True):
    """p+ substrate tap ring tied through li; inner edge at x1..x2, y1..y2. m1 names the sides ("lrbt") with met1."""
    sides = dict(l=(x1 - w, y1 - w, x1, y2 + w), r=(x2, y1 - w, x2 + w, y2 + w), b=(x1 - w, y1 - w, x2 + w, y1), t=(x1 - w, y2, x2 + w, y2 + w))
    for k, (a, b, cc, d) in sides.items():
        c.box("tap", a, b, cc, d)
        c.box("li", a, b, cc, d)
        if k in "lr":
            c.cuts("licon", a, b + w, cc, d - w, 0.17, 0.33, 0.12)
        else:
            c.cuts("licon", a, b, cc, d, 0.17, 0.33, 0.12)
        if psdm:
            c.box("psdm", a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
        if k in m1:
            c.box("m1", a, b, cc, d)
            if k in "lr":
                c.cuts("mcon", a, b + w + 0.05, cc, d - w - 0.05, 0.17, 0.19, 0.06)
            else:
                c.cuts("mcon", a, b, cc, d, 0.17, 0.19, 0.06)


def mos_row(c, x0, y0, W, fingers, devs, start, tracks, rows, ndum=2):
    """A row of nfet_01v8 fingers (l=0.15, w=W) sharing diffusion, with ndum vss dummy fingers on an island at each end.

    fingers: device names in order; devs: name -> (gate, source, drain); start: the first strip's net.
    tracks: net -> (y1, y2) of the met2 bus over the row that each strip of that net reaches by via1.
    rows: gate net -> index of its row of poly contacts above the row. Returns (x of the first strip, x of the last).
    """
    nets = [start]
    for f in fingers:
        gate, s, d = devs[f]
        assert nets[-1] in (s, d), (f, nets[-1])
        nets.append(d if nets[-1] == s else s)
    n = len(fingers)
    xs = [x0 + i * P for i in range(n + 1)]
    yt = y0 + W
    c.box("diff", xs[0] - 0.145, y0, xs[-1] + 0.145, yt)
    for x, net in zip(xs, nets):  # source/drain strips
        c.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1, 0.17, 0.17)
        c.box("li", x - 0.085, y0 + 0.02, x + 0.085, yt - 0.02)
        c.box("m1", x - 0.13, y0 + 0.05, x + 0.13, yt - 0.05)
        c.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1, 0.17, 0.19)
        ty1, ty2 = tracks[net]
        yc = (ty1 + ty2) / 2
        c.box("via1", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)
    # gates: poly contacts in rows above the row, one pad for each run of fingers on one net
    nrow = max(rows.values()) + 1
    for k, f in enumerate(fingers):
        xc, r = x0 + (k + 0.5) * P, rows[devs[f][0]]
        c.box("poly", xc - 0.075, y0 - 0.13, xc + 0.075, yt + 0.63 + 0.9 * r)
        c.box("licon", xc - 0.085, yt + 0.38 + 0.9 * r, xc + 0.085, yt + 0.55 + 0.9 * r)
        c.box("mcon", xc - 0.085, yt + 0.38 + 0.9 * r, xc + 0.085, yt + 0.55 + 0.9 * r)
        if k == 0 or devs[fingers[k - 1]][0] != devs[f][0]:
            first = xc
        if k == n - 1 or devs[fingers[k + 1]][0] != devs[f][0]:
            c.box("poly", first - 0.165, yt + 0.30 + 0.9 * r, xc + 0.165, yt + 0.63 + 0.9 * r)
    for r in range(nrow):
        c.box("li", xs[0], yt + 0.30 + 0.9 * r, xs[-1], yt + 0.63 + 0.9 * r)
        c.box("m1", xs[0], yt + 0.25 + 0.9 * r, xs[-1], yt + 0.68 + 0.9 * r)
    c.box("npc", xs[0], yt + 0.28, xs[-1], yt + 0.65 + 0.9 * (nrow - 1))
    # dummy islands: vss strips and gates, gates contacted below the island, all on one li bar
    for side in (-1, 1):
        edge = xs[0] - 0.145 - 0.30 if side < 0 else xs[-1] + 0.145 + 0.30
        ds = [edge + side * (0.145 + j * P) for j in range(ndum + 1)]
        lo, hi = min(ds), max(ds)
        c.box("diff", lo - 0.145, y0, hi + 0.145, yt)
        for x in ds:
            c.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1, 0.17, 0.17)
            c.box("li", x - 0.085, y0 - 0.30, x + 0.085, yt - 0.02)
        for j in range(ndum):
            xc = (ds[j] + ds[j + 1]) / 2
            c.box("poly", xc - 0.075, y0 - 0.30, xc + 0.075, yt + 0.13)
            c.box("licon", xc - 0.085, y0 - 0.55, xc + 0.085, y0 - 0.38)
            c.box("mcon", xc - 0.085, y0 - 0.55, xc + 0.085, y0 - 0.38)
        c.box("poly", lo + 0.24 - 0.165, y0 - 0.63, hi - 0.24 + 0.165, y0 - 0.30)
        c.box("npc", lo + 0.24 - 0.185, y0 - 0.65, hi - 0.24 + 0.185, y0 - 0.28)
        c.box("li", lo - 0.085, y0 - 0.63, hi + 0.085, y0 - 0.30)
        c.box("m1", lo - 0.085, y0 - 0.61, hi + 0.085, y0 - 0.32)
    c.box("nsdm", xs[0] - 0.145 - 0.45 - ndum * P - 0.29 - 0.125, y0 - 0.125, xs[-1] + 0.145 + 0.45 + ndum * P + 0.29 + 0.125, yt + 0.125)
    return xs[0], xs[-1]


def res_unit(c, xc, yc, w, l):
    """One res_high_po body of w x l centred at (xc, yc), vertical, with its contact heads. Returns the met1 pads (bottom, top)."""
    h = l / 2 + 2.08
    c.box("poly", xc - w / 2, yc - h, xc + w / 2, yc + h)
    c.box("polyres", xc - w / 2, yc - l / 2, xc + w / 2, yc + l / 2)
    pads = []
    for s in (-1, 1):
        y_in, y_out = yc + s * l / 2, yc + s * (l / 2 + 2.0)
        ns = int((w - 0.16 - 0.19) // 0.71 + 1e-9) + 1
        x = xc - ((ns - 1) * 0.71 + 0.19) / 2
        for i in range(ns):
            c.box("licon", x + i * 0.71, y_in, x + i * 0.71 + 0.19, y_out)
        c.box("li", xc - w / 2, yc + s * (l / 2 - 0.08), xc + w / 2, yc + s * h)
        c.cuts("mcon", xc - w / 2 + 0.08, yc + s * (l / 2 + 0.01), xc + w / 2 - 0.08, yc + s * (l / 2 + 1.99), 0.17, 0.19)
        pad = (xc - w / 2 + 0.05, min(yc + s * (l / 2 - 0.055), yc + s * (l / 2 + 2.05)),
               xc + w / 2 - 0.05, max(yc + s * (l / 2 - 0.055), yc + s * (l / 2 + 2.05)))
        c.box("m1", *pad)
        pads.append(pad)
    return pads


def res_array(c, x0, yc, pitch, w, l, order):
    """Resistor units side by side, unit i at x0 + i * pitch; order[i] is its net or None for a dummy (shorted by
    met1 over its whole length). One rpm, npc and psdm over all. Returns [(x centre, net, bottom pad, top pad)]."""
    out = []
    for i, net in enumerate(order):
        xc = x0 + i * pitch
        bot, top = res_unit(c, xc, yc, w, l)
        if net is None:
            c.box("m1", bot[0], bot[1], top[2], top[3])
        out.append((xc, net, bot, top))
    h = l / 2 + 2.08
    x1, x2 = x0 - w / 2, x0 + (len(order) - 1) * pitch + w / 2
    ex = max(0.2, (1.27 - w) / 2)
    c.box("rpm", x1 - ex, yc - h - 0.2, x2 + ex, yc + h + 0.2)
    c.box("npc", x1 - 0.095, yc - h - 0.095, x2 + 0.095, yc + h + 0.095)
    return out


def mim(c, x1, y1, w, l):
    """cap_mim_m3_1 of w x l with its lower left corner at (x1, y1): capm, the via3 array and the met4 top plate.
    The caller draws the met3 bottom plate (0.5 around)."""
    c.box("capm", x1, y1, x1 + w, y1 + l)
    c.cuts("via3", x1, y1, x1 + w, y1 + l, 0.2, 0.6, 0.4)
    c.box("m4", x1 + 0.2, y1 + 0.2, x1 + w - 0.2, y1 + l - 0.2)   # top plate
    return (x1, y1, x1 + w, y1 + l)


def mim_block(c, x1, y1, w, cols, rows, gap=2.0):
    caps = [mim(c, x1 + i * (w + gap), y1 + j * (w + gap), w, w) for i in range(cols) for j in range(rows)]
    X2, Y2 = x1 + cols * w + (cols - 1) * gap, y1 + rows * w + (rows - 1) * gap
    c.box("m3", x1 - 0.5, y1 - 0.5, X2 + 0.5, Y2 + 0.5)
    for cx1, cy1, cx2, cy2 in caps:   # the caps' met4 joined by 2 um bridges
        c.box("m4", cx1 + w / 2 - 1.0, cy1 + 0.2, cx1 + w / 2 + 1.0, min(cy2 + gap + 0.2, Y2 - 0.2))
        c.box("m4", cx1 + 0.2, cy1 + w / 2 - 1.0, min(cx2 + gap + 0.2, X2 - 0.2), cy1 + w / 2 + 1.0)
    return (x1, y1, X2, Y2)


def abba(n, a, b):
    return [(a, b, b, a)[i % 4] for i in range(n)]


def mixer_core(ly):
    c = Cell(ly, "mixer_core")
    # switching quad: strips ip sa in sb ip ..., fingers m1 m2 m3 m4 then mirrored, so every centroid is at x = 0
    devs = dict(m1=("gate_p", "sa", "ifc_p"), m2=("gate_n", "sa", "ifc_n"), m3=("gate_p", "sb", "ifc_n"), m4=("gate_n", "sb", "ifc_p"))
    fingers = ["m1", "m2", "m3", "m4"] * 6 + ["m4", "m3", "m2", "m1"] * 6
    # source tracks stay 0.5 um wide for the rf current along the row; the ifc tracks are narrow and kept off sb
    tracks = dict(sa=(0.15, 0.65), sb=(1.25, 1.75), ifc_n=(2.7, 3.0), ifc_p=(3.55, 3.85))
    xa, xb = mos_row(c, -24 * P, 0.0, 4.0, fingers, devs, "ifc_p", tracks, dict(gate_p=0, gate_n=1))
    for net, x1, x2 in (("sa", -17.4, xb + 0.3), ("ifc_p", -16.2, xb + 0.3), ("ifc_n", xa - 0.3, 16.2), ("sb", xa - 0.3, 17.4)):
        c.box("m2", x1, tracks[net][0], x2, tracks[net][1])   # sa and sb leave down to the tails, ifc up to the loads
    ring(c, -13.8, -1.1, 13.8, 6.0, m1="b")
    for s in (-1, 1):  # dummy bars to the ring's met1
        c.box("m1", s * 12.0, -1.1, s * 13.3, -0.3)
    # gate buses out to the coupling caps and bias resistors: gate_p on the left, gate_n on the right
    c.box("m1", -24.5, 4.25, xa, 4.68)
    c.box("m1", xb, 5.15, 24.5, 5.58)
    c.pin("m1", "gate_p", -20.0, 4.25, -19.5, 4.68)
    c.pin("m1", "gate_n", 19.5, 5.15, 20.0, 5.58)

    # tails: 24 units, sa and sb interleaved ABBA, a dummy at each end; bottoms on the vss bar
    # the sa and sb buses are 1.2 um apart to keep their coupling low
    ytail = -13.58
    tails = res_array(c, -25.0, ytail, 2.0, 1.41, 11.8, [None] + abba(24, "sa", "sb") + [None])
    buses = dict(sa=(-4.25, -3.85), sb=(-2.65, -2.25))
    for y1, y2 in buses.values():
        c.box("m2", -23.4, y1, 23.4, y2)
    for xc, net, bot, top in tails:
        if net:
            yb = buses[net]
            c.box("m1", xc - 0.25, top[3] - 0.2, xc + 0.25, yb[1])
            c.cuts("via1", xc - 0.25, yb[0], xc + 0.25, yb[1], 0.15, 0.17, 0.09)
    c.box("m1", -26.715, tails[0][2][1], 26.715, tails[0][2][3])   # vss bar over the bottom pads
    ring(c, -26.305, -22.16, 26.305, -5.0, m1="lrb")
    c.box("m1", -26.715, -1.51, 26.715, -1.1)     # quad ring to tail ring
    for s in (-1, 1):
        c.box("m1", s * 26.305, -5.0, s * 26.715, -1.1)
    c.pin("m1", "vss", -1.0, tails[0][2][1], 1.0, tails[0][2][3])
    c.pin("m2", "sa", -23.4, buses["sa"][0], -22.9, buses["sa"][1])
    c.pin("m2", "sb", 22.9, buses["sb"][0], 23.4, buses["sb"][1])
    # quad to tails: sa down on the left, sb down on the right, on met3
    for s, net in ((-1, "sa"), (1, "sb")):
        x1, x2 = sorted((s * 16.6, s * 17.4))
        c.stack(x1, tracks[net][0], x2, tracks[net][1], "m2", "m3")
        c.stack(x1, buses[net][0], x2, buses[net][1], "m2", "m3")
        c.box("m3", x1, buses[net][0], x2, tracks[net][1])

    # loads: 20 units, ifc_p and ifc_n interleaved ABBA, a dummy at each end; tops on the vdd bar
    yload = 17.68
    loads = res_array(c, -21.0, yload, 2.0, 1.41, 11.0, [None] + abba(20, "ifc_p", "ifc_n") + [None])
    c.box("m2", -21.4, 8.2, 21.4, 8.7)   # ifc_p bus
    c.box("m2", -21.4, 7.4, 21.4, 7.9)   # ifc_n bus
    for xc, net, bot, top in loads:
        if net:
            yb = {"ifc_p": (8.2, 8.7), "ifc_n": (7.4, 7.9)}[net]
            c.box("m1", xc - 0.4, yb[0], xc + 0.4, bot[1] + 0.2)
            c.cuts("via1", xc - 0.4, yb[0], xc + 0.4, yb[1], 0.15, 0.17, 0.09)
        else:
            x1, x2 = (xc - 0.655, 22.715) if xc > 0 else (-22.715, xc + 0.655)
            c.box("m1", x1, bot[1], x2, bot[3])   # dummy to the ring's met1
    c.box("m1", loads[1][3][0], loads[1][3][1], loads[-2][3][2], loads[1][3][3])   # vdd bar
    ring(c, -22.305, 9.5, 22.305, 25.86, m1="lr")
    for s in (-1, 1):   # load ring to the quad ring's vss bar, on met2 over the gate buses
        x1, x2 = sorted((s * 22.305, s * 22.715))
        c.stack(x1, -1.51, x2, -1.1, "m1", "m2")
        c.box("m2", x1, -1.51, x2, 9.8)
        c.stack(x1, 9.09, x2, 9.8, "m1", "m2")
    c.pin("m1", "vdd", -1.0, loads[1][3][1], 1.0, loads[1][3][3])
    c.pin("m2", "ifc_p", -21.0, 8.2, -20.5, 8.7)
    c.pin("m2", "ifc_n", 20.5, 7.4, 21.0, 7.9)
    for s, net, bus in ((-1, "ifc_p", (8.2, 8.7)), (1, "ifc_n", (7.4, 7.9))):   # quad to loads on met3
        x1, x2 = sorted((s * 15.4, s * 16.2))
        yc = sum(tracks[net]) / 2
        c.stack(x1, yc - 0.25, x2, yc + 0.25, "m2", "m3")
        c.stack(x1, bus[0], x2, bus[1], "m2", "m3")
        c.box("m3", x1, yc - 0.25, x2, bus[1])

    # rf coupling: four 32 um MIMs a side, mirrored about x = 0; bottom plates (met3) run out to the rf pins
    # on the outer edges, top plates (met4) come in to the source nodes beside the quad
    for s, node, rf in ((-1, "sa", "rf_p"), (1, "sb", "rf_n")):
        x1 = -96.5 if s < 0 else 30.5
        X1, Y1, X2, Y2 = mim_block(c, x1, -35.0, 32.0, 2, 2)
        edge = X1 - 0.5 if s < 0 else X2 + 0.5
        c.pin("m3", rf, min(edge, edge - s * 1.0), -3.0, max(edge, edge - s * 1.0), -1.0)
        # the strap narrows over the tail buses so that it covers its own bus only
        xin = X2 - 1.0 if s < 0 else X1 + 1.0
        y1, y2 = (-4.85, -3.25) if s < 0 else (-3.35, -1.75)
        c.box("m4", xin, -4.85, s * 23.8, -1.75)
        c.box("m4", s * 23.8, y1, s * 16.6, y2)
        c.cuts("via3", s * 16.6, max(y1, buses[node][0]), s * 17.4, y2, 0.2, 0.2, 0.1)

    # lo coupling MIMs and gate-bias resistors, above the rf ones
    for s, gate, lo, vgb in ((-1, "gate_p", "lo_p", "vgb"), (1, "gate_n", "lo_n", "vgb_n")):
        xg = s * 24.1                                           # centre of the gate's met3 column
        c.stack(xg - 0.4, 4.25 if s < 0 else 5.15, xg + 0.4, 4.68 if s < 0 else 5.58, "m1", "m3")
        c.box("m3", xg - 0.4, 4.25, xg + 0.4, 29.6)
        c.stack(xg - 0.4, 28.5, xg + 0.4, 29.6, "m1", "m3")
        c.cuts("via3", xg - 0.4, 26.8, xg + 0.4, 28.2, 0.2, 0.2, 0.1)
        c.box("m4", xg - s * 0.4, 26.8, s * 29.5, 28.2)
        c.box("m4", s * 28.1, 26.8, s * 29.5, 38.5)
        x1 = -51.5 if s < 0 else 29.1
        cap = mim(c, x1, 38.0, 22.4, 22.4)
        c.box("m3", cap[0] - 0.5, cap[1] - 0.5, cap[2] + 0.5, cap[3] + 0.5)
        edge = cap[0] - 0.5 if s < 0 else cap[2] + 0.5
        c.pin("m3", lo, min(edge, edge - s * 1.0), 48.0, max(edge, edge - s * 1.0), 50.0)
        # 0.35 x 14.1 bias resistor standing on the gate column, vgb at its top
        bot, top = res_array(c, xg, 39.13, 1.0, 0.35, 14.1, [gate])[0][2:]
        c.box("m1", xg - 0.4, 28.5, xg + 0.4, 29.6)
        c.box("m1", bot[0], 29.0, bot[2], bot[3])
        c.pin("m1", vgb, top[0], top[1], top[2], top[3])
        ring(c, xg - 1.4, 29.4, xg + 1.4, 48.86, m1="r" if s < 0 else "l")
        c.box("m1", s * 22.305, 26.0, s * 22.7, 29.4)   # to the load ring's met1
        c.box("psdm", xg - 1.935, 28.865, xg + 1.935, 49.395)
    c.box("psdm", -26.84, -22.695, 26.84, -4.465)   # tails, ring included
    c.box("psdm", -22.84, 8.965, 22.84, 26.395)     # loads, ring included
    return c


def lo_pair(ly):
    c = Cell(ly, "lo_pair")
    devs = dict(p=("gate_p", "tail", "lo_n"), n=("gate_n", "tail", "lo_p"))
    fingers = [f for f in abba(20, "p", "n") for _ in range(2)]
    tracks = dict(tail=(0.15, 0.55), lo_p=(0.8, 1.2), lo_n=(1.45, 1.85))
    xa, xb = mos_row(c, -20 * P, 0.0, 2.0, fingers, devs, "tail", tracks, dict(gate_p=0, gate_n=1))
    c.box("m2", xa - 0.3, 0.15, xb + 0.3, 0.55)
    c.box("m2", xa - 0.3, 0.8, 10.9, 1.2)
    c.box("m2", -10.9, 1.45, xb + 0.3, 1.85)
    c.pin("m2", "tail", -0.25, 0.15, 0.25, 0.55)
    c.box("m1", -13.2, 2.25, xa, 2.68)
    c.box("m1", xb, 3.15, 13.2, 3.58)
    c.pin("m1", "gate_p", -13.2, 2.25, -12.7, 2.68)
    c.pin("m1", "gate_n", 12.7, 3.15, 13.2, 3.58)
    for s in (-1, 1):
        c.box("m1", s * 10.0, -1.1, s * 11.3, -0.3)
    # loads: 5.73 x 1.36, vdd on top, lo_n on the left one and lo_p on the right one
    units = res_array(c, -8.2, 7.76, 16.4, 5.73, 1.36, ["lo_n", "lo_p"])
    for (xc, net, bot, top), (s, tr) in zip(units, ((-1, (1.45, 1.85)), (1, (0.8, 1.2)))):
        xs = (-10.9, -10.2) if s < 0 else (10.2, 10.9)
        c.stack(xs[0], tr[0], xs[1], tr[1], "m2", "m3")
        c.box("m3", xs[0], tr[0], xs[1], 6.9)
        c.stack(xs[0], 5.2, xs[1], 6.9, "m1", "m3")
        c.pin("m3", net, xs[0], 3.9, xs[1], 4.4)
    c.box("m1", units[0][3][0], units[0][3][1], units[1][3][2], units[0][3][3])
    c.pin("m1", "vdd", -0.5, units[0][3][1], 0.5, units[0][3][3])
    c.box("psdm", -12.635, 4.505, 12.635, 12.055)   # loads, joined to the ring's top
    ring(c, -12.1, -1.1, 12.1, 11.52, m1="b")
    c.pin("m1", "vss", -0.5, -1.51, 0.5, -1.1)
    return c


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    for draw in (mixer_core, lo_pair):
        ly = db.Layout()
        ly.dbu = 0.001
        cell = draw(ly)
        path = os.path.join(root, "build", "gds", cell.c.name + ".gds")
        ly.write(path)
        print("wrote", path, "bbox um", cell.c.dbbox())
