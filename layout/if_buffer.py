# if_buffer and if_buffer_iq, written to build/gds; units are um on the 5 nm grid
from devices import P, Cell, ring, mos_row, mim, abba, write

SINK_FINGERS = 40   # fingers of each sink, 4 um each


def if_buffer(ly, name="if_buffer", filter_side=16.0):
    """The buffer with square core drain caps of filter_side (16 um for 0.5 pF)."""
    c = Cell(ly, name)

    # sinks: both sinks in one row, finger pairs ABBA about x = 0, so the two if currents track
    lsink = 0.5
    pitch = lsink + 0.33
    devs = dict(p=("nbias", "vss", "if_p"), n=("nbias", "vss", "if_n"))
    fingers = [f for f in abba(SINK_FINGERS, "p", "n") for _ in range(2)]
    tracks = dict(vss=(0.15, 1.35), if_n=(1.6, 2.3), if_p=(2.55, 3.25))
    sa, sb = mos_row(c, -SINK_FINGERS * pitch, 0.0, 4.0, fingers, devs, "vss", tracks, dict(nbias=0), L=lsink)
    xa, xb = min(sa - 0.3, -24.3), max(sb + 0.3, 24.3)
    for y1, y2 in tracks.values():
        c.box("m2", xa, y1, xb, y2)
    c.box("m1", -37.5, -0.61, 37.5, -0.32)   # dummy bars to the ring

    # followers: finger pairs ABBA about x = 0 in one row, so the two level shifts match
    y0 = 6.0
    devs = dict(p=("ifc_p", "vdd", "if_p"), n=("ifc_n", "vdd", "if_n"))
    fingers = [f for f in abba(50, "p", "n") for _ in range(2)]
    ftracks = dict(if_p=(y0 + 0.15, y0 + 0.85), if_n=(y0 + 1.1, y0 + 1.8), vdd=(y0 + 2.05, y0 + 3.85))
    fa, fb = mos_row(c, -50 * P, y0, 4.0, fingers, devs, "vdd", ftracks, dict(ifc_p=0, ifc_n=1), lvt=True)
    for y1, y2 in ftracks.values():
        c.box("m2", fa - 0.3, y1, fb + 0.3, y2)
    c.box("m1", -37.5, y0 - 0.61, 37.5, y0 - 0.32)

    # follower sources to sink drains: met3 straps alternating p and n, mirror images about x = 0
    for i in range(30):
        x, net = -23.2 + 1.6 * i, ("if_p", "if_n")[i % 2]
        lo, hi = tracks[net], ftracks[net]
        c.box("m3", x - 0.4, lo[0], x + 0.4, hi[1])
        c.cuts("via2", x - 0.4, lo[0], x + 0.4, lo[1], 0.2, 0.2, 0.09)
        c.cuts("via2", x - 0.4, hi[0], x + 0.4, hi[1], 0.2, 0.2, 0.09)
        bus = (2.6, 4.5) if net == "if_p" else (4.85, 6.75)
        c.cuts("via3", x - 0.4, bus[0], x + 0.4, bus[1], 0.2, 0.2, 0.1)

    # outputs on met4: if_p out to the left, if_n to the right, down to the output caps and the pins
    c.box("m4", -40.0, 2.6, 22.0, 4.5)
    c.box("m4", -22.0, 4.85, 40.0, 6.75)
    c.box("m4", -40.0, -34.71, -38.0, 4.5)
    c.box("m4", 38.0, -34.71, 40.0, 6.75)
    c.pin("m4", "if_p", -40.0, -34.71, -38.0, -33.71)
    c.pin("m4", "if_n", 38.0, -34.71, 40.0, -33.71)

    # supplies: vdd and vss on met3 sheets over the rows, fed through via2 all along the tracks
    c.box("m3", -24.5, y0 + 2.2, 24.5, y0 + 4.9)
    c.cuts("via2", fa - 0.3, y0 + 2.2, fb + 0.3, y0 + 3.85, 0.2, 0.2, 0.09)
    top = y0 + 6.7 + filter_side + 0.5
    c.box("m3", -2.0, y0 + 4.9, 2.0, top)
    c.pin("m3", "vdd", -2.0, top - 1.0, 2.0, top)
    c.box("m3", -37.91, -1.71, 37.91, 1.2)
    c.cuts("via2", xa, 0.15, xb, 1.2, 0.2, 0.2, 0.09)
    ring(c, -37.5, -1.3, 37.5, y0 + 6.2, m1="lrbt")
    c.stack(-37.91, -1.71, 37.91, -1.3, "m1", "m3")

    # nbias out on met2 at the left edge
    c.box("m1", -36.9, 4.25, sa, 4.68)
    c.stack(-36.9, 4.25, -36.0, 4.68, "m1", "m2")
    c.box("m2", -40.0, 4.25, -36.0, 4.68)
    c.pin("m2", "nbias", -40.0, 4.25, -39.5, 4.68)

    # output caps under the ring on one vss plate, top plates joined to the output columns
    for s in (-1, 1):
        x1 = -35.0 if s < 0 else 3.0
        mim(c, x1, -34.21, 32.0, 32.0)
        c.box("m4", s * 40.0, -20.2, s * 33.8, -16.2)
    c.box("m3", -35.5, -34.71, 35.5, -1.71)
    c.pin("m3", "vss", -2.0, -34.71, 2.0, -33.71)

    # core drain caps above the ring, gates brought up on met4; bottom plates on the ring's top side
    # the gate vias sit 2 um below the gate rows to keep their met3 1.2 um off the bottom plates
    for s, net, yb in ((-1, "ifc_p", y0 + 4.25), (1, "ifc_n", y0 + 5.15)):
        x1, x2 = sorted((s * 29.6, s * 28.4))
        c.box("m1", min(x1, s * 24.0), yb, max(x2, s * 24.0), yb + 0.43)
        c.box("m1", x1, y0 + 3.0, x2, yb + 0.43)
        c.stack(x1, y0 + 3.0, x2, y0 + 3.93, "m1", "m4")
        cap = mim(c, -36.0 if s < 0 else 36.0 - filter_side, y0 + 6.7, filter_side, filter_side)
        c.box("m3", cap[0] - 0.5, cap[1] - 0.5, cap[2] + 0.5, cap[3] + 0.5)
        c.stack(cap[0] - 0.5, y0 + 6.2, cap[2] + 0.5, y0 + 6.61, "m1", "m3")
        c.box("m4", x1, y0 + 3.0, x2, cap[1] + 1.0)
        c.box("m4", s * 29.0, cap[3] - 1.0, s * 27.0, cap[3] + 0.5)
        c.pin("m4", net, min(s * 29.0, s * 27.0), cap[3] - 0.5, max(s * 29.0, s * 27.0), cap[3] + 0.5)
    return c


def if_buffer_iq(ly):
    return if_buffer(ly, "if_buffer_iq", 11.3)


if __name__ == "__main__":
    write(if_buffer, if_buffer_iq)
