"""Device helpers shared by the layout scripts: layers, a cell with boxes, cut arrays and pins, tap rings, rows of
transistor fingers, res_high_po arrays and cap_mim_m3_1 plates. Units are um on the 5 nm grid.
The kit's klayout pcells need gdsfactory, so every device is drawn from its layers in the form Magic reads."""
import os

import klayout.db as db

LAY = dict(diff=(65, 20), tap=(65, 44), nsdm=(93, 44), psdm=(94, 20), poly=(66, 20), polyres=(66, 13),
           rpm=(86, 20), npc=(95, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
           m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nwell=(64, 20), lvtn=(125, 44))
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

    def label(self, metal, net, x, y):
        """A net name that is not a port: text on the metal's label purpose, placed on a shape of that net."""
        self.c.shapes(self.ly.layer(LAY[metal][0], 5)).insert(db.Text(net, db.Trans(db.Vector(g(x), g(y)))))


def ring(c, x1, y1, x2, y2, m1=(), w=0.41, psdm=True, kind="p"):
    """Tap ring tied through li; inner edge at x1..x2, y1..y2. m1 names the sides ("lrbt") with met1.
    kind "p": p+ substrate tap (psdm); kind "n": n+ well tap (nsdm) with the nwell over the ring and all inside it."""
    sides = dict(l=(x1 - w, y1 - w, x1, y2 + w), r=(x2, y1 - w, x2 + w, y2 + w), b=(x1 - w, y1 - w, x2 + w, y1), t=(x1 - w, y2, x2 + w, y2 + w))
    for k, (a, b, cc, d) in sides.items():
        c.box("tap", a, b, cc, d)
        c.box("li", a, b, cc, d)
        if k in "lr":
            c.cuts("licon", a, b + w, cc, d - w, 0.17, 0.33, 0.12)
        else:
            c.cuts("licon", a, b, cc, d, 0.17, 0.33, 0.12)
        if kind == "n":
            c.box("nsdm", a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
        elif psdm:
            c.box("psdm", a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
        if k in m1:
            c.box("m1", a, b, cc, d)
            if k in "lr":
                c.cuts("mcon", a, b + w + 0.05, cc, d - w - 0.05, 0.17, 0.19, 0.06)
            else:
                c.cuts("mcon", a, b, cc, d, 0.17, 0.19, 0.06)
    if kind == "n":
        c.box("nwell", x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18)


def seg_row(c, x0, y0, W, segments, devs, tracks, rows, ndum=2, L=0.15, kind="n", lvt=False, gap=0.6):
    """A row of fingers (length L, width W) in segments of shared diffusion, with ndum dummy fingers on an island at
    each end whose strips and gates meet on an li and met1 bar below the row (the caller ties it to the body net).
    kind "n" is nfet_01v8 (nsdm), kind "p" pfet_01v8 (psdm; the caller's n ring draws the nwell); lvt adds lvtn.

    segments: [(first strip's net, [fingers])], the strips on either side of a break gap apart; devs: finger name
    -> (gate, source, drain). tracks: net -> (y1, y2) of the met2 bus over the row that each strip of that net
    reaches by via1 (a net missing from tracks gets no via1). rows: gate net -> index of its row of poly contacts
    above the row. Returns the strips [(x, net)] and the y of the gate rows' bottom edge (row r is 0.9 r higher)."""
    p, hw = L + 0.33, max(0.165, L / 2)
    yt = y0 + W
    strips, gates, x = [], [], x0
    for start, fingers in segments:
        nets = [start]
        for f in fingers:
            gate, s, d = devs[f]
            assert nets[-1] in (s, d), (f, nets[-1])
            nets.append(d if nets[-1] == s else s)
        xs = [x + i * p for i in range(len(fingers) + 1)]
        c.box("diff", xs[0] - 0.145, y0, xs[-1] + 0.145, yt)
        strips += list(zip(xs, nets))
        gates += [(x + (k + 0.5) * p, devs[f][0]) for k, f in enumerate(fingers)]
        x = xs[-1] + gap
    xa, xb = strips[0][0], strips[-1][0]

    # source and drain strips
    for x, net in strips:
        c.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1, 0.17, 0.17)
        c.box("li", x - 0.085, y0 + 0.02, x + 0.085, yt - 0.02)
        c.box("m1", x - 0.13, y0 + 0.05, x + 0.13, yt - 0.05)
        c.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1, 0.17, 0.19)
        if net in tracks:
            yc = sum(tracks[net]) / 2
            c.box("via1", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)

    # gates, one poly pad for each run on one net
    nrow = max(rows.values()) + 1
    for k, (xc, net) in enumerate(gates):
        r = rows[net]
        c.box("poly", xc - L / 2, y0 - 0.13, xc + L / 2, yt + 0.63 + 0.9 * r)
        c.box("licon", xc - 0.085, yt + 0.38 + 0.9 * r, xc + 0.085, yt + 0.55 + 0.9 * r)
        c.box("mcon", xc - 0.085, yt + 0.38 + 0.9 * r, xc + 0.085, yt + 0.55 + 0.9 * r)
        if k == 0 or gates[k - 1][1] != net:
            first = xc
        if k == len(gates) - 1 or gates[k + 1][1] != net:
            c.box("poly", first - hw, yt + 0.30 + 0.9 * r, xc + hw, yt + 0.63 + 0.9 * r)
    for r in range(nrow):
        c.box("li", xa, yt + 0.30 + 0.9 * r, xb, yt + 0.63 + 0.9 * r)
        c.box("m1", xa, yt + 0.25 + 0.9 * r, xb, yt + 0.68 + 0.9 * r)
    c.box("npc", xa, yt + 0.28, xb, yt + 0.65 + 0.9 * (nrow - 1))

    # dummy islands, strips and gates on one li and met1 bar below
    for side in (-1, 1):
        edge = xa - 0.445 if side < 0 else xb + 0.445
        ds = [edge + side * (0.145 + j * p) for j in range(ndum + 1)]
        lo, hi = min(ds), max(ds)
        c.box("diff", lo - 0.145, y0, hi + 0.145, yt)
        for x in ds:
            c.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1, 0.17, 0.17)
            c.box("li", x - 0.085, y0 - 0.30, x + 0.085, yt - 0.02)
        for j in range(ndum):
            xc = (ds[j] + ds[j + 1]) / 2
            c.box("poly", xc - L / 2, y0 - 0.30, xc + L / 2, yt + 0.13)
            c.box("licon", xc - 0.085, y0 - 0.55, xc + 0.085, y0 - 0.38)
            c.box("mcon", xc - 0.085, y0 - 0.55, xc + 0.085, y0 - 0.38)
        c.box("poly", lo + p / 2 - hw, y0 - 0.63, hi - p / 2 + hw, y0 - 0.30)
        c.box("npc", lo + p / 2 - hw - 0.02, y0 - 0.65, hi - p / 2 + hw + 0.02, y0 - 0.28)
        c.box("li", lo - 0.085, y0 - 0.63, hi + 0.085, y0 - 0.30)
        c.box("m1", lo - 0.085, y0 - 0.61, hi + 0.085, y0 - 0.32)
    ex = 0.145 + 0.45 + ndum * p + 0.29
    c.box("nsdm" if kind == "n" else "psdm", xa - ex - 0.125, y0 - 0.125, xb + ex + 0.125, yt + 0.125)
    if lvt:
        c.box("lvtn", xa - ex - 0.18, y0 - 0.18, xb + ex + 0.18, yt + 0.18)
    return strips, yt + 0.25


def mos_row(c, x0, y0, W, fingers, devs, start, tracks, rows, ndum=2, L=0.15, kind="n", lvt=False):
    """seg_row with one segment starting on net start. Returns (x of the first strip, x of the last)."""
    strips, _ = seg_row(c, x0, y0, W, [(start, fingers)], devs, tracks, rows, ndum, L, kind, lvt)
    return strips[0][0], strips[-1][0]


def write(*draws):
    """Each drawing function's cell in its own layout, written to build/gds."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    for draw in draws:
        ly = db.Layout()
        ly.dbu = 0.001
        cell = draw(ly)
        path = os.path.join(root, "build", "gds", cell.c.name + ".gds")
        ly.write(path)
        print("wrote", path, "bbox um", cell.c.dbbox())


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
