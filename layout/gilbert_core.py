# Gilbert core layout

import math
import sys

import gdstk

# Sizes, as in netlist/gilbert_core.spice (um)
PAIR_W, PAIR_L, PAIR_NF = 6.0, 0.25, 16      # XMp1, XMp2
BLEED_W, BLEED_L, BLEED_NF = 10.0, 0.5, 8    # XMb1, XMb2
BLEED2_L, BLEED2_NF = 0.65, 4                # XMb3, XMb4, the second range's section
CASC_W, CASC_L, CASC_NF = 6.0, 0.15, 4       # XMc1, XMc2, small drains at sp and sn
QUAD_W, QUAD_L, QUAD_NF = 5.0, 0.15, 8       # XMq1 to XMq4
RDEG_W, RDEG_L = 10.0, 5.35                  # XRs1, XRs2, res_generic_po
RREP_W = 0.695                               # XRr1, XRr2, the replica's degeneration
RLOAD_W, RLOAD_L = 5.73, 56.0                # XRl1, XRl2, res_high_po in four strips
SHUNT_W, SHUNT_L, SHUNT_NF = 6.25, 0.15, 16  # XMs1, XMs2, the load shunts

# DC currents a side at the typical corner (mA)
I_PAIR = 1.15      # XMp1, XMp2, each through its degeneration
I_BLEED = 0.64     # XMb1 and XMc1, XMb2 and XMc2
I_QUAD = 0.5       # quad side and its load, in one device once the LO has switched
I_SUPPLY = 2.4     # whole core, in at VDD and out at VSS
FAST = 1.15        # fast corner at 1.98 V over typical

# Kit limits at 90 C, from the technology LEF (mA a cut, mA an um of width)
LIMIT_CUT = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
LIMIT_WIDTH = {"met1": 2.8, "met2": 2.8, "met3": 6.8}

# Current paths drawn, for tests/test_layout.py: name, mA, layer, box
PATHS = []


def n_cuts(layer, ma):
    """Cuts that carry ma at the fast corner."""
    return math.ceil(ma * FAST / LIMIT_CUT[layer] - 1e-9)


def carry(name, ma, layer, box):
    """Record a current path: the cuts inside box, or the metal across a line."""
    PATHS.append({"name": name, "ma": ma, "layer": layer, "box": tuple(snap(v) for v in box)})


# Layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20),
}

# Rules used (um)
SD = 0.29          # contacted source/drain strip: licon 0.17 and 0.06 to each gate
CUT = 0.17         # licon and mcon
ENDCAP = 0.13      # poly past diffusion
GEXT = 0.36        # diffusion to gate bar: endcap, then 0.21 poly space
BARH = 0.35        # gate bar: licon and 0.09 of poly each side
ISO = 0.40         # diffusion island gap
TAPW = 0.53        # tap strip
TRK = 0.4          # met2 track
TRK_S = 0.3        # met2 track of a quad-source net: 0.6 mA, less capacitance
M3W = 0.6          # met3 vertical
M3W_S = 0.4        # met3 vertical of a quad-source net
PAIR_TRK = 0.6     # met2 drain track of the pair: 1.15 mA
PLATE = 3.95       # met2 source plate of the pair, up into its row
BAR = 1.2          # met2 supply bar: 2.4 mA
M1SPAN = 0.35      # met1 on a strip, each side of its track
WIN = 0.45         # met1 opened each side of another net's track
HEAD_HR = 2.08     # res_high_po head past its marker, as the kit's cell draws it
HEAD_PO = 1.02     # res_generic_po head past its marker: three licon rows
RGAP_PO = 0.7      # gap between degeneration units
RGAP = 0.48        # res_high_po strip gap

cell = gdstk.Cell("gilbert_core")


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    lay, dt = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=lay, datatype=dt))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Fill a box with a centred array of square cuts."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
    oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def label(layer, x, y, text, box):
    """Label a port: pin shape on the metal and its text."""
    lay = LAYERS[layer][0]
    cell.add(gdstk.rectangle(*box, layer=lay, datatype=16))
    cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=5))


def name(layer, x, y, text):
    """Name an inner net by a text label on its metal."""
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=5))


def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pad12(x, y, n1=(1, 1), n2=(1, 1)):
    """Stack met1 to met3 at one point, with n1 via1 and n2 via2 cuts (x, y)."""
    w1, h1 = (n1[0] - 1) * 0.32 + 0.15, (n1[1] - 1) * 0.32 + 0.15
    w2, h2 = (n2[0] - 1) * 0.4 + 0.2, (n2[1] - 1) * 0.4 + 0.2
    cuts("via", 0.15, 0.32, x - w1 / 2, y - h1 / 2, x + w1 / 2, y + h1 / 2)
    cuts("via2", 0.2, 0.4, x - w2 / 2, y - h2 / 2, x + w2 / 2, y + h2 / 2)
    rect("met1", x - max(0.2, w1 / 2 + 0.085), y - max(0.2, h1 / 2 + 0.085),
         x + max(0.2, w1 / 2 + 0.085), y + max(0.2, h1 / 2 + 0.085))
    a = max(0.3, w1 / 2 + 0.085, w2 / 2 + 0.085)
    b = max(0.3, h1 / 2 + 0.085, h2 / 2 + 0.085)
    rect("met2", x - a, y - b, x + a, y + b)
    rect("met3", x - max(0.3, w2 / 2 + 0.065), y - max(0.3, h2 / 2 + 0.065),
         x + max(0.3, w2 / 2 + 0.065), y + max(0.3, h2 / 2 + 0.065))
    return (x - max(w1, w2) / 2 - 0.01, y - max(h1, h2) / 2 - 0.01,
            x + max(w1, w2) / 2 + 0.01, y + max(h1, h2) / 2 + 0.01)


def via2_row(x, y, n, h=0.4):
    """Join a met3 vertical to a met2 track by n via2 cuts along the track."""
    w = (n - 1) * 0.4 + 0.2
    cuts("via2", 0.2, 0.4, x - w / 2, y - 0.1, x + w / 2, y + 0.1)
    rect("met3", x - w / 2 - 0.065, y - h / 2, x + w / 2 + 0.065, y + h / 2)
    rect("met2", x - w / 2 - 0.085, y - 0.14, x + w / 2 + 0.085, y + 0.14)
    return x - w / 2 - 0.01, y - 0.11, x + w / 2 + 0.01, y + 0.11


def contact_col(xc, y0, y1, metal=()):
    """Contact a diffusion strip in li; give it met1 over each span in `metal`."""
    n = int((y1 - y0 - 0.12 - CUT) / 0.34 + 1e-6) + 1
    half = ((n - 1) * 0.34 + CUT) / 2 + 0.08
    ym = (y0 + y1) / 2
    cuts("licon", CUT, 0.34, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
    rect("li", xc - 0.085, ym - half, xc + 0.085, ym + half)
    for lo, hi in metal:
        m0, m1 = max(lo, y0 + 0.04), min(hi, y1 - 0.04)
        cuts("mcon", CUT, 0.36, xc - 0.085, max(m0 + 0.06, ym - half), xc + 0.085, min(m1 - 0.06, ym + half))
        rect("met1", xc - 0.13, m0, xc + 0.13, m1)


def open_spans(y0, y1, holes):
    """Split a strip's met1 around holes; drop pieces too short for an mcon."""
    spans = [(y0 + 0.04, y1 - 0.04)]
    for a, b in holes:
        spans = [p for lo, hi in spans for p in ((lo, min(hi, a)), (max(lo, b), hi))]
    return [(lo, hi) for lo, hi in spans if hi - lo >= 0.34]


def tap(x0, y0, x1, y1, kind):
    """Draw a tap strip with its implant, contacts and met1."""
    rect("tap", x0, y0, x1, y1)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    if x1 - x0 > y1 - y0:
        cuts("licon", CUT, 0.34, x0 + 0.18, ym - 0.085, x1 - 0.18, ym + 0.085)
        cuts("mcon", CUT, 0.36, x0 + 0.18, ym - 0.085, x1 - 0.18, ym + 0.085)
        rect("li", x0 + 0.1, ym - 0.085, x1 - 0.1, ym + 0.085)
    else:
        cuts("licon", CUT, 0.34, xm - 0.085, y0 + 0.18, xm + 0.085, y1 - 0.18)
        cuts("mcon", CUT, 0.36, xm - 0.085, y0 + 0.18, xm + 0.085, y1 - 0.18)
        rect("li", xm - 0.085, y0 + 0.1, xm + 0.085, y1 - 0.1)
    rect("met1", x0, y0, x1, y1)


def ring(x0, y0, x1, y1, kind):
    """Draw a tap ring whose outer edge is the given box."""
    tap(x0, y0, x1, y0 + TAPW, kind)
    tap(x0, y1 - TAPW, x1, y1, kind)
    tap(x0, y0 + TAPW, x0 + TAPW, y1 - TAPW, kind)
    tap(x1 - TAPW, y0 + TAPW, x1, y1 - TAPW, kind)


def gate_bar(x0, x1, yb, metal):
    """Contact a group of gates through a poly bar; return the bar centre."""
    if x1 - x0 < 0.37:
        xm = (x0 + x1) / 2
        x0, x1 = xm - 0.185, xm + 0.185
    rect("poly", x0, yb, x1, yb + BARH)
    yc = yb + BARH / 2
    cuts("licon", CUT, 0.34, x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
    n = int((x1 - x0 - 0.1 - CUT) / 0.34 + 1e-6) + 1
    half = ((n - 1) * 0.34 + CUT) / 2 + 0.08
    xm = (x0 + x1) / 2
    rect("li", xm - half, yc - 0.085, xm + half, yc + 0.085)
    if metal:
        cuts("mcon", CUT, 0.36, xm - half + 0.05, yc - 0.085, xm + half - 0.05, yc + 0.085)
    return yc, xm + half


def row_w(islands):
    """Width of a row of islands."""
    return sum(len(s) * SD + sum(f[0] for f in fs) for fs, s in islands) + ISO * (len(islands) - 1)


def mos_row(x, y, w, islands, up, implant, tracks, full=(), ext=None, narrow=(), lone=-1,
            levels=None, widths=None, double=(), high=()):
    """Draw one row of MOS islands centred on x, gates vertical.

    islands: list of (fingers, strips); fingers are (L, gate net) and
    strips the nets between and beside them. Gates whose net is in `up`
    go to a bar above the row, the others to a bar below. A dummy (gate
    net VSS or VDD) is tied to its own strips in li. Each net in `tracks`
    gets a met2 track over its own strips, which its met1 columns reach by
    via1; nets in `narrow` get a narrower track. Nets in `full` get met1
    over the whole strip, for low source resistance, opened under the
    other nets' tracks so that no met1 of one net lies under or beside
    another's; the others get met1 only near their track, for low
    capacitance. `ext` stretches a track sideways. A dummy island of its
    own sends its gate to the side `lone` (-1 below). `levels` sets track
    heights as fractions of w, `widths` track widths, and nets in `double`
    get two via1 cuts a strip. Gates whose net is in `high` go to a second
    bar above the first. Returns the track heights, the gate buses,
    the strips, the dummies' strips and the row's extent.
    """
    rails = ("VSS", "VDD")
    total = row_w(islands)
    x0 = x - total / 2
    xs, fingers, strips, gaps = x0, [], [], []
    for k, (fs, nets) in enumerate(islands):
        start = xs
        for i, net in enumerate(nets):
            strips.append((xs + SD / 2, net))
            xs += SD
            if i < len(fs):
                fingers.append((xs, xs + fs[i][0], fs[i][1], k))
                xs += fs[i][0]
        rect("diff", start, y, xs, y + w)
        gaps.append(xs + ISO / 2)
        xs += ISO
    rect(implant, x0 - 0.125, y - 0.125, x0 + total + 0.125, y + w + 0.125)
    trk = {net: y + w * (levels or {}).get(net, (i + 0.5) / len(tracks)) for i, net in enumerate(tracks)}
    for xc, net in strips:
        if net in full:
            spans = open_spans(y, y + w, [(t - WIN, t + WIN) for n, t in trk.items() if n != net])
        else:
            spans = [(trk[net] - M1SPAN, trk[net] + M1SPAN)] if net in trk else []
        contact_col(xc, y, y + w, metal=spans)

    # Send each gate up or down; a dummy goes away from its neighbour
    def side(i):
        net = fingers[i][2]
        if net not in rails:
            return 2 if net in high else 1 if net in up else -1
        for j in (i - 1, i + 1):
            if 0 <= j < len(fingers) and fingers[j][3] == fingers[i][3] and fingers[j][2] not in rails:
                return -1 if side(j) > 0 else 1
        return lone

    ybar = {1: y + w + GEXT, -1: y - GEXT - BARH}
    ybar[2] = ybar[1] + BARH + 0.3
    groups = []
    for i, (g0, g1, net, k) in enumerate(fingers):
        s = side(i)
        lo = ybar[-1] if s < 0 else y - ENDCAP
        hi = ybar[s] + BARH if s > 0 else y + w + ENDCAP
        rect("poly", g0, lo, g1, hi)
        if groups and groups[-1][2:] == [net, s] and net not in rails:
            groups[-1][1] = g1
        else:
            groups.append([g0, g1, net, s])

    # Contact the gate groups; join each net's bars with a met1 bus
    buses = {}
    for g0, g1, net, s in groups:
        if net in rails:
            xa, xb = g0 - SD / 2, g1 + SD / 2
            yc = gate_bar(xa, xb, ybar[s], metal=False)[0]
            rect("li", xa - 0.085, yc - 0.085, xb + 0.085, yc + 0.085)
            for xc in (xa, xb):
                rect("li", xc - 0.085, min(yc, y + w / 2), xc + 0.085, max(yc, y + w / 2))
        else:
            yc, xr = gate_bar(g0, g1, ybar[s], metal=True)
            buses[net] = [max(xr, buses.get(net, [xr])[0]), yc]
    for s in set(g[3] for g in groups):
        yc = ybar[s] + BARH / 2
        rect("npc", x0 - 0.1, yc - 0.185, x0 + total + 0.1, yc + 0.185)
    xl = x0 - 0.3
    for xr, yc in buses.values():
        rect("met1", xl - 0.2, yc - 0.145, xr + 0.02, yc + 0.145)

    # Run a met2 track for each net over its own strips only
    for net, yc in trk.items():
        xa = min(xc for xc, n in strips if n == net) - 0.2
        xb = max(xc for xc, n in strips if n == net) + 0.2
        lo, hi = (ext or {}).get(net, (None, None))
        half = (widths or {}).get(net, TRK_S if net in narrow else TRK) / 2
        rect("met2", min(lo or xa, xa), yc - half, max(hi or xb, xb), yc + half)
        for xc, n in strips:
            if n == net and net in double:
                via1(xc, yc - 0.16)
                via1(xc, yc + 0.16)
                rect("met2", xc - 0.15, yc - 0.32, xc + 0.15, yc + 0.32)
            elif n == net:
                via1(xc, yc)
    dummies = [xc for xc, n in strips if n in rails and n not in tracks]
    return {"tracks": trk, "buses": buses, "dummies": dummies, "strips": strips, "gaps": gaps[:-1], "x0": x0, "x1": x0 + total,
            "xl": xl, "y0": ybar[-1], "y1": ybar[max([1] + [g[3] for g in groups])] + BARH}


def res_high_po(x0, y0, w, l):
    """Draw a vertical res_high_po strip; return its head contact heights."""
    y1 = y0 + 2 * HEAD_HR + l
    rect("poly", x0, y0, x0 + w, y1)
    rect("polyres", x0, y0 + HEAD_HR, x0 + w, y1 - HEAD_HR)
    # Contact each head through 0.19 x 2.0 licon slots
    n = int((w - 0.57 - 0.19) / 0.71 + 1e-6) + 1
    ox = x0 + (w - (n - 1) * 0.71 - 0.19) / 2
    for ya, yb in ((y0 + 0.08, y0 + HEAD_HR), (y1 - HEAD_HR, y1 - 0.08)):
        for i in range(n):
            rect("licon", ox + i * 0.71, ya, ox + i * 0.71 + 0.19, yb)
    for ya, yb in ((y0, y0 + HEAD_HR + 0.08), (y1 - HEAD_HR - 0.08, y1)):
        rect("li", x0, ya, x0 + w, yb)
        cuts("mcon", CUT, 0.36, x0 + 0.06, ya + 0.1, x0 + w - 0.06, yb - 0.1)
        rect("met1", x0 + 0.02, ya + 0.05, x0 + w - 0.02, yb - 0.05)
    return y0 + HEAD_HR / 2, y1 - HEAD_HR / 2


def res_generic_po(x0, y0, w, l):
    """Draw a vertical res_generic_po; return its head contact heights."""
    y1 = y0 + 2 * HEAD_PO + l
    rect("poly", x0, y0, x0 + w, y1)
    rect("polyres", x0, y0 + HEAD_PO, x0 + w, y1 - HEAD_PO)
    for ya, yb in ((y0, y0 + HEAD_PO), (y1 - HEAD_PO, y1)):
        cuts("licon", CUT, 0.34, x0 + 0.05, ya + 0.08, x0 + w - 0.05, yb - 0.08)
        rect("npc", x0 - 0.1, ya - 0.1 + 0.08, x0 + w + 0.1, yb + 0.1 - 0.08)
        rect("li", x0, ya + 0.08, x0 + w, yb - 0.08)
        cuts("mcon", CUT, 0.36, x0 + 0.05, ya + 0.08, x0 + w - 0.05, yb - 0.08)
        rect("met1", x0 + 0.02, ya + 0.05, x0 + w - 0.02, yb - 0.05)
    return y0 + HEAD_PO / 2, y1 - HEAD_PO / 2


def stub(x, y, x_to):
    """Leave a met1 bus by via1 on a met2 stub."""
    via1(x, y)
    rect("met2", min(x, x_to) - 0.2, y - 0.2, max(x, x_to) + 0.2, y + 0.2)


def units(devices, length):
    """Join two-finger units (drain, gate, source) that share sources."""
    fingers, strips = [], [devices[0][2]]
    for d, g, s in devices:
        assert s == strips[-1], "neighbouring units must share a source"
        fingers += [(length, g), (length, g)]
        strips += [d, s]
    return fingers, strips


def mirrored(a, b, n):
    """Alternate a and b, n of each, as ABAB then its mirror BABA."""
    assert n % 2 == 0, "a mirrored ABAB needs an even count of each"
    half = [a if i % 2 == 0 else b for i in range(n)]
    return half + half[::-1]


def build():
    # Arrange the quad as a cross-quad: A is the sp side (q1 q2), B the sn side (q3 q4)
    q1, q2, q3, q4 = ("on", "lp", "sp"), ("op", "ln", "sp"), ("op", "lp", "sn"), ("on", "ln", "sn")
    assert QUAD_NF % 8 == 0, "the cross-quad needs fingers in multiples of 8"
    k = QUAD_NF // 8
    a, ar = [q1, q2] * k, [q2, q1] * k
    b, br = [q3, q4] * k, [q4, q3] * k
    qdum = [(QUAD_L, "VSS")], ["VSS", "VSS"]
    row1 = [qdum] + [units(u, QUAD_L) for u in (a, b + br, ar)] + [qdum]
    row2 = [qdum] + [units(u, QUAD_L) for u in (b, a + ar, br)] + [qdum]
    # Group the pair's four-finger islands AABBBBAA, each group over its own
    # half of that side's degeneration, so the sources reach it straight down
    assert PAIR_NF % 8 == 0, "the pair needs fingers in multiples of 8"
    pa, pb = units([("sp", "gp", "dp")] * 2, PAIR_L), units([("sn", "gn", "dn")] * 2, PAIR_L)
    pdum = [(PAIR_L, "VSS")], ["VSS", "VSS"]
    m = PAIR_NF // 8
    pair = [pdum] + [pa] * m + [pb] * 2 * m + [pa] * m + [pdum]
    # Interdigitate the bleed sources in one diffusion, two-finger units ABAB
    # mirrored, with the second section's units mirrored in the middle
    assert BLEED_NF % 4 == 0 and BLEED2_NF % 4 == 0, "the bleed needs fingers in multiples of 4"
    ua, ub = ([(BLEED_L, "vbp")] * 2, ["bc1", "VDD"]), ([(BLEED_L, "vbp")] * 2, ["bc2", "VDD"])
    va, vb = ([(BLEED2_L, "vbh")] * 2, ["bc1", "VDD"]), ([(BLEED2_L, "vbh")] * 2, ["bc2", "VDD"])
    first = mirrored(ua, ub, BLEED_NF // 2)
    half = len(first) // 2
    bf, bs = [(BLEED_L, "VDD")], ["VDD", "VDD"]
    for u in first[:half] + mirrored(va, vb, BLEED2_NF // 2) + first[half:]:
        bf, bs = bf + u[0], bs + u[1]
    bleed = [(bf + [(BLEED_L, "VDD")], bs + ["VDD"])]
    # Interdigitate the cascodes as two-finger islands ABAB, drains inside
    # each island; a mirror swaps the sides, so sp and sn see the same
    assert CASC_NF % 2 == 0, "the cascodes need an even finger count"
    ca = [(CASC_L, "vbpc")] * 2, ["bc1", "sp", "bc1"]
    cb = [(CASC_L, "vbpc")] * 2, ["bc2", "sn", "bc2"]
    cdum = [(CASC_L, "VDD")], ["VDD", "VDD"]
    casc = [cdum] + [ca, cb] * (CASC_NF // 2) + [cdum]

    # Place the loads as six strips: dummy, A, B, A, B, dummy
    assert RLOAD_W in (0.35, 0.69, 1.41, 2.85, 5.73), "res_high_po has five characterised widths"
    pitch = RLOAD_W + RGAP
    xs = [(i - 2.5) * pitch for i in range(6)]
    xh = 3 * RLOAD_W + 2.5 * RGAP + 1.2        # load block half width and its gap to the ring
    x0, x1 = -xh - TAPW, xh + TAPW
    xo = xs[4]                                  # op and on run straight down from strips 2 and 5

    # Split each degeneration into two halves in parallel, ABBA under the
    # pair's groups, VSS below
    xp0 = -row_w(pair) / 2
    spans = [(xp0 + row_w(pair[:1 + g * m]) + ISO, xp0 + row_w(pair[:1 + (g + 1) * m])) for g in range(4)]
    xu = [(a + b) / 2 - RDEG_W / 4 for a, b in spans]
    assert xu[1] - xu[0] - RDEG_W / 2 >= RGAP_PO - 1e-6, "degeneration halves too close"
    y = TAPW + 1.0
    r_lo, r_hi = zip(*[res_generic_po(x, y, RDEG_W / 2, RDEG_L) for x in xu])
    # Put the replica's two strips at the row's ends, heads alike
    xr = [xu[0] - RGAP_PO - RREP_W, xu[3] + RDEG_W / 2 + RGAP_PO]
    rr_lo, rr_hi = zip(*[res_generic_po(x, y, RREP_W, RDEG_L) for x in xr])
    y = y + 2 * HEAD_PO + RDEG_L + 0.6

    # Draw the pair row, drains on tracks at its top, sources down to the plates
    yp = y + GEXT + BARH
    lv = {"sp": (PLATE + 0.6) / PAIR_W, "sn": (PLATE + 1.5) / PAIR_W}
    rp = mos_row(0, yp, PAIR_W, pair, {"gp"}, "nsdm", ["sp", "sn"], {"dp", "dn"},
                 levels=lv, widths={"sp": PAIR_TRK, "sn": PAIR_TRK})
    carry("pair drain track sp", I_PAIR, "met2", (xu[0] + 1, yp + PLATE + 0.06, xu[0] + 1, yp + PLATE + 1.06))

    # Join each group's sources on a met2 plate down to its degeneration half
    def plate(g0, g1, net):
        sx = [xc for xc, n in rp["strips"] if n == net and spans[g0][0] < xc < spans[g1][1]]
        xa, xb = min(sx) - 0.13, max(sx) + 0.13
        rect("met2", xa, r_hi[g0] - HEAD_PO / 2, xb, yp + PLATE)
        for xc in sx:
            cuts("via", 0.15, 0.32, xc - 0.075, yp + 0.13, xc + 0.075, yp + PLATE - 0.1)
        for g in range(g0, g1 + 1):
            ya = r_hi[g] - HEAD_PO / 2
            cuts("via", 0.15, 0.32, xu[g] + 0.12, ya + 0.15, xu[g] + RDEG_W / 2 - 0.12, ya + HEAD_PO - 0.15)
            half = (spans[g][0] - 0.2, yp, spans[g][1] + 0.2, yp + PLATE)
            carry(f"pair sources to plate, group {g}", I_PAIR / 2, "via", half)
            carry(f"plate to degeneration {g}", I_PAIR / 2, "via",
                  (xu[g], ya, xu[g] + RDEG_W / 2, ya + HEAD_PO))
            carry(f"degeneration {g} top head", I_PAIR / 2, "mcon", (xu[g], ya, xu[g] + RDEG_W / 2, ya + HEAD_PO))
        name("met2", (xa + xb) / 2, yp + PLATE / 2, net)
        carry(f"plate {net} {g0}", I_PAIR / 2, "met2", (xa - 0.2, yp - 0.3, xb + 0.2, yp - 0.3))
        return (xa + xb) / 2

    xa_dp = [plate(0, 0, "dp"), plate(3, 3, "dp")]
    plate(1, 2, "dn")
    # Link the two dp plates on met3 over the dn plate; only LVS needs it
    yl0 = yp + 1.0
    rect("met3", xa_dp[0] - 1.1, yl0, xa_dp[1] + 1.1, yl0 + 1.0)
    for x in xa_dp:
        cuts("via2", 0.2, 0.4, x - 1.0, yl0 + 0.1, x + 1.0, yl0 + 0.9)

    # Take each half's VSS head to the VSS bar
    bar_vss = (x0, 0, x1, BAR)
    rect("met2", *bar_vss)
    for g, x in enumerate(xu):
        rect("met1", x + 0.02, TAPW / 2, x + RDEG_W / 2 - 0.02, r_lo[g])
        cuts("via", 0.15, 0.32, x + 0.12, 0.3, x + RDEG_W / 2 - 0.12, BAR - 0.1)
        carry(f"degeneration {g} to the VSS bar", I_PAIR / 2, "via", (x, 0, x + RDEG_W / 2, BAR))
        ya = r_lo[g] - HEAD_PO / 2
        carry(f"degeneration {g} bottom head", I_PAIR / 2, "mcon", (x, ya, x + RDEG_W / 2, ya + HEAD_PO))
    carry("VSS bar", I_SUPPLY, "met2", (x0 + 0.5, -0.1, x0 + 0.5, BAR + 0.1))
    # Take the replica's VSS heads to the bar, and join its top heads on met3
    for x, ya in zip(xr, rr_lo):
        rect("met1", x + 0.02, TAPW / 2, x + RREP_W - 0.02, ya)
        cuts("via", 0.15, 0.32, x + 0.12, 0.3, x + RREP_W - 0.12, BAR - 0.1)
    yr = rr_hi[0]
    for x in xr:
        pad12(x + RREP_W / 2, yr)
    rect("met3", x0, yr - 0.2, xr[1] + RREP_W / 2 + 0.3, yr + 0.2)
    label("met3", x0 + 0.3, yr, "rs", ((x0, yr - 0.2), (x0 + 0.6, yr + 0.2)))
    # Tap VSS between the pair and the quad, for latch-up distance
    yt0 = rp["y1"] + 0.6
    tap(x0 + TAPW, yt0, x1 - TAPW, yt0 + TAPW, "p")
    yq2 = yt0 + TAPW + 0.6 + GEXT + BARH
    ext = {"op": (-xo - 0.4, None), "on": (None, xo + 0.4)}
    # Run sp and sn down the gaps between the cross-quad's A and B islands
    xv = -row_w(row1) / 2 + row_w(row1[:2]) + ISO / 2
    qtrk, qs = ["sp", "op", "on", "sn"], {"sp", "sn"}
    rq2 = mos_row(0, yq2, QUAD_W, row2, {"lp"}, "nsdm", qtrk, qs, dict(ext, sp=(xv - 0.2, None)), qs)
    yq1 = rq2["y1"] + 0.5 + GEXT + BARH
    rq1 = mos_row(0, yq1, QUAD_W, row1, {"lp"}, "nsdm", qtrk, qs, dict(ext, sn=(None, -xv + 0.2)), qs)
    assert abs(rq1["gaps"][1] - xv) < 1e-6 and abs(rq2["gaps"][1] - xv) < 1e-6

    # Tie the NMOS dummies to the ring sides in li
    for r in (rp, rq2, rq1):
        yd = r["tracks"]["sp"]
        for xc in r["dummies"]:
            rect("li", xc, yd - 0.15, x0 + TAPW / 2 if xc < 0 else x1 - TAPW / 2, yd + 0.15)
    # Separate the NMOS from the n-well by a VSS tap
    yt = rq1["y1"] + 0.6
    tap(x0 + TAPW, yt, x1 - TAPW, yt + TAPW, "p")

    # Draw the cascodes next to the quad, then the bleed sources, in one
    # n-well inside a VDD ring; the cascodes' gates go up, away from sp and sn
    yn = yt + TAPW + 0.6
    yc = yn + 0.2 + TAPW + 0.4
    rc = mos_row(0, yc, CASC_W, casc, {"vbpc"}, "psdm", ["sp", "sn", "bc1", "bc2"], (),
                 {"bc1": (xv - 1.1, None), "bc2": (None, -xv + 1.1)}, {"sp", "sn"}, lone=1,
                 double={"sp", "sn"})
    for xc, n in rc["strips"]:
        if n in ("sp", "sn"):
            yd = rc["tracks"][n]
            carry(f"cascode drain strip {n}", 2 * I_BLEED / CASC_NF, "via", (xc - 0.1, yd - 0.3, xc + 0.1, yd + 0.3))
    # Set the bleed row just above the cascodes' gate bar: the bleed dummies'
    # bars, below their row, lie beyond the cascode row's ends
    assert row_w(bleed) / 2 - 2 * SD - BLEED_L > rc["x1"] + 0.5, "bleed dummy bars meet the cascodes"
    yb = rc["y1"] + 0.45
    rb = mos_row(0, yb, BLEED_W, bleed, {"vbp"}, "psdm", ["bc1", "bc2", "VDD"], {"VDD"}, high={"vbh"})
    for xc, n in rb["strips"]:
        if n == "VDD" and rb["x0"] + 0.2 < xc < rb["x1"] - 0.2:
            yd = rb["tracks"][n]
            carry("bleed source strip", 2 * I_BLEED / BLEED_NF, "via", (xc - 0.1, yd - 0.2, xc + 0.1, yd + 0.2))
    nx0, nx1 = min(rb["xl"], rc["xl"]) - 0.6 - TAPW, max(rb["x1"], rc["x1"]) + 0.6 + TAPW
    ny1 = rb["y1"] + 0.3 + TAPW
    ring(nx0, yn + 0.2, nx1, ny1, "n")
    rect("nwell", nx0 - 0.2, yn, nx1 + 0.2, ny1 + 0.2)
    # Tie the cascode dummies to the ring sides in li
    for xc in rc["dummies"]:
        yd = rc["tracks"]["bc2"]
        rect("li", xc, yd - 0.15, nx0 + TAPW / 2 if xc < 0 else nx1 - TAPW / 2, yd + 0.15)
    yv = rb["tracks"]["VDD"]
    rect("met2", nx0, yv - TRK / 2, nx1, yv + TRK / 2)
    for x in (nx0 + TAPW / 2, nx1 - TAPW / 2):
        via1(x, yv)
    # Carry the bleed's VDD up to the VDD bar on a plate over the gate bus
    bar_vdd = (x0, ny1 - TAPW + 0.1, x1, ny1 - TAPW + 0.1 + BAR)
    rect("met2", *bar_vdd)
    rect("met2", rb["x0"] + 0.2, yv - TRK / 2, rb["x1"] - 0.2, bar_vdd[1] + 0.1)
    cuts("via", 0.15, 0.32, nx0 + 0.2, ny1 - TAPW + 0.185, nx1 - 0.2, ny1 - 0.13)
    carry("bleed VDD plate", 2 * I_BLEED, "met2", (rb["x0"] - 0.1, yv + 0.5, rb["x1"] + 0.1, yv + 0.5))
    carry("VDD bar", I_SUPPLY, "met2", (x0 + 0.5, bar_vdd[1] - 0.1, x0 + 0.5, bar_vdd[3] + 0.1))
    yt2 = ny1 + 0.2 + 0.6
    tap(x0 + TAPW, yt2, x1 - TAPW, yt2 + TAPW, "p")

    # Draw the loads above a VSS tap in two rows of strips; each column's
    # strips meet head to head, so a load runs up one column and down another
    yl = yt2 + TAPW + 1.2
    strip = RLOAD_L / 4
    heads = [res_high_po(x, yl, RLOAD_W, strip) for x in (x - RLOAD_W / 2 for x in xs)]
    yu = yl + 2 * HEAD_HR + strip + 0.8
    upper = [res_high_po(x, yu, RLOAD_W, strip) for x in (x - RLOAD_W / 2 for x in xs)]
    ylt = yu + 2 * HEAD_HR + strip
    for lay, m in (("psdm", 0.11), ("npc", 0.095), ("rpm", 0.2)):
        rect(lay, xs[0] - RLOAD_W / 2 - m, yl - m, xs[5] + RLOAD_W / 2 + m, ylt + m)
    for i in range(1, 5):
        rect("met1", xs[i] - RLOAD_W / 2 + 0.02, heads[i][1], xs[i] + RLOAD_W / 2 - 0.02, upper[i][0])
        carry(f"load column {i} head to head", I_QUAD, "met1", (xs[i] - 3, (heads[i][1] + upper[i][0]) / 2,
                                                              xs[i] + 3, (heads[i][1] + upper[i][0]) / 2))
    # Join strips 1 and 3 on met2 (op2), 2 and 4 on met3 (on2), at the top
    ya, yb2 = upper[0][1] + 0.5, upper[0][1] - 0.5
    nv1, nv2 = n_cuts("via", I_QUAD), n_cuts("via2", I_QUAD)
    rect("met2", xs[1] - 0.4, ya - 0.3, xs[3] + 0.4, ya + 0.3)
    name("met2", xs[2], ya, "op2")
    for i in (1, 3):
        w1 = (nv1 - 1) * 0.32 + 0.15
        cuts("via", 0.15, 0.32, xs[i] - w1 / 2, ya - 0.075, xs[i] + w1 / 2, ya + 0.075)
        carry(f"load strip {i} top to met2", I_QUAD, "via", (xs[i] - 1, ya - 0.2, xs[i] + 1, ya + 0.2))
    rect("met3", xs[2] - 0.4, yb2 - 0.3, xs[4] + 0.4, yb2 + 0.3)
    name("met3", xs[3], yb2, "on2")
    for i in (2, 4):
        box = pad12(xs[i], yb2, (nv1, 1), (nv2, 1))
        carry(f"load strip {i} top to met3, via", I_QUAD, "via", box)
        carry(f"load strip {i} top to met3, via2", I_QUAD, "via2", box)
    # Take VDD from strips 3 and 4 down to the n-well ring
    yh = heads[2][0]
    rect("met1", xs[2], yh - 0.6, xs[3], yh + 0.6)
    for i in (2, 3):
        rect("met2", xs[i] - 0.4, ny1 - TAPW / 2 - 0.2, xs[i] + 0.4, yh + 0.3)
        w1 = (nv1 - 1) * 0.32 + 0.15
        cuts("via", 0.15, 0.32, xs[i] - w1 / 2, yh - 0.075, xs[i] + w1 / 2, yh + 0.075)
        carry(f"load strip {i} to VDD", I_QUAD, "via", (xs[i] - 0.4, yh - 0.2, xs[i] + 0.4, yh + 0.2))

    # Draw the load shunts above the loads in an n-well of their own, the
    # two devices interdigitated as two-finger units ABAB mirrored
    assert SHUNT_NF % 4 == 0, "the shunts need fingers in multiples of 4"
    sa, sb = ([(SHUNT_L, "gsel")] * 2, ["op2", "VDD"]), ([(SHUNT_L, "gsel")] * 2, ["on2", "VDD"])
    sf, ss = [(SHUNT_L, "VDD")], ["VDD", "VDD"]
    for u in mirrored(sa, sb, SHUNT_NF // 2):
        sf, ss = sf + u[0], ss + u[1]
    shunt = [(sf + [(SHUNT_L, "VDD")], ss + ["VDD"])]
    sn0 = ylt + 1.2
    sx0, sx1 = x0 + TAPW + 0.6, x1 - TAPW - 0.6
    rs_ = mos_row(0, sn0 + 0.2 + TAPW + 0.4 + GEXT + BARH, SHUNT_W, shunt, {"gsel"}, "psdm", ["op2", "on2", "VDD"], {"VDD"})
    sn1 = rs_["y1"] + 0.3 + TAPW
    ring(sx0, sn0 + 0.2, sx1, sn1, "n")
    rect("nwell", sx0 - 0.2, sn0, sx1 + 0.2, sn1 + 0.2)
    ysv = rs_["tracks"]["VDD"]
    rect("met2", sx0, ysv - TRK / 2, sx1, ysv + TRK / 2)
    for x in (sx0 + TAPW / 2, sx1 - TAPW / 2):
        via1(x, ysv)
    for xc, n in rs_["strips"]:
        if n in ("op2", "on2"):
            yd = rs_["tracks"][n]
            carry(f"shunt drain strip {n}", 2 * I_QUAD / SHUNT_NF, "via", (xc - 0.1, yd - 0.2, xc + 0.1, yd + 0.2))
    for xc in rs_["dummies"]:
        yd = rs_["tracks"]["op2"]
        rect("li", xc, yd - 0.15, sx0 + TAPW / 2 if xc < 0 else sx1 - TAPW / 2, yd + 0.15)
    # Take op2 and on2 down to the loads' top joins, and VDD up the right side
    for x, net, yj in ((-3.0, "op2", ya), (3.0, "on2", yb2)):
        yt = rs_["tracks"][net]
        rect("met3", x - M3W / 2, yj - 0.3, x + M3W / 2, yt + 0.3)
        carry(f"shunt {net} to its join, top", I_QUAD, "via2", via2_row(x, yt, nv2))
        if net == "op2":
            carry(f"shunt {net} to its join, bottom", I_QUAD, "via2", via2_row(x, yj, nv2))
    xsv = sx1 - TAPW / 2
    nvs = n_cuts("via2", 2 * I_QUAD)
    w2 = (nvs - 1) * 0.4 + 0.2
    rect("met3", xsv - M3W / 2, bar_vdd[1], xsv + M3W / 2, ysv + w2 / 2 + 0.1)
    carry("shunt VDD strap", 2 * I_QUAD, "met3", (xsv - 1, (ylt + yl) / 2, xsv + 1, (ylt + yl) / 2))
    for yv2 in (ysv, (bar_vdd[1] + bar_vdd[3]) / 2):
        cuts("via2", 0.2, 0.4, xsv - 0.1, yv2 - w2 / 2, xsv + 0.1, yv2 + w2 / 2)
        rect("met2", xsv - 0.3, yv2 - w2 / 2 - 0.085, xsv + 0.3, yv2 + w2 / 2 + 0.085)
        carry("shunt VDD strap end", 2 * I_QUAD, "via2", (xsv - 0.3, yv2 - 1, xsv + 0.3, yv2 + 1))
    stub(rs_["xl"], rs_["buses"]["gsel"][1], x0 + 0.2)
    yg = rs_["buses"]["gsel"][1]
    label("met2", x0 + 0.2, yg, "gsel", ((x0, yg - 0.2), (x0 + 0.4, yg + 0.2)))

    y1 = sn1 + 0.2 + 0.6
    ring(x0, 0, x1, y1 + TAPW, "p")
    # Tie the dummy strips to the ring
    for i, xe in ((0, x0 + TAPW / 2), (5, x1 - TAPW / 2)):
        for yh in heads[i] + upper[i]:
            rect("met1", xe, yh - 0.6, xs[i], yh + 0.6)

    # Join the rows with met3 verticals: sp and sn, op and on, dp and dn, lp and ln
    def vertical(x, ya, yb, hits, w=M3W):
        rect("met3", x - w / 2, min(ya, yb) - 0.3, x + w / 2, max(ya, yb) + 0.3)
        for yh in hits:
            via2(x, yh)

    # Keep sp and sn short and narrow: cascode drains, quad rows, pair drains
    for x, net in ((xv, "sp"), (-xv, "sn")):
        hits = [r["tracks"][net] for r in (rc, rq1, rq2, rp)]
        vertical(x, hits[0], hits[-1], hits[1:3], M3W_S)
        name("met3", x, hits[1], net)
        carry(f"cascode drains to {net}", I_BLEED, "via2", via2_row(x, hits[0], n_cuts("via2", I_BLEED)))
        carry(f"{net} to the pair drains", I_PAIR, "via2", via2_row(x, hits[-1], n_cuts("via2", I_PAIR)))
        for r, yq in zip((rq1, rq2), hits[1:3]):
            carry(f"quad row to {net}", I_QUAD / 2, "via2", (x - 0.15, yq - 0.15, x + 0.15, yq + 0.15))
        carry(f"{net} vertical", I_PAIR, "met3", (x - 1, (hits[2] + hits[3]) / 2, x + 1, (hits[2] + hits[3]) / 2))
    # Join the cascode sources to the bleed drains outside the sp and sn verticals
    for x, net in ((xv - 0.9, "bc1"), (-xv + 0.9, "bc2")):
        hits = [rc["tracks"][net], rb["tracks"][net]]
        vertical(x, hits[0], hits[1], [], M3W_S)
        name("met3", x, (hits[0] + hits[1]) / 2, net)
        for yh in hits:
            carry(f"{net} vertical end", I_BLEED, "via2", via2_row(x, yh, n_cuts("via2", I_BLEED)))
    for x, net, i in ((-xo, "op", 1), (xo, "on", 4)):
        box = pad12(x, heads[i][0], (nv1, 1), (1, nv2))
        carry(f"{net} at its load, via", I_QUAD, "via", box)
        carry(f"{net} at its load, via2", I_QUAD, "via2", box)
        hits = [rq1["tracks"][net], rq2["tracks"][net]]
        vertical(x, heads[i][0], hits[-1], hits)
    xg = {"lp": rq1["xl"] - 0.55, "ln": rq1["xl"] - 1.45}
    for net in ("lp", "ln"):
        ys = [r["buses"][net][1] for r in (rq1, rq2)]
        for r in (rq1, rq2):
            yc = r["buses"][net][1]
            far = (r is rq1) == (net == "lp")
            stub(r["xl"], yc, x0 + 0.2 if far else xg[net])
            via2(xg[net], yc)
        vertical(xg[net], ys[0], ys[1], [])

    # Label the ports
    for r, nets in ((rp, ("gp", "gn")), (rb, ("vbp", "vbh")), (rc, ("vbpc",))):
        for net in nets:
            stub(r["xl"], r["buses"][net][1], x0 + 0.2)
    for r, net in ((rp, "gp"), (rp, "gn"), (rb, "vbp"), (rb, "vbh"), (rc, "vbpc"), (rq1, "lp"), (rq2, "ln")):
        yc = r["buses"][net][1]
        label("met2", x0 + 0.2, yc, net, ((x0, yc - 0.2), (x0 + 0.4, yc + 0.2)))
    for x, net, i in ((-xo, "op", 1), (xo, "on", 4)):
        yh = heads[i][0]
        label("met3", x, yh, net, ((x - 0.3, yh - 0.3), (x + 0.3, yh + 0.3)))
    label("met2", 0, BAR / 2, "VSS", ((x0 + 1, 0), (x1 - 1, BAR)))
    label("met2", 0, (bar_vdd[1] + bar_vdd[3]) / 2, "VDD", ((x0 + 1, bar_vdd[1]), (x1 - 1, bar_vdd[3])))


if __name__ == "__main__":
    build()
    # Move the lower left corner to the origin
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    for poly in cell.polygons:
        poly.translate(-snap(bx0), -snap(by0))
    for lab in cell.labels:
        lab.origin = (lab.origin[0] - snap(bx0), lab.origin[1] - snap(by0))
    print(f"gilbert_core: {bx1 - bx0:.2f} x {by1 - by0:.2f} um")
    lib = gdstk.Library("gilbert_core")
    lib.add(cell)
    lib.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gilbert_core.gds")
