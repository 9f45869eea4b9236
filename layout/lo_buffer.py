# lo_buffer, written to build/gds; units are um on the 5 nm grid
import klayout.db as db
from devices import LAY, Cell, g, ring, mos_row, res_array, mim, write

# gates of the hold transmission gate xmsw (nfet) and xmswp (pfet)
HOLD_GATES = {"xmsw": "hold_b", "xmswp": "hold"}

# channel of met2 tracks between the nfet and pfet bands, one net each, bottom up
CHANNEL = ["ota_tail", "ota_out", "ota_mirror", "ref", "diode", "tail_gate", "vb",
           "nbias", "hold", "hold_b", "en", "en_b", "vdd"]
CHANNEL_Y, CHANNEL_PITCH = 49.5, 0.9
EDGE = 43.0          # block spans -EDGE..EDGE in x
TOP = 79.0
Y_NFET, Y_PFET, Y_TAIL = 39.2, 62.5, 72.0


class Transposed:
    """Draws into a cell with x and y exchanged, so that the vertical resistor helpers give horizontal units."""
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.box(layer, y1, x1, y2, x2)

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        self.cell.cuts(layer, y1, x1, y2, x2, size, space, margin)


def plate(c, layer, x1, y1, x2, y2, holes=()):
    """A rectangle on one metal with rectangular holes cut out of it."""
    region = db.Region(db.Box(g(x1), g(y1), g(x2), g(y2)))
    for hx1, hy1, hx2, hy2 in holes:
        region -= db.Region(db.Box(g(hx1), g(hy1), g(hx2), g(hy2)))
    c.c.shapes(c.ly.layer(*LAY[layer])).insert(region)


def tap_strip(c, x1, y1, x2, y2):
    """A p+ substrate tap with li and met1 over it."""
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for layer in ("li", "m1"):
        c.box(layer, x1, y1, x2, y2)
    c.cuts("licon", x1, y1, x2, y2, 0.17, 0.33, 0.12)
    c.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)


def horizontal_resistor(c, xc, yc, w, l, net):
    """One res_high_po unit lying along x. Returns its met1 heads (left, right) as (x1, y1, x2, y2)."""
    _, _, left, right = res_array(Transposed(c), yc, xc, 1.0, w, l, [net])[0]
    return [(p[1], p[0], p[3], p[2]) for p in (left, right)]


class Router:
    """Met3 drops from device terminals to the channel tracks, with a check that no two nets come too close."""
    def __init__(self, c):
        self.c, self.shapes, self.spans = c, [], {}

    def keep(self, layer, net, x1, y1, x2, y2):
        self.shapes.append((layer, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def track(self, net):
        y = CHANNEL_Y + CHANNEL_PITCH * CHANNEL.index(net)
        return y, y + 0.4

    def drop(self, net, x, y1, y2, lo):
        """Contact at x on the metal lo at y1..y2, then met3 to the net's channel track."""
        c = self.c
        if lo != "m3":
            c.stack(x - 0.2, y1, x + 0.2, y2, lo, "m3")
        ty1, ty2 = self.track(net)
        c.stack(x - 0.2, ty1, x + 0.2, ty2, "m2", "m3")
        c.box("m3", x - 0.2, min(y1, ty1), x + 0.2, max(y2, ty2))
        self.keep("m3", net, x - 0.2, min(y1, ty1), x + 0.2, max(y2, ty2))
        self.reach(net, x)

    def reach(self, net, x):
        lo, hi = self.spans.get(net, (x, x))
        self.spans[net] = (min(lo, x), max(hi, x))

    def draw_tracks(self, left_edge=()):
        for net, (x1, x2) in self.spans.items():
            y1, y2 = self.track(net)
            x1 = -EDGE if net in left_edge else x1 - 0.2
            self.c.box("m2", x1, y1, x2 + 0.2, y2)

    def check(self):
        for i, a in enumerate(self.shapes):
            for b in self.shapes[i + 1:]:
                if a[0] != b[0] or a[1].split()[0] == b[1].split()[0]:
                    continue
                gap = 1.4 if "plate" in (a[1] + b[1]) else 0.3
                if a[2] < b[4] + gap and b[2] < a[4] + gap and a[3] < b[5] + gap and b[3] < a[5] + gap:
                    raise AssertionError(f"{a} too close to {b}")


def device_row(c, router, x0, y0, W, L, fingers, devs, start, tracks, rows, drops, kind="n", lvt=False, ndum=2,
               body="vss"):
    """mos_row with its met2 tracks, body strips tied down to the rail below the row, and met3 drops to the channel.
    tracks: net -> (y1, y2) above y0; drops: (net, x) from the net's track, or from its gate bar for a gate net."""
    nets = [start]
    for f in fingers:
        gate, s, d = devs[f]
        nets.append(d if nets[-1] == s else s)
    absolute = {n: (y0 + a, y0 + b) for n, (a, b) in tracks.items()}
    xa, xb = mos_row(c, x0, y0, W, fingers, devs, start, absolute, rows, ndum=ndum, L=L, kind=kind, lvt=lvt)
    xs = [x0 + i * (L + 0.33) for i in range(len(fingers) + 1)]
    # a gate bar with no finger of its own would leave its li floating, so every bar is tied above the first finger
    xc = x0 + (L + 0.33) / 2
    for r in set(rows.values()):
        c.box("mcon", xc - 0.085, y0 + W + 0.38 + 0.9 * r, xc + 0.085, y0 + W + 0.55 + 0.9 * r)
    for x, net in zip(xs, nets):
        if net == body:
            c.box("m1", x - 0.13, y0 - 0.61, x + 0.13, y0 + 0.05)
    for net, (y1, y2) in absolute.items():
        if y2 - y1 < 0.35:
            continue   # narrow rows route their own strips
        reach = [x for n, x in drops if n == net]
        c.box("m2", min([xa] + reach) - 0.2, y1, max([xb] + reach) + 0.2, y2)
    for net, x in drops:
        if net in rows:
            r = rows[net]
            y1, y2 = y0 + W + 0.25 + 0.9 * r, y0 + W + 0.68 + 0.9 * r
            c.box("m1", min(xa, x - 0.2), y1, max(xb, x + 0.2), y2)
            router.drop(net, x, y1, y2, "m1")
        else:
            router.drop(net, x, *absolute[net], "m2")
    return xs, nets


def lo_buffer(ly):
    c = Cell(ly, "lo_buffer")
    router = Router(c)

    # tail row: xmt with the diode's two fingers in the middle, so that both see the same neighbours
    devs = dict(t=("tail_gate", "vss", "tail"), d=("diode", "vss", "diode"))
    fingers = ["t"] * 46 + ["d"] * 2 + ["t"] * 46
    y0, yt = Y_TAIL, Y_TAIL + 4.0
    tracks = dict(vss=(y0 + 0.15, y0 + 0.55), diode=(y0 + 0.85, y0 + 1.25), tail=(y0 + 1.55, y0 + 3.85))
    xa, xb = mos_row(c, -47 * 0.83, y0, 4.0, fingers, devs, "vss", tracks, dict(diode=0, tail_gate=1), L=0.5)
    for i in range(0, 95, 2):
        x = xa + i * 0.83
        c.box("m1", x - 0.13, y0 - 0.61, x + 0.13, y0 + 0.05)   # vss strips down to the plate
    c.box("m2", xa - 0.2, tracks["vss"][0], xb + 0.2, tracks["vss"][1])
    c.box("m2", -0.25, tracks["diode"][0], 0.25, tracks["diode"][1])
    c.box("m1", -0.13, yt - 0.05, 0.13, yt + 0.3)   # diode strip up to its own gate bar
    # the bars leave through holes in the tail plate, down to the channel
    exits = (("diode", -17.0, 0), ("tail_gate", -16.2, 1))
    for net, x, r in exits:
        router.drop(net, x, yt + 0.25 + 0.9 * r, yt + 0.68 + 0.9 * r, "m1")
    # tail carries about 5 mA, so it leaves on a plate as wide as the row
    plate(c, "m2", xa - 0.2, tracks["tail"][0], xb + 0.2, TOP, holes=[(-17.5, yt - 0.05, -15.7, yt + 1.88)])
    c.pin("m2", "tail", -0.5, TOP - 0.5, 0.5, TOP)
    # vss plate under the row, met1 and met2, out to the left edge
    c.stack(-41.91, y0 - 3.0, 41.91, y0 - 0.35, "m1", "m2")
    c.box("m1", -EDGE, y0 - 3.0, -41.91, y0 - 0.35)
    c.pin("m1", "vss", -EDGE, y0 - 3.0, -EDGE + 0.5, y0 - 0.35)

    # pfet band, one n well
    ypr = Y_PFET
    # xmswp
    gate = HOLD_GATES["xmswp"]
    device_row(c, router, -13.53, ypr, 4.0, 0.35, ["swp"], dict(swp=(gate, "diode", "tail_gate")), "diode",
               dict(diode=(0.2, 0.6), tail_gate=(1.2, 1.6)), {gate: 0},
               [("diode", -14.8), ("tail_gate", -14.0), (gate, -12.4)], kind="p", lvt=True, ndum=1, body="vdd")
    # xmpass, xmcopy and xmrcopy are copies of one another, so they share one row with xmcopy in the middle
    devs = dict(p=("ota_out", "vdd", "ref"), c=("ota_out", "vdd", "diode"), r=("ota_out", "vdd", "vb"))
    device_row(c, router, -7.13, ypr, 4.0, 0.5, ["p", "c", "c", "r"], devs, "ref",
               dict(ref=(0.2, 0.6), diode=(1.1, 1.5), vb=(2.0, 2.4), vdd=(2.9, 3.3)), dict(ota_out=0),
               [("ref", -8.4), ("ota_out", -7.2), ("diode", -5.47), ("vb", -3.6)], kind="p", lvt=True, body="vdd")
    # the OTA's mirror xmld_a/xmld_b sits side by side on a shared vdd strip, so the pair is symmetric
    devs = dict(a=("ota_mirror", "vdd", "ota_out"), b=("ota_mirror", "vdd", "ota_mirror"))
    xs, _ = device_row(c, router, 3.89, ypr, 4.0, 1.0, ["a", "b"], devs, "ota_out",
                       dict(ota_out=(0.2, 0.6), vdd=(1.2, 1.6), ota_mirror=(2.8, 3.2)), dict(ota_mirror=0),
                       [("ota_out", 2.6), ("ota_mirror", 8.0)], kind="p", lvt=True, body="vdd")
    c.box("m2", xs[2] - 0.2, ypr + 2.8, xs[2] + 0.2, ypr + 4.68)   # diode-connected xmld_b
    c.box("via1", xs[2] - 0.075, ypr + 4.39, xs[2] + 0.075, ypr + 4.54)
    # power-down pfets
    devs = dict(o=("en", "vdd", "ota_out"), v=("en", "vdd", "vb"))
    device_row(c, router, 12.89, ypr, 2.0, 0.15, ["o", "v"], devs, "ota_out",
               dict(ota_out=(0.1, 0.5), vb=(0.8, 1.2), vdd=(1.5, 1.9)), dict(en=0),
               [("ota_out", 11.6), ("en", 12.5), ("vb", 13.6)], kind="p", ndum=1, body="vdd")
    ring(c, -15.6, ypr - 1.1, 15.6, ypr + 5.4, m1="lrb", kind="n")
    c.box("m1", -15.6, ypr - 0.61, 15.6, ypr - 0.32)   # vdd rail under the rows
    ty1, ty2 = router.track("vdd")
    c.stack(-16.01, ypr - 1.51, 16.01, ypr - 1.1, "m1", "m2")
    c.box("m2", -16.01, ty1, 16.01, ypr - 1.1)

    # nfet band
    yn = Y_NFET
    # hold switches and the power-down pull-down of the tail gate
    devs = dict(sw=(HOLD_GATES["xmsw"], "diode", "tail_gate"), off=("hold", "vss", "tail_gate"),
                tg=("en_b", "vss", "tail_gate"))
    device_row(c, router, -21.91, yn, 2.0, 0.15, ["sw", "off", "tg"], devs, "diode",
               dict(diode=(0.1, 0.5), tail_gate=(0.8, 1.2), vss=(1.5, 1.9)), dict(hold_b=0, hold=1, en_b=2),
               [("diode", -23.0), ("tail_gate", -22.2), ("hold_b", -21.4), ("hold", -20.6), ("en_b", -19.8)],
               ndum=1)
    # xmrep: drain to its gate bar, source down to xrrep
    xs, _ = device_row(c, router, -11.78, yn, 1.0, 0.15, ["rep"], dict(rep=("vb", "rep", "vb")), "vb",
                       dict(vb=(0.35, 0.65), rep=(0.35, 0.65)), dict(vb=0), [("vb", -11.78)], ndum=1)
    for x in xs:
        c.box("m2", x - 0.16, yn + 0.35, x + 0.16, yn + 0.65)
    c.box("m2", xs[0] - 0.16, yn + 0.35, xs[0] + 0.16, yn + 1.68)
    # xmota
    device_row(c, router, -6.23, yn, 4.0, 0.5, ["ota"], dict(ota=("nbias", "vss", "ota_tail")), "ota_tail",
               dict(vss=(0.2, 0.6), ota_tail=(2.0, 2.4)), dict(nbias=0), [("ota_tail", -6.6), ("nbias", -4.6)])
    # the OTA input pair xmin_a/xmin_b shares its source strip between dummies, so both halves are mirror images
    devs = dict(a=("nbias", "ota_tail", "ota_out"), b=("ref", "ota_tail", "ota_mirror"))
    device_row(c, router, 2.05, yn, 8.0, 1.0, ["a", "b"], devs, "ota_out",
               dict(ota_out=(0.6, 1.0), ota_tail=(3.8, 4.2), ota_mirror=(6.6, 7.0)), dict(nbias=0, ref=1),
               [("ota_out", 0.4), ("nbias", 1.2), ("ota_tail", 3.38), ("ref", 5.5), ("ota_mirror", 6.3)], lvt=True)
    # xrepen: drain down to xrrep
    device_row(c, router, 11.3, yn, 4.0, 0.15, ["en"], dict(en=("en", "vss", "rep_off")), "rep_off",
               dict(rep_off=(0.2, 0.6), vss=(2.0, 2.4)), dict(en=0), [("en", 12.5)], ndum=1)
    c.box("m1", -41.91, yn - 0.61, 41.91, yn - 0.32)   # vss rail under the rows
    # taps under the band, because the ring alone is more than 15 um from the OTA pair (LU.2)
    tap_strip(c, -24.0, yn - 1.25, 24.0, yn - 0.84)
    c.box("m1", -24.0, yn - 0.84, 24.0, yn - 0.61)

    # resistors, lying along x
    ref_vss, _ = horizontal_resistor(c, -41.2 + 31.83, 33.7, 1.41, 59.5, "ref")
    c.box("m1", -41.91, ref_vss[1], ref_vss[2], ref_vss[3])
    router.drop("ref", 21.5, 33.5, 33.9, "m1")
    # xrg_p and xrg_n mirror each other about the block's centre
    gates = {}
    for s, net in ((-1, "gate_p"), (1, "gate_n")):
        left, right = horizontal_resistor(c, s * (41.2 - 12.13), 36.7, 0.69, 20.1, net)
        router.drop("vb", s * 18.0, 36.5, 36.9, "m1")
        gates[net] = left if s < 0 else right
    horizontal_resistor(c, 0.0, 36.7, 1.41, 20.47, "rep")
    c.box("m2", -11.46, 36.5, -11.14, yn + 0.65)
    c.box("via1", -11.375, 36.625, -11.225, 36.775)
    c.box("m2", 11.1, 36.5, 11.5, yn + 0.6)
    c.box("via1", 11.225, 36.625, 11.375, 36.775)
    c.label("m2", "rep", -11.3, 37.5)
    c.label("m2", "rep_off", 11.3, 37.5)
    c.box("psdm", -41.9, 31.4, 41.9, 38.3)

    # substrate ring round everything but the MIMs
    ring(c, -41.91, 31.91, 41.91, Y_TAIL + 6.0, m1="lrb")

    # MIMs: tail gate, OTA compensation and vb below the ring, bottom plates on met3
    for bottom, x1, w in (("vss", -42.5, 30.0), ("vdd", -10.0, 30.0), ("vss", 22.5, 20.0)):
        mim(c, x1, 0.5, w, w)
        c.box("m3", x1 - 0.5, 0.0, x1 + w + 0.5, w + 1.0)
        router.keep("m3", bottom + " plate", x1 - 0.5, 0.0, x1 + w + 0.5, w + 1.0)
    for x in (-38.0, 38.0):   # xctail and xcvb bottom plates to the ring
        c.box("m3", x - 1.0, 20.0, x + 1.0, 31.91)
        c.stack(x - 1.0, 31.5, x + 1.0, 31.91, "m1", "m3")
    c.box("m3", 16.2, 30.0, 16.6, 60.7)   # xcc bottom plate up to the vdd track
    c.stack(16.2, ty1, 16.6, ty2, "m2", "m3")
    router.keep("m3", "vdd", 16.2, 30.0, 16.6, 60.7)
    router.reach("vdd", 16.4)
    # top plates to the drops of their nets
    for net, x, y in (("tail_gate", -22.2, router.track("tail_gate")), ("ota_out", 0.4, router.track("ota_out"))):
        c.stack(x - 0.2, y[0], x + 0.2, y[1], "m2", "m4")
        c.box("m4", x - 0.5, 30.0, x + 0.5, y[1])
    c.box("m4", 23.0, 20.0, 24.0, 45.5)
    c.box("m4", 17.5, 44.5, 24.0, 45.5)
    c.stack(17.8, 44.8, 18.2, 45.2, "m3", "m4")

    # LO coupling MIMs at the sides, bottom plates out to the pins, gate columns up to the top edge
    for s, gate, lo in ((-1, "gate_p", "lo_in_p"), (1, "gate_n", "lo_in_n")):
        x1 = -42.5 if s < 0 else 26.5
        mim(c, x1, 39.5, 16.0, 16.0)
        c.box("m3", x1 - 0.5, 39.0, x1 + 16.5, 56.0)
        router.keep("m3", lo + " plate", x1 - 0.5, 39.0, x1 + 16.5, 56.0)
        edge = -EDGE if s < 0 else EDGE
        c.pin("m3", lo, min(edge, edge - s * 0.5), 46.5, max(edge, edge - s * 0.5), 48.5)
        pad = gates[gate]
        xc = s * 40.2
        c.stack(xc - 0.5, 36.5, xc + 0.5, 36.9, "m1", "m4")
        c.box("m4", xc - 0.5, pad[1], xc + 0.5, TOP)
        c.stack(xc - 0.5, TOP - 1.0, xc + 0.5, TOP, "m3", "m4")
        c.pin("m3", gate, xc - 0.5, TOP - 0.5, xc + 0.5, TOP)

    # channel, control and supply tracks out to the left edge
    pins = ["nbias", "hold", "hold_b", "en", "en_b", "vdd"]
    router.draw_tracks(left_edge=pins)
    for net in pins:
        y1, y2 = router.track(net)
        c.pin("m2", net, -EDGE, y1, -EDGE + 0.5, y2)
    for net in ("ota_tail", "ota_out", "ota_mirror", "ref", "diode", "tail_gate", "vb"):
        y1, y2 = router.track(net)
        c.label("m2", net, router.spans[net][0], (y1 + y2) / 2)
    router.check()
    return c


if __name__ == "__main__":
    write(lo_buffer)
