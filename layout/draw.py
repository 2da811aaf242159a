"""Drawing primitives shared by the boaflash layout scripts: layers, cuts, MOSFET rows, taps,
resistor bars, MIM capacitors and wires, all in um."""

import math
import sys
from pathlib import Path

import klayout.db as db

UM = 1000

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
CONDUCTORS = ("diff", "tap", "poly", "li", "m1", "m2", "m3", "m4", "capm")


def nm(value):
    return int(round(value * UM))


class Draw:
    """One cell in um. Shapes on conducting layers keep the net they are drawn for, so that a
    connectivity check can hold them against the extracted nets; stubs records met1 stubs that
    land on met2 tracks, which are then drawn between them."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.nets = []
        self.stubs = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        if net is not None and layer in CONDUCTORS:
            self.nets.append((layer, shape, net))
        return shape

    def centred(self, layer, x, y, w, h, net=None):
        return self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)

    def hwire(self, layer, x1, x2, y, width, net=None):
        return self.box(layer, x1, y - width / 2, x2, y + width / 2, net)

    def vwire(self, layer, x, y1, y2, width, net=None):
        return self.box(layer, x - width / 2, y1, x + width / 2, y2, net)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(nm(x), nm(y))))


# Cuts: (cut layer, size, lower layer and its enclosure, upper layer and its enclosure)
CUTS = {
    "mcon": ("mcon", 0.17, "li", (0.0, 0.0), "m1", (0.03, 0.06)),
    "via1": ("via1", 0.15, "m1", (0.085, 0.085), "m2", (0.085, 0.085)),
    "via2": ("via2", 0.20, "m2", (0.085, 0.085), "m3", (0.085, 0.085)),
    "via3": ("via3", 0.20, "m3", (0.09, 0.09), "m4", (0.065, 0.065)),
}
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}


def pad(d, layer, x, y, w, h, net, along=None):
    """A landing of at least the layer's minimum area, grown along its longer side or along x or y."""
    need = MIN_AREA[layer] * 1.05
    if w * h < need:
        if along == "y" or along is None and h >= w:
            h = math.ceil(need / w / 0.01) * 0.01
        else:
            w = math.ceil(need / h / 0.01) * 0.01
    d.centred(layer, x, y, w, h, net)


def cut(d, kind, x, y, net, horizontal=False, lower=None, upper=True, along=None):
    """One cut with its landings; horizontal turns the wider enclosure to the x direction, and
    along says which way a landing grows to its layer's minimum area (met3 and met4 default to x,
    the way the straps run).

    An mcon gets no li landing unless asked: it always sits on li drawn for its device.
    """
    layer, size, low, (lx, ly), up, (ux, uy) = CUTS[kind]
    lower = kind != "mcon" if lower is None else lower
    d.centred(layer, x, y, size, size)
    if horizontal:
        lx, ly, ux, uy = ly, lx, uy, ux
    if lower:
        pad(d, low, x, y, size + 2 * lx, size + 2 * ly, net, along or ("x" if low in ("m3", "m4") else None))
    if upper:
        pad(d, up, x, y, size + 2 * ux, size + 2 * uy, net, along or ("x" if up in ("m3", "m4") else None))


# Devices

SD = 0.29          # contacted source or drain between gates
LICON = 0.17
HEAD_GAP = 0.28    # poly contact to diffusion, clear of a neighbouring gate's end cap


def spread(y1, y2, size=LICON, pitch=0.34, margin=0.04):
    """Centres of as many cuts as fit from y1 to y2, kept margin inside, at the given pitch."""
    span = y2 - y1 - 2 * margin - size
    count = max(1, int(span / pitch + 1e-9) + 1)
    mid = (y1 + y2) / 2
    first = round((mid - (count - 1) / 2 * pitch) / 0.005) * 0.005
    return [round(first + k * pitch, 4) for k in range(count)]


def mos(d, x, y, kind, w, l, sd, gates, heads=None, head_extra=None, head_dx=None, sd_width=SD):
    """Fingers along x with vertical gates, diffusion from y to y + w.

    sd holds the nets of the nf + 1 diffusions, gates the nets of the nf gates; l is one length or
    one for each finger. heads[i] is "t", "b" or None: where finger i gets its poly contact;
    head_extra[i] moves that contact further out and head_dx[i] along a long gate. Every diffusion
    gets contacts and a vertical li strip. Returns the x of each diffusion and gate, and the centres
    of the gate contacts.
    """
    nf = len(gates)
    ls = list(l) if isinstance(l, (list, tuple)) else [l] * nf
    heads = heads or ["t"] * nf
    head_extra = head_extra or [0.0] * nf
    head_dx = head_dx or [0.0] * nf
    starts = [x + sd_width + i * sd_width + sum(ls[:i]) for i in range(nf)]
    width = (nf + 1) * sd_width + sum(ls)
    d.box("diff", x, y, x + width, y + w)
    sd_x, gate_x, head_at = [], [], []
    for i in range(nf + 1):
        xc = x + sd_width / 2 + (starts[i] - x - sd_width if i < nf else width - sd_width)
        sd_x.append(xc)
        ys = spread(y, y + w)
        for yc in ys:
            d.centred("licon", xc, yc, LICON, LICON)
        top, bottom = max(ys) + 0.085 + 0.08, min(ys) - 0.085 - 0.08
        if top - bottom < 0.36:
            top, bottom = (top + bottom) / 2 + 0.18, (top + bottom) / 2 - 0.18
        d.box("li", xc - 0.085, bottom, xc + 0.085, top, sd[i])
        d.box("diff", xc - sd_width / 2, y, xc + sd_width / 2, y + w, sd[i])
    for i in range(nf):
        l = ls[i]
        x1 = starts[i]
        xc = x1 + l / 2
        gate_x.append(xc)
        y1, y2 = y - 0.13, y + w + 0.13
        where = heads[i]
        if where:
            sign = 1 if where == "t" else -1
            edge = y + w if where == "t" else y
            lc = edge + sign * (HEAD_GAP + 0.085 + head_extra[i])
            hw = max(l, 0.33)
            hx = xc + head_dx[i]
            d.box("poly", min(xc - hw / 2, hx - 0.165), lc - 0.165, max(xc + hw / 2, hx + 0.165), lc + 0.165, gates[i])
            d.centred("licon", hx, lc, LICON, LICON)
            d.centred("npc", hx, lc, 0.37, 0.37)
            d.centred("li", hx, lc, 0.17, 0.37, gates[i])
            head_at.append((hx, lc))
            if where == "t":
                y2 = lc
            else:
                y1 = lc
        else:
            head_at.append(None)
        d.box("poly", x1, y1, x1 + l, y2, gates[i])
    return {"sd": sd_x, "g": gate_x, "heads": head_at, "x2": x + width, "y1": y, "y2": y + w}


def tap_strip(d, x1, y1, x2, y2, kind, net):
    """A tap (n in an n-well, p in the substrate) with contacts along its length."""
    d.box("tap", x1, y1, x2, y2, net)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        yc = (y1 + y2) / 2
        for xc in spread(x1, x2, margin=0.12):
            d.centred("licon", xc, yc, LICON, LICON)
        d.box("li", x1, yc - 0.085, x2, yc + 0.085, net)
    else:
        xc = (x1 + x2) / 2
        for yc in spread(y1, y2, margin=0.12):
            d.centred("licon", xc, yc, LICON, LICON)
        d.box("li", xc - 0.085, y1, xc + 0.085, y2, net)


def res_bar(d, x, y, w, body, net_low, net_high):
    """A vertical res_high_po bar, body from y to y + body, with 2.08 um contact heads.

    Magic takes the body's length from the poly.res marker, so body is the schematic's l.
    """
    head = 2.08
    d.box("poly", x - w / 2, y - head, x + w / 2, y + body + head)
    d.box("polyres", x - w / 2, y, x + w / 2, y + body)
    d.box("rpm", x - w / 2 - 0.2, y - head - 0.2, x + w / 2 + 0.2, y + body + head + 0.2)
    d.box("psdm", x - w / 2 - 0.11, y - head - 0.11, x + w / 2 + 0.11, y + body + head + 0.11)
    d.box("npc", x - w / 2 - 0.095, y - head - 0.095, x + w / 2 + 0.095, y + body + head + 0.095)
    slots = max(1, int((w - 0.33) / 0.36 + 0.5))
    pitch = (w - 2 * 0.14 - 0.19) / (slots - 1) if slots > 1 else 0
    for y0, sign, net in ((y, -1, net_low), (y + body, 1, net_high)):
        for k in range(slots):
            xc = x - (slots - 1) * pitch / 2 + k * pitch
            d.box("licon", xc - 0.095, y0, xc + 0.095, y0 + sign * 2.0)
        far = y0 + sign * head
        d.box("li", x - w / 2, y0 - sign * 0.08, x + w / 2, far, net)
        d.box("poly", x - w / 2, y0, x + w / 2, far, net)
        d.box("m1", x - w / 2 + 0.05, y0 + sign * 0.025, x + w / 2 - 0.05, far - sign * 0.03, net)
        for yc in spread(min(y0, far), max(y0, far), pitch=0.36, margin=0.12):
            for xc in spread(x - w / 2, x + w / 2, pitch=0.36, margin=0.12):
                d.centred("mcon", xc, yc, 0.17, 0.17)


def mim(d, x, y, w, l, net_top, net_bottom):
    """cap_mim_m3_1 of w by l: capm on a met3 plate, met4 over the top plate through via3."""
    d.box("capm", x, y, x + w, y + l, net_top)
    d.box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2, net_bottom)
    d.box("m4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195, net_top)
    pitch = 0.8
    nx, ny = int((w - 0.8) / pitch) + 1, int((l - 0.8) / pitch) + 1
    for i in range(nx):
        for j in range(ny):
            d.centred("via3", x + w / 2 + (i - (nx - 1) / 2) * pitch, y + l / 2 + (j - (ny - 1) / 2) * pitch, 0.2, 0.2)


def ring(d, x1, y1, x2, y2, net, kind="p"):
    """A tap ring of 0.29 um with contacts and li all round."""
    t = 0.29
    for a, b, c, e in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t)):
        tap_strip(d, a, b, c, e, kind, net)
    for xc in (x1 + t / 2, x2 - t / 2):
        d.box("li", xc - 0.085, y1 + 0.06, xc + 0.085, y2 - 0.06, net)


def mcon_column(d, x, y1, y2, net):
    """mcons along a vertical li strip at x from y1 to y2, under one met1 strip."""
    for ym in spread(y1, y2, pitch=0.36, margin=0.0):
        d.centred("mcon", x, ym, 0.17, 0.17)
    d.box("m1", x - 0.115, y1 - 0.06, x + 0.115, y2 + 0.06, net)


def stub(d, x, y_from, y_to, net, width=0.17):
    """A vertical met1 stub from an mcon at y_from to a via1 on a met2 track at y_to."""
    d.vwire("m1", x, min(y_from, y_to), max(y_from, y_to), width, net)
    cut(d, "via1", x, y_to, net)
    d.stubs.append((x, y_to, net))


def path(d, layer, points, width, net):
    """A Manhattan wire through the points, with square corners."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise ValueError("path segments must be horizontal or vertical")
        d.box(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2, net)


# Units shared between blocks

UNIT_W, UNIT_L = 2.0, 10.0    # a trim unit, and a unit of the bias's vbt diode
COL_GAP = 0.6
COL_PITCH = UNIT_W + COL_GAP
PAIR_H = 2 * UNIT_L + 3 * SD  # two units over a shared source
PAIR_PITCH = PAIR_H + 0.5
TAIL_W, TAIL_L, CASC_L = 5.0, 1.0, 0.5    # a preamp tail finger, and its cascode's length


def write_gds(build, argv, script):
    """Runs build(layout) on a new layout and writes it to the path given on the command line."""
    if len(argv) != 2:
        sys.exit(f"usage: python3 {script} OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
