"""The filter sections drawn on SKY130: writes build/layout/CELL.gds for each (make layout)."""
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

# kit layers, drawing / label / pin
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005
SD = 0.29       # source/drain strip between gates: licon 0.17, 0.06 to each gate
GB = 0.35       # diffusion edge to gate bar
BAR = 0.37      # gate bar height: licon 0.17, 0.10 of poly above and below
M1W = 0.26      # met1 strip on a licon column
M2W = 0.30      # met2 rail or track
M3W = 0.40      # met3 stub
TRACK = 0.50    # channel track pitch

cell = None     # the section being drawn
stubs = []      # (x0, y0, x1, y1, net) of every met3 stub, checked for clashes
gate_bars = []  # [x0, x1, y centre] of every gate bar


def start(name):
    """A new top cell; every box drawn after this goes into it."""
    global cell
    cell = gdstk.Cell(name)
    stubs.clear()
    gate_bars.clear()
    return cell


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1, into=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
    lay, dt = LAYER[layer]
    (into or cell).add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def cuts(layer, x0, y0, x1, y1, size, pitch, into=None):
    """An array of square cuts centred in a region."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
    oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(ox + i * pitch), snap(oy + j * pitch)
            box(layer, x, y, x + size, y + size, into)


def label(layer, text, x0, y0, x1, y1):
    """A port: pin shape and text on the metal."""
    lay, dt = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=lay, datatype=dt))
    lay, tt = LABEL[layer]
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=lay, texttype=tt))


# --- contacts -------------------------------------------------------------------------

def mcon(x, y):
    """li to met1 at a point (the li is the caller's)."""
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def gate_pin(x, y):
    """li gate bar up to a met2 pad."""
    mcon(x, y)
    via1(x, y)
    box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def claim(x0, y0, x1, y1, net):
    """Met3 of one net, checked against every stub and keepout drawn before it."""
    r = (snap(x0), snap(y0), snap(x1), snap(y1), net)
    for o in stubs:
        clash = r[0] < o[2] + 0.3 and o[0] < r[2] + 0.3 and r[1] < o[3] + 0.3 and o[1] < r[3] + 0.3
        assert not clash or o[4] == net, ("met3 stubs clash", r, o)
    stubs.append(r)
    box("met3", *r[:4])


def stub(x, ya, yb, net):
    """Vertical met3 between two met2 points, via2 at both ends."""
    y0, y1 = sorted((ya, yb))
    assert y1 - y0 > 0.5, (x, ya, yb)
    claim(x - M3W / 2, y0 - 0.2, x + M3W / 2, y1 + 0.2, net)
    via2(x, ya)
    via2(x, yb)


# --- transistor -----------------------------------------------------------------------

def mos(kind, x0, y0, w, l, strips, gates, pins=()):
    """Multi-finger MOSFET, gates vertical. strips: net of each diffusion strip, left to right;
    gates: (net, side) of each finger, side 't' or 'b' for its contact bar. Fingers of one net on
    one side share a bar. Returns strip centres, right edge and bars {(net, side): (x0, x1, yc)}."""
    n = len(gates)
    assert len(strips) == n + 1
    pitch = SD + l
    x1 = x0 + n * l + (n + 1) * SD
    box("diff", x0, y0, x1, y0 + w)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    # strips: licon column, li, mcon column, met1
    nc = int((w - 0.16 - 0.17) / 0.34 + 1e-6) + 1
    span = (nc - 1) * 0.34 + 0.17
    c0 = y0 + (w - span) / 2
    strip_x = []
    for i in range(n + 1):
        cx = x0 + i * pitch + SD / 2
        strip_x.append(snap(cx))
        for j in range(nc):
            cy = c0 + j * 0.34
            box("licon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
        ly0, ly1 = c0 - 0.1, c0 + span + 0.1
        box("li", cx - 0.085, ly0, cx + 0.085, ly1)
        nm = int((ly1 - ly0 - 0.17) / 0.36 + 1e-6) + 1
        m0 = (ly0 + ly1 - (nm - 1) * 0.36 - 0.17) / 2
        for j in range(nm):
            box("mcon", cx - 0.085, m0 + j * 0.36, cx + 0.085, m0 + j * 0.36 + 0.17)
        box("met1", cx - M1W / 2, min(ly0, m0 - 0.06), cx + M1W / 2, max(ly1, m0 + (nm - 1) * 0.36 + 0.23))
    # gates and their bars
    groups = {}
    for i, (net, side) in enumerate(gates):
        groups.setdefault((net, side), []).append(i)
    bars = {}
    for (net, side), fingers in groups.items():
        gx0 = x0 + SD + fingers[0] * pitch
        gx1 = x0 + SD + fingers[-1] * pitch + l
        for (other, oside), of in groups.items():
            if oside == side and other != net:
                assert all(not (fingers[0] < f < fingers[-1]) for f in of), (net, other)
        if side == "t":
            by0 = y0 + w + GB
        else:
            by0 = y0 - GB - BAR
        by1 = by0 + BAR
        bx0, bx1 = gx0, gx1
        if bx1 - bx0 < 0.37:
            bx0, bx1 = (gx0 + gx1) / 2 - 0.185, (gx0 + gx1) / 2 + 0.185
        bars[(net, side)] = [bx0, bx1, snap((by0 + by1) / 2)]
        gate_bars.append(bars[(net, side)])
    for i, (net, side) in enumerate(gates):
        gx = x0 + SD + i * pitch
        if side == "t":
            box("poly", gx, y0 - 0.13, gx + l, y0 + w + GB + BAR)
        else:
            box("poly", gx, y0 - GB - BAR, gx + l, y0 + w + 0.13)
    return {"strip_x": strip_x, "x1": snap(x1), "bars": bars, "y0": y0, "y1": y0 + w}


def bar_extend(dev, net, side, x0, x1):
    """Lengthen a gate bar sideways, for a contact beside the device."""
    b = dev["bars"][(net, side)]
    b[0], b[1] = min(b[0], x0), max(b[1], x1)


def draw_bars():
    """Gate bars once their length is final: poly, npc, a row of licons, li."""
    merged = []
    for x0, x1, yc in sorted(gate_bars, key=lambda b: (b[2], b[0])):
        if merged and merged[-1][2] == yc and x0 <= merged[-1][1] + 0.3:
            merged[-1][1] = max(merged[-1][1], x1)
        else:
            merged.append([x0, x1, yc])
    for x0, x1, yc in merged:
        y0, y1 = yc - BAR / 2, yc + BAR / 2
        box("poly", x0, y0, x1, y1)
        box("npc", x0 - 0.05, y0, x1 + 0.05, y1)
        box("li", x0, y0 + 0.02, x1, y1 - 0.02)
        cuts("licon", x0 + 0.05, y0, x1 - 0.05, y1, 0.17, 0.34)


def strip_m1(dev, i, ya, yb):
    """Lengthen strip i's met1 to span ya..yb (and its own diffusion)."""
    x = dev["strip_x"][i]
    ym = (dev["y0"] + dev["y1"]) / 2
    box("met1", x - M1W / 2, min(ya, ym), x + M1W / 2, max(yb, ym))


def rail(net_y, xa, xb):
    """Horizontal met2 rail centred at net_y."""
    box("met2", xa, net_y - M2W / 2, xb, net_y + M2W / 2)


# --- unit MIM arrays ------------------------------------------------------------------

MARGIN = 0.45   # met3 plate beyond capm: via2 to the bottom plate, via3 of a tie
COLGAP = 1.85   # capm to capm across columns: 1.34 from capm to another plate, plus the margin
ROWGAP = 1.55   # capm to capm across rows
STRIP = 1.0     # ring dummy strip, capm.1's least width
INSET = 0.3     # a strip's met4 inside its capm
units = {}

# a row's tracks from its collector outward, None for the fixed part's. The order sets how much
# each off bit couples to the bank's own nodes: bits 0 and 4 beside the fixed part and bit 3
# beside bit 4 keep N1's extracted notch and pole within 0.45% of the values its banks are placed
# for at codes 2, 4, 9, 16 and 29 (the fixed part beside bit 0 only: 0.9% high at code 2).
TRACKS = (2, 1, None, 0, 4, 3)

# one bank of a section: unit side, top plates of its A and B halves, prefixes of their bit nets,
# fixed units a half, and the side where its bottom plates leave the array
Bank = namedtuple("Bank", "w top_a top_b bits_a bits_b fixed side")


def mim_unit(w):
    """One unit: capm on its met3 plate, via3 array to a met4 pad."""
    if w not in units:
        c = gdstk.Cell(f"mim_unit_{int(round(w * 100))}")
        box("capm", 0, 0, w, w, c)
        box("met3", -0.14, -0.14, w + MARGIN, w + 0.14, c)
        n = int((w - 0.28 - 0.2) / 0.4 + 1e-6) + 1
        off = snap((w - (n - 1) * 0.4 - 0.2) / 2)
        cuts("via3", off, off, w - off, w - off, 0.2, 0.4, c)
        box("met4", off - 0.065, off - 0.065, w - off + 0.065, w - off + 0.065, c)
        units[w] = (c, off)
    return units[w]


def strip(x0, y0, x1, y1, tie):
    """A ring dummy: capm strip, via3 line to its met4, which reaches via3s on the plate's margin
    on side tie ('l', 'r', 'b', 't'; None when a neighbour's met4 ties it). The caller draws the
    plate."""
    box("capm", x0, y0, x1, y1)
    m = [x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET]
    cuts("via3", x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4, 0.2, 0.4)
    if tie in ("l", "r"):
        xa = x0 - 0.35 if tie == "l" else x1 + 0.15
        cuts("via3", xa, y0 + 0.4, xa + 0.2, y1 - 0.4, 0.2, 0.4)
        m[0 if tie == "l" else 2] = xa - 0.065 if tie == "l" else xa + 0.265
    elif tie in ("b", "t"):
        ya = y0 - 0.35 if tie == "b" else y1 + 0.15
        cuts("via3", x0 + 0.4, ya, x1 - 0.4, ya + 0.2, 0.2, 0.4)
        m[1 if tie == "b" else 3] = ya - 0.065 if tie == "b" else ya + 0.265
    box("met4", *m)


def cc_bank(fixed):
    """Common-centroid places of one bank in four rows of (fixed + 31) / 2 columns, no place
    spare: the A half in rows 0 and 2, the B half in rows 1 and 3 as its 180-degree image, so the
    halves alternate by row and each bit and the fixed part of the two halves centre on the bank.
    In the A rows every group is mirrored about the middle and spread evenly from it outward. With
    an odd column count (fixed 23, 27, 31 ...) A0 and the fixed part's odd unit take the middle
    column; with an even one (fixed 21, 25, 29 ...) they take the two middle places of row 2, so A0
    and B0 sit half a column off the centre and every other group is still centred. Returns
    {(row, column): name} and the column count."""
    cols = (fixed + 31) // 2
    assert 2 * cols == fixed + 31, fixed                        # fixed odd
    m = cols // 2
    if cols % 2:
        g = {(2, m): "A0", (0, m): "F"}
        places = [(r, m - d, m + d) for d in range(1, m + 1) for r in (2, 0)]
    else:
        g = {(2, m - 1): "A0", (2, m): "F"}
        places = [(r, m - 1 - d, m + d) for d in range(m) for r in (2, 0) if (r, d) != (2, 0)]
    pairs = {"F": (fixed - 1) // 2, "A4": 8, "A3": 4, "A2": 2, "A1": 1}
    taken = dict.fromkeys(pairs, 0)
    for r, left, right in places:
        name = min(pairs, key=lambda n: (taken[n] + 0.5) / pairs[n])
        taken[name] += 1
        g[(r, left)] = g[(r, right)] = name
    for (r, c), name in list(g.items()):
        g[(3 - r, cols - 1 - c)] = name if name == "F" else "B" + name[1]
    counts = {}
    for name in g.values():
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"F": 2 * fixed, "A0": 1, "A1": 2, "A2": 4, "A3": 8, "A4": 16, "B0": 1,
                      "B1": 2, "B2": 4, "B3": 8, "B4": 16}, counts
    return g, cols


def mim_array(x0, y0, banks, channel_below):
    """Banks stacked in one array (banks[0] at the bottom) inside one ring of narrow dummy strips
    at the unit gap, with a strip between two banks of other units or columns. Columns start at
    one x. In an A row the top plate is top_a and the bottoms top_b (fixed) or bits_a; in a B row
    top_b over top_a or bits_b. Bottom plates reach met2 tracks under their row, which leave on
    the bank's side for met1 collectors; top plates join met4 row straps, A rows to a spine on
    the left, B rows on the right, the nearer bank's spines inside the farther one's. Returns the
    ends for the channel, {net: [(kind, x, y_end)]}, and the frame."""
    assert len(banks) <= 2
    near = 0 if channel_below else len(banks) - 1
    places = [cc_bank(b.fixed) for b in banks]
    xs = x0 + MARGIN + STRIP + COLGAP                   # first column's capm
    X = lambda i, c: xs + c * (banks[i].w + COLGAP)
    x_end = [X(i, places[i][1] - 1) + b.w for i, b in enumerate(banks)]
    # rows, bottom up, and the strips between banks
    y = y0 + MARGIN + STRIP + ROWGAP
    rows, dividers = [], []
    for i, b in enumerate(banks):
        if i and (b.w, b.fixed) != (banks[i - 1].w, banks[i - 1].fixed):
            dividers.append((i, y))
            y += STRIP + ROWGAP
        rows.append([])
        for r in range(4):
            rows[i].append(y)
            y += b.w + ROWGAP
    y_ts = y                                            # top strip's capm
    y1 = y_ts + STRIP + MARGIN
    # ring: left strip, bottom and top strips, one right strip a bank, dividers; one met3 frame
    x_lp = x0 + MARGIN + STRIP + MARGIN                 # left plate's right edge, as a unit's margin
    strip(x0 + MARGIN, y0 + MARGIN, x0 + MARGIN + STRIP, y_ts + STRIP, "l")
    box("met3", x0, y0, x_lp, y1)
    right = []
    for i, b in enumerate(banks):
        xr = x_end[i] + COLGAP
        ya = y0 + MARGIN if i == 0 else rows[i][0]
        yb = y_ts + STRIP if i == len(banks) - 1 else rows[i][-1] + b.w
        if right and right[-1][0] == xr and not any(d == i for d, _ in dividers):
            right[-1][2] = yb
        else:
            right.append([xr, ya, yb])
    for xr, ya, yb in right:
        strip(xr, ya, xr + STRIP, yb, "r")
        box("met3", xr - 0.14, y0 if ya < rows[0][0] else ya - 0.14, xr + STRIP + MARGIN,
            y1 if yb > y_ts else yb + 0.14)
    strip(xs, y0 + MARGIN, x_end[0], y0 + MARGIN + STRIP, "b")
    box("met3", x0, y0, x_end[0] + COLGAP + STRIP + MARGIN, y0 + MARGIN + STRIP + 0.14)
    strip(xs, y_ts, x_end[-1], y_ts + STRIP, "t")
    box("met3", x0, y_ts - 0.14, x_end[-1] + COLGAP + STRIP + MARGIN, y1)
    for i, yd in dividers:
        # tied by met4 to the right strip of the narrower bank, which ends over it
        narrow = i if x_end[i] < x_end[i - 1] else i - 1
        xn = x_end[narrow] + COLGAP
        strip(xs, yd, max(x_end[i], x_end[i - 1]), yd + STRIP, None)
        box("met3", x0, yd - 0.14, max(x_end[i], x_end[i - 1]) + 0.14, yd + STRIP + 0.14)
        ya, yb = (yd + STRIP - INSET, rows[i][0] + INSET) if narrow == i else \
            (rows[i - 1][-1] + banks[i - 1].w - INSET, yd + INSET)
        box("met4", xn + INSET, ya, xn + STRIP - INSET, yb)
    # spines 0.4 wide in the unit gap, 0.4 from the wide straps (met4.5a), the nearer bank's
    # inside the farther one's
    spine = {}
    for i in range(len(banks)):
        k = 0 if i == near else 1
        spine[(i, "l")] = (snap(xs - 0.95 - 0.8 * k), snap(xs - 0.55 - 0.8 * k))
        spine[(i, "r")] = (snap(x_end[i] + 0.45 + 0.8 * k), snap(x_end[i] + 0.85 + 0.8 * k))
    # collectors, nearer bank first on each side
    outer = {"l": x0, "r": 0.0}
    order = sorted(range(len(banks)), key=lambda i: i != near)
    xcol = {}
    for i in order:
        b = banks[i]
        nets = [top if k is None else f"{pre}{k}" for top, pre in ((b.top_b, b.bits_a),
                (b.top_a, b.bits_b)) for k in TRACKS]
        side = "l" if b.side == "left" else "r"
        if side == "r":
            between = range(min(i, near), max(i, near) + 1)
            outer["r"] = max([outer["r"]] + [x_end[j] + COLGAP + STRIP + MARGIN for j in between])
        for n in nets:
            step = 0.7 if side == "r" else -0.7
            outer[side] = snap(outer[side] + step)
            xcol[n] = (side, outer[side])
    # units, tracks and straps
    track_ys = {}
    spine_rows = {}
    for i, b in enumerate(banks):
        g, cols = places[i]
        unit, off = mim_unit(b.w)
        for r in range(4):
            y = rows[i][r]
            a_row = r % 2 == 0
            nets = []
            for c in range(cols):
                name = g[(r, c)]
                if name == "F":
                    nets.append(b.top_b if a_row else b.top_a)
                else:
                    nets.append(f"{b.bits_a if a_row else b.bits_b}{name[1]}")
            present = sorted(set(nets), key=lambda n: abs(xcol[n][1] - xs))
            ty = {n: snap(y + 0.5 + k * TRACK) for k, n in enumerate(present)}
            for c in range(cols):
                cell.add(gdstk.Reference(unit, (snap(X(i, c)), snap(y))))
                via2(X(i, c) + b.w + 0.25, ty[nets[c]])
            for n in present:
                side, xc = xcol[n]
                xv = [X(i, c) + b.w + 0.25 for c in range(cols) if nets[c] == n]
                if side == "l":
                    rail(ty[n], xc - 0.16, max(xv) + 0.19)
                else:
                    rail(ty[n], min(xv) - 0.19, xc + 0.16)
                via1(xc, ty[n])
                track_ys.setdefault(n, []).append(ty[n])
            sy0, sy1 = y + off - 0.065, y + b.w - off + 0.065
            side = "l" if a_row else "r"
            sp = spine[(i, side)]
            if side == "l":
                box("met4", sp[0], sy0, X(i, cols - 1) + b.w - off + 0.065, sy1)
            else:
                box("met4", X(i, 0) + off - 0.065, sy0, sp[1], sy1)
            spine_rows.setdefault((i, side), []).append((sy0, sy1))
    # collectors and spines run to the channel side
    edge = y0 if channel_below else y1
    ends = {}
    for n, (side, xc) in xcol.items():
        ys = track_ys[n]
        far = max(ys) if channel_below else min(ys)
        box("met1", xc - 0.13, far, xc + 0.13, edge)
        ends.setdefault(n, []).append(("m1", xc, edge))
    for (i, side), (sa, sb) in spine.items():
        spans = spine_rows[(i, side)]
        far = max(s[1] for s in spans) if channel_below else min(s[0] for s in spans)
        box("met4", sa, far, sb, edge)
        net = banks[i].top_a if side == "l" else banks[i].top_b
        ends.setdefault(net, []).append(("m4", snap((sa + sb) / 2), edge))
    return ends, (x0, y0, max(x_end) + COLGAP + STRIP + MARGIN, y1)


def keepout(x0, y0, x1, y1, net=None):
    """Met3 that stubs must clear (a capm's 1.34 um counts as met3 here); a stub of net may enter
    it."""
    stubs.append((snap(x0), snap(y0), snap(x1), snap(y1), net))


# --- device rows ----------------------------------------------------------------------

H = 19.2        # row height: vss rail and ptap at the bottom, ntap and vdd rail at the top
NW = 11.6       # nwell from here to the top
YN = 12.6       # pfet diffusion bottom


def row(x0, x1, y0):
    """Taps, rails and nwell of one row of cells."""
    box("tap", x0, y0 + 0.30, x1, y0 + 0.71)
    box("psdm", x0 - 0.125, y0 + 0.175, x1 + 0.125, y0 + 0.835)
    box("tap", x0, y0 + H - 0.71, x1, y0 + H - 0.30)
    box("nsdm", x0 - 0.125, y0 + H - 0.835, x1 + 0.125, y0 + H - 0.175)
    box("nwell", x0 - 0.3, y0 + NW, x1 + 0.3, y0 + H)
    for ya in (y0 + 0.30, y0 + H - 0.71):
        cuts("licon", x0 + 0.12, ya + 0.12, x1 - 0.12, ya + 0.29, 0.17, 0.34)
        box("li", x0 + 0.04, ya + 0.04, x1 - 0.04, ya + 0.37)
        cuts("mcon", x0 + 0.2, ya + 0.04, x1 - 0.2, ya + 0.37, 0.17, 0.36)
        box("met1", x0, ya - 0.15, x1, ya + 0.56)
    return {"vss": y0 + 0.505, "vdd": y0 + H - 0.505}


def miller(x, y, side=9.0):
    """A square capm with its via3 array and met4 top plate; the caller draws the met3 plate."""
    box("capm", x, y, x + side, y + side)
    cuts("via3", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, 0.2, 0.4)
    box("met4", x + 0.135, y + 0.135, x + side - 0.135, y + side - 0.135)


def landing(x, y):
    """Top plate down to a met2 rail, 1.5 um or more from any capm."""
    via3(x, y)
    via2(x, y)
    keepout(x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# finger plans of the three filter OTAs: pair finger W and fingers a side (L 8), load fingers a
# side (W 5.35, L 4), tail fingers (W 4, L 4) and the tail's offset, 9 x 9 Miller squares a side.
# With more than two tail fingers the tail sits where its second tail strip meets the pair's,
# so that no two vias on the tail rail come closer than a strip apart.
Ota = namedtuple("Ota", "pair_w pair_k load_k tail_k tail_x squares")
OTAS = {
    "galtone_ota": Ota(2, 2, 2, 2, 12.29, 1),
    "galtone_ota_wide": Ota(0.95, 2, 4, 4, 12.0, 1),
    "galtone_ota_in": Ota(1.48, 4, 12, 12, 12.0, 2),
}


def abba_strips(k, source):
    """Strip nets of 2k fingers in ABBA groups: drains outn, outp, outn ... with source between."""
    strips = ["outn"]
    for j in range(1, k + 1):
        strips += [source, "outp" if j % 2 else "outn"]
    return strips


def ota(x0, y0, n, channel, kind="galtone_ota"):
    """galtone_ota, galtone_ota_wide or galtone_ota_in (OTAS). n maps its pins to the section's
    nets. Pair and loads ABBA, one row each. The common-mode Miller capacitors keep clear of
    wells, diffusion, taps, poly, li and met1 (capm.10): C1 (outp) beside the pair, C2 (outn) in
    the middle channel, under C1 when that channel is below the row, left of it above the loads
    when it is above. Returns its pins (x, y, net) and its right edge."""
    size = OTAS[kind]
    pins = []
    # input pair: M1 (inp, drain outn) outer fingers of each ABBA group, M2 (inn, drain outp) inner
    k = size.pair_k
    gates = [("inp", "t"), ("inn", "b"), ("inn", "b"), ("inp", "t")] * (k // 2)
    pair = mos("n", x0, y0 + 7.4, size.pair_w, 8, abba_strips(k, "tail"), gates)
    # loads: M3 (drain outn) outer, M4 (drain outp) inner
    q = size.load_k
    load = mos("p", x0 + 8.0, y0 + YN, 5.35, 4, abba_strips(q, "vdd"), [("vcmfb", "b")] * (2 * q))
    # tail
    t = size.tail_k
    strips = ["vss", "tail"] * (t // 2) + ["vss"]
    tail = mos("n", x0 + size.tail_x, y0 + 1.6, 4, 4, strips, [("vbn", "t")] * t)
    y_tail, y_outp, y_outn = y0 + 6.15, y0 + 10.6, y0 + 11.2
    for i in range(0, t + 1, 2):
        strip_m1(tail, i, y0 + 0.5, y0 + 1.7)
    for i in range(1, t, 2):
        strip_m1(tail, i, y0 + 5.5, y_tail + 0.16)
        via1(tail["strip_x"][i], y_tail)
    for i in range(1, 2 * k, 2):
        strip_m1(pair, i, y_tail - 0.16, y0 + 7.5)
        via1(pair["strip_x"][i], y_tail)
    xt = [pair["strip_x"][i] for i in range(1, 2 * k, 2)] \
        + [tail["strip_x"][i] for i in range(1, t, 2)]
    rail(y_tail, min(xt) - 0.16, max(xt) + 0.16)
    for dev, m in ((pair, k), (load, q)):
        for i in range(0, 2 * m + 1, 2):
            y = y_outn if (i // 2) % 2 == 0 else y_outp
            if dev is pair:
                strip_m1(pair, i, y0 + 7.4 + size.pair_w - 0.1, y + 0.16)
            else:
                strip_m1(load, i, y - 0.16, y0 + YN + 0.3)
            via1(dev["strip_x"][i], y)
    for i in range(1, 2 * q, 2):
        strip_m1(load, i, y0 + YN + 5.0, y0 + H - 0.5)
    right = max(pair["x1"], load["x1"], tail["x1"])
    cx = snap(right + 2.55)             # capacitors' left capm edge
    land_p = cx - 1.8                   # top plate landings on the output rails
    land_n = cx - 2.6 if channel == "below" else x0 + 24.0
    xo = [dev["strip_x"][i] for dev, m in ((pair, k), (load, q)) for i in range(0, 2 * m + 1, 4)]
    rail(y_outn, min(xo) - 0.16, max(max(xo) + 0.16, cx - 2.6 + 0.19))
    xo = [dev["strip_x"][i] for dev, m in ((pair, k), (load, q)) for i in range(2, 2 * m + 1, 4)]
    rail(y_outp, min(xo) - 0.16, max(max(xo) + 0.16, land_p + 0.19))
    # gate pins; vbn's left of the tail rail
    bar_extend(tail, "vbn", "t", x0 + 7.2, x0 + 13.0)
    for net, side, x in (("inp", "t", x0 + 4.29), ("inn", "b", x0 + 12.58),
                         ("vcmfb", "b", x0 + 10.29), ("vbn", "t", x0 + 7.5)):
        dev = {"inp": pair, "inn": pair, "vcmfb": load, "vbn": tail}[net]
        y = dev["bars"][(net, side)][2]
        gate_pin(x, y)
        pins.append((x, y, n[net]))
    # output pins left of the channel capacitors
    pins.append((x0 + 20.0, y_outp, n["outp"]))
    pins.append((x0 + 18.0, y_outn, n["outn"]))
    # common-mode Miller capacitors, 9 x 9 squares side by side, bottom plates on vcmfb
    sq = size.squares
    span = 9 + (sq - 1) * 10.2          # capm 1.2 apart on one plate
    yv = load["bars"][("vcmfb", "b")][2]
    box("met2", x0 + 10.29, yv - 0.2, cx - 0.25 + 0.2, yv + 0.2)
    y1 = y0 + 1.0                       # C1 between the vss rail and the nwell
    box("met2", cx - 0.25 - 0.15, y1 + 4.35, cx - 0.25 + 0.15, yv + 0.2)
    via2(cx - 0.25, y1 + 4.5)
    for j in range(sq):
        miller(cx + j * 10.2, y1)
    box("met4", land_p - 0.15, y1 + 7.8, cx + span - 8.8, y1 + 8.2)
    box("met4", land_p - 0.15, y1 + 7.8, land_p + 0.15, y_outp + 0.25)
    landing(land_p, y_outp)
    if channel == "below":
        # C2 under C1 on one plate, past the vss rail
        y2 = y0 - 8.95
        box("met3", cx - MARGIN, y2 - 0.14, cx + span + 0.14, y1 + 9.14)
        keepout(cx - 1.1, y2 - 1.1, cx + span + 1.1, y1 + 10.1)
        for j in range(sq):
            miller(cx + j * 10.2, y2)
        box("met4", land_n - 0.15, y2 + 7.8, cx + span - 8.8, y2 + 8.2)
        box("met4", land_n - 0.15, y2 + 7.8, land_n + 0.15, y_outn + 0.25)
    else:
        # C2 above the vdd rail, its plate down to vcmfb at x2 + 7.0
        box("met3", cx - MARGIN, y1 - 0.14, cx + span + 0.14, y1 + 9.14)
        keepout(cx - 1.1, y1 - 1.1, cx + span + 1.1, y1 + 10.1)
        x2, y2 = x0 + 22.0, y0 + 19.6
        box("met3", x2 - 0.14, y2 - 0.14, x2 + span + 0.14, y2 + 9.14)
        box("met3", x2 + 6.8, yv - 0.2, x2 + 7.2, y2)
        via2(x2 + 7.0, yv)
        keepout(x2 - 1.1, y2 - 1.1, x2 + span + 1.1, y2 + 10.1)
        keepout(x2 + 6.8, yv - 0.2, x2 + 7.2, y2)
        for j in range(sq):
            miller(x2 + j * 10.2, y2)
        if sq > 1:
            box("met4", x2 + 0.2, y2 + 0.6, x2 + span - 0.2, y2 + 1.0)
        box("met4", land_n - 0.15, y_outn - 0.25, land_n + 0.15, y2 + 1.0)
    landing(land_n, y_outn)
    return pins, snap(cx + span + 0.4)


def cmfb(x0, y0, n):
    """galtone_cmfb: the four sense devices in one row (M1 outp, M2 vcm, M4 vcm, M3 outn),
    tails under their sources, the PMOS mirror interdigitated above."""
    pins = []
    pair = mos("n", x0, y0 + 5.4, 0.42, 15, ["sense", "sa", "vcmfb", "sb", "sense"],
               [("outp", "t"), ("vcm", "b"), ("vcm", "b"), ("outn", "t")])
    tail5 = mos("n", x0 + 11.0, y0 + 1.6, 0.5, 4, ["vss", "sa"], [("vbn", "t")])
    tail6 = mos("n", x0 + 45.87, y0 + 1.6, 0.5, 4, ["sb", "vss"], [("vbn", "t")])
    mirror = mos("p", x0 + 24.0, y0 + YN, 2, 3, ["sense", "vdd", "vcmfb", "vdd", "sense"],
                 [("sense", "b")] * 4)
    bar5 = tail5["bars"][("vbn", "t")]
    bar_extend(tail5, "vbn", "t", bar5[0], tail6["bars"][("vbn", "t")][1])
    strip_m1(tail5, 0, y0 + 0.5, y0 + 1.7)
    strip_m1(tail6, 1, y0 + 0.5, y0 + 1.7)
    strip_m1(tail5, 1, y0 + 3.5, y0 + 5.5)
    strip_m1(tail6, 0, y0 + 3.5, y0 + 5.5)
    y_sense, y_fb = y0 + 7.0, y0 + 7.6
    for i in (0, 4):
        strip_m1(pair, i, y0 + 5.7, y_sense + 0.16)
        via1(pair["strip_x"][i], y_sense)
        strip_m1(mirror, i, y_sense - 0.16, y0 + YN + 0.3)
        via1(mirror["strip_x"][i], y_sense)
    rail(y_sense, pair["strip_x"][0] - 0.16, pair["strip_x"][4] + 0.16)
    strip_m1(pair, 2, y0 + 5.7, y0 + YN + 0.3)
    via1(pair["strip_x"][2], y_fb)
    rail(y_fb, pair["strip_x"][2] - 0.16, x0 + 35.0 + 0.19)
    for i in (1, 3):
        strip_m1(mirror, i, y0 + YN + 1.5, y0 + H - 0.5)
    # mirror gates to the sense rail on met1
    yg = mirror["bars"][("sense", "b")][2]
    mcon(x0 + 25.79, yg)
    box("met1", x0 + 25.79 - 0.13, y_sense, x0 + 25.79 + 0.13, yg)
    via1(x0 + 25.79, y_sense)
    for net, dev, side, x in (("outp", pair, "t", x0 + 7.79), ("outn", pair, "t", x0 + 53.66),
                              ("vcm", pair, "b", x0 + 23.08), ("vbn", tail5, "t", x0 + 13.29)):
        y = dev["bars"][(net, side)][2]
        gate_pin(x, y)
        pins.append((x, y, n[net]))
    pins.append((x0 + 35.0, y_fb, n["vcmfb"]))
    return pins, x0 + 61.45


def switch(x0, y0, n, up):
    """galtone_n1switch: a (a, n, a) and b (b, p, b) strips run from the nfets to the pfets;
    nfets W 2 x 2, pfets W 4 x 2. up: a, b, p, n leave at the top, on and off at the bottom."""
    pins = []
    nfet_a = mos("n", x0, y0 + 2.4, 2, 0.15, ["a", "n", "a"], [("on", "t")] * 2)
    nfet_b = mos("n", x0 + 1.77, y0 + 2.4, 2, 0.15, ["b", "p", "b"], [("on", "t")] * 2)
    pfet_a = mos("p", x0, y0 + YN, 4, 0.15, ["a", "n", "a"], [("off", "b")] * 2)
    pfet_b = mos("p", x0 + 1.77, y0 + YN, 4, 0.15, ["b", "p", "b"], [("off", "b")] * 2)
    box("nsdm", x0 + 1.0, y0 + 2.275, x0 + 1.9, y0 + 4.525)       # one implant over both nfets
    box("psdm", x0 + 1.0, y0 + YN - 0.125, x0 + 1.9, y0 + YN + 4.125)
    bar_on = nfet_a["bars"][("on", "t")]
    bar_off = pfet_a["bars"][("off", "b")]
    bar_extend(nfet_a, "on", "t", bar_on[0], x0 + 3.5)
    bar_extend(pfet_a, "off", "b", bar_off[0], pfet_b["bars"][("off", "b")][1])
    gate_pin(x0 + 3.3, bar_on[2])
    gate_pin(x0 + 1.47, bar_off[2])
    pins.append((x0 + 3.3, bar_on[2], n["on"]))
    pins.append((x0 + 1.47, bar_off[2], n["off"]))
    if up:
        ya, yn = y0 + 17.2, y0 + 17.8
        lo, hi = y0 + 2.4, yn + 0.16
    else:
        ya, yn = y0 + 1.25, y0 + 1.85
        lo, hi = ya - 0.16, y0 + YN + 4
    for i in range(3):
        strip_m1(nfet_a, i, lo, hi)
        strip_m1(nfet_b, i, lo, hi)
    for dev, net, xs, xp in ((nfet_a, "a", (0, 2), x0 - 0.35), (nfet_b, "b", (0, 2), x0 + 3.45)):
        for i in xs:
            via1(dev["strip_x"][i], ya)
        box("met2", min(xp, dev["strip_x"][0]) - 0.19, ya - 0.15, max(xp, dev["strip_x"][2]) + 0.19, ya + 0.15)
        pins.append((xp, ya, n[net], True))
    for dev, net in ((nfet_a, "n"), (nfet_b, "p")):
        via1(dev["strip_x"][1], yn)
        pins.append((dev["strip_x"][1], yn, n[net], True))
    return pins, x0 + 4.6


def inverter(x0, y0, n):
    """Code complement: nfet W 0.42, pfet W 0.84, both L 0.15."""
    pins = []
    nfet = mos("n", x0, y0 + 2.4, 0.42, 0.15, ["vss", "out"], [("in", "t")])
    pfet = mos("p", x0, y0 + YN, 0.84, 0.15, ["vdd", "out"], [("in", "b")])
    x_in = x0 - 0.5
    bar_n, bar_p = nfet["bars"][("in", "t")], pfet["bars"][("in", "b")]
    bar_extend(nfet, "in", "t", x_in - 0.3, bar_n[1])
    bar_extend(pfet, "in", "b", x_in - 0.3, bar_p[1])
    mcon(x_in, bar_n[2])
    mcon(x_in, bar_p[2])
    box("met1", x_in - 0.13, bar_n[2], x_in + 0.13, bar_p[2])
    via1(x_in, bar_p[2])
    box("met2", x_in - 0.2, bar_p[2] - 0.2, x_in + 0.2, bar_p[2] + 0.2)
    pins.append((x_in, bar_p[2], n["in"]))
    strip_m1(nfet, 0, y0 + 0.5, y0 + 2.5)
    strip_m1(pfet, 0, y0 + YN + 0.5, y0 + H - 0.5)
    y_out = y0 + YN + 1.6
    box("met1", nfet["strip_x"][1] - 0.13, y0 + 2.4, nfet["strip_x"][1] + 0.13, y_out + 0.16)
    via1(nfet["strip_x"][1], y_out)
    box("met2", nfet["strip_x"][1] - 0.2, y_out - 0.2, nfet["strip_x"][1] + 0.2, y_out + 0.2)
    pins.append((nfet["strip_x"][1], y_out, n["out"]))
    return pins, x0 + 2.4


def compensation(cx, y0, x_g1, near, middle, cc):
    """XCC1 (outp) and XCC2 (outn), squares of side cc, stacked on one g1 bottom plate, XCC1
    below. Their top plates reach the channel under them (near) on met4, outp on the left and
    outn on the right; g1 rises on met3 from its track in the middle channel into the plate.
    Returns the x of the three."""
    cy0, cy1 = y0 + 0.14, y0 + 0.14 + cc + 1.2
    x_p, x_n = cx + 1.0, cx + cc + 0.74
    plate = (cx - 0.14, y0, cx + cc + 0.14, cy1 + cc + 0.14)
    assert plate[0] + 0.2 <= x_g1 <= plate[2] - 0.2 and x_n - x_g1 > 0.75, x_g1
    claim(x_g1 - M3W / 2, middle.y["g1"] - 0.2, x_g1 + M3W / 2, y0 + 0.3, "g1")
    via2(x_g1, middle.y["g1"])
    middle.take("g1", x_g1)
    box("met3", *plate)
    keepout(plate[0] - 0.96, plate[1] - 0.96, plate[2] + 0.96, plate[3] + 0.96)
    for cy in (cy0, cy1):
        miller(cx, cy, cc)
    near.m4(x_p, cy0 + 1.0, "outp")
    # outn leaves the upper plate to the right and runs down beside the lower one
    box("met4", cx + cc - 1.5, cy1 + 0.6, x_n + 0.3, cy1 + 1.4)
    near.m4(x_n, cy1 + 1.4, "outn")
    return [x_p, x_g1, x_n]


class Channel:
    """Horizontal met2 tracks; slots hold one net, or several on disjoint spans."""

    def __init__(self, y_top, slots):
        self.y = {}
        for i, slot in enumerate(slots):
            for net in slot:
                self.y[net] = snap(y_top - i * TRACK)
        self.slots = slots
        self.xs = {}
        self.bottom = snap(y_top - (len(slots) - 1) * TRACK)

    def take(self, net, x):
        self.xs.setdefault(net, []).append(x)

    def pin(self, x, y, net):
        stub(x, y, self.y[net], net)
        self.take(net, x)

    def m1(self, x, y, net):
        ty = self.y[net]
        box("met1", x - 0.13, min(y, ty - 0.16), x + 0.13, max(y, ty + 0.16))
        via1(x, ty)
        self.take(net, x)

    def m4(self, x, y, net):
        ty = self.y[net]
        box("met4", x - 0.2, min(y, ty - 0.25), x + 0.2, max(y, ty + 0.25))
        via3(x, ty)
        via2(x, ty)
        keepout(x - 0.25, ty - 0.25, x + 0.25, ty + 0.25)
        self.take(net, x)

    def draw(self):
        for slot in self.slots:
            spans = sorted((min(self.xs[n]) - 0.19, max(self.xs[n]) + 0.19, n) for n in slot if n in self.xs)
            for a, b in zip(spans, spans[1:]):
                assert a[1] + 0.3 < b[0], ("tracks overlap", a, b)
            for xa, xb, net in spans:
                rail(self.y[net], xa, xb)


def feed(x, net, upper, lower):
    """A net that joins two channels through a row."""
    stub(x, upper.y[net], lower.y[net], net)
    upper.take(net, x)
    lower.take(net, x)


# --- the section ----------------------------------------------------------------------

CODES = [f"c{k}" for k in range(5)]
CODES_B = [f"c{k}b" for k in range(5)]


SWITCH_PINS = (-0.35, 0.585, 1.47, 2.355, 3.3, 3.45)


def clear(x, avoid):
    """First switch place at or right of x whose pins keep 0.9 um from every spine landing."""
    while any(abs(x + o - a) < 0.9 for o in SWITCH_PINS for a in avoid):
        x += 0.2
    return snap(x)


# banks of galtone_notch1.spice: unit sides, nets, fixed units a half. The n-side Cx bank names
# its outn half A, so that only outp and outn, not an input, cross channel A.
N1 = {
    "cxp": Bank(5.23, "inp", "outp", "xpa", "xpb", 21, "left"),
    "cxn": Bank(5.23, "outn", "inn", "xnb", "xna", 21, "right"),
    "c1": Bank(5.91, "outp", "outn", "c1a", "c1b", 21, "left"),
    "c2": Bank(4.88, "n2p", "n2n", "c2a", "c2b", 21, "right"),
}

# banks of galtone_notch2.spice, on N1's nets; both notches' fixed parts are placed on the whole
# filter with every section extracted (galtone_notch1.spice)
N2 = {
    "cxp": Bank(6.60, "inp", "outp", "xpa", "xpb", 19, "left"),
    "cxn": Bank(6.60, "outn", "inn", "xnb", "xna", 19, "right"),
    "c1": Bank(4.01, "outp", "outn", "c1a", "c1b", 23, "left"),
    "c2": Bank(3.57, "n2p", "n2n", "c2a", "c2b", 15, "right"),
}


def land(ends_t, frame_t, channel_a, ends_b, frame_b, channel_b):
    """Both arrays' collectors and spines onto their channels, the arrays kept clear of stubs;
    returns the x of every spine landing."""
    for f in (frame_t, frame_b):
        keepout(f[0] - 1.1, f[1] - 1.1, f[2] + 1.1, f[3] + 1.1)
    spines = []
    for ends, ch in ((ends_t, channel_a), (ends_b, channel_b)):
        for net, items in ends.items():
            for kind, x, y in items:
                (ch.m1 if kind == "m1" else ch.m4)(x, y, net)
                if kind == "m4":
                    spines.append(x)
    return spines


def finish(channels, pins1, pins2, x_row, row_end, right, rows, frames):
    """Pins to their channels, the channels' tracks and the gate bars, then both rows with their
    supplies, the vss and vdd straps and the ports. A switch's a, b, p and n go to its array's
    channel, every other pin to the middle one."""
    channel_a, channel_m, channel_b = channels
    y_row1, y_row2 = rows
    frame_t, frame_b = frames
    x_vss = 0.0
    for pins, ch in ((pins1, channel_a), (pins2, channel_b)):
        for x, y, net, *far in pins:
            (ch if far else channel_m).pin(x, y, net)
    for ch in (channel_a, channel_m, channel_b):
        ch.draw()
    draw_bars()
    x_vdd = right + 1.0
    rails = {}
    for y0 in (y_row1, y_row2):
        r = row(x_row, row_end, y0)
        box("met1", x_vss, r["vss"] - 0.35, x_vdd + 1.0, r["vss"] + 0.35)
        box("met1", x_vss, r["vdd"] - 0.35, x_vdd + 1.0, r["vdd"] + 0.35)
        for net, xv in (("vss", x_vss + 0.5), ("vdd", x_vdd + 0.5)):
            via1(xv, r[net])
            via2(xv, r[net])
        rails[y0] = r
    box("met3", x_vss, 0, x_vss + 1.0, frame_t[3])
    box("met3", x_vdd, y_row2, x_vdd + 1.0, y_row1 + H)
    # ring frames to vss
    for f in (frame_b, frame_t):
        yc = (f[1] + f[3]) / 2
        box("met3", x_vss, yc - 0.5, f[0] + 0.2, yc + 0.5)
    r1 = rails[y_row1]
    label("met1", "vss", x_vss + 1.2, r1["vss"] - 0.3, x_vss + 2.2, r1["vss"] + 0.3)
    label("met1", "vdd", x_vss + 1.2, r1["vdd"] - 0.3, x_vss + 2.2, r1["vdd"] + 0.3)
    for net in ["inp", "inn", "outp", "outn", "vcm", "vbn", "fb1", "g1", "fb2", "g2"] + CODES:
        xa = min(channel_m.xs[net])
        label("met2", net, xa - 0.15, channel_m.y[net] - 0.15, xa + 0.15, channel_m.y[net] + 0.15)
    return (right + 2.0, frame_t[3])


def switches(x, y0, p, n, a, b, up, spines):
    """The five bit switches of one bank, left to right, clear of the spine landings."""
    pins = []
    for k in range(5):
        x = clear(x, spines)
        pk, x = switch(x, y0, {"p": p, "n": n, "a": f"{a}{k}", "b": f"{b}{k}",
                               "on": f"c{k}", "off": f"c{k}b"}, up)
        pins += pk
    return pins, x


def build_notch(name, banks, cc):
    """A notch section: name, its bank table and the side of node 1's compensation squares."""
    start(name)
    x_row = 6.4
    x_arr = x_row + 4.2                     # twelve collectors left of each array

    # C1 and C2 below, the narrower C2 next to channel B so that C1's spines pass outside it
    ends_b, frame_b = mim_array(x_arr, 0, [banks["c1"], banks["c2"]], False)
    # outn and n2p cross the channel; the bits between them keep node 1 from node 2
    slots_b = [("outn",), ("outp", "n2n")] + [(f"c1b{k}", f"c2b{k}") for k in range(5)] \
        + [(f"c1a{k}", f"c2a{k}") for k in range(5)] + [("n2p",)]
    channel_b = Channel(frame_b[3] + 1.8 + (len(slots_b) - 1) * TRACK, slots_b)
    y_row2 = channel_b.y["outn"] + 1.9
    nets_m = ["inp", "inn", "outp", "outn", "n2p", "n2n", "g1", "fb1", "g2", "fb2", "vcm", "vbn"] \
        + CODES + CODES_B
    channel_m = Channel(y_row2 + 21.2 + (len(nets_m) - 1) * TRACK, [(n,) for n in nets_m])
    y_row1 = channel_m.y["inp"] + 1.9
    # outp and outn cross the channel away from the inputs, past the bits that join them
    slots_a = [("inp", "inn")] + [(f"xpb{k}", f"xnb{k}") for k in range(5)] \
        + [(f"xpa{k}", f"xna{k}") for k in range(5)] + [("outp",), ("outn",)]
    channel_a = Channel(y_row1 + 21.2 + (len(slots_a) - 1) * TRACK, slots_a)
    y_top = channel_a.y["inp"] + 1.8
    # both Cx banks above, the p side next to channel A
    ends_t, frame_t = mim_array(x_arr, y_top, [banks["cxp"], banks["cxn"]], True)
    spines = land(ends_t, frame_t, channel_a, ends_b, frame_b, channel_b)
    # node 1's compensation right of the Cx array; the switches below keep clear of its landings
    x_cc = frame_t[2] + 8.4 + 1.5
    spines += compensation(x_cc, y_top + 0.36, x_cc + cc / 2, channel_a, channel_m, cc)
    right = max(x_cc + cc + 1.0, frame_b[2] + 8.4 + 1.0)

    # row 1: Cx switches, XA, X12, CM2;  row 2: C1 switches, XQ, X21, CM1, inverters, C2 switches
    pins1, pins2 = [], []

    p, x1 = switches(x_row + 1.0, y_row1, "inp", "outp", "xpa", "xpb", True, spines)
    pins1 += p
    p, x2 = switches(x_row + 1.0, y_row2, "outp", "outn", "c1a", "c1b", False, spines)
    pins2 += p
    feed(x1 + 0.4, "inp", channel_a, channel_m)
    feed(x1 + 1.2, "outp", channel_a, channel_m)
    feed(x2 + 2.0, "outp", channel_m, channel_b)
    feed(x2 + 2.8, "outn", channel_m, channel_b)
    x_cells = max(x1, x2) + 4.0
    p, x = ota(x_cells, y_row1, {"inp": "inp", "inn": "inn", "outp": "n2n", "outn": "n2p", "vcmfb": "g2", "vbn": "vbn"}, "below")
    pins1 += p
    p, x = ota(x, y_row1, {"inp": "outp", "inn": "outn", "outp": "n2p", "outn": "n2n", "vcmfb": "g2", "vbn": "vbn"}, "below")
    pins1 += p
    x_cm = x + 0.6
    p, x = cmfb(x_cm, y_row1, {"outp": "n2p", "outn": "n2n", "vcm": "vcm", "vcmfb": "fb2", "vbn": "vbn"})
    pins1 += p
    # row 2 sits 1 um right of row 1, so that the two rows' stubs never share a column
    p, x = ota(x_cells + 1.0, y_row2, {"inp": "outp", "inn": "outn", "outp": "outn", "outn": "outp", "vcmfb": "g1", "vbn": "vbn"}, "above")
    pins2 += p
    p, x = ota(x, y_row2, {"inp": "n2p", "inn": "n2n", "outp": "outn", "outn": "outp", "vcmfb": "g1", "vbn": "vbn"}, "above")
    pins2 += p
    p, x = cmfb(x_cm + 1.0, y_row2, {"outp": "outp", "outn": "outn", "vcm": "vcm", "vcmfb": "fb1", "vbn": "vbn"})
    pins2 += p
    x += 1.6
    for k in range(5):
        p, x = inverter(x, y_row2, {"in": f"c{k}", "out": f"c{k}b"})
        pins2 += p
    x_sw_n = x + 4.0                        # the right-hand switches follow the rows' cells
    feed(x_sw_n - 1.6, "inn", channel_a, channel_m)
    feed(x_sw_n - 0.8, "outn", channel_a, channel_m)
    feed(x_sw_n - 3.2, "n2p", channel_m, channel_b)
    feed(x_sw_n - 2.4, "n2n", channel_m, channel_b)
    p, x1 = switches(x_sw_n + 0.6, y_row1, "inn", "outn", "xna", "xnb", True, spines)
    pins1 += p
    p, x2 = switches(x_sw_n + 0.6, y_row2, "n2p", "n2n", "c2a", "c2b", False, spines)
    pins2 += p
    row_end = max(x1, x2) + 0.4
    right = max(right, row_end)

    return finish((channel_a, channel_m, channel_b), pins1, pins2, x_row, row_end, right,
                  (y_row1, y_row2), (frame_t, frame_b))


SPLIT = 12.0    # side of the LP's output split capacitors


def square_pair(x, y0, nets, g, middle):
    """Two split capacitors side by side in a row's band past its cells, between its supply
    rails: top plates to the middle channel's tracks of nets on met4, the shared bottom plate
    to g's track on met3."""
    side = SPLIT
    y = y0 + 1.4
    xs = (x, x + side + 1.6)
    plate = (x - 0.14, y - 0.14, xs[1] + side + 0.14, y + side + 0.14)
    box("met3", *plate)
    keepout(plate[0] - 0.96, plate[1] - 0.96, plate[2] + 0.96, plate[3] + 0.96, g)
    for xc, net in zip(xs, nets):
        miller(xc, y, side)
        middle.m4(xc + side / 2, y + side - 1.0, net)
    xg = xs[1] - 0.8                    # between the squares, on the plate
    claim(xg - M3W / 2, y + side, xg + M3W / 2, middle.y[g] + 0.2, g)
    via2(xg, middle.y[g])
    middle.take(g, xg)
    return xs[1] + side + 1.0


def build_biquad(name, top, bottom, row1, row2, inverters, split=None):
    """A two-integrator section: node 1's bank (top) in the array above the rows, node 2's
    (bottom) in the array below. Row 1 holds node 1's switches, OTAs and CMFB cell, row 2 node 2's
    with the code inverters. row1: (kind, pin map) of each OTA or CMFB cell in order; row2 the same
    with the index of the row 1 cell each sits under; inverters: (index, offset) of their place
    under row 1. split: (nets, g) of node 2's split capacitors, drawn in row 2's band past its
    cells."""
    start(name)
    x_row = 6.4
    x_arr = x_row + 4.2                     # twelve collectors left of each array
    n1 = (top.top_a, top.top_b)
    n2 = (bottom.top_a, bottom.top_b)

    ends_b, frame_b = mim_array(x_arr, 0, [bottom], False)
    slots_b = [(n2[1],), (n2[0],)] + [(f"{bottom.bits_b}{k}",) for k in range(5)] \
        + [(f"{bottom.bits_a}{k}",) for k in range(5)]
    channel_b = Channel(frame_b[3] + 1.8 + (len(slots_b) - 1) * TRACK, slots_b)
    y_row2 = channel_b.y[n2[1]] + 1.9
    nets_m = ["inp", "inn"] + [n for n in n1 + n2 if n not in ("inp", "inn")] \
        + ["g1", "fb1", "g2", "fb2", "vcm", "vbn"] + CODES + CODES_B
    nets_m = list(dict.fromkeys(nets_m))
    channel_m = Channel(y_row2 + 21.2 + (len(nets_m) - 1) * TRACK, [(n,) for n in nets_m])
    y_row1 = channel_m.y["inp"] + 1.9
    slots_a = [(n1[0],)] + [(f"{top.bits_b}{k}",) for k in range(5)] \
        + [(f"{top.bits_a}{k}",) for k in range(5)] + [(n1[1],)]
    channel_a = Channel(y_row1 + 21.2 + (len(slots_a) - 1) * TRACK, slots_a)
    y_top = channel_a.y[n1[0]] + 1.8
    ends_t, frame_t = mim_array(x_arr, y_top, [top], True)
    spines = land(ends_t, frame_t, channel_a, ends_b, frame_b, channel_b)
    right = max(frame_t[2], frame_b[2])

    pins1, x1 = switches(x_row + 1.0, y_row1, n1[0], n1[1], top.bits_a, top.bits_b, True, spines)
    pins2, x2 = switches(x_row + 1.0, y_row2, n2[0], n2[1], bottom.bits_a, bottom.bits_b, False,
                         spines)
    feed(x1 + 0.4, n1[0], channel_a, channel_m)
    feed(x1 + 1.2, n1[1], channel_a, channel_m)
    feed(x2 + 2.0, n2[0], channel_m, channel_b)
    feed(x2 + 2.8, n2[1], channel_m, channel_b)
    x_cells = max(x1, x2) + 4.0
    # row 2's cells sit 1 um right of the row 1 cell they are placed under (the index given with
    # each), so that the two rows' stubs never share a column and no row 2 pin rises under a row 1
    # OTA's Miller capacitor in the middle channel
    def place(kind, x, y0, n, channel):
        return cmfb(x + 0.6, y0, n) if kind == "galtone_cmfb" else ota(x, y0, n, channel, kind)

    starts, x = [], x_cells
    for kind, n in row1:
        starts.append(x)
        p, x = place(kind, x, y_row1, n, "below")
        pins1 += p
    end1, x = x, x_cells
    for kind, n, under in row2:
        p, x = place(kind, max(x, starts[under] + 1.0), y_row2, n, "above")
        pins2 += p
    # the inverters under the middle of a row 1 OTA, between its pins and its capacitors
    x = max(x + 1.6, starts[inverters[0]] + inverters[1])
    for k in range(5):
        p, x = inverter(x, y_row2, {"in": f"c{k}", "out": f"c{k}b"})
        pins2 += p
    row_end = max(end1, x) + 0.4
    if split:
        x_split = row_end + 2.0
        row_end2 = square_pair(x_split, y_row2, split[0], split[1], channel_m)
        right = max(right, row_end2)
    right = max(right, row_end)

    return finish((channel_a, channel_m, channel_b), pins1, pins2, x_row, row_end, right,
                  (y_row1, y_row2), (frame_t, frame_b))


def pins(inp, inn, outp, outn, g):
    return {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "vcmfb": g, "vbn": "vbn"}


def sense(p, n, fb):
    return {"outp": p, "outn": n, "vcm": "vcm", "vcmfb": fb, "vbn": "vbn"}


# banks of the biquads, as galtone_bp1.spice, galtone_bp2.spice and galtone_lp.spice
BP1 = {"c1": Bank(12.49, "outp", "outn", "c1a", "c1b", 23, "left"),
       "c2": Bank(8.37, "n2p", "n2n", "c2a", "c2b", 25, "left")}
BP2 = {"c1": Bank(7.08, "outp", "outn", "c1a", "c1b", 23, "left"),
       "c2": Bank(5.03, "n2p", "n2n", "c2a", "c2b", 21, "left")}
LP = {"c1": Bank(5.34, "n1p", "n1n", "c1a", "c1b", 23, "left"),
      "c2": Bank(8.32, "outp", "outn", "c2a", "c2b", 23, "left")}


def build_bp(name, banks, x21):
    """BP1 and BP2: input OTA and Q OTA into node 1, X21 from node 2, X12 from node 1 to node 2."""
    row1 = [("galtone_ota_wide", pins("outp", "outn", "outn", "outp", "g1")),
            (x21, pins("n2p", "n2n", "outn", "outp", "g1")),
            ("galtone_cmfb", sense("outp", "outn", "fb1")),
            ("galtone_ota_in", pins("inp", "inn", "outp", "outn", "g1"))]
    row2 = [("galtone_ota_wide", pins("outp", "outn", "n2p", "n2n", "g2"), 0),
            ("galtone_cmfb", sense("n2p", "n2n", "fb2"), 2)]
    return build_biquad(name, banks["c1"], banks["c2"], row1, row2, (3, 30.0))


def build_lp():
    row1 = [("galtone_ota_wide", pins("inp", "inn", "n1p", "n1n", "g1")),
            ("galtone_ota_wide", pins("n1p", "n1n", "n1n", "n1p", "g1")),
            ("galtone_ota", pins("outp", "outn", "n1n", "n1p", "g1")),
            ("galtone_cmfb", sense("n1p", "n1n", "fb1"))]
    row2 = [("galtone_ota_wide", pins("n1p", "n1n", "outp", "outn", "g2"), 0),
            ("galtone_cmfb", sense("outp", "outn", "fb2"), 3)]
    return build_biquad("galtone_lp", LP["c1"], LP["c2"], row1, row2, (3, 63.0),
                        (("outp", "outn"), "g2"))


SECTIONS = {
    "galtone_notch1": lambda: build_notch("galtone_notch1", N1, 18.0),
    "galtone_bp1": lambda: build_bp("galtone_bp1", BP1, "galtone_ota"),
    "galtone_bp2": lambda: build_bp("galtone_bp2", BP2, "galtone_ota_wide"),
    "galtone_lp": build_lp,
    "galtone_notch2": lambda: build_notch("galtone_notch2", N2, 34.0),
}


def main(folder, names):
    for name in names or SECTIONS:
        size = SECTIONS[name]()
        lib = gdstk.Library(unit=1e-6, precision=5e-9)
        lib.add(cell, *cell.dependencies(True))
        path = Path(folder) / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(path)
        print(f"{path}: {size[0]:.1f} x {size[1]:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout", sys.argv[2:])
