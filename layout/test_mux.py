# test_mux, test_mux_iq and pulldowns, written to build/gds; units are um on the 5 nm grid
from devices import P, Cell, ring, mos_row, res_array, abba, write

CHANNEL = ["vgb", "vgb_n", "gate_n", "rep_d", "tpad", "cm", "rep_s", "ifc_p", "ifc_n"]
TOP = 8.5


def channel_y(net):
    k = CHANNEL.index(net)
    return -2.8 - k, -2.3 - k


def row(c, left, W, fingers, devs, start, tracks, gates, ndum=1, kind="n", width=0.0):
    """A mos_row centred in a region starting at left, with its met2 tracks over the whole region.
    Returns (left, right, first strip, last strip)."""
    ex = 0.145 + 0.45 + ndum * P + 0.29
    span = max(len(fingers) * P + 2 * ex, width)
    x0 = left + (span - len(fingers) * P) / 2
    xa, xb = mos_row(c, x0, 0.0, W, fingers, devs, start, tracks, gates, ndum=ndum, kind=kind)
    for y1, y2 in tracks.values():
        c.box("m2", left + 0.2, y1, left + span - 0.2, y2)
    return left, left + span, xa, xb


def drop(c, x, net, y_top, lo="m2"):
    """A met3 riser at x from y_top down to the net's channel track, with a via stack from lo unless lo is None."""
    y1, y2 = channel_y(net)
    if lo:
        c.stack(x - 0.25, y_top - 0.4, x + 0.25, y_top, lo, "m3")
    c.box("m3", x - 0.25, y1, x + 0.25, y_top)
    c.cuts("via3", x - 0.25, y1, x + 0.25, y2, 0.2, 0.2, 0.1)


def rise(c, x, net, y_bottom):
    """A met3 riser at x from a via stack on met1 at y_bottom up to the net's channel track."""
    y1, y2 = channel_y(net)
    c.stack(x - 0.25, y_bottom, x + 0.25, y_bottom + 0.5, "m1", "m3")
    c.box("m3", x - 0.25, y_bottom, x + 0.25, y2)
    c.cuts("via3", x - 0.25, y1, x + 0.25, y2, 0.2, 0.2, 0.1)


def gate_tap(c, x, xa, xb, W, r):
    """The gate bar of row r stretched to x, with a via stack up to met3 there. Returns the bar's (y1, y2)."""
    y1, y2 = W + 0.25 + 0.9 * r, W + 0.68 + 0.9 * r
    c.box("m1", min(xa, x - 0.25), y1, max(xb, x + 0.25), y2)
    c.stack(x - 0.25, y1, x + 0.25, y2, "m1", "m3")
    return y1, y2


def pull_downs(c, x0, yc, strings):
    """Input pull-downs to vss in a resistor ring whose inner bottom edge is 9.1 um below yc, each a meander of
    count series units of 0.35 x 12.5 um at a 1 um pitch from x0, its input pinned on met2 at the ring's bottom.
    strings: [(input net, count)], each count even so that the last unit ends at the bottom."""
    y_ring = yc - 9.1
    order = [net for net, count in strings for _ in range(count)]
    pulls = res_array(c, x0, yc, 1.0, 0.35, 12.5, order)
    first = 0
    for net, count in strings:
        units = pulls[first:first + count]
        first += count

        # the joints between units are no schematic nets, so each takes its input's name and its place (test_1)
        for j in range(count - 1):
            a, b = units[j], units[j + 1]
            pad, pad2 = (a[3], b[3]) if j % 2 == 0 else (a[2], b[2])
            c.box("m1", pad[0], pad[1], pad2[2], pad[3])
            c.label("m1", f"{net}_{j + 1}", (pad[2] + pad2[0]) / 2, (pad[1] + pad[3]) / 2)

        xc, _, bot, _ = units[0]
        c.box("m1", xc - 0.2, bot[1], xc + 0.2, bot[1] + 0.6)
        c.stack(xc - 0.2, bot[1], xc + 0.2, bot[1] + 0.6, "m1", "m2")
        c.box("m2", xc - 0.2, y_ring - 0.41, xc + 0.2, bot[1] + 0.6)
        c.pin("m2", net, xc - 0.2, y_ring - 0.41, xc + 0.2, y_ring + 0.09)
        bot = units[-1][2]
        c.box("m1", bot[0], y_ring, bot[2], bot[3])   # last unit to vss


def test_mux(ly, name="test_mux", with_pull_downs=True):
    """The mux, with the pull-downs of en, test and tsel unless with_pull_downs is false."""
    c = Cell(ly, name)
    taps = {}   # channel net: riser x

    def riser_x(net, x):
        taps.setdefault(net, []).append(x)
        return x

    t4 = [(0.15, 0.55), (0.8, 1.2), (1.45, 1.85), (2.1, 2.5)]
    up = []   # (net, x, y of the gate bar's top)

    # nfets: gate_n bias switch and its ground, hold switch, replica, pad gates
    left, right, xa, xb = row(c, 1.5, 2.0, ["gbn", "gbg"], dict(gbn=("hold_b", "vgb", "vgb_n"), gbg=("hold", "vgb_n", "vss")),
                              "vgb", dict(vgb=t4[0], vgb_n=t4[1], vss=t4[2]), dict(hold_b=0, hold=1), width=4.0)
    c.box("m1", xb - 0.13, -0.61, xb + 0.13, 0.1)   # source to the dummy bar
    for k, net in enumerate(("vgb", "vgb_n")):
        drop(c, riser_x(net, left + 0.9 + 1.6 * k), net, t4[k][1])
    for r, (net, x) in enumerate((("hold_b", left + 0.9), ("hold", left + 2.5))):
        up.append((net, x, gate_tap(c, x, xa, xb, 2.0, r)[1]))

    left, right, xa, xb = row(c, right + 1.0, 4.0, ["hold"], dict(hold=("hold", "gate_n", "vss")), "gate_n",
                              dict(gate_n=t4[0], vss=t4[1]), dict(hold=0), width=3.2)
    c.box("m1", xb - 0.13, -0.61, xb + 0.13, 0.1)
    drop(c, riser_x("gate_n", left + 0.9), "gate_n", t4[0][1])
    up.append(("hold", left + 1.6, gate_tap(c, left + 1.6, xa, xb, 4.0, 0)[1]))

    # replica in the quad's 4 um fingers with its dummies, so that it sees the quad's edge effects
    left, right, xa, xb = row(c, right + 1.0, 4.0, ["rep"] * 4, dict(rep=("vgb", "rep_d", "rep_s")), "rep_d",
                              dict(rep_d=t4[0], rep_s=t4[1]), dict(vgb=0), ndum=2)
    xg = riser_x("vgb", (xa + xb) / 2)
    drop(c, xg, "vgb", gate_tap(c, xg, xa, xb, 4.0, 0)[1], lo=None)
    drop(c, riser_x("rep_d", left + 0.9), "rep_d", t4[0][1])
    drop(c, riser_x("rep_s", right - 0.9), "rep_s", t4[1][1])

    left, right, xa, xb = row(c, right + 1.0, 4.0, ["trn", "tcn"], dict(trn=("sel_rep", "rep_d", "tpad"), tcn=("sel_cm", "tpad", "cm")),
                              "rep_d", dict(rep_d=t4[0], tpad=t4[1], cm=t4[2]), dict(sel_rep=0, sel_cm=1), width=4.0)
    for k, net in enumerate(("rep_d", "tpad", "cm")):
        drop(c, riser_x(net, left + 0.7 + 1.3 * k), net, t4[k][1])
    for r, (net, x) in enumerate((("sel_rep", left + 0.9), ("sel_cm", left + 3.1))):
        up.append((net, x, gate_tap(c, x, xa, xb, 4.0, r)[1]))
    p_right = right + 0.5

    ring(c, 1.0, -1.3, p_right, 6.2, m1="lrbt")
    c.box("m1", 1.0, -0.61, p_right, -0.32)   # nfet dummies to the ring

    # pfets in their own n ring: pad gates, then the gate_n bias switch
    n_left = p_right + 2.5
    left, right, xa, xb = row(c, n_left + 0.5, 4.0, ["trp", "trp", "tcp", "tcp"],
                              dict(trp=("sel_rep_b", "tpad", "rep_d"), tcp=("sel_cm_b", "tpad", "cm")), "tpad",
                              dict(tpad=t4[0], rep_d=t4[1], cm=t4[2]), dict(sel_rep_b=0, sel_cm_b=1), kind="p", width=4.4)
    for k, net in enumerate(("tpad", "rep_d", "cm")):
        drop(c, riser_x(net, left + 0.9 + 1.3 * k), net, t4[k][1])
    for r, (net, x) in enumerate((("sel_rep_b", left + 0.9), ("sel_cm_b", left + 3.5))):
        up.append((net, x, gate_tap(c, x, xa, xb, 4.0, r)[1]))

    left, right, xa, xb = row(c, right + 1.0, 4.0, ["gbp"], dict(gbp=("hold", "vgb", "vgb_n")), "vgb",
                              dict(vgb=t4[0], vgb_n=t4[1]), dict(hold=0), kind="p", width=3.2)
    for k, net in enumerate(("vgb", "vgb_n")):
        drop(c, riser_x(net, left + 0.9 + 1.4 * k), net, t4[k][1])
    up.append(("hold", left + 1.6, gate_tap(c, left + 1.6, xa, xb, 4.0, 0)[1]))
    n_right = right + 0.5

    ring(c, n_left, -1.3, n_right, 6.2, m1="lrbt", kind="n")
    c.box("m1", n_left, -0.61, n_right, -0.32)   # pfet dummies to the ring
    xv = n_right - 1.0
    c.stack(xv - 0.5, 6.2, xv + 0.5, 6.61, "m1", "m3")
    c.box("m3", xv - 0.5, 6.2, xv + 0.5, TOP)
    c.pin("m3", "vdd", xv - 0.5, TOP - 0.5, xv + 0.5, TOP)

    # control gates up to the top edge; the three hold gates joined on met4
    holds = [x for net, x, y in up if net == "hold"]
    c.box("m4", min(holds) - 0.25, TOP - 1.3, max(holds) + 0.25, TOP - 0.8)
    pinned = set()
    for net, x, y in up:
        c.box("m3", x - 0.25, y - 0.43, x + 0.25, TOP)
        if net == "hold":
            c.cuts("via3", x - 0.25, TOP - 1.3, x + 0.25, TOP - 0.8, 0.2, 0.2, 0.1)
        if net not in pinned:
            c.pin("m3", net, x - 0.25, TOP - 0.5, x + 0.25, TOP)
            pinned.add(net)

    # resistors in one p ring; without the pull-downs the rest moves left into their place
    yc = -22.0
    dx = 0.0 if with_pull_downs else 29.5
    xr = 75.2 - dx

    if with_pull_downs:
        pull_downs(c, 1.2, yc, (("test", 8), ("tsel", 8), ("en", 12)))

    # replica tail: the quad's tail unit twice with a dummy at each end, so it tracks the quad's tails
    tails = res_array(c, 31.0 - dx, yc, 2.0, 1.41, 11.8, [None, "rep_s", "rep_s", None])
    top = tails[1][3]
    c.box("m1", top[0], top[1], tails[2][3][2], top[3])
    rise(c, riser_x("rep_s", 34.0 - dx), "rep_s", top[1] + 0.8)
    for xc, net, bot, _ in tails:
        c.box("m1", bot[0], -31.1, bot[2], bot[3])

    # cm sense: p and n strings interleaved ABBA with a dummy at each end, so both sides see one gradient
    sense = res_array(c, 39.8 - dx, yc, 2.0, 1.41, 11.0, [None] + abba(16, "p", "n") + [None])
    for side in "pn":
        names = [f"ifc_{side}"] + [f"sn{side}{k}" for k in range(1, 8)] + ["cm"]
        units = [u for u in sense if u[1] == side]
        for j in range(7):
            (xa_, _, bot_a, top_a), (xb_, _, bot_b, top_b) = units[j], units[j + 1]
            pa, pb = (top_a, top_b) if j % 2 == 0 else (bot_a, bot_b)
            ym = pa[3] - 1.45 if j % 2 == 0 else pa[1] + 0.6
            if xb_ - xa_ < 2.5:
                c.box("m1", pa[0], pa[1], pb[2], pa[3])
            else:   # hop over the other string's pair on met2
                c.box("m2", xa_ - 0.4, ym, xb_ + 0.4, ym + 0.5)
                for x in (xa_, xb_):
                    c.cuts("via1", x - 0.4, ym, x + 0.4, ym + 0.5, 0.15, 0.17, 0.09)
            c.label("m1", names[j + 1], xa_, (pa[1] + pa[3]) / 2)
        rise(c, riser_x(names[0], units[0][0]), names[0], units[0][2][1] + 0.3)
    p8, n8 = [u for u in sense if u[1] == "p"][-1], [u for u in sense if u[1] == "n"][-1]
    c.box("m1", n8[2][0], n8[2][1], p8[2][2], n8[2][3])
    rise(c, riser_x("cm", p8[0]), "cm", p8[2][1] + 0.3)
    for xc, net, bot, _ in (sense[0], sense[-1]):
        c.box("m1", bot[0], -31.1, bot[2], bot[3])

    ring(c, 0.0, -31.1, xr, -12.9, m1="lrbt")
    c.box("psdm", -0.535, -31.635, xr + 0.535, -12.365)
    c.box("m1", 0.59, -12.49, 1.0, -1.3)   # the nfet ring to the resistor ring
    c.pin("m1", "vss", 36.0 - dx, -31.51, 38.0 - dx, -31.1)

    # channel tracks: the gate bias nets out on the left edge, the pad and the core drains on the right
    for net in CHANNEL:
        y1, y2 = channel_y(net)
        xs = taps.get(net, [])
        x1, x2 = min(xs) - 0.25, max(xs) + 0.25
        if net in ("vgb", "vgb_n", "gate_n"):
            x1 = -0.41
            c.pin("m4", net, x1, y1, x1 + 0.5, y2)
        elif net in ("tpad", "ifc_p", "ifc_n"):
            x2 = xr + 0.41
            c.pin("m4", net, x2 - 0.5, y1, x2, y2)
        else:
            c.label("m4", net, (x1 + x2) / 2, (y1 + y2) / 2)
        c.box("m4", x1, y1, x2, y2)
    return c


def test_mux_iq(ly):
    return test_mux(ly, "test_mux_iq", with_pull_downs=False)


def pulldowns(ly):
    c = Cell(ly, "pulldowns")
    strings = (("en", 12), ("test", 8), ("tsel", 8), ("qsel", 8))
    units = sum(count for net, count in strings)
    xr = 1.2 + (units - 1) * 1.0 + 1.2
    pull_downs(c, 1.2, 9.1, strings)
    ring(c, 0.0, 0.0, xr, 18.2, m1="lrbt")
    c.box("psdm", -0.535, -0.535, xr + 0.535, 18.735)
    c.pin("m1", "vss", xr / 2 - 1.0, -0.41, xr / 2 + 1.0, 0.0)
    return c


if __name__ == "__main__":
    write(test_mux, test_mux_iq, pulldowns)
