# mixer_core, mixer_core_iq and lo_pair, written to build/gds; units are um on the 5 nm grid
import math

from devices import P, Cell, ring, mos_row, res_array, mim, mim_block, abba, write


def mixer_core(ly, name="mixer_core", scale=1.0):
    """The core at scale times mixer_core's conductance. Switches, tail and load units and both coupling capacitors
    scale with it, and the gate bias takes 1 / scale resistor units in series."""
    c = Cell(ly, name)
    fingers_each, tail_units, load_units = round(12 * scale), round(24 * scale), round(20 * scale)
    rf_columns, bias_units = round(2 * scale), round(1 / scale)
    lo_side = round(22.4 * math.sqrt(scale), 2)
    assert bias_units in (1, 2), scale
    quad = 2 * fingers_each * P              # half width of the quad's row
    gate_column = load_units + 4.1           # beside the load ring
    sa_column, ifc_column = quad + 5.08, quad + 3.88

    # switching quad: strips ip sa in sb ip ..., fingers m1 m2 m3 m4 then mirrored, so every centroid is at x = 0
    devs = dict(m1=("gate_p", "sa", "ifc_p"), m2=("gate_n", "sa", "ifc_n"), m3=("gate_p", "sb", "ifc_n"), m4=("gate_n", "sb", "ifc_p"))
    fingers = ["m1", "m2", "m3", "m4"] * (fingers_each // 2) + ["m4", "m3", "m2", "m1"] * (fingers_each // 2)
    # source tracks stay 0.5 um wide for the rf current along the row; the ifc tracks are narrow and kept off sb
    tracks = dict(sa=(0.15, 0.65), sb=(1.25, 1.75), ifc_n=(2.7, 3.0), ifc_p=(3.55, 3.85))
    xa, xb = mos_row(c, -quad, 0.0, 4.0, fingers, devs, "ifc_p", tracks, dict(gate_p=0, gate_n=1))
    for net, x1, x2 in (("sa", -sa_column - 0.8, xb + 0.3), ("ifc_p", -ifc_column - 0.8, xb + 0.3),
                        ("ifc_n", xa - 0.3, ifc_column + 0.8), ("sb", xa - 0.3, sa_column + 0.8)):
        c.box("m2", x1, tracks[net][0], x2, tracks[net][1])   # sa and sb leave down to the tails, ifc up to the loads
    ring(c, -quad - 2.28, -1.1, quad + 2.28, 6.0, m1="b")
    for s in (-1, 1):  # dummy bars to the ring's met1
        c.box("m1", s * (quad + 0.48), -1.1, s * (quad + 1.78), -0.3)
    # gate buses out to the coupling caps and bias resistors: gate_p on the left, gate_n on the right
    c.box("m1", -gate_column - 0.4, 4.25, xa, 4.68)
    c.box("m1", xb, 5.15, gate_column + 0.4, 5.58)
    c.pin("m1", "gate_p", -gate_column + 4.1, 4.25, -gate_column + 4.6, 4.68)
    c.pin("m1", "gate_n", gate_column - 4.6, 5.15, gate_column - 4.1, 5.58)

    # tails: sa and sb units interleaved ABBA, a dummy at each end; bottoms on the vss bar
    # the sa and sb buses are 1.2 um apart to keep their coupling low
    ytail, tail_edge = -13.58, tail_units + 2.305
    tails = res_array(c, -tail_units - 1.0, ytail, 2.0, 1.41, 11.8, [None] + abba(tail_units, "sa", "sb") + [None])
    buses = dict(sa=(-4.25, -3.85), sb=(-2.65, -2.25))
    for y1, y2 in buses.values():
        c.box("m2", -tail_units + 0.6, y1, tail_units - 0.6, y2)
    for xc, net, bot, top in tails:
        if net:
            yb = buses[net]
            c.box("m1", xc - 0.25, top[3] - 0.2, xc + 0.25, yb[1])
            c.cuts("via1", xc - 0.25, yb[0], xc + 0.25, yb[1], 0.15, 0.17, 0.09)
    c.box("m1", -tail_edge - 0.41, tails[0][2][1], tail_edge + 0.41, tails[0][2][3])   # vss bar over the bottom pads
    ring(c, -tail_edge, -22.16, tail_edge, -5.0, m1="lrb")
    c.box("m1", -tail_edge - 0.41, -1.51, tail_edge + 0.41, -1.1)     # quad ring to tail ring
    for s in (-1, 1):
        c.box("m1", s * tail_edge, -5.0, s * (tail_edge + 0.41), -1.1)
    c.pin("m1", "vss", -1.0, tails[0][2][1], 1.0, tails[0][2][3])
    c.pin("m2", "sa", -tail_units + 0.6, buses["sa"][0], -tail_units + 1.1, buses["sa"][1])
    c.pin("m2", "sb", tail_units - 1.1, buses["sb"][0], tail_units - 0.6, buses["sb"][1])
    # quad to tails: sa down on the left, sb down on the right, on met3
    for s, net in ((-1, "sa"), (1, "sb")):
        x1, x2 = sorted((s * sa_column, s * (sa_column + 0.8)))
        c.stack(x1, tracks[net][0], x2, tracks[net][1], "m2", "m3")
        c.stack(x1, buses[net][0], x2, buses[net][1], "m2", "m3")
        c.box("m3", x1, buses[net][0], x2, tracks[net][1])

    # loads: ifc_p and ifc_n units interleaved ABBA, a dummy at each end; tops on the vdd bar
    yload, load_edge = 17.68, load_units + 2.305
    loads = res_array(c, -load_units - 1.0, yload, 2.0, 1.41, 11.0,
                      [None] + abba(load_units, "ifc_p", "ifc_n") + [None])
    c.box("m2", -load_units - 1.4, 8.2, load_units + 1.4, 8.7)   # ifc_p bus
    c.box("m2", -load_units - 1.4, 7.4, load_units + 1.4, 7.9)   # ifc_n bus
    for xc, net, bot, top in loads:
        if net:
            yb = {"ifc_p": (8.2, 8.7), "ifc_n": (7.4, 7.9)}[net]
            c.box("m1", xc - 0.4, yb[0], xc + 0.4, bot[1] + 0.2)
            c.cuts("via1", xc - 0.4, yb[0], xc + 0.4, yb[1], 0.15, 0.17, 0.09)
        else:
            x1, x2 = (xc - 0.655, load_edge + 0.41) if xc > 0 else (-load_edge - 0.41, xc + 0.655)
            c.box("m1", x1, bot[1], x2, bot[3])   # dummy to the ring's met1
    c.box("m1", loads[1][3][0], loads[1][3][1], loads[-2][3][2], loads[1][3][3])   # vdd bar
    ring(c, -load_edge, 9.5, load_edge, 25.86, m1="lr")
    for s in (-1, 1):   # load ring to the quad ring's vss bar, on met2 over the gate buses
        x1, x2 = sorted((s * load_edge, s * (load_edge + 0.41)))
        c.stack(x1, -1.51, x2, -1.1, "m1", "m2")
        c.box("m2", x1, -1.51, x2, 9.8)
        c.stack(x1, 9.09, x2, 9.8, "m1", "m2")
    c.pin("m1", "vdd", -1.0, loads[1][3][1], 1.0, loads[1][3][3])
    c.pin("m2", "ifc_p", -load_units - 1.0, 8.2, -load_units - 0.5, 8.7)
    c.pin("m2", "ifc_n", load_units + 0.5, 7.4, load_units + 1.0, 7.9)
    for s, net, bus in ((-1, "ifc_p", (8.2, 8.7)), (1, "ifc_n", (7.4, 7.9))):   # quad to loads on met3
        x1, x2 = sorted((s * ifc_column, s * (ifc_column + 0.8)))
        yc = sum(tracks[net]) / 2
        c.stack(x1, yc - 0.25, x2, yc + 0.25, "m2", "m3")
        c.stack(x1, bus[0], x2, bus[1], "m2", "m3")
        c.box("m3", x1, yc - 0.25, x2, bus[1])

    # rf coupling: 32 um MIMs in two rows a side, mirrored about x = 0; bottom plates (met3) run out to the rf pins
    # on the outer edges, top plates (met4) come in to the source nodes beside the quad
    # the blocks keep clear of the tail ring and of the met4 strap from each gate column to its lo cap
    rf_inner = max(tail_units + 6.5, gate_column + 6.4)
    for s, node, rf in ((-1, "sa", "rf_p"), (1, "sb", "rf_n")):
        x1 = -rf_inner - 34.0 * rf_columns + 2.0 if s < 0 else rf_inner
        X1, Y1, X2, Y2 = mim_block(c, x1, -35.0, 32.0, rf_columns, 2)
        edge = X1 - 0.5 if s < 0 else X2 + 0.5
        c.pin("m3", rf, min(edge, edge - s * 1.0), -3.0, max(edge, edge - s * 1.0), -1.0)
        # the strap narrows over the tail buses so that it covers its own bus only
        xin = X2 - 1.0 if s < 0 else X1 + 1.0
        y1, y2 = (-4.85, -3.25) if s < 0 else (-3.35, -1.75)
        c.box("m4", xin, -4.85, s * (tail_units - 0.2), -1.75)
        c.box("m4", s * (tail_units - 0.2), y1, s * sa_column, y2)
        c.cuts("via3", s * sa_column, max(y1, buses[node][0]), s * (sa_column + 0.8), y2, 0.2, 0.2, 0.1)

    # lo coupling MIMs and gate-bias resistors, above the rf ones
    for s, gate, lo, vgb, middle in ((-1, "gate_p", "lo_p", "vgb", "gbp"), (1, "gate_n", "lo_n", "vgb_n", "gbn")):
        xg = s * gate_column                                    # centre of the gate's met3 column
        c.stack(xg - 0.4, 4.25 if s < 0 else 5.15, xg + 0.4, 4.68 if s < 0 else 5.58, "m1", "m3")
        c.box("m3", xg - 0.4, 4.25, xg + 0.4, 29.6)
        c.stack(xg - 0.4, 28.5, xg + 0.4, 29.6, "m1", "m3")
        c.cuts("via3", xg - 0.4, 26.8, xg + 0.4, 28.2, 0.2, 0.2, 0.1)
        c.box("m4", xg - s * 0.4, 26.8, xg + s * 5.4, 28.2)
        c.box("m4", xg + s * 4.0, 26.8, xg + s * 5.4, 38.5)
        x1 = xg - 5.0 - lo_side if s < 0 else xg + 5.0
        cap = mim(c, x1, 38.0, lo_side, lo_side)
        c.box("m3", cap[0] - 0.5, cap[1] - 0.5, cap[2] + 0.5, cap[3] + 0.5)
        edge = cap[0] - 0.5 if s < 0 else cap[2] + 0.5
        c.pin("m3", lo, min(edge, edge - s * 1.0), 48.0, max(edge, edge - s * 1.0), 50.0)
        # 0.35 x 14.1 bias units standing on the gate column, a second one outboard and joined at the top, vgb at
        # the far end
        outer = s * (bias_units - 1)
        units = res_array(c, min(xg, xg + outer), 39.13, 1.0, 0.35, 14.1, [gate] * bias_units)
        first, last = (units[0], units[-1]) if s > 0 else (units[-1], units[0])
        c.box("m1", xg - 0.4, 28.5, xg + 0.4, 29.6)
        c.box("m1", first[2][0], 29.0, first[2][2], first[2][3])
        if bias_units == 1:
            c.pin("m1", vgb, *first[3])
        else:
            y1, y2 = first[3][1], first[3][3]
            c.box("m1", min(first[3][0], last[3][0]), y1, max(first[3][2], last[3][2]), y2)
            c.label("m1", middle, (first[0] + last[0]) / 2, (y1 + y2) / 2)
            c.pin("m1", vgb, *last[2])
        ring(c, xg - 1.4 + min(outer, 0), 29.4, xg + 1.4 + max(outer, 0), 48.86, m1="r" if s < 0 else "l")
        c.box("m1", s * load_edge, 26.0, s * (load_edge + 0.395), 29.4)   # to the load ring's met1
        c.box("psdm", xg - 1.935 + min(outer, 0), 28.865, xg + 1.935 + max(outer, 0), 49.395)
    c.box("psdm", -tail_edge - 0.535, -22.695, tail_edge + 0.535, -4.465)   # tails, ring included
    c.box("psdm", -load_edge - 0.535, 8.965, load_edge + 0.535, 26.395)     # loads, ring included
    return c


def mixer_core_iq(ly):
    return mixer_core(ly, "mixer_core_iq", 0.5)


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
    write(mixer_core, lo_pair, mixer_core_iq)
