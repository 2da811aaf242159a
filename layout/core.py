#!/usr/bin/env python3
"""Draws the boaflash comparator core's GDS: python3 layout/core.py build/layout/core.gds."""

import sys

from draw import (CASC_L, COL_PITCH, HEAD_GAP, LICON, PAIR_H, PAIR_PITCH, SD, TAIL_L, TAIL_W, UNIT_L, UNIT_W, Draw,
                  cut, mcon_column, mim, mos, path, res_bar, ring, spread, stub, tap_strip, write_gds)


# Trim DAC unit array

# Rows from the bottom, columns from the left: the bit whose unit sits there. h1 and h2 are the
# half cell's two units in series (h1 from vdd, h2 into sh). The three spare places (d) are in the
# right column, where the gate stripes stop short: their diffusion stays, on vdd, with no gate,
# so the array's diffusion is regular without adding devices to the extracted netlist.
TRIM_GRID = [
    ["s4", "s1", "s2", "s4", "s3", "s4"],
    ["s4", "s3", "s2", "s4", "s3", "d"],
    ["s3", "s4", "h2", "s0", "s4", "d"],
    ["s4", "s4", "h1", "s4", "s3", "s4"],
    ["s4", "s4", "s3", "s2", "s3", "s4"],
    ["s3", "s4", "s4", "s2", "s1", "d"],
]
TRIM_BUSES = ["s4", "s3", "s2", "s1", "s0", "sh"]
TRACK0, TRACK_PITCH = 0.75, 0.55
BUS_PITCH = 0.55


def trim_array(d, x0, y0):
    """The 36 unit positions of the trim DAC: three rows of pair cells, two units over a shared source.

    Each column is one diffusion 2 um wide; the gates are poly stripes 10 um long across the columns,
    contacted at the left to the vbt bus. A unit's drain reaches its bit's met2 track over its own gate,
    and the tracks end on met1 buses at the right. Returns the places that the slice connects.
    """
    ncol, npair = 6, 3
    cols = [x0 + c * COL_PITCH for c in range(ncol)]
    right = cols[-1] + UNIT_W
    top = y0 + npair * PAIR_PITCH - 0.5
    bus_x = {net: right + 1.55 + i * BUS_PITCH for i, net in enumerate(TRIM_BUSES)}
    stripes = []
    tracks = {}
    for k in range(npair):
        yk = y0 + k * PAIR_PITCH
        rows = {"bot": yk + SD / 2, "mid": yk + SD + UNIT_L + SD / 2, "top": yk + PAIR_H - SD / 2}
        for c, xc in enumerate(cols):
            lower, upper = TRIM_GRID[2 * k][c], TRIM_GRID[2 * k + 1][c]
            half = lower == "h2"
            nets = {"bot": "vdd" if lower == "d" else ("sh" if half else lower),
                    "mid": "sh1" if half else "vdd",
                    "top": "vdd" if upper in ("d", "h1") else upper}
            d.box("diff", xc, yk, xc + UNIT_W, yk + PAIR_H)
            for row, yc in rows.items():
                d.box("diff", xc, yc - SD / 2, xc + UNIT_W, yc + SD / 2, nets[row])
                xs = spread(xc, xc + UNIT_W)
                for xl in xs:
                    d.centred("licon", xl, yc, LICON, LICON)
                if row != "mid" or half:
                    d.box("li", xs[0] - 0.165, yc - 0.085, xs[-1] + 0.165, yc + 0.085, nets[row])
            # drains of live units go up or down to their tracks
            for row, unit, sign in (("bot", lower, 1), ("top", upper, -1)):
                if unit == "d":
                    continue
                net = nets[row]
                u = 2 * k + (row == "top")
                xm = xc + UNIT_W / 2
                cut(d, "mcon", xm, rows[row], net)
                tracks.setdefault(u, [])
                if net not in tracks[u]:
                    tracks[u].append(net)
                j = tracks[u].index(net)
                yt = rows[row] + sign * (SD / 2 + TRACK0 + j * TRACK_PITCH)
                d.vwire("m1", xm, min(yt, rows[row]), max(yt, rows[row]), 0.26, net)
                cut(d, "via1", xm, yt, net)
        # shared sources: one li strip across the array to both taps, broken round the half cell
        ym = rows["mid"]
        pieces, start = [], x0 - 0.99
        for c, xc in enumerate(cols):
            if TRIM_GRID[2 * k][c] == "h2":
                pieces.append((start, xc - COL_PITCH + 2.015))
                start = xc + COL_PITCH - 0.015
        pieces.append((start, right + 0.99))
        for a, b in pieces:
            d.box("li", a, ym - 0.085, b, ym + 0.085, "vdd")
        stripes.append((yk + SD, yk + SD + UNIT_L, 2 * k))
        stripes.append((yk + 2 * SD + UNIT_L, yk + 2 * SD + 2 * UNIT_L, 2 * k + 1))
    # tracks: met2 from the first drain to the bus at the right (vdd to the left bus)
    for u, nets in tracks.items():
        k, upper = divmod(u, 2)
        yk = y0 + k * PAIR_PITCH
        for j, net in enumerate(nets):
            yt = (yk + PAIR_H - SD - TRACK0 - j * TRACK_PITCH) if upper else (yk + SD + TRACK0 + j * TRACK_PITCH)
            xs = [cols[c] + UNIT_W / 2 for c in range(ncol) if _unit_net(TRIM_GRID[u][c], upper) == net]
            if net == "vdd":
                d.hwire("m2", x0 - 0.905 - 0.16, max(xs) + 0.16, yt, 0.32, net)
                cut(d, "via1", x0 - 0.905, yt, net)
            else:
                d.hwire("m2", min(xs) - 0.16, bus_x[net] + 0.16, yt, 0.32, net)
                cut(d, "via1", bus_x[net], yt, net)
    # gate stripes, contacted at the left
    for ya, yb, u in stripes:
        yc = (ya + yb) / 2
        dummy = TRIM_GRID[u][-1] == "d"
        live_end = (cols[-2] + UNIT_W + 0.13) if dummy else (right + 0.13)
        d.box("poly", x0 - 0.53, ya, live_end, yb, "vbt")
        ys = spread(yc - 2.0, yc + 2.0, margin=0.0)
        for yl in ys:
            d.centred("licon", x0 - 0.365, yl, LICON, LICON)
        d.box("npc", x0 - 0.55, ys[0] - 0.185, x0 - 0.18, ys[-1] + 0.185)
        d.box("li", x0 - 0.45, ys[0] - 0.165, x0 - 0.28, ys[-1] + 0.165, "vbt")
        for ym in spread(ys[0] - 0.1, ys[-1] + 0.1, pitch=0.36, margin=0.0):
            d.centred("mcon", x0 - 0.365, ym, 0.17, 0.17)
    # spare places' diffusion to the right tap
    for k in range(npair):
        yk = y0 + k * PAIR_PITCH
        for u, yc in ((2 * k, yk + SD / 2), (2 * k + 1, yk + PAIR_H - SD / 2)):
            if TRIM_GRID[u][-1] == "d":
                d.box("li", cols[-1] + 1.5, yc - 0.085, right + 0.99, yc + 0.085, "vdd")
    # taps on both sides, buses on met1
    tap_strip(d, x0 - 1.05, y0, x0 - 0.76, top, "n", "vdd")
    tap_strip(d, right + 0.76, y0, right + 1.05, top, "n", "vdd")
    d.vwire("m1", x0 - 0.365, y0, top, 0.23, "vbt")
    d.vwire("m1", x0 - 0.905, y0, top, 0.23, "vdd")
    for ym in spread(y0, top, pitch=0.36, margin=0.2):
        d.centred("mcon", x0 - 0.905, ym, 0.17, 0.17)
    d.box("psdm", x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    return {"cols": cols, "right": right, "top": top, "bus_x": bus_x, "vbt_x": x0 - 0.365, "vdd_x": x0 - 0.905,
            "tracks": tracks}


def _unit_net(unit, upper):
    if unit == "h2":
        return "sh"
    if unit == "h1":
        return "vdd"
    return unit


# Preamp input pair

PAIR_W, PAIR_L = 5.0, 1.5
# Each row holds four fingers of each transistor between two dummies; the second row swaps them,
# so both share one centroid in x and in y. a is xm_inp (gate inp, drain pn), b is xm_inn.
PAIR_ROWS = {"upper": "daabbbbaad", "lower": "dbbaaaabbd"}


def _pair_nets(order):
    gates = {"a": "inp", "b": "inn", "d": "src"}
    drains = {"a": "pn", "b": "pp"}
    sd = ["src"]
    for left, right in zip(order, order[1:]):
        same = left == right and left in drains
        sd.append(drains[left] if same and sd[-1] == "src" else "src")
    sd.append("src")
    return sd, [gates[g] for g in order]


def pair_block(d, x0, y0):
    """The input pair in its own n-well on src: two rows, gates contacted in the channel between them.

    The upper row's contacts sit on the left half of each 1.5 um gate and the lower row's on the right
    half, so the crossed gate lines inp and inn are reached without crossing. Sources and drains leave
    outwards, to src, pn and pp lines above and below. Returns the line ends for the slice.
    """
    xd = x0 + 0.59
    yb0 = y0 + 1.86
    yb1 = yb0 + PAIR_W
    ya0 = yb1 + 2.3
    ya1 = ya0 + PAIR_W
    out = {"lines": {}}
    for row, ydiff in (("upper", ya0), ("lower", yb0)):
        order = PAIR_ROWS[row]
        sd, gates = _pair_nets(order)
        n = len(order)
        up = row == "upper"
        dx = [(-0.45 if up else 0.45)] * n
        dx[0], dx[-1] = -0.45, 0.45
        m = mos(d, xd, ydiff, "p", PAIR_W, PAIR_L, sd, gates, heads=["b" if up else "t"] * n, head_dx=dx)
        out[row] = m
        # dummies' gates to the outer sources
        for i, s_i in ((0, 0), (n - 1, n)):
            hx, hy = m["heads"][i]
            sx = m["sd"][s_i]
            edge = ydiff + 0.4 if up else ydiff + PAIR_W - 0.4
            d.box("li", sx - 0.085, min(hy, edge), sx + 0.085, max(hy, edge), "src")
            d.box("li", min(sx, hx) - 0.085, hy - 0.085, max(sx, hx) + 0.085, hy + 0.085, "src")
        # sources and drains outwards to their lines
        sign = 1 if up else -1
        edge = ydiff + PAIR_W if up else ydiff
        line_y = {"src": edge + sign * 0.6, "pn": edge + sign * 1.15, "pp": edge + sign * 1.7}
        for xc, net in zip(m["sd"], sd):
            ym = edge - sign * 0.3
            cut(d, "mcon", xc, ym, net)
            cut(d, "mcon", xc, ym - sign * 0.36, net)
            yl = line_y[net]
            d.vwire("m1", xc, min(ym, yl), max(ym, yl), 0.26, net)
            cut(d, "via1", xc, yl, net)
        for net, yl in line_y.items():
            xs = [xc for xc, s in zip(m["sd"], sd) if s == net]
            out["lines"][(row, net)] = (min(xs), max(xs), yl)
    # gate lines in the channel
    yi, yn = ya0 - 0.95, ya0 - 1.5
    for row in ("upper", "lower"):
        m = out[row]
        for (hx, hy), net in zip(m["heads"], _pair_nets(PAIR_ROWS[row])[1]):
            if net == "src":
                continue
            cut(d, "mcon", hx, hy, net)
            yl = yi if net == "inp" else yn
            d.vwire("m1", hx, min(hy, yl), max(hy, yl), 0.26, net)
            cut(d, "via1", hx, yl, net)
    xs_all = [h[0] for r in ("upper", "lower") for h in out[r]["heads"]]
    out["lines"]["inp"] = (min(xs_all), max(xs_all), yi)
    out["lines"]["inn"] = (min(xs_all), max(xs_all), yn)
    # n-well taps on src at both sides, joined to the outer sources
    x_end = out["upper"]["x2"]
    for tx in (x0, x_end + 0.3):
        tap_strip(d, tx, yb0, tx + 0.29, ya1, "n", "src")
        for m in (out["upper"], out["lower"]):
            sx = m["sd"][0] if tx < xd else m["sd"][-1]
            yc = (m["y1"] + m["y2"]) / 2
            d.box("li", min(sx, tx + 0.145) - 0.085, yc - 0.085, max(sx, tx + 0.145) + 0.085, yc + 0.085, "src")
    d.box("psdm", xd - 0.125, yb0 - 0.125, x_end + 0.125, yb1 + 0.125)
    d.box("psdm", xd - 0.125, ya0 - 0.125, x_end + 0.125, ya1 + 0.125)
    d.box("nwell", x0 - 0.18, yb0 - 0.18, x_end + 0.3 + 0.29 + 0.18, ya1 + 0.18)
    out.update({"x1": x0 - 0.18, "x2": x_end + 0.77, "y1": y0, "y2": ya1 + 1.86, "ya0": ya0, "yb1": yb1})
    return out


# Trim DAC steering cells

STEER_PITCH = 2.65
# (input, source, side its unit current goes to when the input is 1, the other side)
STEER_CELLS = [("t0", "s0", "pn", "pp"), ("t1", "s1", "pn", "pp"), ("t2", "s2", "pn", "pp"),
               ("t3", "s3", "pn", "pp"), ("t4", "s4", "pn", "pp"), ("half", "sh", "pp", "pn")]
STEER_TRACKS = ["pp", "pn", "s0", "s1", "s2", "s3", "s4", "sh", "vdd"]


def steer_row(d, x0, y0):
    """Six steering cells side by side: an inverter under the two switches it drives.

    The input's poly runs up from the inverter into the off switch's gate; the inverter's output
    reaches the on switch's gate in li. Inputs leave downwards on met1; the switches' three
    diffusions go up to met2 tracks at the positions returned.
    """
    out = {"inputs": [], "stubs": []}
    x_end = x0 + len(STEER_CELLS) * STEER_PITCH
    track_y = {net: y0 + 5.05 + i * TRACK_PITCH for i, net in enumerate(STEER_TRACKS)}
    for k, (on, src, on_side, off_side) in enumerate(STEER_CELLS):
        cx = x0 + k * STEER_PITCH
        onb = "onb%d" % k
        p1 = mos(d, cx + 0.3, y0 + 3.3, "p", 1.0, 0.5, [on_side, src, off_side], [onb, on], heads=["b", None])
        p2 = mos(d, cx + 1.265, y0 + 1.95, "p", 0.84, 0.15, [onb, "vdd"], [on], heads=[None])
        n1 = mos(d, cx + 1.265, y0 + 0.8, "n", 0.42, 0.15, [onb, "vss"], [on], heads=["t"], head_dx=[0.15])
        gx = p2["g"][0]
        # input poly: inverter gate up into the off switch's gate
        d.box("poly", gx - 0.075, y0 + 1.585, gx + 0.075, y0 + 1.82, on)
        d.box("poly", gx - 0.075, y0 + 2.9, gx + 0.075, y0 + 3.17, on)
        # inverter output to both drains and the on switch's gate
        xo = p2["sd"][0]
        d.box("li", xo - 0.085, y0 + 1.0, xo + 0.085, y0 + 3.02, onb)
        hx, hy = p1["heads"][0]
        d.box("li", hx - 0.085, hy - 0.085, xo + 0.085, y0 + 3.02, onb)
        # supplies: vss down to the tap rail, vdd across to an n-tap
        xs = n1["sd"][1]
        d.box("li", xs - 0.085, y0 + 0.2, xs + 0.085, y0 + 1.0, "vss")
        tx = cx + 2.3
        tap_strip(d, tx, y0 + 1.95, tx + 0.29, y0 + 2.79, "n", "vdd")
        xv = p2["sd"][1]
        d.box("li", xv - 0.085, y0 + 2.2, tx + 0.2, y0 + 2.54, "vdd")
        cut(d, "mcon", tx + 0.145, y0 + 2.6, "vdd")
        d.vwire("m1", tx + 0.145, y0 + 2.6, track_y["vdd"], 0.17, "vdd")
        cut(d, "via1", tx + 0.145, track_y["vdd"], "vdd")
        out["stubs"].append(("vdd", tx + 0.145))
        # input on met1
        ix, iy = n1["heads"][0]
        cut(d, "mcon", ix, iy, on)
        out["inputs"].append((on, ix, iy))
        # switch diffusions up to the tracks
        for xc, net in zip(p1["sd"], [on_side, src, off_side]):
            ym = y0 + 4.3 - 0.3
            cut(d, "mcon", xc, ym, net)
            d.vwire("m1", xc, ym, track_y[net], 0.26, net)
            cut(d, "via1", xc, track_y[net], net)
            out["stubs"].append((net, xc))
        # implants
        d.box("psdm", cx + 0.175, y0 + 3.175, cx + 2.295, y0 + 4.425)
        d.box("psdm", cx + 1.14, y0 + 1.825, cx + 2.24, y0 + 3.175)
        d.box("nsdm", cx + 2.24, y0 + 1.825, cx + 2.715, y0 + 2.915)
    tap_strip(d, x0, y0 + 0.1, x_end, y0 + 0.39, "p", "vss")
    d.box("nsdm", x0, y0 + 0.675, x_end, y0 + 1.345)
    out.update({"x_end": x_end, "tracks": track_y, "nwell_y": y0 + 1.6, "top": track_y[STEER_TRACKS[-1]] + 0.16})
    return out






def preamp(d, x0, y0, riser_x, lane_x):
    """Loads and bleeders, the input pair and the cascoded tail inside one p-tap ring on vss.

    x0, y0 is the ring's lower left corner. The pp and pn lines run out to the right, inp and inn
    to the left, and the bias gates come up to met1 pads for the straps. Returns those places.
    """
    out = {}
    xin = x0 + 0.79
    # loads (diodes, W 2 L 8) and bleeders (L 2), one chain each with the sources in the middle
    ll = mos(d, xin, y0 + 1.0, "n", 2.0, 8.0, ["pp", "vss", "pn"], ["pp", "pn"], heads=["b", "b"],
             head_dx=[-3.55, 3.55])
    xb = ll["sd"][1] - 2.435 - 0.145
    bl = mos(d, xb, y0 + 3.9, "n", 1.5, 2.0, ["pp", "vss", "pn"], ["vbn", "vbn"], heads=["b", "b"])
    d.box("nsdm", xin - 0.125, y0 + 0.875, ll["x2"] + 0.125, y0 + 3.125)
    d.box("nsdm", xb - 0.125, y0 + 3.775, bl["x2"] + 0.125, y0 + 5.525)
    for (hx, hy), sx, net in zip(ll["heads"], (ll["sd"][0], ll["sd"][2]), ("pp", "pn")):
        d.box("li", sx - 0.085, hy - 0.085, sx + 0.085, y0 + 1.3, net)
        d.box("li", min(sx, hx) - 0.085, hy - 0.085, max(sx, hx) + 0.085, hy + 0.085, net)
    xv = ll["sd"][1]
    d.box("li", xv - 0.085, y0 + 0.1, xv + 0.085, y0 + 4.3, "vss")
    for hx, hy in bl["heads"]:
        cut(d, "mcon", hx, hy, "vbn", horizontal=True)
    hy = bl["heads"][0][1]
    d.hwire("m1", bl["heads"][0][0], bl["heads"][1][0], hy, 0.29, "vbn")
    xm = (bl["heads"][0][0] + bl["heads"][1][0]) / 2
    cut(d, "via1", xm, hy, "vbn")
    out["vbn"] = (xm, hy)
    # input pair
    pb = pair_block(d, xin + 0.18, y0 + 4.6)
    out["pair"] = pb
    # loads and bleeders up to the pair's lower pp and pn lines
    lines = pb["lines"]
    ypp, ypn = lines[("lower", "pp")][2], lines[("lower", "pn")][2]
    for xs, net, yl in ((ll["sd"][0], "pp", ypp), (ll["sd"][2], "pn", ypn)):
        cut(d, "mcon", xs, y0 + 1.5, net)
        stub(d, xs, y0 + 1.5, yl, net)
    d.box("li", bl["sd"][2] - 0.085, y0 + 5.0, bl["sd"][2] + 0.085, y0 + 5.5, "pn")
    for xs, net, yl in ((bl["sd"][0], "pp", ypp), (bl["sd"][2], "pn", ypn)):
        cut(d, "mcon", xs, yl, net)
        cut(d, "via1", xs, yl, net)
        d.stubs.append((xs, yl, net))
    # the pair's lines: pp and pn out to the risers, inp and inn to the lane
    for key, (xa, xb, yl) in lines.items():
        net = key[1] if isinstance(key, tuple) else key
        xs_on = [x for (x, yy, nn) in d.stubs if nn == net and abs(yy - yl) < 1e-6]
        lo, hi = min([xa] + xs_on), max([xb] + xs_on)
        if net in riser_x:
            hi = riser_x[net]
            cut(d, "via1", hi, yl, net)
        if net in lane_x:
            lo = lane_x[net]
            cut(d, "via1", lo, yl, net)
        d.hwire("m2", lo - 0.16, hi + 0.16, yl, 0.32, net)
    # tail and cascode in their own n-well on vdd: vdd at both ends, src in the middle over the
    # pair's fifth upper source, so its stub meets that one's
    yt = pb["y2"] + 0.15
    src_x = pb["upper"]["sd"][5]
    xt = src_x - 2.225
    tl = mos(d, xt, yt, "p", TAIL_W, [TAIL_L, CASC_L, CASC_L, TAIL_L], ["vdd", "tail", "src", "tail", "vdd"],
             ["vbp", "vbpc", "vbpc", "vbp"], heads=["t", "t", "t", "t"])
    d.box("psdm", xt - 0.125, yt - 0.125, tl["x2"] + 0.125, yt + TAIL_W + 0.125)
    g = tl["heads"]
    d.box("poly", g[1][0] - 0.25, g[1][1] - 0.165, g[2][0] + 0.25, g[1][1] + 0.165, "vbpc")
    d.box("li", g[1][0], g[1][1] - 0.085, g[2][0], g[1][1] + 0.085, "vbpc")
    cut(d, "mcon", (g[1][0] + g[2][0]) / 2, g[1][1], "vbpc", horizontal=True)
    cut(d, "via1", (g[1][0] + g[2][0]) / 2, g[1][1], "vbpc")
    out["vbpc"] = ((g[1][0] + g[2][0]) / 2, g[1][1])
    yc = g[0][1] + 0.75
    for hx, hy in (g[0], g[3]):
        d.box("li", hx - 0.085, hy, hx + 0.085, yc + 0.085, "vbp")
        cut(d, "mcon", hx, yc, "vbp", horizontal=True)
    d.hwire("m1", g[0][0], g[3][0], yc, 0.29, "vbp")
    cut(d, "via1", g[0][0], yc, "vbp")
    out["vbp"] = (g[0][0], yc)
    # tail nodes joined in met1 over the source, the source down to the pair's src line
    yj = yt + 1.0
    for i in (1, 3):
        cut(d, "mcon", tl["sd"][i], yj, "tail")
    d.hwire("m1", tl["sd"][1], tl["sd"][3], yj, 0.23, "tail")
    src_line = pb["lines"][("upper", "src")]
    cut(d, "mcon", src_x, yt + 0.3, "src")
    d.vwire("m1", src_x, src_line[2], yt + 0.3, 0.26, "src")
    # n-taps at both ends, on the vdd diffusions
    txs = (xt - 0.6, tl["x2"] + 0.31)
    for tx, i in zip(txs, (0, 4)):
        tap_strip(d, tx, yt, tx + 0.29, yt + TAIL_W, "n", "vdd")
        xs = tl["sd"][i]
        d.box("li", min(xs, tx + 0.145) - 0.085, yt + 2.4, max(xs, tx + 0.145) + 0.085, yt + 2.74, "vdd")
    for tx in txs:
        mcon_column(d, tx + 0.145, yt + 0.5, yt + 4.5, "vdd")
    d.hwire("m1", txs[0] + 0.145, txs[1] + 0.145, yt + 4.0, 0.23, "vdd")
    cut(d, "via1", txs[1] + 0.145, yt + 2.5, "vdd")
    out["vdd"] = (txs[1] + 0.145, yt + 2.5)
    d.box("nwell", txs[0] - 0.18, yt - 0.18, txs[1] + 0.29 + 0.18, g[0][1] + 0.9)
    top = g[0][1] + 1.4
    out["tail_top"] = top
    x2 = pb["x2"] + 0.13 + 0.29
    ring(d, x0, y0, x2, top, "vss")
    for xm in (x0 + 0.145, x2 - 0.145):
        for ym in spread(y0 + 0.4, top - 0.4, pitch=3.0, margin=0.0):
            d.centred("mcon", xm, ym, 0.17, 0.17)
        d.vwire("m1", xm, y0 + 0.2, top - 0.2, 0.23, "vss")
    cut(d, "via1", x2 - 0.145, y0 + 1.0, "vss")
    out["vss"] = (x2 - 0.145, y0 + 1.0)
    out.update({"x2": x2, "y2": top})
    return out




def cmos_cell(d, x, y, cols, n_sd, p_sd, wn, wp, l=0.15, sd=0.65, gap=0.9, implants=True):
    """An n row under a p row, one gate column each; y is the n row's top, the p row starts gap above.

    cols holds (n gate, p gate) nets: a column with one net is one poly line contacted in the gap,
    one with two nets is two gates contacted below the n row and above the p row.
    """
    shared = [a == b for a, b in cols]
    mn = mos(d, x, y - wn, "n", wn, l, n_sd, [a for a, _ in cols], heads=[None if s else "b" for s in shared], sd_width=sd)
    mp = mos(d, x, y + gap, "p", wp, l, p_sd, [b for _, b in cols], heads=[None if s else "t" for s in shared], sd_width=sd)
    contacts = []
    yc = y + gap / 2
    for i, s in enumerate(shared):
        gx = mn["g"][i]
        if s:
            net = cols[i][0]
            d.box("poly", gx - l / 2, y, gx + l / 2, y + gap, net)
            d.box("poly", gx - 0.165, yc - 0.165, gx + 0.165, yc + 0.165, net)
            d.centred("licon", gx, yc, LICON, LICON)
            d.centred("npc", gx, yc, 0.37, 0.37)
            d.centred("li", gx, yc, 0.17, 0.37, net)
            contacts.append((gx, yc))
        else:
            contacts.append((mn["heads"][i], mp["heads"][i]))
    if implants:
        d.box("nsdm", x - 0.125, y - wn - 0.125, mn["x2"] + 0.125, y + 0.125)
        d.box("psdm", x - 0.125, y + gap - 0.125, mp["x2"] + 0.125, y + gap + wp + 0.125)
    return {"n": mn, "p": mp, "g": contacts, "x2": mn["x2"]}


# Latch

LATCH_NTOP = 9.3    # the n rows of the latch row end here, over its vss rail
LATCH_GAP = 0.9     # and its p rows start this much higher


def strongarm(d, xc, yb):
    """The StrongARM, mirror-symmetric about xc: tail, input pair and cross-coupled pair from the vss
    rail up, then the cross-coupled p pair and the precharge switches in the n-well.

    The left inverter's gate (rb) and the right one's (ra) are contacted at two heights in the gap
    between the n and p devices: ra crosses in met1, rb in li. dp and dn rise to the precharge
    switches in met2. Returns the places that the latch row connects.
    """
    out = {}
    # tail, two fingers of 2 um, gates joined under it
    t = mos(d, xc - 0.75, yb + 1.0, "n", 2.0, 0.15, ["vss", "tl", "vss"], ["clkl", "clkl"], heads=[None, None],
            sd_width=0.4)
    hy = yb + 1.0 - HEAD_GAP - 0.085
    for gx in t["g"]:
        d.box("poly", gx - 0.075, hy, gx + 0.075, yb + 1.0, "clkl")
    d.box("poly", xc - 0.35, hy - 0.165, xc + 0.35, hy + 0.165, "clkl")
    d.centred("licon", xc, hy, LICON, LICON)
    d.centred("npc", xc, hy, 0.37, 0.37)
    d.centred("li", xc, hy, 0.37, 0.17, "clkl")
    cut(d, "mcon", xc, hy, "clkl", horizontal=True)
    out["clkl_low"] = (xc, hy)
    for xs in (t["sd"][0], t["sd"][2]):
        d.box("li", xs - 0.085, yb + 0.1, xs + 0.085, yb + 1.2, "vss")
    # input pair, gates contacted below it
    p = mos(d, xc - 1.1, yb + 3.9, "n", 4.0, 0.5, ["dp", "tl", "dn"], ["pp", "pn"], heads=["b", "b"],
            head_dx=[-0.1, 0.1], sd_width=0.4)
    d.box("li", xc - 0.085, yb + 2.8, xc + 0.085, yb + 4.1, "tl")
    (ppx, ppy), (pnx, pny) = p["heads"]
    cut(d, "mcon", ppx, ppy, "pp")
    d.vwire("m1", ppx, yb + 2.5, ppy, 0.26, "pp")
    cut(d, "via1", ppx, yb + 2.5, "pp")
    cut(d, "mcon", pnx, pny, "pn")
    cut(d, "via1", pnx, pny, "pn")
    out["pp"] = (ppx, yb + 2.5)
    out["pn"] = (pnx, pny)
    # cross-coupled n pair over the input pair's drains
    mos(d, xc - 2.0, yb + 8.3, "n", 1.0, 0.5, ["ra", "dp"], ["rb"], heads=[None], sd_width=0.4)
    mos(d, xc + 0.7, yb + 8.3, "n", 1.0, 0.5, ["dn", "rb"], ["ra"], heads=[None], sd_width=0.4)
    for xs, net in ((xc - 0.9, "dp"), (xc + 0.9, "dn")):
        d.box("li", xs - 0.085, yb + 7.6, xs + 0.085, yb + 8.6, net)
    d.box("nsdm", xc - 2.125, yb + 0.875, xc + 2.125, yb + 9.425)
    # cross-coupled p pair
    mos(d, xc - 2.0, yb + 10.9, "p", 1.0, 0.5, ["ra", "vdd"], ["rb"], heads=[None], sd_width=0.4)
    mos(d, xc + 0.7, yb + 10.9, "p", 1.0, 0.5, ["vdd", "rb"], ["ra"], heads=[None], sd_width=0.4)
    ylo, yhi = yb + 9.575, yb + 10.58
    for gx, yc, net in ((xc - 1.35, yhi, "rb"), (xc + 1.35, ylo, "ra")):
        d.box("poly", gx - 0.25, yb + 9.3, gx + 0.25, yb + 10.9, net)
        d.centred("licon", gx, yc, LICON, LICON)
        d.centred("npc", gx, yc, 0.37, 0.37)
        d.centred("li", gx, yc, 0.37, 0.17, net)
    for xs, net in ((xc - 1.8, "ra"), (xc + 1.8, "rb")):
        d.box("li", xs - 0.085, yb + 9.0, xs + 0.085, yb + 12.9, net)
    cut(d, "mcon", xc - 1.8, ylo, "ra", horizontal=True)
    cut(d, "mcon", xc + 1.35, ylo, "ra", horizontal=True)
    d.hwire("m1", xc - 1.8, xc + 1.35, ylo, 0.23, "ra")
    d.box("li", xc - 1.35 - 0.185, yhi - 0.085, xc + 1.8, yhi + 0.085, "rb")
    out["ra"] = (xc - 1.8, ylo)
    out["rb"] = (xc + 1.8, yhi)
    y5 = yb + 12.45
    # precharge switches
    pl = mos(d, xc - 2.0, y5, "p", 0.84, 0.15, ["ra", "vdd", "dp"], ["clkl", "clkl"], heads=["t", "t"], sd_width=0.4)
    mos(d, xc + 0.5, y5, "p", 0.84, 0.15, ["dn", "vdd", "rb"], ["clkl", "clkl"], heads=["t", "t"], sd_width=0.4)
    hy = pl["heads"][0][1]
    d.box("poly", xc - 1.69, hy - 0.165, xc + 1.69, hy + 0.165, "clkl")
    d.box("li", xc - 1.61, hy - 0.085, xc + 1.61, hy + 0.085, "clkl")
    d.box("npc", xc - 1.71, hy - 0.185, xc + 1.71, hy + 0.185)
    cut(d, "mcon", xc, hy, "clkl", horizontal=True)
    out["clkl_high"] = (xc, hy)
    d.box("psdm", xc - 2.125, yb + 10.775, xc + 2.125, y5 + 0.965)
    # dp and dn up to the precharge switches in met2
    for x_low, x_high, net in ((xc - 0.9, xc - 0.7, "dp"), (xc + 0.9, xc + 0.7, "dn")):
        cut(d, "mcon", x_low, yb + 8.8, net)
        cut(d, "via1", x_low, yb + 8.8, net)
        path(d, "m2", [(x_low, yb + 8.8), (x_low, y5 + 0.42), (x_high, y5 + 0.42)], 0.32, net)
        cut(d, "via1", x_high, y5 + 0.42, net)
        cut(d, "mcon", x_high, y5 + 0.42, net)
    # vdd: the cross pair's sources over to the precharge sources, which rise to the rail in met1
    for xa, xb in ((xc - 0.9, xc - 1.25), (xc + 0.9, xc + 1.25)):
        d.box("li", min(xa, xb) - 0.085, yb + 11.8, max(xa, xb) + 0.085, y5 - 0.265, "vdd")
        d.box("li", xb - 0.085, y5 - 0.435, xb + 0.085, y5 + 0.3, "vdd")
        cut(d, "mcon", xb, y5 + 0.42, "vdd")
        out.setdefault("vdd", []).append(xb)
    return out




def latch_row(d, x0, x1, yb, xc):
    """The cal buffers, the input switches, the StrongARM with its two buffers, the NOR SR latch
    and the output inverter, in one row over a vss rail at yb (the preamp ring's top side) and
    under a vdd rail. Small cells take their inputs in the gap between their n and p rows and
    reach met2 tracks below the n rows through met1 stubs. Returns the pins for the slice.
    """
    out = {}
    yn = yb + LATCH_NTOP
    yg = yn + LATCH_GAP / 2
    ydn = yn - 0.21            # mcon height on a 0.42 um n row
    sa = strongarm(d, xc, yb)
    out["sa"] = sa
    t = {"sb": yb + 1.6, "sa": yb + 2.3, "q": yb + 3.0, "qb": yb + 3.7, "calt": yb + 5.1, "calb": yb + 5.8,
         "inp": yb + 6.5, "inn": yb + 7.2}
    up = {"calb": yn + 3.0, "calt": yn + 3.6}
    xs = {}

    def cell(name, x, cols, n_sd, p_sd, wn=0.42, wp=0.84):
        c = cmos_cell(d, x, yn, cols, n_sd, p_sd, wn, wp, implants=False)
        xs[name] = c
        # supplies: n-row sources down to the rail, p-row sources up to the vdd rail
        for xsd, net in zip(c["n"]["sd"], n_sd):
            if net == "vss":
                d.box("li", xsd - 0.085, yb + 0.1, xsd + 0.085, yn - 0.1, "vss")
        for xsd, net in zip(c["p"]["sd"], p_sd):
            if net == "vdd":
                d.box("li", xsd - 0.085, yn + LATCH_GAP + 0.1, xsd + 0.085, yb + 14.3, "vdd")
        # outputs: n and p drains joined through the gap
        for i, (a, b) in enumerate(zip(n_sd, p_sd)):
            if a == b and a not in ("vss", "vdd"):
                xsd = c["n"]["sd"][i]
                d.box("li", xsd - 0.085, yn - 0.2, xsd + 0.085, yn + LATCH_GAP + 0.2, a)
        return c

    def n_out(c, i, net, y_track):
        x = c["n"]["sd"][i]
        cut(d, "mcon", x, ydn, net)
        stub(d, x, ydn, y_track, net)

    def g_in(c, i, net, y_track):
        x = c["g"][i][0]
        cut(d, "mcon", x, yg, net)
        stub(d, x, yg, y_track, net)

    # buffers either side of the StrongARM, mirrored
    rb_x = xc + 2.4
    cr = cell("bufb", rb_x, [("rb", "rb")], ["vss", "sb"], ["vdd", "sb"])
    cl = cell("bufa", xc - 2.4 - 1.45, [("ra", "ra")], ["sa", "vss"], ["sa", "vdd"])
    gx = cr["g"][0][0]
    cut(d, "mcon", sa["rb"][0], yg, "rb")
    cut(d, "mcon", gx, yg, "rb")
    d.hwire("m1", sa["rb"][0], gx, yg, 0.23, "rb")
    gx = cl["g"][0][0]
    cut(d, "mcon", gx, yg, "ra")
    path(d, "m1", [(sa["ra"][0], sa["ra"][1]), (gx, sa["ra"][1]), (gx, yg)], 0.23, "ra")
    n_out(cr, 1, "sb", t["sb"])
    n_out(cl, 0, "sa", t["sa"])
    # NOR SR latch and output inverter to the left
    xq = cl["x2"] - 1.45 - 0.5 - 2.25
    nqb = cell("norqb", xq, [("sa", "sa"), ("q", "q")], ["qb", "vss", "qb"], ["qb", "nqb", "vdd"])
    xq2 = xq - 0.5 - 2.25
    nq = cell("norq", xq2, [("sb", "sb"), ("qb", "qb")], ["q", "vss", "q"], ["q", "nq", "vdd"])
    xo = xq2 - 0.5 - 1.45
    oi = cell("outinv", xo, [("qb", "qb")], ["out", "vss"], ["out", "vdd"], wn=1.0, wp=2.0)
    g_in(nqb, 0, "sa", t["sa"])
    g_in(nqb, 1, "q", t["q"])
    n_out(nqb, 0, "qb", t["qb"])
    n_out(nqb, 2, "qb", t["qb"])
    g_in(nq, 0, "sb", t["sb"])
    g_in(nq, 1, "qb", t["qb"])
    n_out(nq, 0, "q", t["q"])
    n_out(nq, 2, "q", t["q"])
    g_in(oi, 0, "qb", t["qb"])
    xout = oi["p"]["sd"][0]
    for ym in spread(yn + LATCH_GAP + 0.2, yn + LATCH_GAP + 1.8, pitch=0.36, margin=0.0):
        d.centred("mcon", xout, ym, 0.17, 0.17)
    d.vwire("m1", xout, yn + LATCH_GAP + 0.1, yb + 15.2, 0.23, "out")
    out["out"] = (xout, yb + 15.2)
    # cal buffers and input switches at the left
    cc = cell("cal", x0, [("cal", "cal"), ("calb", "calb")], ["calb", "vss", "calt"], ["calb", "vdd", "calt"])
    xsw = cc["x2"] + 0.5
    sw = cmos_cell(d, xsw, yn, [("calb", "calt"), ("calt", "calb")], ["tap", "inp", "vcal"], ["tap", "inp", "vcal"], 1.0, 1.0,
                   implants=False)
    xr = sw["x2"] + 0.5
    sr = cmos_cell(d, xr, yn, [("vdd", "vss")], ["vref", "inn"], ["vref", "inn"], 1.0, 1.0, implants=False)
    if sr["x2"] + 0.5 > xo:
        raise ValueError("the latch row is too narrow for its cells")
    # implants of the small cells, one strip each for the n rows and the p rows
    d.box("nsdm", x0 - 0.125, yn - 1.125, xc - 2.125, yn + 0.125)
    d.box("nsdm", xc + 2.125, yn - 1.125, x1, yn + 0.125)
    d.box("psdm", x0 - 0.125, yn + LATCH_GAP - 0.125, xc - 2.125, yn + LATCH_GAP + 2.125)
    d.box("psdm", xc + 2.125, yn + LATCH_GAP - 0.125, x1, yn + LATCH_GAP + 2.125)
    for c, nets in ((sw, ["tap", "inp", "vcal"]), (sr, ["vref", "inn"])):
        for xsd, net in zip(c["n"]["sd"], nets):
            d.box("li", xsd - 0.085, yn - 0.2, xsd + 0.085, yn + LATCH_GAP + 0.2, net)
    # cal buffer: cal in from below, calb back to the second gate and out both ways
    g_in(cc, 0, "cal", yb + 2.2)
    out["cal"] = (cc["g"][0][0], yb + 2.2)
    n_out(cc, 0, "calb", t["calb"])
    g_in(cc, 1, "calb", t["calb"])
    n_out(cc, 2, "calt", t["calt"])
    for i, net in ((0, "calb"), (2, "calt")):
        x = cc["p"]["sd"][i]
        cut(d, "mcon", x, yn + LATCH_GAP + 0.63, net)
        stub(d, x, yn + LATCH_GAP + 0.63, up[net], net)
    # switch gates: n heads from the tracks below, p heads from the tracks above
    for i, (gn, gp) in enumerate([("calb", "calt"), ("calt", "calb")]):
        (hx, hy), (px, py) = sw["g"][i]
        cut(d, "mcon", hx, hy, gn)
        stub(d, hx, hy, t[gn], gn)
        cut(d, "mcon", px, py, gp)
        stub(d, px, py, up[gp], gp)
    # switch outputs down to the tracks, inputs to pins
    for c, i, net in ((sw, 1, "inp"), (sr, 1, "inn")):
        x = c["n"]["sd"][i]
        cut(d, "mcon", x, yn - 0.5, net)
        stub(d, x, yn - 0.5, t[net], net)
    out["tap"] = (sw["n"]["sd"][0], yn - 0.5)
    cut(d, "mcon", *out["tap"], "tap")
    for c, i, net, yp in ((sw, 2, "vcal", yb + 4.6), (sr, 0, "vref", yb + 3.8)):
        x = c["n"]["sd"][i]
        cut(d, "mcon", x, yn - 0.5, net)
        d.vwire("m1", x, yp, yn - 0.5, 0.17, net)
        out[net] = (x, yp)
    (hx, hy), (px, py) = sr["g"][0]
    cut(d, "mcon", hx, hy, "vdd")
    out["vdd_gate"] = (hx, hy)
    cut(d, "mcon", px, py, "vss")
    out["vss_gate"] = (px, py)
    # tracks between the stubs that land on them
    for net, y in list(t.items()) + [(n + "_up", y) for n, y in up.items()]:
        name = net.replace("_up", "")
        xs_on = [x for (x, yy, nn) in d.stubs if nn == name and abs(yy - y) < 1e-6]
        if len(xs_on) > 1:
            d.hwire("m2", min(xs_on) - 0.16, max(xs_on) + 0.16, y, 0.32, name)
    out["tracks"] = t
    # rails
    tap_strip(d, x0 - 0.3, yb + 14.1, x1, yb + 14.39, "n", "vdd")
    d.box("nwell", x0 - 0.5, yb + 10.0, x1 + 0.2, yb + 14.57)
    return out



# Slice

PITCH = 26.4              # slice pitch; the slice's left 2.4 um are the ladder's lane
BAR_X = 1.2               # ladder bar centre in the lane
BAR_Y = 9.5               # lower end of a bar's poly
BAR_W = 1.0
BAR_L = 60.5
SPINE_X = 2.25            # the slice's tap line, met1, from both ends of the bars to the switch
ARRAY_X, ARRAY_Y = 3.7, 10.0
RISER = {"pp": 24.4, "pn": 24.95}
LANE = {"inp": 1.2, "inn": 1.75}
PREAMP_X, PREAMP_Y = 2.7, 74.3
LATCH_XC = 22.05
TAP_LOW = BAR_Y + 1.04                        # centres of the bars' contact heads
TAP_HIGH = BAR_Y + 2 * 2.08 + BAR_L - 1.04


def build_slice(layout):
    """One comparator. Returns its Draw and the places where the core connects it:
    straps[(net, y)] = [x, ...] with a met2 landing at each, ready for a via2 from a met3 strap."""
    d = Draw(layout, "slice")
    straps = {}

    def strap_pin(net, x, y):
        straps.setdefault((net, round(y, 4)), []).append(x)

    # steering cells and their tracks
    st = steer_row(d, ARRAY_X, 0.0)
    for on, ix, iy in st["inputs"]:
        if on == "half":
            d.vwire("m1", ix, 1.1, iy, 0.32, on)
            cut(d, "via1", ix, 1.1, on)
            strap_pin("half", ix, 1.1)
        else:
            d.vwire("m1", ix, 0.0, iy, 0.17, on)
    d.stubs.clear()
    cut(d, "mcon", ARRAY_X + 0.6, 0.245, "vss")
    cut(d, "via1", ARRAY_X + 0.6, 0.25, "vss")
    strap_pin("vss", ARRAY_X + 0.6, 0.25)
    # trim array, its buses down to the steering tracks, and the vdd and vbt buses
    ta = trim_array(d, ARRAY_X, ARRAY_Y)
    d.vwire("m1", ta["vdd_x"], st["tracks"]["vdd"] - 0.16, ARRAY_Y, 0.23, "vdd")
    for net, y in st["tracks"].items():
        xs = [x for n, x in st["stubs"] if n == net]
        if net in ta["bus_x"]:
            xe = ta["bus_x"][net]
            cut(d, "via1", xe, y, net)
        elif net in RISER:
            xe = RISER[net]
            cut(d, "via1", xe, y, net)
        else:
            xe = ta["vdd_x"]
            cut(d, "via1", xe, y, net)
        d.hwire("m2", min(xs + [xe]) - 0.16, max(xs + [xe]) + 0.16, y, 0.32, net)
    top_track = {}
    for u, nets in ta["tracks"].items():
        k, upper = divmod(u, 2)
        yk = ARRAY_Y + k * PAIR_PITCH
        for j, net in enumerate(nets):
            yt = (yk + PAIR_H - SD - TRACK0 - j * TRACK_PITCH) if upper else (yk + SD + TRACK0 + j * TRACK_PITCH)
            top_track[net] = max(top_track.get(net, 0), yt)
    for net, xb in ta["bus_x"].items():
        d.vwire("m1", xb, st["tracks"][net] - 0.16, top_track[net] + 0.16, 0.26, net)
    cut(d, "via1", ta["vbt_x"], 12.5, "vbt")
    strap_pin("vbt", ta["vbt_x"], 12.5)
    cut(d, "via1", ta["vdd_x"], 13.3, "vdd")
    strap_pin("vdd", ta["vdd_x"], 13.3)
    d.box("nwell", ARRAY_X - 1.23, st["nwell_y"], ta["right"] + 1.25, ta["top"] + 0.4)
    # preamp output capacitors over the top of the array, plates on a vss strap
    cx1, cx2 = 11.8, 20.8
    caps = {"pp": 50.6, "pn": 61.2}
    for net, yc in caps.items():
        mim(d, cx1, yc, 9.0, 9.0, net, "vss")
        ym = yc + 4.5
        d.hwire("m4", cx2 - 1.0, RISER[net] + 0.25, ym, 1.0, net)
        cut(d, "via3", RISER[net], ym, net)
        cut(d, "via2", RISER[net], ym, net)
        cut(d, "via1", RISER[net], ym, net)
    d.box("m3", cx1 - 0.2, caps["pp"] + 9.2, cx1 + 0.6, caps["pn"], "vss")
    d.box("m3", cx1 - 0.2, 48.95, cx1 + 0.6, caps["pp"], "vss")
    straps[("vss", 48.95)] = []
    # preamp
    pa = preamp(d, PREAMP_X, PREAMP_Y, RISER, LANE)
    for net in ("vbn", "vbpc", "vbp", "vdd", "vss"):
        strap_pin(net, *pa[net])
    # latch row on the ring's top side
    yb = pa["y2"] - 0.29
    x1 = PITCH - 0.3
    tap_strip(d, pa["x2"], yb, x1, yb + 0.29, "p", "vss")
    lr = latch_row(d, 3.0, x1, yb, LATCH_XC)
    sa = lr["sa"]
    for net in ("pp", "pn"):
        x, y = sa[net]
        d.hwire("m2", x - 0.16, RISER[net] + 0.16, y, 0.32, net)
        cut(d, "via1", RISER[net], y, net)
    for net, xr in RISER.items():
        d.vwire("m1", xr, st["tracks"][net] - 0.16, sa[net][1] + 0.16, 0.26, net)
    # inp and inn down the lane to the pair
    for net, xl in LANE.items():
        y_hi = lr["tracks"][net]
        y_lo = pa["pair"]["lines"][net][2]
        d.vwire("m1", xl, y_lo, y_hi, 0.26, net)
        cut(d, "via1", xl, y_hi, net)
        xs_on = [x for (x, yy, nn) in d.stubs if nn == net and abs(yy - y_hi) < 1e-6]
        d.hwire("m2", xl - 0.16, max(xs_on) + 0.16, y_hi, 0.32, net)
    # the spine: tap from both ends of the bars up to the switch
    tx, ty = lr["tap"]
    y_turn = ty
    d.vwire("m1", SPINE_X, TAP_LOW - 0.2, y_turn, 0.26, "tap")
    for y in (TAP_LOW, TAP_HIGH):
        cut(d, "via1", SPINE_X, y, "tap")
    cut(d, "via1", SPINE_X, y_turn, "tap")
    d.hwire("m2", SPINE_X - 0.16, tx + 0.16, y_turn, 0.32, "tap")
    cut(d, "via1", tx, y_turn, "tap")
    # latch row pins
    # the StrongARM's two clkl contacts joined on met4, so that one clkl strap runs between
    # supply straps, away from the bias and reference straps
    (x, y_low), (_, y_high) = sa["clkl_low"], sa["clkl_high"]
    for y in (y_low, y_high):
        for kind in ("via1", "via2"):
            cut(d, kind, x, y, "clkl")
        cut(d, "via3", x, y, "clkl", upper=False)
    d.vwire("m4", x, y_low - 0.2, y_high + 0.2, 0.4, "clkl")
    strap_pin("clkl", x, y_high)
    x, y = lr["cal"]
    strap_pin("cal", x, y)
    for net in ("vcal", "vref"):
        x, y = lr[net]
        cut(d, "via1", x, y, net)
        strap_pin(net, x, y)
    x, y = lr["vdd_gate"]
    y_pin = yb + 3.0
    d.vwire("m1", x, y_pin, y, 0.17, "vdd")
    cut(d, "via1", x, y_pin, "vdd")
    strap_pin("vdd", x, y_pin)
    x, y = lr["vss_gate"]
    y_pin = yb + 13.0
    d.vwire("m1", x, y, y_pin, 0.17, "vss")
    cut(d, "via1", x, y_pin, "vss")
    strap_pin("vss", x, y_pin)
    # supply pins on the latch row's rails
    for x in sa["vdd"]:
        d.vwire("m1", x, yb + 12.45 + 0.42, yb + 14.3, 0.23, "vdd")
    for x in (sa["vdd"][0], sa["vdd"][1]):
        cut(d, "mcon", x, yb + 14.245, "vdd")
        cut(d, "via1", x, yb + 14.3, "vdd")
        strap_pin("vdd", x, yb + 14.3)
    cut(d, "mcon", 3.35, yb + 0.145, "vss")
    d.vwire("m1", 3.35, yb + 0.145, yb + 1.4, 0.23, "vss")
    cut(d, "via1", 3.35, yb + 1.4, "vss")
    strap_pin("vss", 3.35, yb + 1.4)
    out = {"straps": straps, "trims": [(on, ix) for on, ix, iy in st["inputs"] if on != "half"],
           "out": lr["out"], "height": yb + 15.2, "spine": SPINE_X, "caps": caps}
    return d, out


# Clock driver

def clock_driver(d, x0, yb):
    """Three inverters, clk to clkb to clkd to clkl, as cells/core.sp sizes them, between the latch
    rows' rails at yb (vss) and yb + 14.1 (vdd). Returns clk's pin and clkl's last output strip."""
    yn = yb + LATCH_NTOP
    yg = yn + LATCH_GAP / 2
    stages = [("clk", "clkb", 1, 1.0, 2.0), ("clkb", "clkd", 3, 1.0, 2.0), ("clkd", "clkl", 6, 1.5, 3.0)]
    x = x0
    cells = []
    for inp, outp, nf, wn, wp in stages:
        n_sd = [outp if (nf - i) % 2 == 0 else "vss" for i in range(nf + 1)]
        p_sd = [outp if (nf - i) % 2 == 0 else "vdd" for i in range(nf + 1)]
        c = cmos_cell(d, x, yn, [(inp, inp)] * nf, n_sd, p_sd, wn, wp)
        cells.append((c, inp, outp, n_sd))
        for xs, net in zip(c["n"]["sd"], n_sd):
            if net == "vss":
                d.box("li", xs - 0.085, yb + 0.1, xs + 0.085, yn - 0.1, "vss")
            else:
                d.box("li", xs - 0.085, yn - 0.2, xs + 0.085, yn + LATCH_GAP + 0.2, outp)
        for xs, net in zip(c["p"]["sd"], p_sd):
            if net == "vdd":
                d.box("li", xs - 0.085, yn + LATCH_GAP + 0.1, xs + 0.085, yb + 14.3, "vdd")
        # gates joined in met1 through the gap
        for gx, gy in c["g"]:
            cut(d, "mcon", gx, gy, inp)
        if nf > 1:
            d.hwire("m1", c["g"][0][0], c["g"][-1][0], yg, 0.23, inp)
        # outputs joined in met1 over the p row
        yo = yn + LATCH_GAP + wp - 0.3
        outs = [xs for xs, net in zip(c["p"]["sd"], p_sd) if net == outp]
        for xs in outs:
            cut(d, "mcon", xs, yo, outp)
        c["yo"] = yo
        c["outs"] = outs
        if len(outs) > 1:
            d.hwire("m1", outs[0], outs[-1], yo, 0.23, outp)
        x = c["x2"] + 0.6
    # each stage's last output strip straight across the gap to the next stage's gates
    for k, (c, _, outp, _) in enumerate(cells):
        xs = c["outs"][-1]
        cut(d, "mcon", xs, yg, outp)
        if k + 1 < len(cells):
            d.hwire("m1", xs, cells[k + 1][0]["g"][0][0], yg, 0.23, outp)
    d.box("nsdm", x0 - 0.125, yn - 1.625, x - 0.475, yn + 0.125)
    d.box("psdm", x0 - 0.125, yn + LATCH_GAP - 0.125, x - 0.475, yn + LATCH_GAP + 3.125)
    tap_strip(d, x0 - 0.5, yb, x, yb + 0.29, "p", "vss")
    tap_strip(d, x0 - 0.5, yb + 14.1, x, yb + 14.39, "n", "vdd")
    d.box("nwell", x0 - 0.7, yb + 10.0, x + 0.2, yb + 14.57)
    g = cells[0][0]["g"][0]
    return {"clk": g, "x2": x, "out": (cells[-1][0]["outs"][-1], yg)}


# Core

SUPPLIES = ("vdd", "vss")
# what cells/core.sp ties each dummy slice input to
DUMMY_TIE = {"vbp": "vdd", "vbpc": "vdd", "vbt": "vdd", "vbn": "vss", "half": "vss", "cal": "vss",
             "vcal": "vss", "vref": "vss", "clkl": "vss"}
STRAP_W = 0.3
SUPPLY_SPINE = {"vdd": 0.6, "vss": 1.4}    # met4 lines joining the supply straps at the left end
LADDER_RETURN_X = 2.5
NCOL = 17


def build_core(layout):
    """The core: clock driver, 17 slices (a dummy at each end), the ladder in the lanes, straps and labels."""
    sl, info = build_slice(layout)
    d = Draw(layout, "core")
    yb = info["height"] - 15.2
    # clock driver at the left; its output rises on met4 to both clkl straps
    drv = clock_driver(d, 3.0, yb)
    x_clk = drv["x2"] + 0.6
    x_off = x_clk + 1.2
    col = [x_off + j * PITCH for j in range(NCOL)]
    x_end = x_off + NCOL * PITCH + 2.4
    d.hwire("m1", drv["out"][0], x_clk, drv["out"][1], 0.23, "clkl")
    for j, xc in enumerate(col):
        d.place(sl, xc, 0.0)
    # straps
    by_net = {}
    for (net, y), xs in info["straps"].items():
        by_net.setdefault(net, []).append(y)
        live = range(1, NCOL - 1)
        if net in SUPPLIES:
            x1, x2, cols = 0.2, x_end, range(NCOL)
        else:
            x1, x2, cols = col[1], col[NCOL - 1], live
        d.hwire("m3", x1, x2, y, STRAP_W, net)
        for j in cols:
            for x in xs:
                cut(d, "via2", col[j] + x, y, net)
        if net not in SUPPLIES:
            for j in (0, NCOL - 1):
                for x in xs:
                    _tie(d, col[j] + x, y, DUMMY_TIE[net], info["straps"])
    # the supplies joined on met4 at the left end
    for net, x in SUPPLY_SPINE.items():
        ys = sorted(by_net[net])
        d.vwire("m4", x, ys[0] - 0.2, ys[-1] + 0.2, 0.4, net)
        for y in ys:
            cut(d, "via3", x, y, net, upper=False)
    # clkl crosses the dummy slice on met4 above the slice's own clkl line, onto the first live
    # slice's lane and down to the strap
    (y_clkl,) = by_net["clkl"]
    x_join = col[1] + 0.4
    y_drv, y_over = drv["out"][1], yb + 14.8
    for kind in ("via1", "via2"):
        cut(d, kind, x_clk, y_drv, "clkl")
    cut(d, "via3", x_clk, y_drv, "clkl", upper=False)
    cut(d, "via3", x_join, y_clkl, "clkl", upper=False)
    path(d, "m4", [(x_clk, y_drv), (x_clk, y_over), (x_join, y_over), (x_join, y_clkl)], 0.4, "clkl")
    # the driver's rails onto the supply straps
    cut(d, "mcon", 2.6, yb + 0.145, "vss")
    d.vwire("m1", 2.6, yb + 0.145, yb + 1.4, 0.23, "vss")
    for kind in ("via1", "via2"):
        cut(d, kind, 2.6, yb + 1.4, "vss")
    cut(d, "mcon", 2.6, yb + 14.245, "vdd")
    for kind in ("via1", "via2"):
        cut(d, kind, 2.6, yb + 14.3, "vdd")
    # ladder: bar j at boundary j, live bars 1 to 16 from in down to vss, dummies 0 and 17 on vss
    bars = [x_off + j * PITCH + BAR_X for j in range(NCOL + 1)]
    y_vss_low = min(y for (n, y) in info["straps"] if n == "vss")
    y_vss_high = min(y for (n, y) in info["straps"] if n == "vss" and y > TAP_HIGH)
    for j, xb in enumerate(bars):
        if j in (0, NCOL):
            low = high = "vss"
        else:
            low = "tap%d" % j if j % 2 else "tap%d" % (j - 1)
            high = "tap%d" % (j - 1) if j % 2 else "tap%d" % j
            if j == 1:
                high = "in"
            if j == NCOL - 1:
                high = "vss"
        low, high = _tap_name(low), _tap_name(high)
        res_bar(d, xb, BAR_Y + 2.08, BAR_W, BAR_L, low, high)
        for y, net in ((TAP_LOW, low), (TAP_HIGH, high)):
            cut(d, "via1", xb, y, net)
            cut(d, "via2", xb, y, net)
        if low == "vss":
            d.vwire("m3", xb, y_vss_low, TAP_LOW, STRAP_W, "vss")
        if high == "vss" and j != NCOL - 1:
            d.vwire("m3", xb, TAP_HIGH, y_vss_high, STRAP_W, "vss")
    # the ladder's bottom returns on its own met4 line to the foot of the vss spine, where vss
    # enters, so that the preamps' return current in the straps does not lift it
    xb = bars[NCOL - 1]
    cut(d, "via3", xb, TAP_HIGH, "vss", upper=False)
    path(d, "m4", [(xb, TAP_HIGH), (LADDER_RETURN_X, TAP_HIGH), (LADDER_RETURN_X, y_vss_low + 0.5)], 1.0, "vss")
    path(d, "m4", [(LADDER_RETURN_X, y_vss_low), (SUPPLY_SPINE["vss"], y_vss_low)], 0.4, "vss")
    # taps: tap n joins bars n and n + 1 across slice n and reaches its spine
    for n in range(1, NCOL - 1):
        y = TAP_LOW if n % 2 else TAP_HIGH
        d.hwire("m3", bars[n], bars[n + 1], y, STRAP_W, "tap%d" % n)
        cut(d, "via2", col[n] + SPINE_X, y, "tap%d" % n)
    # dummy slices' spines to the dummy bar on their left (slice 0) or to vss at the top (slice 16)
    d.hwire("m3", bars[0], col[0] + SPINE_X, TAP_LOW, STRAP_W, "vss")
    cut(d, "via2", col[0] + SPINE_X, TAP_LOW, "vss")
    d.hwire("m3", bars[NCOL - 1], col[NCOL - 1] + SPINE_X, TAP_HIGH, STRAP_W, "vss")
    cut(d, "via2", col[NCOL - 1] + SPINE_X, TAP_HIGH, "vss")
    # dummy slices' trim inputs onto the steering row's vss rail
    for j in (0, NCOL - 1):
        for on, x in info["trims"]:
            cut(d, "mcon", col[j] + x, 0.245, "vss")
    # labels
    # vss enters at the foot of its spine, where the ladder's return line ends
    for net, ys in by_net.items():
        y = min(ys)
        if net == "vss":
            d.label("m4", SUPPLY_SPINE["vss"], y, net)
        else:
            d.label("m3", 0.5 if net in SUPPLIES else col[1] + 1.0, y, net)
    d.label("m1", bars[1], TAP_HIGH, "in")
    d.label("m1", drv["clk"][0], drv["clk"][1], "clk")
    for n in range(1, NCOL - 1):
        for k, (_, x) in enumerate(info["trims"]):
            d.label("m1", col[n] + x, 0.05, "trim%d" % (5 * (n - 1) + k))
        d.label("m1", col[n] + info["out"][0], info["out"][1] - 0.05, "out%d" % n)
    # tap labels, so that benches can probe the taps in the extraction
    for n in range(1, NCOL - 1):
        y = TAP_LOW if n % 2 else TAP_HIGH
        d.label("m3", (bars[n] + bars[n + 1]) / 2, y, "tap%d" % n)
    d.box("boundary", 0.0, 0.0, x_end, info["height"])
    return d, sl, {"width": x_end, "height": info["height"], "cols": col, "bars": bars}


def _tap_name(name):
    return {"tap0": "in", "tap16": "vss"}.get(name, name)


def _tie(d, x, y, target, straps):
    """A dummy slice's input pin tied to the nearest strap of a supply: in met3 where no other
    supply strap lies between them, else through met4."""
    ys = [yy for (n, yy) in straps if n == target]
    yt = min(ys, key=lambda yy: abs(yy - y))
    cut(d, "via2", x, y, target)
    between = [yy for (n, yy) in straps if n in SUPPLIES and min(y, yt) < yy < max(y, yt)]
    if not between:
        d.vwire("m3", x, min(y, yt), max(y, yt), 0.69, target)
        return
    cut(d, "via3", x, y, target, upper=False)
    cut(d, "via3", x, yt, target, upper=False)
    d.vwire("m4", x, min(y, yt) - 0.2, max(y, yt) + 0.2, 0.4, target)


if __name__ == "__main__":
    write_gds(build_core, sys.argv, "layout/core.py")
