"""Layout of vinmode_core (SKY130), drawn with klayout.db.

Run from the project's root:  python3 layout/core.py
Writes build/gds/vinmode_core.gds (not committed) and generates the PNG
docs/vinmode_core.png, a picture of the drawn cell.

Floorplan, mirror-symmetric about x = 0: core A (gm_a, bank_a) on the left,
core B its mirror image on the right; the polarity switches, mode capacitors and plate bias on the axis. The tank
trunks ap, an (bp, bn) are wide met5 lines from the pins on the outer edge,
where the coil lands, to the axis. Control and supply buses run on met3 along
the bottom; under them the inverters, and at the bottom edge, far from the
trunks, the row of decoupling MIMs for the gate lines and vlow. Sizes follow
the schematic (spice/vinmode_*.sp); the ones that centre the tuning range are
the named constants below.
"""
import os
import klayout.db as db

os.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))   # the project's root

# ---- sizes named after the schematic's devices (um) ----
UNIT_MIM_W = 3.82         # vinmode_bank_unit xcp, xcn: w = l
SW_W, SW_NF = 8.0, 2      # vinmode_bank_unit xsw
RB_W, RB_L = 0.35, 45.0   # bank unit xrx, xry: res_high_po
PB_R_L = 10.0             # vinmode_platebias xrt*, xrb*: res_high_po, w as RB_W
GM_W, GM_L, GM_NF = 180.0, 0.15, 36    # vinmode_gm xm1, xm2 (each; drawn as two rows of 18 + 18)
TG_W, TG_NF = 40.0, 10    # vinmode_polsw xne*, xno* (l 0.15), xpe*, xpo* (l 0.35)
TGN_L, TGP_L = 0.15, 0.35
MODE_MIM_W = 7.0          # vinmode_polsw xcx*: w = l
PB_MIM_W = 10.0           # vinmode_platebias xcd, xcl
DEC_MIM_W = 20.0          # vinmode_polsw xdeon, xdeoff, xdoon, xdooff
INV_N_W, INV_P_W = 0.5, 1.0    # vinmode_bank xin*, xip*
CINV_N_W, CINV_N_NF = 8.0, 2   # vinmode_polsw xie, xio
CINV_P_W, CINV_P_NF = 16.0, 4  # vinmode_polsw xpe, xpo
DIV_SW_W = 1.0            # vinmode_platebias xfe, xfo
TRUNK_W = 4.0             # met5 tank trunk width

GDS = "build/gds/vinmode_core.gds"
PNG = "docs/vinmode_core.png"

ly = db.Layout()
ly.dbu = 0.001
L = {k: ly.layer(*v) for k, v in dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
    mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
    via3=(70, 44), m4=(71, 20), via4=(71, 44), m5=(72, 20), nsdm=(93, 44), psdm=(94, 20),
    lvtn=(125, 44), npc=(95, 20), rpm=(86, 20), polyres=(66, 13), capm=(89, 44),
    m1t=(68, 5), m2t=(69, 5), m3t=(70, 5), m4t=(71, 5), m5t=(72, 5),
    m1p=(68, 16), m2p=(69, 16), m3p=(70, 16), m4p=(71, 16), m5p=(72, 16)).items()}


def g(v):  # um -> nm on the 5 nm grid
    return int(round(v * 200.0)) * 5


def rect(c, lay, x1, y1, x2, y2):
    c.shapes(L[lay]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def arr(c, lay, x1, y1, x2, y2, s, sp):
    """Array of s x s cuts, pitch s + sp, centred in the box."""
    nx, ny = max(1, int((x2 - x1 + sp) // (s + sp) + 1e-9)), max(1, int((y2 - y1 + sp) // (s + sp) + 1e-9))
    ox, oy = (x1 + x2 - nx * s - (nx - 1) * sp) / 2, (y1 + y2 - ny * s - (ny - 1) * sp) / 2
    for i in range(nx):
        for j in range(ny):
            rect(c, lay, ox + i * (s + sp), oy + j * (s + sp), ox + i * (s + sp) + s, oy + j * (s + sp) + s)


# cut: (size, space, lower enclosure, upper enclosure)
CUTS = {"mcon": (0.17, 0.19, 0.0, 0.06), "via1": (0.15, 0.17, 0.085, 0.085), "via2": (0.2, 0.2, 0.085, 0.065),
        "via3": (0.2, 0.2, 0.09, 0.065), "via4": (0.8, 0.8, 0.19, 0.31)}
STACK = [("li", "mcon"), ("m1", "via1"), ("m2", "via2"), ("m3", "via3"), ("m4", "via4"), ("m5", None)]


def vias(c, x1, y1, x2, y2, lo, hi):
    """Via stack from metal lo to metal hi over the box, with a pad on every level between;
    a pad grows where the box is too small to enclose one cut with its margins."""
    names = [m for m, _ in STACK]
    i0, i1 = names.index(lo), names.index(hi)
    for i in range(i0, i1):
        cut = STACK[i][1]
        s, sp, e1, e2 = CUTS[cut]
        e = max(e1, e2)
        xa, xb = (x1, x2) if x2 - x1 >= s + 2 * e else ((x1 + x2) / 2 - s / 2 - e, (x1 + x2) / 2 + s / 2 + e)
        ya, yb = (y1, y2) if y2 - y1 >= s + 2 * e else ((y1 + y2) / 2 - s / 2 - e, (y1 + y2) / 2 + s / 2 + e)
        arr(c, cut, xa + e, ya + e, xb - e, yb - e, s, sp)
        for m in (STACK[i][0], STACK[i + 1][0]):
            rect(c, m, min(xa, x1), min(ya, y1), max(xb, x2), max(yb, y2))


def label(c, lay, x, y, text, x1, y1, x2, y2):
    c.shapes(L[lay + "p"]).insert(db.Box(g(x1), g(y1), g(x2), g(y2)))
    c.shapes(L[lay + "t"]).insert(db.Text(text, db.Trans(g(x), g(y))))
    c.shapes(L[lay + "p"]).insert(db.Text(text, db.Trans(g(x), g(y))))


def tap(c, x1, y1, x2, y2, kind="p"):
    """Substrate (p) or n-well (n) tap strip with li and met1 over it."""
    rect(c, "tap", x1, y1, x2, y2)
    rect(c, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    mx, my = (0.12, 0.06) if x2 - x1 > y2 - y1 else (0.06, 0.12)
    arr(c, "licon", x1 + mx, y1 + my, x2 - mx, y2 - my, 0.17, 0.17)
    rect(c, "li", x1, y1, x2, y2)
    arr(c, "mcon", x1 + mx, y1 + my, x2 - mx, y2 - my, 0.17, 0.19)
    rect(c, "m1", x1, y1, x2, y2)


def mos(name, wf, l, nf, kind="n", lvt=False, groups=None, bars=None):
    """Multi-finger MOSFET cell, fingers vertical, diffusion from (0, 0) to (xd, wf).
    groups[i] names finger i's gate; bars maps a group to 'top' or 'bot', where a poly bar joins
    each run of its fingers and a met1 bus joins the bars. Every source/drain strip has
    licons, li, mcons and a 0.26 um met1 strip; the caller adds via1s. Returns the cell and
    a dict: sd (strip centre x), xd, bus (group -> y centre of its bar)."""
    c = ly.create_cell(name)
    groups = groups or ["g"] * nf
    bars = bars or {"g": "bot"}
    pitch = l + 0.33
    xd = 0.62 + nf * l + (nf - 1) * 0.33
    gx = [0.31 + i * pitch for i in range(nf)]
    sd = [0.145] + [gx[i] + l + 0.165 for i in range(nf - 1)] + [xd - 0.145]
    rect(c, "diff", 0, 0, xd, wf)
    rect(c, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, xd + 0.125, wf + 0.125)
    if lvt:
        rect(c, "lvtn", gx[0] - 0.18, -0.18, gx[-1] + l + 0.18, wf + 0.18)
    for x in sd:
        arr(c, "licon", x - 0.085, 0.06, x + 0.085, wf - 0.06, 0.17, 0.17)
        rect(c, "li", x - 0.085, -0.02, x + 0.085, wf + 0.02)
        arr(c, "mcon", x - 0.085, 0.06, x + 0.085, wf - 0.06, 0.17, 0.19)
        rect(c, "m1", x - 0.13, 0.0, x + 0.13, wf)
    busy = {}
    for grp, side in bars.items():
        yb = wf + 0.25 if side == "top" else -0.58
        busy[grp] = yb + 0.165
        runs, i = [], 0
        while i < nf:
            if groups[i] == grp:
                j = i
                while j + 1 < nf and groups[j + 1] == grp:
                    j += 1
                runs.append((i, j))
                i = j + 1
            else:
                i += 1
        for i, j in runs:
            x1, x2 = gx[i], gx[j] + l
            if x2 - x1 < 0.37:
                x1, x2 = (x1 + x2) / 2 - 0.185, (x1 + x2) / 2 + 0.185
            rect(c, "poly", x1, yb, x2, yb + 0.33)
            arr(c, "licon", x1 + 0.08, yb + 0.08, x2 - 0.08, yb + 0.25, 0.17, 0.17)
            rect(c, "npc", x1 - 0.02, yb - 0.02, x2 + 0.02, yb + 0.35)
            rect(c, "li", x1, yb + 0.08, x2, yb + 0.25)
            arr(c, "mcon", x1 + 0.06, yb + 0.08, x2 - 0.06, yb + 0.25, 0.17, 0.19)
            rect(c, "m1", x1, yb + 0.02, x2, yb + 0.31)
        if runs:
            rect(c, "m1", gx[runs[0][0]], yb + 0.02, gx[runs[-1][1]] + l, yb + 0.31)
    for i in range(nf):
        side = bars[groups[i]]
        y1 = -0.25 if side == "bot" else -0.13
        y2 = wf + 0.25 if side == "top" else wf + 0.13
        rect(c, "poly", gx[i], y1, gx[i] + l, y2)
    return c, dict(sd=sd, xd=xd, bus=busy, gx=gx)


def mim(c, x1, y1, w, lay4=True):
    """MIM (cap_mim_m3_1) of side w with its lower-left capm corner at (x1, y1): met3 bottom
    plate 0.14 beyond capm, via3 array on capm, met4 top plate over capm."""
    rect(c, "capm", x1, y1, x1 + w, y1 + w)
    rect(c, "m3", x1 - 0.14, y1 - 0.14, x1 + w + 0.14, y1 + w + 0.14)
    arr(c, "via3", x1 + 0.3, y1 + 0.3, x1 + w - 0.3, y1 + w - 0.3, 0.2, 0.2)
    if lay4:
        rect(c, "m4", x1, y1, x1 + w, y1 + w)


def res(c, x1, yc, l=RB_L, w=RB_W, vertical=False):
    """res_high_po with body from x1 to x1 + l along its axis, centred at yc across it
    (vertical: the axis is y and yc is x); heads of 2.08 um with a 0.19 x 2 um licon, li and
    met1. Returns the met1 head boxes (start, end); the caller draws rpm, psdm and npc over
    the whole resistor field."""
    def r(lay, a, b, cc, d):
        rect(c, lay, *((b, a, d, cc) if vertical else (a, b, cc, d)))
    x0, x3 = x1 - 2.08, x1 + l + 2.08
    r("poly", x0, yc - w / 2, x3, yc + w / 2)
    r("polyres", x1, yc - w / 2, x1 + l, yc + w / 2)
    heads = []
    for a, b in ((x0 + 0.08, x1 - 0.0), (x1 + l, x3 - 0.08)):
        r("licon", a, yc - 0.095, b, yc + 0.095)
        r("li", a - 0.08, yc - 0.175, b + 0.08, yc + 0.175)
        if vertical:
            arr(c, "mcon", yc - 0.085, a, yc + 0.085, b, 0.17, 0.19)
        else:
            arr(c, "mcon", a, yc - 0.085, b, yc + 0.085, 0.17, 0.19)
        r("m1", a - 0.05, yc - 0.145, b + 0.05, yc + 0.145)
        h = (a - 0.05, yc - 0.145, b + 0.05, yc + 0.145)
        heads.append((h[1], h[0], h[3], h[2]) if vertical else h)
    return heads


def resfield(c, x1, y1, x2, y2, vertical=False):
    rect(c, "rpm", x1, y1, x2, y2)
    rect(c, "psdm", x1, y1, x2, y2)
    ex, ey = (0.105, 0.365) if vertical else (0.365, 0.105)
    rect(c, "npc", x1 + ex, y1 + ey, x2 - ex, y2 - ey)


def place(parent, child, x, y, rot=0, mirror=False):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rot, mirror, g(x), g(y))))


# ======================= bank unit (long axis horizontal) =======================
UH = max(5.6, UNIT_MIM_W + 1.6)                   # unit pitch in y: capm spacing >= 1.48 (capm.2b, capm.11)
BLX = 0.8                                          # first b line (met2), up to four lines at 0.6 um
SWX = BLX + 4 * 0.6 + 0.3                          # switch gate bar's left edge
SWF = SW_W / SW_NF
sw, swi = mos("bank_sw", SWF, 0.15, SW_NF, "n")    # drawn rotated: fingers horizontal
SW_H = swi["xd"]                                   # switch height in y after rotation
CPX = SWX                                          # capm of xcp (tank p) over the switch
XS2 = SWX + 0.58 + SWF                             # switch diffusion's right edge
TXS = XS2 + 0.65                                   # via stack of the x node under xcp's met3 tab
RX1 = XS2 + 1.1                                    # resistor heads start after the switch
RESX = RX1 + 2.08                                  # body start
CNX = max(CPX + UNIT_MIM_W + 1.5, TXS + 0.6 + 1.4)  # capm of xcn, 1.34 um past xcp's tab
UW = RESX + RB_L + 2.08 + 0.8                      # bb lines start here
COLW = UW + 4 * 0.6 + 1.4                          # column width with bb lines and right vss line


UNIT_NODES = {}


def unit(name, dummy=False, bitline=0):
    """One bank unit: switch between x (middle strip) and y (outer strips), resistors
    x-bb and y-bb, tank MIMs whose met3 plates are x and y. A dummy ties all to vss."""
    c = ly.create_cell(name)
    ym = UH / 2
    y0 = ym - SW_H / 2                             # switch strips run along x after rotation
    # rotate 90 deg: finger axis -> x; place so the gate bar (at local y<0) lies on the left
    place(c, sw, SWX + 0.58, y0, rot=1, mirror=True)
    ys = [y0 + s for s in swi["sd"]]               # strip centres (y): y, x, y
    xs1, xs2 = SWX + 0.58, SWX + 0.58 + SWF       # diff span in x
    # the gate bar lies at x in [SWX, SWX + 0.33]
    rx = res(c, RESX, ys[1])                       # x - bb
    ry = res(c, RESX, ys[1] + 1.45)               # y - bb
    # x: middle strip -> rx head, on met1
    rect(c, "m1", xs2 - 0.3, ys[1] - 0.145, rx[0][0] + 0.3, ys[1] + 0.145)
    # y: outer strips joined on met2 over the switch, top strip -> ry head on met1
    rect(c, "m2", xs1 + 0.35, ys[0] - 0.2, xs1 + 0.75, ys[2] + 0.2)
    for yy in (ys[0], ys[2]):
        arr(c, "via1", xs1 + 0.4, yy - 0.13, xs1 + 0.7, yy + 0.13, 0.15, 0.17)
    rect(c, "m1", xs2 - 0.3, ys[2] - 0.13, xs2 + 0.4, ys[2] + 0.13)
    rect(c, "m1", xs2 + 0.1, ys[2] - 0.13, xs2 + 0.4, ry[0][3])
    rect(c, "m1", xs2 + 0.1, ry[0][1], ry[0][0] + 0.3, ry[0][3])
    UNIT_NODES.update(x=(xs2 + 0.55, ys[1]), y=(xs2 + 0.55, ry[0][1] / 2 + ry[0][3] / 2))   # on their met1
    # MIMs; met3 tabs to the right of each capm carry via2 down to x (xcp) and y (xcn)
    cy = ym - UNIT_MIM_W / 2
    mim(c, CPX, cy, UNIT_MIM_W, lay4=dummy)
    mim(c, CNX, cy, UNIT_MIM_W, lay4=dummy)
    tx = CPX + UNIT_MIM_W + 0.14                   # xcp tab: x node, lands on the x met1 path
    rect(c, "m3", tx - 0.1, ys[1] - 0.3, TXS + 0.55, ys[1] + 0.3)
    vias(c, TXS, ys[1] - 0.3, TXS + 0.55, ys[1] + 0.3, "m1", "m3")
    tn = CNX + UNIT_MIM_W + 0.14                   # xcn tab: y node, down to the ry head's met1
    rect(c, "m3", tn - 0.1, ry[0][1] - 0.15, tn + 0.55, ry[0][3] + 0.15)
    vias(c, tn + 0.05, ry[0][1] - 0.15, tn + 0.55, ry[0][3] + 0.15, "m1", "m3")
    rect(c, "m1", ry[0][0], ry[0][1], tn + 0.55, ry[0][3])
    if dummy:
        # everything on vss: met1 over the switch joins gate, x, y; the gate pad reaches the
        # column's vss line; via3 on the tabs ties each MIM's top to its bottom plate
        rect(c, "m1", 0.0, ys[1] - 0.145, SWX + 0.33, ys[1] + 0.145)
        rect(c, "m1", SWX, ys[0] - 0.13, xs1 + 0.3, ys[2] + 0.13)
        rect(c, "m1", xs2 - 0.3, ys[0] - 0.13, xs2 + 0.05, ys[2] + 0.13)
        for t, t2 in ((tx, TXS), (tn, tn + 0.05)):
            yy = ys[1] if t == tx else (ry[0][1] + ry[0][3]) / 2
            rect(c, "m4", t - 0.64, yy - 0.3, t2 + 0.55, yy + 0.3)
            arr(c, "via3", t2 + 0.1, yy - 0.2, t2 + 0.45, yy + 0.2, 0.2, 0.2)
        for h in (rx[1], ry[1]):                   # bb heads -> right vss line
            rect(c, "m1", h[0], h[1], COLW, h[3])
    else:
        # gate pad to this unit's b line (via1 up to the met2 line)
        bx = BLX + 0.6 * bitline
        rect(c, "m1", bx - 0.05, ys[1] - 0.145, SWX + 0.33, ys[1] + 0.145)
        arr(c, "via1", bx, ys[1] - 0.13, bx + 0.3, ys[1] + 0.13, 0.15, 0.17)
        for h in (rx[1], ry[1]):                   # bb heads -> bb line
            bb = UW + 0.6 * bitline
            rect(c, "m1", h[0], h[1], bb + 0.4, h[3])
            arr(c, "via1", bb, h[1], bb + 0.3, h[3], 0.15, 0.17)
    return c                                       # switch body: the column's tap at x < 0.6


# bits of the slots, bottom to top: column 0 holds bit 4, column 1 bits 3..0 and one spare
# (None: drawn as a dummy); each column also gets a dummy at both ends
COLS = [[4] * 16, [3] * 8 + [2] * 4 + [1] * 2 + [0] + [None]]
COL_BITS = [[4], [3, 2, 1, 0]]
units = {}


def unit_cell(bitline, dummy):
    k = ("d" if dummy else "u") + str(bitline)
    if k not in units:
        units[k] = unit("bank_unit_" + k, dummy, bitline)
    return units[k]


BUS_DEPTH = 11.0                                   # column met2 lines reach down through the bus


def column(ci):
    """A column of units, a dummy at each end; vss lines and taps at both sides, met4 lines
    p (over the xcp band) and n (over the xcn band), met2 b and bb lines."""
    c = ly.create_cell("bank_col%d" % ci)
    slots = [None] + COLS[ci] + [None]
    bits = COL_BITS[ci]
    for k, b in enumerate(slots):
        dummy = b is None
        place(c, unit_cell(0 if dummy else bits.index(b), dummy), 0, k * UH)
    H = len(slots) * UH
    tap(c, 0.1, 0.3, 0.45, H - 0.3)
    rect(c, "m1", 0.0, -2.0, 0.55, H)
    tap(c, COLW - 0.45, 0.3, COLW - 0.1, H - 0.3)
    rect(c, "m1", COLW - 0.55, -2.0, COLW, H)
    resfield(c, RX1 - 0.55, 0.0, RESX + RB_L + 2.08 + 0.55, H)
    for i in range(len(bits)):
        rect(c, "m2", BLX + 0.6 * i, -BUS_DEPTH, BLX + 0.6 * i + 0.3, H - 0.5)
        rect(c, "m2", UW + 0.6 * i, -BUS_DEPTH, UW + 0.6 * i + 0.3, H - 0.5)
    real = [k for k, b in enumerate(slots) if b is not None]
    ya, yb = real[0] * UH + UH / 2, (real[-1] + 1) * UH - UH / 2   # the tank lines skip the dummies
    for x in (CPX, CNX):                           # top plates joined by 1.2 um bridges
        rect(c, "m4", x + UNIT_MIM_W / 2 - 0.6, ya, x + UNIT_MIM_W / 2 + 0.6, yb)
        for k in real:
            cy = k * UH + UH / 2 - UNIT_MIM_W / 2
            rect(c, "m4", x, cy, x + UNIT_MIM_W, cy + UNIT_MIM_W)
    return c, H


col0, COLH = column(0)
col1, _ = column(1)
print("bank unit %.2f x %.2f um, column %.1f x %.1f um" % (UW, UH, COLW, COLH))


# ======================= cross-coupled pair =======================
def gm_cell():
    """Two rows of 36 fingers. In a row, fingers of two devices alternate in pairs around shared
    drains with the sources (vss) between: S A d A S B d B S ... ; the A gates are joined at the
    bottom, the B gates at the top. met2 straps: top third (with the top gate bus), vss (middle),
    bottom third (with the bottom gate bus). The upper row has A = xm1 (gate n, drain p) and
    B = xm2; the lower row is its mirror in y, so there A = xm2 and B = xm1, and each strap keeps
    its net: p at the top of each row, n at the bottom (rows ABBA in y, each device in both)."""
    nf = GM_NF
    wf = GM_W / GM_NF
    grp = ["A" if (i // 2) % 2 == 0 else "B" for i in range(nf)]
    c, inf = mos("gm_core", wf, GM_L, nf, "n", lvt=True, groups=grp, bars={"A": "bot", "B": "top"})
    row = ly.create_cell("gm_row")
    place(row, c, 0, 0)
    xd = inf["xd"]
    bands = {"p": (wf * 0.7, wf + 0.75), "s": (wf * 0.36, wf * 0.64), "n": (-0.75, wf * 0.3)}
    for k, x in enumerate(inf["sd"]):
        net = "s" if k % 2 == 0 else ("p" if k % 4 == 1 else "n")
        y1, y2 = bands[net]
        arr(row, "via1", x - 0.075, max(y1, 0.1) + 0.1, x + 0.075, min(y2, wf - 0.1) - 0.1, 0.15, 0.17)
    rect(row, "m2", -1.3, bands["s"][0], xd + 1.3, bands["s"][1])
    rect(row, "m2", -0.2, bands["p"][0], xd + 0.2, bands["p"][1])
    rect(row, "m2", -0.2, bands["n"][0], xd + 0.2, bands["n"][1])
    for grp_ in ("A", "B"):
        yb = inf["bus"][grp_]
        fs = [i for i in range(nf) if grp[i] == grp_]
        arr(row, "via1", inf["gx"][fs[0]] + 0.1, yb - 0.075, inf["gx"][fs[-1]] + GM_L - 0.1, yb + 0.075, 0.15, 0.6)
    for x in (-0.75, xd + 0.45):                     # body taps at both ends, vss strap over them
        tap(row, x, 0.1, x + 0.3, wf - 0.1)
        arr(row, "via1", x, bands["s"][0] + 0.1, x + 0.3, bands["s"][1] - 0.1, 0.15, 0.17)
    top = ly.create_cell("gm")
    yu = wf + 2.0                                    # upper row; the lower row spans 0..wf
    place(top, row, 0, yu)
    place(top, row, 0, wf, mirror=True)
    # absolute strap bands of the pair cell: (p straps), (n straps), (vss straps)
    straps = {"p": [(b[0] + o, b[1] + o) for o in (0, yu) for b in [bands["p"]]],
              "n": [(b[0] + o, b[1] + o) for o in (0, yu) for b in [bands["n"]]],
              "s": [(bands["s"][0] + o, bands["s"][1] + o) for o in (0, yu)]}
    return top, xd, yu + wf + 0.75, straps


gm, GMX, GMH, GMS = gm_cell()             # GMH: top of the top strap above the lower diffusion


# ======================= polarity switches, complements, divider switches =======================
def tg_dev(name, kind, wf, l, nf):
    """One polarity-switch transistor: strips alternate L (even) and R (odd) nets; met2 strap L
    over the upper half, R over the lower half; gate bar at the bottom; a tap strip above
    (ptap, or ntap in the n-well for PMOS). Returns cell, width, strap bands, bus y, tap y."""
    c0, inf = mos(name + "_core", wf, l, nf, kind, lvt=True)
    c = ly.create_cell(name)
    place(c, c0, 0, 0)
    xd = inf["xd"]
    bL, bR = (wf * 0.55, wf - 0.1), (0.1, wf * 0.45)
    for k, x in enumerate(inf["sd"]):
        y1, y2 = bL if k % 2 == 0 else bR
        arr(c, "via1", x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1, 0.15, 0.17)
    ty = wf + 0.6
    tap(c, 0.0, ty, xd, ty + 0.3, "p" if kind == "n" else "n")
    if kind == "p":
        rect(c, "nwell", -0.4, -0.9, xd + 0.4, ty + 0.55)
    return c, xd, bL, bR, inf["bus"]["g"], ty


tgn, TGNX, TGbL, TGbR, TGNBUS, TGNTAP = tg_dev("tgn", "n", TG_W / TG_NF, TGN_L, TG_NF)
tgp, TGPX, _, _, TGPBUS, TGPTAP = tg_dev("tgp", "p", TG_W / TG_NF, TGP_L, TG_NF)


# ======================= top cell =======================
top = ly.create_cell("vinmode_core")

# x lanes (right half; the left is the mirror): control lines on met1 at XON (on) and XOFF (off),
# met4 bars: inner lane AP/BP, outer lane AN/BN; supply verticals (met2) outside them.
XON, XOFF = max(TGPX / 2 + 0.9, 1.0), max(TGPX / 2 + 0.9, 1.0) + 0.8
XIN = max(XOFF + 0.9, MODE_MIM_W / 2 + 1.2)
BARW = 3.0
XOUT = XIN + BARW + 0.8
XSUP = XOUT + BARW + 0.8
XC = XSUP + 2.0                                   # bank columns start here


def stack_to_bar(x_bar, y1, y2):
    """met2 strap end -> met4 bar."""
    vias(top, x_bar + 0.1, y1, x_bar + BARW - 0.1, y2, "m2", "m4")


def strap(xl, xr, y1, y2):
    rect(top, "m2", xl, y1, xr, y2)


lanes = {"ap": -XIN - BARW, "an": -XOUT - BARW, "bp": XIN, "bn": XOUT}
bars = {k: [1e9, -1e9] for k in lanes}
rails = []                                        # (net, y1, y2) met3 rails across the axis block
ctl = {"even_on": -XON - 0.15, "even_off": -XOFF - 0.15, "odd_on": XON - 0.15, "odd_off": XOFF - 0.15}


def tg_row(y, kind, nl, nr, gate):
    """A polarity transistor centred on the axis with its lower diffusion edge at y."""
    c, xd, bus, ty = (tgn, TGNX, TGNBUS, TGNTAP) if kind == "n" else (tgp, TGPX, TGPBUS, TGPTAP)
    x0 = -xd / 2
    place(top, c, x0, y)
    for net, (b1, b2) in ((nl, TGbL), (nr, TGbR)):
        xb = lanes[net]
        strap(min(x0, xb), max(x0 + xd, xb + BARW), y + b1, y + b2)
        stack_to_bar(xb, y + b1, y + b2)
        bars[net] = [min(bars[net][0], y + b1 - 0.5), max(bars[net][1], y + b2 + 0.5)]
    # gate bus to the control line: met1 for on-lines (inner), met2 hop for off-lines (outer)
    xl = ctl[gate]
    yb = y + bus
    if gate.endswith("_on"):
        rect(top, "m1", min(x0, xl), yb - 0.145, max(x0 + xd, xl + 0.3), yb + 0.145)
    else:
        vias(top, x0 + 0.3, yb - 0.145, x0 + 0.8, yb + 0.145, "m1", "m2")
        vias(top, xl, yb - 0.15, xl + 0.3, yb + 0.15, "m1", "m2")
        rect(top, "m2", min(x0, xl), yb - 0.15, max(x0 + 0.8, xl + 0.3), yb + 0.15)
    # tap strip -> supply rail (met3) right above it
    net = "vss" if kind == "n" else "vdd"
    vias(top, x0 + 0.3, y + ty - 0.05, x0 + xd - 0.3, y + ty + 0.35, "m1", "m3")
    rails.append((net, y + ty - 0.05, y + ty + 0.35))
    return y + ty + 0.35


def mode_cap(y, ntop, nbot):
    """A mode-capacitor half centred on the axis: met4 top to its bar, met3 bottom to the other."""
    w = MODE_MIM_W
    x1 = -w / 2
    mim(top, x1, y, w)
    xt, xb = lanes[ntop], lanes[nbot]
    # top plate: met4 from the capm to its bar (no other bar lies between)
    rect(top, "m4", min(x1, xt), y + 0.5, max(x1 + w, xt + BARW), y + w - 0.5)
    # bottom plate: met3 out to the other bar, via3 up to it
    rect(top, "m3", min(x1 - 0.14, xb), y + 1.0, max(x1 + w + 0.14, xb + BARW), y + w - 1.0)
    vias(top, xb + 0.1, y + 1.0, xb + BARW - 0.1, y + w - 1.0, "m3", "m4")
    for net in (ntop, nbot):
        bars[net] = [min(bars[net][0], y + 0.5), max(bars[net][1], y + w - 0.5)]
    return y + w


# rows from the top of the axis block downward; the 1.7 um gaps keep met3 1.34 um from capm
y = 0.0


def down(h):
    global y
    y -= h
    return y


ycap = down(MODE_MIM_W + 0.14)
yt = mode_cap(ycap, "ap", "bp"); down(1.7 + MODE_MIM_W)
mode_cap(y, "bp", "ap"); down(1.7 + TGPTAP + 0.4)
tg_row(y, "p", "ap", "bp", "even_off"); down(1.6 + TGNTAP + 0.4)
tg_row(y, "n", "ap", "bp", "even_on"); down(1.6 + TGPTAP + 0.4)
Y_S2TOP = y + TGPTAP
tg_row(y, "p", "ap", "bn", "odd_off"); down(1.6 + TGNTAP + 0.4)
tg_row(y, "n", "ap", "bn", "odd_on"); down(1.6 + TGPTAP + 0.4)
tg_row(y, "p", "an", "bp", "odd_off"); down(1.6 + TGNTAP + 0.4)
tg_row(y, "n", "an", "bp", "odd_on"); down(1.6 + TGNTAP + 0.4)
Y_S2BOT = y
tg_row(y, "n", "an", "bn", "even_on"); down(1.6 + TGPTAP + 0.4)
tg_row(y, "p", "an", "bn", "even_off"); down(1.7 + MODE_MIM_W + 0.14)
mode_cap(y, "an", "bn"); down(1.7 + MODE_MIM_W)
mode_cap(y, "bn", "an")
AXIS_BOT = y - 1.0
AXIS_TOP = yt + 0.14
YB0 = AXIS_BOT - 2.0                              # bank columns' bottom
# trunk centres, in the cross section, on a unit boundary of the bank (via4 between two capms)
snap = lambda v: YB0 + round((v - YB0) / UH) * UH
Y_AN = snap((Y_S2BOT + (Y_S2TOP + Y_S2BOT) / 2) / 2 - 1.0)
Y_AP = Y_AN + UH * -(-(GMH + 0.75 + 2.0 + TRUNK_W) // UH)   # room for the pair between the trunks
print("axis block %.1f um tall, trunks at %.1f and %.1f" % (AXIS_TOP - AXIS_BOT, Y_AP, Y_AN))
# the bars reach their trunk; the ap, bp bars never reach the an-bn mode capacitors' plates
for net, (y1, y2) in bars.items():
    yt = Y_AP if net in ("ap", "bp") else Y_AN
    rect(top, "m4", lanes[net], min(y1, yt - TRUNK_W / 2), lanes[net] + BARW, max(y2, yt + TRUNK_W / 2))
    vias(top, lanes[net] + 0.05, yt - TRUNK_W / 2 + 0.1, lanes[net] + BARW - 0.05, yt + TRUNK_W / 2 - 0.1, "m4", "m5")

# ---- bus region below the bank and axis block (met3 lines, met2/met1 verticals drop into it) ----
BUS = {"vss": (YB0 - 2.6, YB0 - 1.6)}
for k in range(5):
    yc = YB0 - 3.2 - (4 - k) * 0.8
    BUS["b%d" % k] = (yc - 0.2, yc + 0.2)
    yc = YB0 - 7.2 - (4 - k) * 0.8
    BUS["bb%d" % k] = (yc - 0.2, yc + 0.2)
BUS["vbias"] = (YB0 - 11.6, YB0 - 11.0)
BUS["vlow"] = (YB0 - 12.4, YB0 - 11.9)
BUS["vdd"] = (YB0 - 13.8, YB0 - 12.7)
YBUSBOT = YB0 - 13.8

# axis supplies: met3 rails over the taps, met2 verticals outside the bars down to the bus
XSV = {"vss": XSUP, "vdd": XSUP + 0.9}
for net, y1, y2 in rails:
    xe = XSV[net] + 0.5
    rect(top, "m3", -xe, y1, xe, y2)
    for sgn in (-1, 1):
        x1, x2 = sorted((sgn * XSV[net], sgn * (XSV[net] + 0.5)))
        vias(top, x1, y1, x2, y2, "m2", "m3")
for net in ("vss", "vdd"):
    for sgn in (-1, 1):
        x1, x2 = sorted((sgn * XSV[net], sgn * (XSV[net] + 0.5)))
        ytop = max(y2 for n, y1, y2 in rails if n == net)
        rect(top, "m2", x1, BUS[net][0], x2, ytop)
        vias(top, x1, BUS[net][0], x2, BUS[net][1], "m2", "m3")


XCOL = [-XC - 2 * COLW - 1.5, -XC - COLW]        # core A's bank columns


# ---- one half: bank columns and gm pair; s = +1 draws core A (x < 0), -1 core B ----
def half(s, p, n):
    def R(lay, x1, y1, x2, y2):
        rect(top, lay, s * x1, y1, s * x2, y2)

    def V(x1, y1, x2, y2, lo, hi):
        a, b = sorted((s * x1, s * x2))
        vias(top, a, y1, b, y2, lo, hi)

    def P(cell, x, y, ymirror=False):
        if s == 1:
            place(top, cell, x, y, rot=0, mirror=ymirror)
        else:
            place(top, cell, -x, y, rot=2, mirror=not ymirror)

    xcol = XCOL
    for ci, xc in enumerate(xcol):
        P([col0, col1][ci], xc, YB0)
        # trunks onto the column's met4 lines
        for xb_, yt in ((CPX, Y_AP), (CNX, Y_AN)):
            for k in range(len(COLS[ci]) + 3):
                yg_ = YB0 + k * UH                 # unit boundary: the gap between two capms
                if abs(yg_ - yt) < TRUNK_W / 2 - 0.5:
                    gap = (UH - UNIT_MIM_W) / 2 + 0.01    # the via's met4 closes the gap
                    V(xc + xb_, yg_ - gap, xc + xb_ + UNIT_MIM_W, yg_ + gap, "m4", "m5")
        # vss lines into the bus
        for xv in (xc, xc + COLW - 0.55):
            R("m1", xv, BUS["vss"][0], xv + 0.55, YB0)
            V(xv, BUS["vss"][0], xv + 0.55, BUS["vss"][1], "m1", "m3")
        for i, b in enumerate(COL_BITS[ci]):
            V(xc + BLX + 0.6 * i, BUS["b%d" % b][0], xc + BLX + 0.6 * i + 0.3, BUS["b%d" % b][1], "m2", "m3")
            V(xc + UW + 0.6 * i, BUS["bb%d" % b][0], xc + UW + 0.6 * i + 0.3, BUS["bb%d" % b][1], "m2", "m3")
    # gm pair between the trunks, at the outer edge
    xg = xcol[0] - 2.5 - GMX
    yg = (Y_AP + Y_AN) / 2 - (GMH - 0.75) / 2
    P(gm, xg, yg)
    for k in range(int((GMX - 1.0) // 4.0) + 1):   # risers: p up to its trunk, n down, interleaved
        for net, dx in (("p", 0.5), ("n", 2.5)):
            x1 = xg + dx + k * 4.0
            x2 = x1 + 0.8                          # narrow: each riser crosses the other row
            if x2 > xg + GMX - 0.3:
                continue
            for y1, y2 in GMS[net]:
                V(x1, yg + y1 + 0.05, x2, yg + y2 - 0.05, "m2", "m3")
            if net == "p":
                R("m3", x1, yg + GMS["p"][0][0], x2, Y_AP)
                V(x1, Y_AP - TRUNK_W / 2 + 0.1, x2, Y_AP, "m3", "m5")
            else:
                R("m3", x1, Y_AN, x2, yg + GMS["n"][1][1])
                V(x1, Y_AN, x2, Y_AN + TRUNK_W / 2 - 0.1, "m3", "m5")
    # vss at the outer edge (met2) from the gm strap
    xs_, xv_ = xg - 2.4, xg - 3.4
    R("m2", xs_, BUS["vss"][0], xs_ + 0.6, yg + GMH)
    V(xs_, BUS["vss"][0], xs_ + 0.6, BUS["vss"][1], "m2", "m3")
    for y1, y2 in GMS["s"]:
        R("m2", xs_, yg + y1, xg, yg + y2)
    # trunks and pins on the outer edge
    xe = xv_ - 1.0
    for net, yc in ((p, Y_AP), (n, Y_AN)):
        xend = -XIN if net == p else -XOUT
        R("m5", xe, yc - TRUNK_W / 2, xend, yc + TRUNK_W / 2)
        a, b = sorted((s * xe, s * (xe + 2.0)))
        label(top, "m5", (a + b) / 2, yc, net, a, yc - TRUNK_W / 2, b, yc + TRUNK_W / 2)
    # bank inverters under column 1's resistors: b_k in, bb_k out, PMOS source vbias
    for k in range(5):
        xi = -XC - 13.0 - k * 2.6
        P(inv_b, xi, YBUSBOT - 3.0)
        for name, dx, bus_ in (("in", INV_PIN["in"], "b%d" % k), ("out", INV_PIN["out"], "bb%d" % k),
                               ("src", INV_PIN["src"], "vbias"), ("nsrc", INV_PIN["nsrc"], "vlow")):
            R("m2", xi + dx, YBUSBOT - 3.0 + INV_PIN[name + "_y"], xi + dx + 0.3, BUS[bus_][1])
            V(xi + dx, BUS[bus_][0], xi + dx + 0.3, BUS[bus_][1], "m2", "m3")
    # inverter row supplies: ntap row up into vdd, ptap row down to the bottom vss rail
    xa = -XC - 13.0 + 1.0
    R("m1", xa, YBUSBOT - 3.0 + INV_PIN["vdd_y"], xa + 0.5, BUS["vdd"][1])
    V(xa, BUS["vdd"][0], xa + 0.5, BUS["vdd"][1], "m1", "m3")
    R("m1", xa, VSSB[0], xa + 0.5, YBUSBOT - 3.0 + INV_PIN["vss_y"] + 0.3)
    V(xa, VSSB[0], xa + 0.5, VSSB[1], "m1", "m3")
    # outer vss line also down to the bottom vss rail
    R("m2", xs_, VSSB[0], xs_ + 0.6, BUS["vss"][1])
    V(xs_, VSSB[0], xs_ + 0.6, VSSB[1], "m2", "m3")
    return xe


# ---- bank inverter: PMOS over NMOS, gates joined by poly, ntap above (vdd), ptap below (vss);
# the PMOS source on met2 (vbias), the NMOS source by a met1 jog under it to a met2 riser (vlow) ----
def inv_cell(name, wn, wp):
    c = ly.create_cell(name)
    pc, _ = mos(name + "_p", wp, 0.15, 1, "p", bars={"g": "bot"})
    nc, _ = mos(name + "_n", wn, 0.15, 1, "n", bars={"g": "top"})
    place(c, pc, 0, 0)
    yn = -1.7 - wn
    place(c, nc, 0, yn)
    rect(c, "poly", 0.2, yn + wn + 0.25, 0.57, -0.25)
    rect(c, "m1", -0.85, -0.56, 0.57, -0.27)                     # input pad
    arr(c, "via1", -0.7, -0.49, -0.55, -0.34, 0.15, 0.17)
    rect(c, "m2", -0.8, -0.6, -0.45, -0.23)
    for yy in (0.3, yn + wn / 2 - 0.075):                         # output: both drains on met2
        arr(c, "via1", 0.55, yy, 0.7, yy + 0.15, 0.15, 0.17)
    rect(c, "m2", 0.49, yn + wn / 2 - 0.16, 0.79, max(0.6, wp))
    rect(c, "m1", 0.015, yn - 0.8, 0.275, yn + wn)                # NMOS source: jog to the riser
    rect(c, "m1", -1.45, yn - 0.8, 0.275, yn - 0.4)
    arr(c, "via1", -1.375, yn - 0.675, -1.225, yn - 0.525, 0.15, 0.17)
    rect(c, "m2", -1.45, yn - 0.8, -1.15, yn - 0.4)
    tap(c, -0.9, yn - 1.3, 1.7, yn - 1.0)
    tap(c, -0.9, wp + 0.45, 1.7, wp + 0.75, "n")
    rect(c, "nwell", -1.1, -0.9, 1.9, wp + 0.95)
    arr(c, "via1", 0.07, wp / 2 - 0.075, 0.22, wp / 2 + 0.075, 0.15, 0.17)
    rect(c, "m2", 0.0, wp / 2 - 0.16, 0.3, wp / 2 + 0.16)
    return c, {"in": -0.8, "in_y": -0.6, "out": 0.49, "out_y": yn + wn / 2 - 0.16, "src": 0.0,
               "src_y": wp / 2 - 0.16, "nsrc": -1.45, "nsrc_y": yn - 0.8, "vss_y": yn - 1.3,
               "vdd_y": wp + 0.45}


def comp_inv_cell():
    """Complement inverter: PMOS (xpe, xpo) over NMOS (xie, xio), fingers vertical; the gate bars
    face each other, joined on met1, which carries the input out to the left. Drains joined on met2
    (output); PMOS sources up to the ntap, NMOS sources down to the ptap. The taps run on to the
    right, where the caller straps them to vdd and vss at x = rail."""
    c = ly.create_cell("comp_inv")
    wp, wn = CINV_P_W / CINV_P_NF, CINV_N_W / CINV_N_NF
    pc, pi = mos("comp_inv_p", wp, 0.15, CINV_P_NF, "p", bars={"g": "bot"})
    nc, ni = mos("comp_inv_n", wn, 0.15, CINV_N_NF, "n", bars={"g": "top"})
    yn = -1.7 - wn
    place(c, pc, 0, 0)
    place(c, nc, 0, yn)
    rect(c, "m1", 0.31, yn + wn + 0.27, ni["xd"] - 0.31, -0.27)  # the two gate buses
    for k, x in enumerate(pi["sd"]):
        if k % 2 == 0:                                            # sources up to the ntap
            rect(c, "m1", x - 0.13, wp, x + 0.13, wp + 0.45)
        else:                                                     # drains: via1 near the top
            arr(c, "via1", x - 0.075, wp - 1.1, x + 0.075, wp - 0.3, 0.15, 0.17)
    rect(c, "m2", pi["sd"][1] - 0.15, wp - 1.25, pi["sd"][-2] + 0.15, wp - 0.15)
    for k, x in enumerate(ni["sd"]):
        if k % 2 == 0:                                            # sources down to the ptap
            rect(c, "m1", x - 0.13, yn - 1.0, x + 0.13, yn)
        else:                                                     # drain up to the PMOS drains on met2
            arr(c, "via1", x - 0.075, yn + 0.3, x + 0.075, yn + wn - 0.3, 0.15, 0.17)
            rect(c, "m2", x - 0.15, yn + 0.15, x + 0.15, wp - 0.25)
    xr = pi["xd"] + 0.7
    tap(c, -0.3, yn - 1.3, xr + 0.4, yn - 1.0)
    tap(c, -0.3, wp + 0.45, xr + 0.4, wp + 0.75, "n")
    rect(c, "nwell", -0.5, -0.9, xr + 0.6, wp + 0.95)
    return c, {"in_y": (-0.56, -0.27), "out_x": pi["sd"][1] - 0.15, "out_y": (wp - 1.25, wp - 0.15),
               "rail": xr, "vss_y": yn - 1.3, "vdd_y": wp + 0.45}


VSSB = (YBUSBOT - 8.6, YBUSBOT - 7.6)             # bottom vss rail under the inverter rows
inv_b, INV_PIN = inv_cell("bank_inv", INV_N_W, INV_P_W)
inv_c, CINV_PIN = comp_inv_cell()

XE_A = half(1, "ap", "an")
half(-1, "bp", "bn")

# bus lines: b, vss, vdd, vbias across the core; bb per half
for name, (y1, y2) in BUS.items():
    if name.startswith("bb"):
        rect(top, "m3", XE_A, y1, -XC + 0.5, y2)
        rect(top, "m3", XC - 0.5, y1, -XE_A, y2)
    else:
        rect(top, "m3", XE_A, y1, -XE_A, y2)
        if name[0] == "b" or name in ("vss", "vdd"):
            label(top, "m3", XE_A + 1.0, (y1 + y2) / 2, name, XE_A, y1, XE_A + 2.0, y2)
print("core width %.1f um" % (-2 * XE_A))
rect(top, "m3", XE_A, VSSB[0], -XE_A, VSSB[1])

# probe labels (met1 text, no pin) on the switch nodes x, y of one unit of every bit in core A's
# bank, named as the flattened schematic names them; a bench probes them
for b, u in ((0, "xu0"), (1, "xu1a"), (2, "xu2a"), (3, "xu3_0"), (4, "xu4_0")):
    ci = 0 if b == 4 else 1
    k = 1 + COLS[ci].index(b)                      # slot above the column's bottom dummy
    for node, (ux, uy) in UNIT_NODES.items():
        xy = db.Trans(g(XCOL[ci] + ux), g(YB0 + k * UH + uy))
        top.shapes(L["m1t"]).insert(db.Text("xbanka_%s_%s" % (u, node), xy))

# ---- axis, under the bus: complement inverters (their PMOS reach up under the bus lines) and
# the divider's switches; under the bottom vss rail a row of MIMs on one met3 plate joined to the rail, far from
# the trunks: xdeoff, xdeon, xcl (vlow), xdoon, xdooff. met4 straps from stacks on the control lines
# reach the top plates: the on lines' low and short, the off lines' high and long, so none cross.
YCI = YBUSBOT - 3.0                               # bank inverter rows and divider switches
YCC, XCC = YBUSBOT, -3.8                          # even complement inverter's origin (odd: mirror)
YDT = VSSB[0] - 0.4                               # the MIM row's top edge (capm)
XDEC = (PB_MIM_W / 2 + 1.5, PB_MIM_W / 2 + 3.0 + DEC_MIM_W)   # inner edges: on, off MIMs
YSTK = {"on": (YCI - 2.4, YCI - 1.6), "off": (YCI + 1.0, YCI + 1.8)}
for gate, sgn in (("even", 1), ("odd", -1)):
    m = lambda x: sgn * x
    won, woff = ctl[gate + "_on"], ctl[gate + "_off"]
    if sgn == 1:
        place(top, inv_c, XCC, YCC)
    else:
        place(top, inv_c, -XCC, YCC, rot=2, mirror=True)
    # input: the gate buses' met1 out to the on line; output: met2 from the drains to the off line
    y1, y2 = CINV_PIN["in_y"]
    rect(top, "m1", min(m(XCC + 0.31), won), YCC + y1, max(m(XCC + 0.31), won + 0.3), YCC + y2)
    y1, y2 = CINV_PIN["out_y"]
    xo = m(XCC + CINV_PIN["out_x"] + 0.3)
    rect(top, "m2", min(xo, woff), YCC + y1, max(xo, woff + 0.3), YCC + y2)
    vias(top, woff, YCC + y1, woff + 0.3, YCC + y2, "m1", "m2")
    # supplies: straps from the taps to the vdd bus and the bottom vss rail
    xa1, xa2 = sorted((m(XCC + CINV_PIN["rail"] - 0.2), m(XCC + CINV_PIN["rail"] + 0.2)))
    rect(top, "m1", xa1, BUS["vdd"][0], xa2, YCC + CINV_PIN["vdd_y"] + 0.3)
    vias(top, xa1, BUS["vdd"][0], xa2, BUS["vdd"][1], "m1", "m3")
    rect(top, "m1", xa1, VSSB[0], xa2, YCC + CINV_PIN["vss_y"] + 0.3)
    vias(top, xa1, VSSB[0], xa2, VSSB[1], "m1", "m3")
    # decoupling MIMs and their straps
    for kind, xl, xin_ in (("on", won, XDEC[0]), ("off", woff, XDEC[1])):
        mim(top, min(m(-xin_), m(-xin_ - DEC_MIM_W)), YDT - DEC_MIM_W, DEC_MIM_W)
        xs = m(-xin_ - DEC_MIM_W / 2)
        y1, y2 = YSTK[kind]
        vias(top, xl, y1, xl + 0.3, y2, "m1", "m4")
        rect(top, "m4", min(xl, xs - 0.6), y1, max(xl + 0.3, xs + 0.6), y2)
        rect(top, "m4", xs - 0.6, YDT - 1.0, xs + 0.6, y2)
# the two n-wells joined across the axis (1.27 um apart at least), the MIMs' plates into the rail
rect(top, "nwell", XCC + CINV_PIN["rail"], YCC - 0.9, -XCC - CINV_PIN["rail"], YCC + CINV_PIN["vdd_y"] + 0.5)
rect(top, "m3", -XDEC[1] - DEC_MIM_W - 0.14, YDT - DEC_MIM_W - 0.14, XDEC[1] + DEC_MIM_W + 0.14, VSSB[1])
# xcl: 10 x 10 on the axis, its met4 strap up to the vlow bus
mim(top, -PB_MIM_W / 2, YDT - PB_MIM_W, PB_MIM_W)
rect(top, "m4", -0.5, YDT - 1.0, 0.5, BUS["vlow"][1])
vias(top, -0.5, BUS["vlow"][0], 0.5, BUS["vlow"][1], "m3", "m4")

# plate-bias divider, vertical in the free lanes of the axis block (poly, li and met1 are unused
# there): xrt1..xrt4 on the left from vdd down to vbias, xrb1..xrb4 on the right from vbias down to
# mid, the switches' drains; xrb5 beside them from vlow to vss
YR0 = AXIS_BOT + 1.5 + 2.08                      # body bottom
XR = XIN + 0.6
left = [res(top, YR0, -(XR + i * 1.0), l=PB_R_L, vertical=True) for i in range(4)]
right = [res(top, YR0, XR + i * 1.0, l=PB_R_L, vertical=True) for i in range(5)]
for grp, sgn, n in ((left, -1, 4), (right, 1, 5)):
    xa, xb = sorted((sgn * (XR - 0.675), sgn * (XR + (n - 1) + 0.675)))
    resfield(top, xa, YR0 - 2.08 - 0.55, xb, YR0 + PB_R_L + 2.08 + 0.55, vertical=True)
    for k in range(3):                             # serpentine joins of four: xrb5 stands apart
        e = 1 if k % 2 == 0 else 0
        h1, h2 = grp[k][e], grp[k + 1][e]
        rect(top, "m1", min(h1[0], h2[0]), h1[1] + 0.4, max(h1[2], h2[2]), h1[1] + 1.0)
XVB = -(XR + 4.0)                                 # vbias line (met1) outside xrt4
h = left[3][0]
rect(top, "m1", XVB - 0.15, h[1] + 0.4, h[2], h[1] + 1.0)
h = right[4][1]                                   # xrb5's top to the vss vertical (met2)
rect(top, "m1", h[0], h[1] + 0.4, XSV["vss"] + 0.5, h[1] + 1.0)
vias(top, XSV["vss"], h[1] + 0.4, XSV["vss"] + 0.5, h[1] + 1.0, "m1", "m2")
for h, net in ((left[0][0], "vdd"), (right[0][0], "vbias")):     # xrt1 to vdd, xrb1 to vbias
    rect(top, "m1", h[0], BUS[net][0], h[2], h[3])
    vias(top, h[0] - 0.05, BUS[net][0], h[2] + 0.05, BUS[net][1], "m1", "m3")
XVL = (right[4][0][0] + right[4][0][2]) / 2       # vlow: xrb5's bottom down to its bus line
rect(top, "m1", XVL - 0.15, BUS["vlow"][0], XVL + 0.15, right[4][0][1] + 0.5)
vias(top, XVL - 0.15, BUS["vlow"][0], XVL + 0.15, BUS["vlow"][1], "m1", "m3")

# xcd: 10 x 10 MIM on the axis above the mode capacitors; bottom plate (vss) by a met3 tab to the
# vss verticals, top plate (vbias) by a met4 tab and a stack down to the vbias line
YCD = AXIS_TOP + 1.5
mim(top, -PB_MIM_W / 2, YCD, PB_MIM_W)
rect(top, "m3", PB_MIM_W / 2, YCD + 1.0, XSV["vss"] + 0.5, YCD + 2.5)
vias(top, XSV["vss"], YCD + 1.0, XSV["vss"] + 0.5, YCD + 2.5, "m2", "m3")
rect(top, "m4", XVB - 0.3, YCD + 1.0, -PB_MIM_W / 2 + 1.0, YCD + 2.5)
vias(top, XVB - 0.3, YCD + 1.0, XVB + 0.3, YCD + 2.5, "m1", "m4")
rect(top, "m1", XVB - 0.15, BUS["vbias"][0], XVB + 0.15, YCD + 2.5)
vias(top, XVB - 0.3, BUS["vbias"][0], XVB + 0.3, BUS["vbias"][1], "m1", "m3")
rect(top, "m2", XSV["vss"], BUS["vss"][0], XSV["vss"] + 0.5, YCD + 2.5)

# divider switches xfe (even_on), xfo (odd_on) beside the complement inverters: drains on the mid
# line (met2), sources up to the vlow bus (met2), taps on vss
div_sw, _ = mos("divider_switch", DIV_SW_W, 0.15, 1, "n", bars={"g": "top"})
YFT = YCI - 2.0
YFL = YCI - 3.3                                   # mid line, under the inverters' drains
for gate, sgn in (("even_on", -1), ("odd_on", 1)):
    xf0 = sgn * 9.0 - 0.385
    place(top, div_sw, xf0, YFT)
    yb = YFT + DIV_SW_W + 0.415
    rect(top, "m1", min(xf0, ctl[gate]), yb - 0.145, max(xf0 + 0.77, ctl[gate] + 0.3), yb + 0.145)
    vias(top, xf0 + 0.5, YFT + 0.2, xf0 + 0.755, YFT + DIV_SW_W - 0.2, "m1", "m2")
    rect(top, "m2", xf0 + 0.45, YFL, xf0 + 0.8, YFT + DIV_SW_W - 0.2)
    vias(top, xf0 + 0.015, YFT + 0.2, xf0 + 0.275, YFT + DIV_SW_W - 0.2, "m1", "m2")
    rect(top, "m2", xf0 - 0.05, YFT + 0.2, xf0 + 0.3, BUS["vlow"][1])
    vias(top, xf0 - 0.05, BUS["vlow"][0], xf0 + 0.3, BUS["vlow"][1], "m2", "m3")
    tap(top, xf0 - 0.6, YFT - 1.5, xf0 + 1.4, YFT - 1.2)
    rect(top, "m1", xf0 - 0.6, VSSB[0], xf0 - 0.1, YFT - 1.2)
    vias(top, xf0 - 0.6, VSSB[0], xf0 - 0.1, VSSB[1], "m1", "m3")
h = right[3][0]                                   # mid: xrb4's bottom down beside the odd switch
YMJ = YFT - 0.8                                   # its jog to met2, clear of the switch's tap
rect(top, "m2", -9.0 - 0.385 + 0.45, YFL, h[2], YFL + 0.3)
rect(top, "m1", h[0], YMJ, h[2], h[3])
vias(top, h[0], YMJ, h[2], YMJ + 0.5, "m1", "m2")
rect(top, "m2", h[0], YFL, h[2], YMJ + 0.5)

# control lines (met1): from the axis block's top down to pins at the bottom edge
YBOT = YDT - DEC_MIM_W - 0.8
for name, x in ctl.items():
    ybot = YBOT if name.endswith("_on") else YSTK["off"][0]
    rect(top, "m1", x, ybot, x + 0.3, AXIS_TOP - 0.5)
    if name.endswith("_on"):
        label(top, "m1", x + 0.15, ybot + 0.3, name, x, ybot, x + 0.3, ybot + 0.6)

# ---- write GDS and the PNG ----
os.makedirs("build/gds", exist_ok=True)
ly.write(GDS)
bb = top.dbbox()
print("wrote %s: %.1f x %.1f um = %.0f um2" % (GDS, bb.width(), bb.height(), bb.width() * bb.height()))


def png(path):
    """Generates docs/vinmode_core.png: the drawn layers, one colour each, via KLayout's LayoutView."""
    try:
        import klayout.lay as lay
    except ImportError:
        return
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    colours = {(64, 20): 0x8080ff, (65, 20): 0x20c020, (65, 44): 0x60a060, (66, 20): 0xe02020,
               (67, 20): 0xa0a0a0, (68, 20): 0x4060ff, (69, 20): 0xff40ff, (70, 20): 0x40e0e0,
               (71, 20): 0xffa020, (72, 20): 0xffff40, (89, 44): 0x804020, (86, 20): 0xff8080}
    view.clear_layers()
    for (ln, dt), col in colours.items():
        p = lay.LayerPropertiesNode()
        p.source = "%d/%d@1" % (ln, dt)
        p.fill_color = col
        p.frame_color = col
        p.dither_pattern = 1 if ln < 70 else 5
        view.insert_layer(view.end_layers(), p)
    for ln in (72,):                               # the tank pins' names
        p = lay.LayerPropertiesNode()
        p.source = "%d/5@1" % ln
        p.frame_color = 0x000000
        view.insert_layer(view.end_layers(), p)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "4")
    view.set_config("apply-text-trans", "false")
    view.zoom_fit()
    view.save_image(path, 1100, 520)


png(PNG)
print("wrote", PNG, os.path.getsize(PNG) if os.path.exists(PNG) else "(no klayout.lay)")
