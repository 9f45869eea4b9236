# constant-gm bias, written to build/gds in um on the 5 nm grid
import klayout.db as db
from devices import Cell, ring, res_array, mim, seg_row, write


def via(c, x, y, lo, hi, w=0.6, h=0.4):
    """A via stack from lo to hi centred at (x, y)."""
    c.stack(x - w / 2, y - h / 2, x + w / 2, y + h / 2, lo, hi)


def piece(c, strips, net, y, x_to, h=0.32):
    """met2 from every strip of net (at height y) out to x_to."""
    xs = [x for x, n in strips if n == net]
    c.box("m2", min(xs + [x_to]) - 0.15, y - h / 2, max(xs + [x_to]) + 0.15, y + h / 2)


def bias(ly):
    c = Cell(ly, "bias")

    # p ring around the nfets and resistors
    ring(c, 0.8, 25.5, 120.0, 44.6, m1="lrbt")
    c.pin("m1", "vss", 59.0, 25.09, 61.0, 25.5)

    # r_b and the replica tail are the quad's tail unit, so they are drawn as one array with a dummy at each end.
    # vss is on the top pads
    yres = 34.08
    units = res_array(c, 2.2, yres, 2.0, 1.41, 11.8, [None, "degen", "degen", "tail", None])
    top = units[0][3]
    c.box("m1", 0.39, top[1], units[-1][3][2], top[3])
    c.box("psdm", 0.8, 25.5, 11.4, 44.6)

    # xm1 sits in the middle of xm2's row with xrep beside it, so the loop pair and the quad's replica see the
    # same surroundings. each source net has its own diffusion
    y0x = 26.5
    devs = dict(xm1=("ngate", "vss", "drain1"), xm2=("ngate", "degen", "drain2"), xrep=("vgb", "tail", "vgb"))
    tx = dict(degen=(26.7, 27.1), tail=(27.6, 28.0), vss=(27.6, 28.0), vgb=(28.5, 28.9), drain1=(28.5, 28.9), drain2=(29.5, 29.9))
    segs = [("degen", ["xm2"] * 14), ("tail", ["xrep"] * 2), ("vss", ["xm1"] * 2), ("degen", ["xm2"] * 14)]
    sx, _ = seg_row(c, 14.0, y0x, 4.0, segs, devs, tx, dict(ngate=0, vgb=1))
    xend = sx[-1][0]
    piece(c, sx, "degen", 26.9, 3.545, h=0.4)
    piece(c, sx, "drain2", 29.7, 14.0, h=0.4)
    piece(c, sx, "tail", 27.8, 7.545, h=0.4)
    piece(c, sx, "vgb", 28.7, 0.15, h=0.4)
    piece(c, sx, "drain1", 28.7, xend, h=0.4)
    piece(c, sx, "vss", 27.8, 32.4, h=0.4)
    for xc, net, bot, _ in units[1:4]:
        yb = tx[net]
        c.cuts("via1", bot[0], yb[0], bot[2], yb[1], 0.15, 0.17, 0.09)
    for x1, x2 in ((12.365, 13.495), (xend + 0.505, xend + 1.635)):   # dummy bars to the ring
        c.box("m1", x1, 25.5, x2, y0x - 0.32)
    c.pin("m2", "vgb", 0.0, 28.5, 0.5, 28.9)
    c.label("m2", "degen", 12.0, 26.9)
    c.label("m2", "tail", 12.0, 27.8)
    c.label("m2", "drain2", 20.0, 29.7)

    # cascodes xm1c and xm2c, pairs of fingers in abba order, match so that xm1 and xm2 sit at the same vds.
    # their sources differ, so every change of device is a diffusion break
    y0c = 33.2
    devs = dict(a=("nbias", "drain1", "ngate"), b=("nbias", "drain2", "pgate"))
    tc = dict(drain1=(33.5, 33.9), drain2=(34.5, 34.9), ngate=(41.5, 41.9), pgate=(42.5, 42.9))
    segs = [("drain1", ["a"] * 2), ("drain2", ["b"] * 4), ("drain1", ["a"] * 4), ("drain2", ["b"] * 4), ("drain1", ["a"] * 2)]
    sc, _ = seg_row(c, 14.74, y0c, 10.0, segs, devs, tc, dict(nbias=0), L=0.5, lvt=True)
    for net, (y1, y2) in tc.items():
        piece(c, sc, net, (y1 + y2) / 2, 14.74, h=0.4)
    c.box("m1", 10.3, y0c - 0.61, 14.3, y0c - 0.32)   # left dummy bar to the dummy resistor
    c.box("m2", 32.0, 25.9, 32.4, y0c - 0.32)           # right dummy bars and xm1's sources on vss
    for y in (y0x - 0.465, y0c - 0.465):
        c.box("via1", 32.125, y - 0.075, 32.275, y + 0.075)
    c.label("m2", "drain1", 26.0, 33.7)

    # mirror pfets xm3, xm4, xmpr, xmpn: two equal rows, each mirror symmetric about its middle, so every
    # centroid sits at the centre of the pair of rows
    half = ["r", "a", "b", "n", "r", "n", "b", "a", "r"]
    order = [d for d in half + ["n"] + half[::-1] for _ in range(2)]
    devs = dict(a=("pgate", "vdd", "ngate"), b=("pgate", "vdd", "pgate"), r=("pgate", "vdd", "vgb"), n=("pgate", "vdd", "nbias"))
    xs0, rows_p = 6.0, []
    for y0 in (48.5, 60.5):
        tp = dict(vdd=(y0 + 0.3, y0 + 1.5), ngate=(y0 + 3.0, y0 + 3.4), pgate=(y0 + 5.0, y0 + 5.4),
                  vgb=(y0 + 7.0, y0 + 7.4), nbias=(y0 + 9.0, y0 + 9.4))
        sp, gp = seg_row(c, xs0, y0, 10.0, [("vdd", order)], devs, tp, dict(pgate=0), ndum=1, L=2.0, kind="p", lvt=True)
        xe = sp[-1][0]
        c.box("m2", 1.79, tp["vdd"][0], xe + 2.5, tp["vdd"][1])
        c.cuts("via1", 1.79, tp["vdd"][0], 2.2, tp["vdd"][1], 0.15, 0.17, 0.09)
        c.box("m1", 1.79, y0 - 0.61, xs0 - 2.9, y0 - 0.32)   # left dummy bar to the ring
        c.box("m2", xe + 1.0, y0 - 0.61, xe + 2.5, tp["vdd"][1])   # right dummy bar to the vdd track
        c.cuts("via1", xe + 1.0, y0 - 0.61, xe + 2.5, y0 - 0.32, 0.15, 0.17, 0.06)
        for net in ("ngate", "pgate", "vgb", "nbias"):
            c.box("m2", xs0 - 0.15, tp[net][0], xe + 0.15, tp[net][1])
        rows_p.append((tp, gp))
    ring(c, 2.2, 47.41, 120.0, 71.8, m1="lrt", kind="n")
    c.pin("m1", "vdd", 59.0, 71.8, 61.0, 72.21)
    tp1 = rows_p[0][0]

    # spines over the cascodes: ngate, pgate, nbias and vgb up to the mirror rows, drain1 and drain2 down
    # to the xm row
    for x, net, ends in ((15.0, "vgb", [(28.7, tx), (31.85, None)]),
                         (17.0, "ngate", [(30.95, None), (41.7, tc)]),
                         (19.0, "pgate", [(42.7, tc)]),
                         (21.0, "nbias", [(43.65, None)]),
                         (25.0, "drain2", [(29.7, tx), (34.7, tc)]),
                         (28.0, "drain1", [(28.7, tx), (33.7, tc)])):
        ys = [y for y, _ in ends]
        for y, t in ends:
            via(c, x, y, "m2" if t else "m1", "m3")
        if net in ("vgb", "ngate", "pgate", "nbias"):
            for tp, gp in rows_p:
                ys.append(sum(tp[net]) / 2)
                via(c, x, ys[-1], "m2", "m3")
                if net == "pgate":
                    ys.append(gp + 0.215)
                    via(c, x, ys[-1], "m1", "m3", h=0.43)
        c.box("m3", x - 0.3, min(ys) - 0.2, x + 0.3, max(ys) + 0.2)
    c.label("m2", "ngate", 40.0, sum(tp1["ngate"]) / 2)
    c.label("m2", "pgate", 40.0, sum(tp1["pgate"]) / 2)

    # start-up and power-down pfets, right of the mirror rows
    devs = dict(xpgoff=("en", "vdd", "pgate"), xsuen=("en_b", "vdd", "pullup"), xsu1=("nbias", "pullup", "kick"))
    qa, ga = seg_row(c, 106.1, 48.6, 2.0, [("pgate", ["xpgoff"])], devs, dict(pgate=(49.45, 49.75), vdd=(49.45, 49.75)),
                     dict(en=0), ndum=1, kind="p")
    qb, gb = seg_row(c, 106.1, 52.6, 1.0, [("pullup", ["xsuen"])], devs, dict(pullup=(52.95, 53.25), vdd=(52.95, 53.25)),
                     dict(en_b=0), ndum=1, kind="p")
    qc, gq = seg_row(c, 109.94, 55.6, 0.42, [("kick", ["xsu1"])], devs, dict(kick=(55.66, 55.96), pullup=(55.66, 55.96)),
                     dict(nbias=0), ndum=1, L=4.0, kind="p")
    for strips, y in ((qa, 49.6), (qb, 53.1)):
        piece(c, strips, "vdd", y, 120.41)
        c.cuts("via1", 120.0, y - 0.15, 120.41, y + 0.15, 0.15, 0.17, 0.07)
    for y0 in (48.6, 52.6, 55.6):
        c.box("m1", 104.0, y0 - 0.61, 120.0, y0 - 0.32)
    piece(c, qb, "pullup", 53.1, 105.0)
    piece(c, qc, "pullup", 55.81, 115.3)
    via(c, 105.3, 53.1, "m2", "m3")
    via(c, 115.0, 55.81, "m2", "m3")
    c.box("m3", 105.0, 52.9, 105.6, 56.01)
    c.box("m3", 105.0, 55.61, 115.3, 56.01)
    c.label("m2", "pullup", 105.3, 53.1)
    c.box("m1", 106.1, ga, 107.0, ga + 0.43)
    via(c, 106.8, ga + 0.215, "m1", "m2", h=0.43)
    c.box("m2", 106.5, ga, 121.0, ga + 0.43)
    c.pin("m2", "en", 120.5, ga, 121.0, ga + 0.43)

    # start-up and power-down nfets, below them
    devs = dict(xnb=("nbias", "vss", "nbias"), xnboff=("en_b", "vss", "nbias"), xvgoff=("en_b", "vss", "vgb"),
                xsuoff=("en_b", "vss", "kick"), xngoff=("en_b", "vss", "ngate"), xsu2=("nbias", "vss", "kick"),
                xsu3=("kick", "vss", "pgate"))
    ra, gra = seg_row(c, 106.5, 26.5, 4.0, [("vss", ["xnb"] * 2)], devs, dict(nbias=(28.35, 28.65)), dict(nbias=0),
                      ndum=1, L=0.5)
    rb, grb = seg_row(c, 106.1, 32.5, 2.0, [("nbias", ["xnboff", "xvgoff"])], devs,
                      dict(nbias=(32.85, 33.15), vgb=(33.85, 34.15)), dict(en_b=0), ndum=1)
    rc, grc = seg_row(c, 106.1, 36.5, 1.0, [("kick", ["xsuoff", "xngoff"])], devs,
                      dict(kick=(36.57, 36.87), ngate=(37.13, 37.43)), dict(en_b=0), ndum=1)
    rd, grd = seg_row(c, 106.94, 39.5, 1.0, [("kick", ["xsu2", "xsu3"])], devs,
                      dict(kick=(39.57, 39.87), pgate=(40.13, 40.43)), dict(nbias=0, kick=1), ndum=1, L=1.0)
    for strips, y0 in ((ra, 26.5), (rb, 32.5), (rc, 36.5), (rd, 39.5)):
        c.box("m1", 104.0, y0 - 0.61, 120.0, y0 - 0.32)   # dummy bar to the ring, sources down onto it
        for x, net in strips:
            if net == "vss":
                c.box("m1", x - 0.13, y0 - 0.61, x + 0.13, y0 + 0.1)
    c.box("m1", 104.0, 25.5, 105.0, 26.18)

    # spines right of the mirror rows, down to the small devices
    # taps are strips on met2 (y, strips), track ends on met2 (y, None) or gate rows on met1 (y, first strip's x)
    spines = dict(pgate=98.6, ngate=99.6, vgb=100.6, nbias=101.6, kick=102.6, en_b=103.6)
    middle = {net: sum(tp1[net]) / 2 for net in ("pgate", "ngate", "vgb", "nbias")}
    taps = dict(pgate=[(49.6, qa), (40.28, rd), (middle["pgate"], None)],
                ngate=[(37.28, rc), (middle["ngate"], None)],
                vgb=[(34.0, rb), (middle["vgb"], None)],
                nbias=[(28.5, ra), (33.0, rb), (middle["nbias"], None), (45.5, None),
                       (gra + 0.215, ra[0][0]), (grd + 0.215, rd[0][0]), (gq + 0.215, qc[0][0])],
                kick=[(36.72, rc), (39.72, rd), (55.81, qc), (grd + 1.115, rd[0][0])],
                en_b=[(46.3, None), (grb + 0.215, rb[0][0]), (grc + 0.215, rc[0][0]), (gb + 0.215, qb[0][0])])
    for net, x in spines.items():
        ys = []
        for y, to in taps[net]:
            if isinstance(to, float):
                c.box("m1", x - 0.3, y - 0.215, to + 0.1, y + 0.215)
                via(c, x, y, "m1", "m3", h=0.43)
            else:
                if to is not None:
                    piece(c, to, net, y, x)
                via(c, x, y, "m2", "m3")
            ys.append(y)
        c.box("m3", x - 0.3, min(ys) - 0.2, x + 0.3, max(ys) + 0.2)
    for net in ("ngate", "pgate", "vgb", "nbias"):
        t = tp1[net]
        c.box("m2", xe, t[0], spines[net] + 0.3, t[1])
    c.box("m2", spines["nbias"], 45.3, 121.0, 45.7)
    c.box("m2", spines["en_b"], 46.1, 121.0, 46.5)
    c.pin("m2", "nbias", 120.5, 45.3, 121.0, 45.7)
    c.pin("m2", "en_b", 120.5, 46.1, 121.0, 46.5)
    c.label("m2", "kick", 104.5, 36.72)

    # decoupling MIMs on one vss bottom plate: xcg1-3 over the mirror rows, xcn1-2 over the empty part of the
    # nfet ring. the plate keeps clear of the spines, which are also on met3
    vgb_caps = [mim(c, 23.0 + 24.4 * i, 49.4, 22.4, 22.4) for i in range(3)]
    nbias_caps = [mim(c, 47.4 + 24.4 * i, 25.5, 22.4, 22.4) for i in range(2)]
    c.box("m3", 22.5, 48.9, 94.7, 72.3)
    c.box("m3", 46.9, 25.0, 94.7, 48.9)
    for caps, y in ((vgb_caps, 59.6), (nbias_caps, 35.7)):
        for a, b in zip(caps, caps[1:]):
            c.box("m4", a[2] - 0.2, y - 1.0, b[0] + 0.2, y + 1.0)
    c.box("m3", 94.7, 44.4, 96.8, 45.01)
    for x in (70.3, 95.0):   # plate to the ring, away from the caps
        c.stack(x, 44.6, x + 1.0, 45.01, "m1", "m3")

    # top plates to their spines on met4
    c.box("m4", 14.7, 59.1, 23.5, 60.1)
    c.stack(14.7, 59.1, 15.3, 60.1, "m3", "m4")
    c.box("m4", 94.0, 35.2, spines["nbias"] + 0.3, 36.2)
    c.stack(spines["nbias"] - 0.3, 35.2, spines["nbias"] + 0.3, 36.2, "m3", "m4")

    # origin at the lower left corner
    c.c.transform(db.Trans(db.Vector(0, -c.c.bbox().bottom)))
    return c


if __name__ == "__main__":
    write(bias)
