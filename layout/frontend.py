#!/usr/bin/env python3
"""Draws the boaflash front end, the TIA and the bias as one cell: python3 layout/frontend.py OUT.gds.

The feedback network and the summing node sit at the left edge, the op-amp in the middle, the
compensation and the bias to its right with the sleep switches and the wake kick over the bias rows;
the bias lines, the op-amp output (amp_out) and the feedback network's output end (tia_out) leave on
the right edge, which faces the core, iin and iref on the left edge, and sleep on the bottom edge.
"""

import re
import sys

from draw import (CASC_L, COL_GAP, COL_PITCH, LICON, SD, TAIL_L, TAIL_W, UNIT_L, UNIT_W, Draw, cut, mcon_column, mim,
                  mos, path, res_bar, spread, tap_strip, write_gds)

# Devices as cells/tia.sp and cells/bias.sp size them: finger width, length, fingers
TIA = {
    "xm1": (5.0, 1.0, 8),       # tail
    "xm2": (5.0, 0.5, 8),       # tail cascode
    "xm3": (10.0, 2.0, 30),     # input pair, inm
    "xm4": (10.0, 2.0, 30),     # input pair, inp
    "xm5": (10.0, 6.0, 2),      # mirror load, diode
    "xm6": (10.0, 6.0, 2),      # mirror load, output side
    "xm7": (10.0, 0.5, 4),      # output
    "xm8": (10.0, 0.5, 36),     # output load
    "xm9": (5.0, 1.0, 1),       # load bias source
    "xm10": (5.0, 0.5, 1),      # and its cascode
    "xm11": (1.0, 2.0, 2),      # load bias diode
    "xm12": (1.0, 2.0, 1),      # load bias sink
    "xm13": (10.0, 0.5, 1),     # load diode
    "xm14": (1.0, 0.5, 1),      # load line's sleep pull-up, drawn with the bias's switches
}
RZ_W, RZ_L = 1.0, 60.0          # nulling resistor
CC_W, CC_L = 20.0, 20.0         # Miller capacitor
RF_W, RF_L = 1.0, 441.9         # feedback resistor
CF_W, CF_L = 25.5, 25.5         # feedback capacitor

BIAS = {
    "xm1": (2.5, 2.0, 4),       # master diode
    "xm2": (2.5, 2.0, 2),       # vbp reference sink
    "xm3": (5.0, 1.0, 2),       # vbp reference
    "xm4": (5.0, 0.5, 2),       # and its cascode
    "xm5": (2.5, 2.0, 1),       # vbpc sink
    "xm6": (1.0, 2.0, 1),       # vbpc diode
    "xm7": (5.0, 1.0, 1),       # vbn source
    "xm8": (5.0, 0.5, 1),       # and its cascode
    "xm9": (2.5, 2.0, 1),       # vbn diode
    "xm10": (2.5, 2.0, 2),      # vbt sink
    "xm11": (2.0, 10.0, 228),   # vbt diode, in trim units
    "xs1": (2.5, 0.5, 1),       # sleep switch in the master's diode loop
    "xs2": (1.0, 0.5, 1),       # mirror line to vss
    "xs3": (1.0, 0.5, 1),       # iref clamp
    "xs4": (1.0, 0.5, 1),       # vbp pull-up
    "xs5": (1.0, 0.5, 1),       # vbpc pull-up
    "xs6": (1.0, 0.5, 1),       # vbt pull-up
    "xs7": (1.0, 0.5, 1),       # vbn pull-down
    "xk1": (2.5, 0.5, 1),       # kick switch
    "xk2": (2.5, 2.0, 24),      # kick sink, copies of the vbt sink
    "xt1": (1.0, 0.5, 1),       # timer precharge
    "xt2": (2.5, 2.0, 1),       # timer sink, five in series
    "xt3": (2.5, 2.0, 1),
    "xt4": (2.5, 2.0, 1),
    "xt5": (2.5, 2.0, 1),
    "xt6": (2.5, 2.0, 1),
    "xt8": (1.0, 1.0, 1),       # timer inverter
    "xt9": (1.0, 1.0, 1),
    "xt10": (1.0, 0.5, 1),      # kick NOR
    "xt11": (1.0, 0.5, 1),
    "xt12": (1.0, 0.5, 1),
    "xt13": (1.0, 0.5, 1),
}

CT_W, CT_L = 56.0, 18.0         # kick timer capacitor (bias xt7), over the op-amp

# cells/frontend.sp's own devices: sleep's complement
FRONTEND = {
    "xi1": (1.0, 0.5, 1),
    "xi2": (1.0, 0.5, 1),
}

# The tails and the vbp reference use the preamp tail's finger, the vbt diode the trim unit
for _dev in (TIA["xm1"], TIA["xm9"], BIAS["xm3"], BIAS["xm7"]):
    assert _dev[:2] == (TAIL_W, TAIL_L)
for _dev in (TIA["xm2"], TIA["xm10"], BIAS["xm4"], BIAS["xm8"]):
    assert _dev[:2] == (TAIL_W, CASC_L)
assert BIAS["xm11"][:2] == (UNIT_W, UNIT_L)
# the kick and the timer sink from the mirror's finger, as the vbt sink
for _name in ("xk2", "xt2", "xt3", "xt4", "xt5", "xt6"):
    assert BIAS[_name][:2] == BIAS["xm1"][:2]

# Each bar of a serpentine adds a contact head (the kit's rhead, 345.8 ohm um over w + 0.156, about
# 0.94 square at w = 1), so the bars' bodies are shortened to keep the schematic's one head and l.
# LVS holds the bars' summed length to l within 1 %: four bars are 0.8 % short, eight would be 1.9 %.
RF_BARS = 4
RSHEET, RHEAD, LEFF, DW = 317.3885, 345.8312, 0.247, -0.001
HEAD_SQ = RHEAD / (RF_W + DW + 0.1558) / RSHEET * (RF_W + DW)
RF_BAR = round((((RF_L + LEFF) / (RF_W + DW) + HEAD_SQ * (1 - RF_BARS)) / RF_BARS * (RF_W + DW) - LEFF) / 0.005) * 0.005
RF_PITCH = 2.0

# Input pair and mirror: A and B swap between the two rows, so both share one centroid; d is a
# dummy on the source, | a break in the diffusion, T a well tap in a break, so that no finger is
# 15 um or more from a tap. The pair's middle run has no dummies: it starts and ends on a drain,
# an A drain in one row and a B drain in the other.
PAIR_ROWS = ("dAABBAABBAAdTABBAABBAABTdBBAABBAABBd",  # A is xm3 (inm), B is xm4 (inp)
             "dBBAABBAABBdTBAABBAABBATdAABBAABBAAd")
MIRROR_ROWS = ("d|AB|d", "d|BA|d")              # A is xm5 (diode), B is xm6
for _rows, _names in ((PAIR_ROWS, ("xm3", "xm4")), (MIRROR_ROWS, ("xm5", "xm6"))):
    for _ch, _name in zip("AB", _names):
        assert sum(r.count(_ch) for r in _rows) == TIA[_name][2], _name

TRACK0, PITCH = 0.75, 0.55      # first m2 track from a row's edge, and track pitch
RISER_PITCH = 0.9
TAP_GAP = 0.4                   # diffusion to a row's end tap
BREAK = 0.27                    # diffusion break


class Tracks:
    """m2 tracks along the rows: every stub and riser that lands on (net, y) widens it."""

    def __init__(self, d):
        self.d = d
        self.at = {}

    def land(self, net, x, y):
        self.at.setdefault((net, round(y, 4)), []).append(x)

    def draw(self):
        for (net, y), xs in self.at.items():
            self.d.hwire("m2", min(xs) - 0.16, max(xs) + 0.16, y, 0.32, net)


def fingers(pattern, devs, src):
    """S/D and gate nets of each diffusion run of a pattern; devs[letter] = (drain, gate). A tap
    between two runs stands in the list as "T"."""
    runs = []
    for run in re.split(r"(T)|\|", pattern):
        if not run:
            continue
        if run == "T":
            runs.append(run)
            continue
        for first in (src, devs.get(run[0], (src,))[0]):
            sd, gates, cur = [first], [], first
            for ch in run:
                drain, gate = devs[ch] if ch != "d" else (src, src)
                if ch == "d" and cur != src or cur not in (src, drain):
                    break
                cur = drain if cur == src and ch != "d" else src
                sd.append(cur)
                gates.append(gate)
            else:
                runs.append((sd, gates, run))
                break
        else:
            raise ValueError("no source and drain order fits %r" % run)
    return runs


def sizes(table, names, whole=True):
    """The common finger width and each finger's length of a row of the named devices; whole
    checks that the row holds every finger of each."""
    if whole:
        for n in set(names):
            if names.count(n) != table[n][2]:
                raise ValueError("%s has %d fingers in its row and %d in the schematic" % (n, names.count(n), table[n][2]))
    widths = {table[n][0] for n in names}
    if len(widths) != 1:
        raise ValueError("a row's fingers differ in width: %s" % sorted(widths))
    return widths.pop(), [table[n][1] for n in names]


def pattern_devices(rows, names):
    """The device of each finger of pattern rows, the dummies taking the first device's size."""
    return [[names.get(ch, names["A"]) for ch in r.replace("|", "").replace("T", "")] for r in rows]


def drop(d, tr, xc, y, w, yt, net):
    """A contact column on a diffusion of width w at y, taken on met1 to its met2 track at yt."""
    y_lo, y_hi = (y + 0.3, y + w - 0.3) if w > 0.8 else (y + w / 2, y + w / 2)
    mcon_column(d, xc, y_lo, y_hi, net)
    d.vwire("m1", xc, min(yt, y_lo), max(yt, y_hi), 0.23, net)
    cut(d, "via1", xc, yt, net)
    tr.land(net, xc, yt)


def row(d, tr, x, y, kind, w, l, runs, heads, sd_y, g_y, tap=None, tap_gap=TAP_GAP):
    """A row of fingers: diffusions up to S/D tracks on one side, gates to tracks on the heads' side.

    runs come from fingers(); l is one length or one per finger; sd_y and g_y give each net's track.
    Dummies (d in a run) take the source on their gate through li. tap = (kind, net) adds a tap at
    both ends, on that net's S/D track. Returns the row's extent and its diffusions' x.
    """
    nf_all = sum(len(r[1]) for r in runs if r != "T")
    ls = list(l) if isinstance(l, (list, tuple)) else [l] * nf_all
    xs, k, out_sd = x, 0, []
    inner_taps = []
    for item in runs:
        if item == "T":
            xs += TAP_GAP - BREAK
            inner_taps.append(xs)
            xs += 0.29 + TAP_GAP
            continue
        sd, gates, run = item
        nf = len(gates)
        m = mos(d, xs, y, kind, w, ls[k:k + nf], sd, gates, heads=[heads] * nf)
        k += nf
        for xc, net in zip(m["sd"], sd):
            drop(d, tr, xc, y, w, sd_y[net], net)
            out_sd.append((xc, net))
        for i, ((hx, hy), gate, ch) in enumerate(zip(m["heads"], gates, run)):
            if ch == "d":
                # dummy gate to the outer diffusion in li
                sx = m["sd"][0] if i == 0 else m["sd"][-1]
                d.box("li", min(sx, hx) - 0.085, hy - 0.085, max(sx, hx) + 0.085, hy + 0.085, gate)
                d.box("li", sx - 0.085, min(hy, y + w / 2), sx + 0.085, max(hy, y + w / 2), gate)
                continue
            cut(d, "mcon", hx, hy, gate)
            yt = g_y[gate]
            d.vwire("m1", hx, min(yt, hy), max(yt, hy), 0.23, gate)
            cut(d, "via1", hx, yt, gate)
            tr.land(gate, hx, yt)
        xs = m["x2"] + BREAK
    x2 = xs - BREAK
    starts = [x] + [t + 0.29 + TAP_GAP for t in inner_taps]
    ends = [t - TAP_GAP for t in inner_taps] + [x2]
    for a, b in zip(starts, ends):
        d.box("psdm" if kind == "p" else "nsdm", a - 0.125, y - 0.125, b + 0.125, y + w + 0.125)
    x1 = x
    if tap:
        tkind, tnet = tap
        for tx in [x - tap_gap - 0.29] + inner_taps + [x2 + tap_gap]:
            tap_strip(d, tx, y, tx + 0.29, y + w, tkind, tnet)
            drop(d, tr, tx + 0.145, y, w, sd_y[tnet], tnet)
        x1, x2 = x - tap_gap - 0.29, x2 + tap_gap + 0.29
    return {"x1": x1, "x2": x2, "y1": y, "y2": y + w, "sd": out_sd}


def tracks_from(edge, nets, sign):
    """Track y for each net, the first TRACK0 from the edge, then outwards at PITCH."""
    return {net: edge + sign * (TRACK0 + j * PITCH) for j, net in enumerate(nets) if net}


def head_edge(y, w, heads):
    """The y of a row's gate contacts."""
    return y + w + 0.365 if heads == "t" else y - 0.365


def riser(d, tr, x, net, ys, top=None, bottom=None, via3=()):
    """A vertical m3 line at x with a via2 onto the net's track at each y, and via3 up at via3's y."""
    ys = list(ys)
    lo = min(ys + list(via3) + ([bottom] if bottom is not None else []))
    hi = max(ys + list(via3) + ([top] if top is not None else []))
    d.vwire("m3", x, lo - 0.3, hi + 0.3, 0.4, net)
    for y in ys:
        cut(d, "via2", x, y, net, along="y")
        tr.land(net, x, y)
    for y in via3:
        cut(d, "via3", x, y, net, along="x")


# Op-amp

def opamp(d, tr, x0, y0):
    """The op-amp's rows from the vss side up: the output stage (the sink with the load bias sink
    beside it, the load with its diode) by Cc and the output line, then the mirror load, the input
    pair in its own well and its tail, at the top near the feedback network's ends. Returns the
    tracks of each net that the risers join, and the rows' right end."""
    w7, l7, nf7 = TIA["xm7"]
    ys = {}
    # output sink xm7, and xm11/xm12 beside it within its height
    y7 = y0 + 2.5
    sd7 = tracks_from(y7, ["vss", "out"], -1)
    g7 = {"n1": head_edge(y7, w7, "t") + 0.7}
    runs7 = [(["vss"] + ["out", "vss"] * (nf7 // 2), ["n1"] * nf7, "x" * nf7)]
    wb, lb, _ = TIA["xm11"]
    xb = x0 + 1.0
    yb = y7 + 4.0
    sdb = tracks_from(yb, ["vss", "vl", "b2"], -1)
    gb = {"b2": head_edge(yb, wb, "t") + 0.7}
    rb = row(d, tr, xb, yb, "n", wb, lb, [(["vl", "vss", "b2", "vss"], ["b2"] * 3, "xxx")], "t", sdb, gb,
             tap=("p", "vss"))
    x7 = rb["x2"] + 1.5
    r7 = row(d, tr, x7, y7, "n", w7, l7, runs7, "t", sd7, g7, tap=("p", "vss"))
    ys.update({("vss", "7"): sd7["vss"], ("out", "7"): sd7["out"], ("n1", "7"): g7["n1"],
               ("vss", "b"): sdb["vss"], ("vl", "b"): sdb["vl"], ("b2", "bsd"): sdb["b2"], ("b2", "bg"): gb["b2"]})
    # output load xm8 in two rows sharing their S/D tracks, xm13 beside the lower row
    w8, l8, nf8 = TIA["xm8"]
    w13, l13, _ = TIA["xm13"]
    half = nf8 // 2
    y8a = g7["n1"] + PITCH + 0.7 + 0.365
    g8a = {"vl": y8a - 0.365 - 0.7}
    sd8 = tracks_from(y8a + max(w8, w13), ["vdd", "out", "vl"], 1)
    y8b = sd8["vl"] + TRACK0
    g8b = {"vl": head_edge(y8b, w8, "t") + 0.7}
    sd_8 = ["vdd"] + ["out", "vdd"] * (half // 2)
    x8 = x7
    ra = row(d, tr, x8, y8a, "p", w8, l8, [(sd_8, ["vl"] * half, "x" * half)], "b", sd8, g8a, tap=("n", "vdd"))
    rb8 = row(d, tr, x8, y8b, "p", w8, l8, [(sd_8, ["vl"] * half, "x" * half)], "t", sd8, g8b, tap=("n", "vdd"))
    r13 = row(d, tr, ra["x2"] + TAP_GAP, y8a, "p", w13, l13, [(["vdd", "vl"], ["vl"], "x")], "b", sd8, g8a)
    right8 = max(r["x2"] for r in (ra, rb8, r13))
    d.box("nwell", min(ra["x1"], rb8["x1"]) - 0.3, y8a - 0.3, right8 + 0.3, y8b + w8 + 0.3)
    ys.update({("vl", "8a"): g8a["vl"], ("vl", "8b"): g8b["vl"], ("vl", "8"): sd8["vl"], ("vdd", "8"): sd8["vdd"],
               ("out", "8"): sd8["out"]})
    # mirror load: lower row heads up, upper row heads down, one d1 gate track between them
    mnames = pattern_devices(MIRROR_ROWS, {"A": "xm5", "B": "xm6"})
    wm, _ = sizes(TIA, mnames[0], whole=False)
    mdevs = {"A": ("d1", "d1"), "B": ("n1", "d1")}
    ym1 = g8b["vl"] + TRACK0 + 3 * PITCH
    sdm1 = tracks_from(ym1, ["vss", "d1", "n1"], -1)
    gm = {"d1": head_edge(ym1, wm, "t") + 0.7}
    ym2 = gm["d1"] + 0.7 + 0.365
    sdm2 = tracks_from(ym2 + wm, ["vss", "d1", "n1"], 1)
    xm = x7 + 2.0
    for ym, sdm, pat, names, heads in ((ym1, sdm1, MIRROR_ROWS[0], mnames[0], "t"),
                                       (ym2, sdm2, MIRROR_ROWS[1], mnames[1], "b")):
        row(d, tr, xm, ym, "n", wm, sizes(TIA, names, whole=False)[1], fingers(pat, mdevs, "vss"), heads, sdm, gm,
            tap=("p", "vss"))
    ys.update({("vss", "m1"): sdm1["vss"], ("d1", "m1"): sdm1["d1"], ("n1", "m1"): sdm1["n1"], ("d1", "mg"): gm["d1"],
               ("vss", "m2"): sdm2["vss"], ("d1", "m2"): sdm2["d1"], ("n1", "m2"): sdm2["n1"]})
    # input pair in its own well on tail, gate tracks in the channel: lower row's, then upper row's
    pnames = pattern_devices(PAIR_ROWS, {"A": "xm3", "B": "xm4"})
    wp, _ = sizes(TIA, pnames[0], whole=False)
    pdevs = {"A": ("d1", "inm"), "B": ("n1", "inp")}
    yp1 = sdm2["n1"] + 2.5
    sdp1 = tracks_from(yp1, ["tail", "d1", "n1"], -1)
    gp1 = tracks_from(head_edge(yp1, wp, "t") - TRACK0 + 0.7, ["inm", "inp"], 1)
    gp2 = tracks_from(gp1["inp"] - TRACK0 + PITCH, ["inp", "inm"], 1)
    yp2 = gp2["inm"] + 0.7 + 0.365
    sdp2 = tracks_from(yp2 + wp, ["tail", "d1", "n1"], 1)
    xp = xm - 0.5
    pr = []
    for yp, sdp, gp, pat, names, heads in ((yp1, sdp1, gp1, PAIR_ROWS[0], pnames[0], "t"),
                                           (yp2, sdp2, gp2, PAIR_ROWS[1], pnames[1], "b")):
        pr.append(row(d, tr, xp, yp, "p", wp, sizes(TIA, names, whole=False)[1], fingers(pat, pdevs, "tail"), heads, sdp, gp,
                      tap=("n", "tail")))
    d.box("nwell", pr[0]["x1"] - 0.3, yp1 - 0.3, pr[0]["x2"] + 0.3, yp2 + wp + 0.3)
    ys.update({("tail", "p1"): sdp1["tail"], ("d1", "p1"): sdp1["d1"], ("n1", "p1"): sdp1["n1"],
               ("tail", "p2"): sdp2["tail"], ("d1", "p2"): sdp2["d1"], ("n1", "p2"): sdp2["n1"],
               ("inm", "p1"): gp1["inm"], ("inp", "p1"): gp1["inp"], ("inm", "p2"): gp2["inm"], ("inp", "p2"): gp2["inp"]})
    pair_well_top = yp2 + wp + 0.3
    # tail row: four units of xm1 and xm2 as the preamp's tail, then xm9 and xm10
    units = TIA["xm1"][2] // 2
    wt, l_t = sizes(TIA, ["xm1", "xm2", "xm2", "xm1"] * units + ["xm9", "xm10"])
    unit_sd = ["vdd", "tail1", "tail", "tail1"]
    sd_t = unit_sd * units + ["vdd", "b1", "b2"]
    g_t = ["vbp", "vbpc", "vbpc", "vbp"] * units + ["vbp", "vbpc"]
    yt = max(sdp2["n1"] + TRACK0 + 4 * PITCH + 0.3, pair_well_top + 1.27 + 0.3 + 0.2)
    yt = max(yt, sdp2["n1"] + PITCH + 4 * PITCH + TRACK0)
    sdt = tracks_from(yt, ["tail", "tail1", "vdd", "b1", "b2"], -1)
    gt = tracks_from(yt + wt + 0.365 - TRACK0 + 0.7, ["vbp", "vbpc"], 1)
    xt = xm - 2.0
    rt = row(d, tr, xt, yt, "p", wt, l_t, [(sd_t, g_t, "x" * len(g_t))], "t", sdt, gt, tap=("n", "vdd"))
    ys.update({("tail", "t"): sdt["tail"], ("vdd", "t"): sdt["vdd"], ("b2", "t"): sdt["b2"],
               ("vbp", "t"): gt["vbp"], ("vbpc", "t"): gt["vbpc"]})
    right = max(r["x2"] for r in (r7, rt, ra, rb8, r13, pr[0]))
    d.box("nwell", rt["x1"] - 0.3, yt - 0.3, rt["x2"] + 0.3, yt + wt + 0.3)
    return {"ys": ys, "right": right, "top": gt["vbpc"] + 0.3, "pair_left": pr[0]["x1"],
            "inm": (gp1["inm"], gp2["inm"])}


# Feedback network

def feedback(d, x0, y0):
    """Rf as a serpentine of RF_BARS bars with a dummy bar each side, both ends at the top: iin at
    the left bar, tia_out at the right one. Returns the places of iin, tia_out, the dummies' vss and
    Cf, which goes beside the bars level with the op-amp's input."""
    bars = [x0 + 0.7 + k * RF_PITCH for k in range(RF_BARS + 2)]
    yb = y0 + 2.08
    y_low, y_high = yb - 1.04, yb + RF_BAR + 1.04
    ends = {}
    for k, xb in enumerate(bars):
        if k in (0, RF_BARS + 1):
            low = high = "vss"
        else:
            i = k - 1
            a = "iin" if i == 0 else "rf%d" % i
            b = "tia_out" if i == RF_BARS - 1 else "rf%d" % (i + 1)
            # bars run down and up in turn from iin at the top
            high, low = (a, b) if i % 2 == 0 else (b, a)
        res_bar(d, xb, yb, RF_W, RF_BAR, low, high)
        ends[k] = (low, high)
    d.box("rpm", bars[0] - 0.7, yb - 2.28, bars[-1] + 0.7, yb + RF_BAR + 2.28)
    # joints between bars, on the heads' met1
    for k in range(1, RF_BARS):
        (low_k, high_k), (low_n, _) = ends[k], ends[k + 1]
        if low_k == low_n:
            d.box("m1", bars[k] - 0.45, yb - 2.05, bars[k + 1] + 0.45, yb - 0.025, low_k)
        else:
            d.box("m1", bars[k] - 0.45, yb + RF_BAR + 0.025, bars[k + 1] + 0.45, yb + RF_BAR + 2.05, high_k)
    # dummies: both heads down to the vss line on met3
    for k in (0, RF_BARS + 1):
        for y in (y_low, y_high):
            cut(d, "via1", bars[k], y, "vss")
            cut(d, "via2", bars[k], y, "vss", along="y")
    # both ends up to met4
    x_in, x_out = bars[1], bars[RF_BARS]
    for x, net in ((x_in, "iin"), (x_out, "tia_out")):
        for kind in ("via1", "via2", "via3"):
            cut(d, kind, x, y_high, net, along="y")
    x_cf = bars[-1] + 2.3
    return {"dummies": (bars[0], bars[-1]), "y_high": y_high, "iin": x_in, "tia_out": x_out,
            "x_cf": x_cf, "right": x_cf + CF_W + 0.2}


# Bias

def bias_rows(d, tr, x0, y0):
    """The bias's NMOS row (master, sinks and the vbn diode, sources on vss) under its PMOS row (the
    vbp reference and the vbn source, as the preamp's tail fingers) with the vbpc diode beside it."""
    wn, l_n = sizes(BIAS, ["xm5", "xm1", "xm1", "xm2", "xm2", "xm1", "xm1", "xm10", "xm10", "xm9"])
    sd_n = ["vbpc", "vss", "iref", "vss", "vbp", "vss", "iref", "vss", "vbt", "vss", "vbn"]
    g_n = ["mirror"] * 9 + ["vbn"]
    sdn = tracks_from(y0, ["vss", "iref", "vbp", "vbpc", "vbt", "vbn"], -1)
    gn = tracks_from(head_edge(y0, wn, "t") - TRACK0 + 0.7, ["mirror", "vbn"], 1)
    rn = row(d, tr, x0, y0, "n", wn, l_n, [(sd_n, g_n, "x" * 10)], "t", sdn, gn, tap=("p", "vss"))
    wp, l_p = sizes(BIAS, ["xm3", "xm4", "xm4", "xm3", "xm7", "xm8"])
    gp = tracks_from(gn["vbn"] - TRACK0 + PITCH, ["vbp", "vbpc"], 1)
    yp = gp["vbpc"] + 0.7 + 0.365
    sdp = tracks_from(yp + wp, ["vdd", "x1", "vbp", "vbn", "vbpc", "x2"], 1)
    sd_p = ["vdd", "x1", "vbp", "x1", "vdd", "x2", "vbn"]
    g_p = ["vbp", "vbpc", "vbpc", "vbp", "vbp", "vbpc"]
    xp = x0 + 1.0
    rp = row(d, tr, xp, yp, "p", wp, l_p, [(sd_p, g_p, "x" * 6)], "b", sdp, gp, tap=("n", "vdd"))
    w6, l6, _ = BIAS["xm6"]
    r6 = row(d, tr, rp["x2"] + 0.8, yp + wp - w6, "p", w6, l6, [(["vdd", "vbpc"], ["vbpc"], "x")], "b",
             sdp, {"vbpc": gp["vbpc"]})
    d.box("nwell", rp["x1"] - 0.3, yp - 0.3, r6["x2"] + 0.5, yp + wp + 0.3)
    ys = {("vss", "n"): sdn["vss"], ("iref", "n"): sdn["iref"], ("vbp", "n"): sdn["vbp"], ("vbpc", "n"): sdn["vbpc"],
          ("vbt", "n"): sdn["vbt"], ("vbn", "n"): sdn["vbn"], ("mirror", "g"): gn["mirror"], ("vbn", "g"): gn["vbn"],
          ("vbp", "g"): gp["vbp"], ("vbpc", "g"): gp["vbpc"], ("vdd", "p"): sdp["vdd"], ("vbp", "p"): sdp["vbp"],
          ("vbn", "p"): sdp["vbn"], ("vbpc", "p"): sdp["vbpc"]}
    return {"ys": ys, "right": max(rn["x2"], r6["x2"] + 0.5), "top": max(sdp.values())}


# Sleep switches, the wake kick and its timer, over the bias rows

SWITCHES = dict(BIAS, **FRONTEND, xm14=TIA["xm14"])

# Each row: (kind, heads, runs of (device of each finger, diffusion nets, gate nets)). The kick's
# copies share one gate channel in two rows; t1 to t4, between the timer's series fingers, and k1,
# inside the NOR, need no riser.
KICK_HALF = BIAS["xk2"][2] // 2
SLEEP_ROWS = [
    ("n", "t", [(["xk1"] + ["xk2"] * KICK_HALF, ["vbt", "kd"] + ["vss", "kd"] * (KICK_HALF // 2),
                 ["kick"] + ["mirror"] * KICK_HALF)]),
    ("n", "b", [(["xk2"] * KICK_HALF, ["kd"] + ["vss", "kd"] * (KICK_HALF // 2), ["mirror"] * KICK_HALF)]),
    ("n", "t", [(["xt6", "xt5", "xt4", "xt3", "xt2"], ["vss", "t4", "t3", "t2", "t1", "timer"], ["mirror"] * 5),
                (["xs1"], ["iref", "mirror"], ["awake"])]),
    ("n", "b", [(["xs2", "xs7"], ["mirror", "vss", "vbn"], ["sleep", "sleep"]),
                (["xt9", "xt12", "xt13", "xi2"], ["done", "vss", "kick", "vss", "awake"], ["timer", "sleep", "done", "sleep"])]),
    ("p", "b", [(["xs4", "xs5"], ["vbp", "vdd", "vbpc"], ["awake", "awake"]),
                (["xs6", "xt1"], ["vbt", "vdd", "timer"], ["awake", "awake"]),
                (["xs3", "xm14"], ["iref", "vdd", "vl"], ["awake", "awake"]),
                (["xi1", "xt8"], ["awake", "vdd", "done"], ["sleep", "timer"]),
                (["xt10", "xt11"], ["vdd", "k1", "kick"], ["sleep", "done"])]),
]
LOCAL = {"t1": "t", "t2": "t", "t3": "t", "t4": "t"}    # one track for the four
NO_RISER = set(LOCAL) | set(LOCAL.values()) | {"k1"}
for _name, (_w, _l, _nf) in SWITCHES.items():
    if _name.startswith(("xs", "xk", "xt", "xi")) or _name == "xm14":
        assert sum(names.count(_name) for _, _, runs in SLEEP_ROWS for names, _, _ in runs) == _nf, _name


def sleep_rows(d, tr, x0, y0):
    """The rows of SLEEP_ROWS over the track at y0. A row with heads up takes its S/D tracks below
    it and its gate tracks in the channel above; the row with heads down over it shares that channel
    and takes its S/D tracks above. Returns each net's tracks for the risers, and the rows' extent."""
    ys, right, y, channel = {}, x0, y0, {}
    for kind, heads, runs in SLEEP_ROWS:
        names = [n for names, _, _ in runs for n in names]
        w, ls = sizes(SWITCHES, names, whole=False)
        sd_nets, gate_nets = [], []
        for _, sd, gates in runs:
            sd_nets += [n for n in dict.fromkeys(LOCAL.get(n, n) for n in sd) if n not in sd_nets]
            gate_nets += [n for n in gates if n not in gate_nets]
        if heads == "t":
            yr = y + PITCH + TRACK0 + (len(sd_nets) - 1) * PITCH
            sd_y = tracks_from(yr, sd_nets, -1)
            channel = tracks_from(head_edge(yr, w, "t") - TRACK0 + 0.7, gate_nets, 1)
            g_y, y = channel, max(channel.values())
        else:
            extra = [n for n in gate_nets if n not in channel]
            channel = dict(channel, **tracks_from(y + PITCH - TRACK0, extra, 1))
            g_y = channel
            yr = max(channel.values()) + 0.7 + 0.365
            sd_y = tracks_from(yr + w, sd_nets, 1)
            y, channel = max(sd_y.values()), {}
        for net, alias in LOCAL.items():
            if alias in sd_y:
                sd_y[net] = sd_y[alias]
        r = row(d, tr, x0, yr, kind, w, ls, [(sd, gates, "x" * len(gates)) for _, sd, gates in runs], heads, sd_y, g_y,
                tap=("p", "vss") if kind == "n" else ("n", "vdd"))
        if kind == "p":
            d.box("nwell", r["x1"] - 0.3, yr - 0.3, r["x2"] + 0.3, yr + w + 0.3)
        right = max(right, r["x2"])
        for net, yt in list(sd_y.items()) + list(g_y.items()):
            if net not in NO_RISER:
                ys.setdefault(net, set()).add(round(yt, 4))
    return {"ys": {n: sorted(v) for n, v in ys.items()}, "right": right, "top": y}


def vbt_diode(d, x0, y0):
    """The vbt diode: columns of trim units (UNIT_W wide, gates UNIT_L long) sharing their drains and
    sources, in groups between n-taps on vdd so that no unit is 15 um or more from a tap. Each group's
    gate stripes are tied at its left to the vbt row beside them; m1 straps each row across the groups
    and m2 lines join the rows. Returns the m2 lines' x."""
    groups, nunit = (10, 9), 12
    assert sum(groups) * nunit == BIAS["xm11"][2]
    top = y0 + nunit * (UNIT_L + SD) + SD
    rows = [y0 + r * (UNIT_L + SD) for r in range(nunit + 1)]
    net = lambda r: "vbt" if r % 2 == 0 else "vdd"
    taps, cols = [x0], []
    for n in groups:
        xc0 = taps[-1] + 1.05
        group = [xc0 + c * COL_PITCH for c in range(n)]
        cols += group
        right = group[-1] + UNIT_W
        for r, yr in enumerate(rows):
            yc = yr + SD / 2
            for xc in group:
                d.box("diff", xc, yr, xc + UNIT_W, yr + SD, net(r))
                for xl in spread(xc, xc + UNIT_W):
                    d.centred("licon", xl, yc, LICON, LICON)
                d.centred("mcon", xc + UNIT_W / 2, yc, 0.17, 0.17)
            if net(r) == "vbt":
                d.box("li", xc0 - 0.45, yc - 0.085, right + 0.45, yc + 0.085, "vbt")
        for s in range(nunit):
            ya, yb = rows[s] + SD, rows[s + 1]
            yc = (ya + yb) / 2
            d.box("poly", xc0 - 0.53, ya, right + 0.13, yb, "vbt")
            ys = spread(yc - 2.0, yc + 2.0, margin=0.0)
            for yl in ys:
                d.centred("licon", xc0 - 0.365, yl, LICON, LICON)
            d.box("npc", xc0 - 0.55, ys[0] - 0.185, xc0 - 0.18, ys[-1] + 0.185)
            # the stripe's contacts to the vbt row beside it
            yv = rows[s] + SD / 2 if s % 2 == 0 else rows[s + 1] + SD / 2
            d.box("li", xc0 - 0.45, min(ys[0] - 0.165, yv), xc0 - 0.28, max(ys[-1] + 0.165, yv), "vbt")
        d.box("psdm", xc0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
        taps.append(right + 0.76)
    for xc in cols:
        d.box("diff", xc, y0, xc + UNIT_W, top)
    for tx in taps:
        tap_strip(d, tx, y0, tx + 0.29, top, "n", "vdd")
    x1, x2 = taps[0] - 0.2, taps[-1] + 0.49
    for r, yr in enumerate(rows):
        yc = yr + SD / 2
        if net(r) == "vdd":
            d.box("li", taps[0] + 0.06, yc - 0.085, taps[-1] + 0.23, yc + 0.085, "vdd")
            d.box("m1", x1, yc - 0.115, x2, yc + 0.115, "vdd")
            for tx in taps:
                d.centred("mcon", tx + 0.145, yc, 0.17, 0.17)
        else:
            d.box("m1", cols[0] + 0.5, yc - 0.115, cols[-1] + UNIT_W - 0.5, yc + 0.115, "vbt")
    d.box("nwell", x1 - 0.3, y0 - 0.4, x2 + 0.3, top + 0.4)
    # m2 lines in the gaps between columns, vbt and vdd in turn
    lines = {"vbt": [], "vdd": []}
    for k, c in enumerate((2, 5, 8, 12, 15, 17)):
        xg = cols[c] - COL_GAP / 2
        n = "vbt" if k % 2 == 0 else "vdd"
        lines[n].append(xg)
        for r, yr in enumerate(rows):
            if net(r) == n:
                cut(d, "via1", xg, yr + SD / 2, n, horizontal=True)
    return {"lines": lines, "y1": y0, "y2": top, "right": x2 + 0.3}


# Cell

# m4 lines across the cell, from the bottom
Y_VSS, Y_INP = 0.6, 1.8
# The bias lines leave the right edge at the heights and in the order of the core's straps
# (layout/core.py), so that straight straps join the two cells with their bottoms level.
Y_BIAS = {"vbt": 12.5, "vbn": 77.835, "vbpc": 100.435, "vbp": 101.185}
# iref out to the left edge, and vl from the op-amp to its sleep pull-up
Y_IREF, Y_VL = 50.0, 52.0
OPAMP_RISERS = [
    ("vss", ["7", "b", "m1", "m2"]), ("inp", ["p1", "p2"]), ("out", ["7", "8"]),
    ("n1", ["7", "m1", "m2", "p1", "p2"]), ("d1", ["m1", "mg", "m2", "p1", "p2"]), ("tail", ["p1", "p2", "t"]),
    ("vl", ["b", "8a", "8b", "8"]), ("b2", ["bsd", "bg", "t"]), ("vdd", ["t", "8"]), ("vbp", ["t"]), ("vbpc", ["t"]),
]
BIAS_RISERS = ["vss", "iref", "vbp", "vbpc", "vbt", "vbn", "vdd", "mirror", "kd", "kick", "timer", "done", "awake", "vl"]


def build_frontend(layout):
    d = Draw(layout, "frontend")
    tr = Tracks(d)
    fb = feedback(d, 0.0, 3.0)
    op = opamp(d, tr, fb["right"] + 3.0, 3.0)
    # kick timer capacitor over the op-amp, its bottom plate on vdd, its line clear of vbp's
    ct = (fb["right"] + 5.0, max(op["top"] + 1.5, Y_BIAS["vbp"] + 5.0))
    mim(d, ct[0], ct[1], CT_W, CT_L, "timer", "vdd")
    y_timer = ct[1] + 2.0
    # Cf level with the input pair's inm tracks, its bottom plate on tia_out
    y_iin = sum(op["inm"]) / 2
    cf = (fb["x_cf"], y_iin - CF_L / 2)
    mim(d, cf[0], cf[1], CF_W, CF_L, "iin", "tia_out")
    y_line_iin = cf[1] - 1.5
    # compensation: Rz from nz at the bottom up to n1, Cc from nz to the output
    xz = op["right"] + 1.2 + len(OPAMP_RISERS) * RISER_PITCH + 2.0
    res_bar(d, xz, 5.08, RZ_W, RZ_L, "nz", "n1")
    y_nz, y_n1 = 4.04, 5.08 + RZ_L + 1.04
    xc = xz + 2.5
    mim(d, xc, 3.0, CC_W, CC_L, "nz", "out")
    # the output line just over Cc, clear of the n1 line
    y_out = 3.0 + CC_L + 3.1
    if abs(y_out - y_n1) < 1.2:
        y_out = y_n1 + 1.2
    for y, net in ((y_n1, "n1"), (y_nz, "nz")):
        cut(d, "via1", xz, y, net)
        cut(d, "via2", xz, y, net, along="y")
        cut(d, "via3", xz, y, net)
    d.hwire("m4", xz, xc + 1.0, y_nz, 0.4, "nz")
    x_tab = xc + CC_W - 3.0
    d.vwire("m3", x_tab, 3.0 + CC_L, y_out, 0.6, "out")
    cut(d, "via3", x_tab, y_out, "out")
    # bias rows and the vbt diode
    xb = xz - 0.5
    bs = bias_rows(d, tr, xb, max(40.0, y_n1 + 6.0))
    ss = sleep_rows(d, tr, xb, bs["top"])
    # the bias's risers run down past Cc to the vss line, clear of its bottom plate
    xbr = max(bs["right"] + 1.2, ss["right"] + 1.2, xc + CC_W + 1.6)
    xa = xbr + len(BIAS_RISERS) * RISER_PITCH + 0.8
    vd = vbt_diode(d, xa, 2.5)
    height = max(vd["y2"], ct[1] + CT_L) + 3.0
    x_r = vd["right"] + 1.0
    y_vdd, y_to = height - 0.6, height - 1.8
    y_line = dict(Y_BIAS, vss=Y_VSS, vdd=y_vdd, iref=Y_IREF, vl=Y_VL, timer=y_timer)
    # risers: the op-amp's at its right, the input's at the pair's left, the bias's at its right
    to_line = {"vss": Y_VSS, "inp": Y_INP, "out": y_out, "n1": y_n1, "vdd": y_vdd, "vbp": Y_BIAS["vbp"],
               "vbpc": Y_BIAS["vbpc"], "vl": Y_VL}
    xs = {}
    for i, (net, keys) in enumerate(OPAMP_RISERS):
        x = op["right"] + 1.2 + i * RISER_PITCH
        xs[net] = x
        via3 = [to_line[net]] if net in to_line else []
        riser(d, tr, x, net, [op["ys"][(net, k)] for k in keys], via3=via3)
    x_inm = op["pair_left"] - 1.0
    riser(d, tr, x_inm, "inm", op["inm"], via3=[y_line_iin])
    xs_bias = {}
    for i, net in enumerate(BIAS_RISERS):
        x = xbr + i * RISER_PITCH
        xs_bias[net] = x
        ys = [y for (n, _), y in bs["ys"].items() if n == net] + ss["ys"].get(net, [])
        riser(d, tr, x, net, ys, via3=[y_line[net]] if net in y_line else [])
    # sleep enters on the bottom edge and rises left of the bias rows
    x_sleep = xb - 1.2
    riser(d, tr, x_sleep, "sleep", ss["ys"]["sleep"], bottom=0.3)
    # the vbt diode's m2 lines up to the vbt and vdd lines
    for net, xg_all in vd["lines"].items():
        y_to_line = y_line[net]
        for xg in xg_all:
            d.vwire("m2", xg, vd["y1"], max(vd["y2"], y_to_line + 0.3), 0.32, net)
            cut(d, "via2", xg, y_to_line, net, along="y")
            cut(d, "via3", xg, y_to_line, net)
    # m4 lines
    x_left = fb["dummies"][0]
    d.hwire("m4", x_left - 0.2, x_r, Y_VSS, 0.4, "vss")
    path(d, "m4", [(xs["inp"], Y_INP), (x_r - 0.3, Y_INP), (x_r - 0.3, Y_VSS)], 0.4, "vss")
    d.hwire("m4", xs["out"] - 0.2, x_r, y_out, 0.4, "out")
    d.hwire("m4", xs["n1"] - 0.2, xz + 0.2, y_n1, 0.4, "n1")
    for net in ("vbp", "vbpc"):
        d.hwire("m4", xs[net] - 0.2, x_r, Y_BIAS[net], 0.4, net)
    for net in ("vbn", "vbt"):
        d.hwire("m4", xs_bias[net] - 0.2, x_r, Y_BIAS[net], 0.4, net)
    d.hwire("m4", 0.0, xs_bias["iref"] + 0.2, Y_IREF, 0.4, "iref")
    d.hwire("m4", xs["vl"] - 0.2, xs_bias["vl"] + 0.2, Y_VL, 0.4, "vl")
    x_ct_tab = ct[0] + CT_W - 3.0
    d.vwire("m3", x_ct_tab, ct[1] + CT_L, y_vdd + 0.3, 0.6, "vdd")
    cut(d, "via3", x_ct_tab, y_vdd, "vdd")
    d.hwire("m4", x_ct_tab - 0.3, x_r, y_vdd, 0.4, "vdd")
    d.hwire("m4", ct[0] + CT_W - 2.0, xs_bias["timer"] + 0.2, y_timer, 0.4, "timer")
    # the feedback network: dummies to the vss line; iin down to the pair through Cf's top plate;
    # tia_out and Cf's bottom plate up to the tia_out line
    for x in fb["dummies"]:
        d.vwire("m3", x, Y_VSS - 0.3, fb["y_high"] + 0.3, 0.4, "vss")
        cut(d, "via3", x, Y_VSS, "vss")
    # the line passes under Cf and enters its top plate from inside, as m4 may cross a plate's edge once
    path(d, "m4", [(fb["iin"], fb["y_high"]), (fb["iin"], y_line_iin), (x_inm, y_line_iin)], 0.4, "iin")
    d.hwire("m4", 0.0, fb["iin"], y_line_iin, 0.4, "iin")
    d.vwire("m4", cf[0] + 2.0, y_line_iin, cf[1] + 2.0, 0.4, "iin")
    path(d, "m4", [(fb["tia_out"], fb["y_high"]), (fb["tia_out"], y_to), (x_r, y_to)], 0.4, "tia_out")
    x_tab = cf[0] + CF_W - 3.0
    d.vwire("m3", x_tab, cf[1] + CF_L, y_to + 0.3, 0.6, "tia_out")
    cut(d, "via3", x_tab, y_to, "tia_out")
    tr.draw()
    # ports: iin and iref at the left edge, sleep at the bottom, all others at the right edge
    d.label("m4", 0.2, y_line_iin, "iin")
    d.label("m4", 0.2, Y_IREF, "iref")
    d.label("m3", x_sleep, 0.2, "sleep")
    for net, y in [("vss", Y_VSS), ("amp_out", y_out), ("tia_out", y_to), ("vdd", y_vdd)] + list(Y_BIAS.items()):
        d.label("m4", x_r - 0.1, y, net)
    d.box("boundary", 0.0, 0.0, x_r, height)
    return d, {"width": x_r, "height": height}


if __name__ == "__main__":
    write_gds(build_frontend, sys.argv, "layout/frontend.py")
