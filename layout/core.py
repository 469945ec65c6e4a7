#!/usr/bin/env python3
"""islant_core drawn on IHP SG13G2 (issue 7): the 16 x 16 array, the replica column beside column 15,
the dummy row above row 15 and four tie rows, as the schematic cells/islant_core.sp has them.

    python layout/core.py [--out build/gds/islant_core.gds]

Each cell is drawn once and placed as references: rows mirrored in y (odd rows flipped) so that
neighbours share the VSSA contacts at one edge and the bitline and VDD contacts at the other; columns
mirrored in x (odd columns flipped) so that neighbours share the wordline's poly contact.

Stack: Activ and GatPoly the devices; Metal1 the cell's own wiring and the horizontal VSSA rails (at
the rows' VSSA edges); Metal2 the vertical BL, BLB and VDD lines and the edge straps (VSSA on the
left, RWL and VSS on the right); Metal3 the horizontal wordlines, the tie rows' VSS rails and the
VDD strap on top. Ports: BL, BLB, RBL, VSSA and VSS on Metal2 at the bottom edge, WL and RWL on
Metal3 at the left edge, VDD on Metal3 at the top.

Rule names and values are the kit's (klayout/tech/drc/docs/main_rules.md, extra_rules.md and the
maximal deck); all lengths in um, on the 5 nm grid.
"""
import argparse
from pathlib import Path

import gdstk

# GDS (layer, datatype) of SG13G2 (../shared/toolnotes.md, "Drawing on SG13G2")
ACT, POLY, CNT, M1, M2, PSD, V1, V2, M3, NW = (
    (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0))
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

# ---- the pitch -------------------------------------------------------------------------------
W = 3.11    # cell x pitch: the two gate-poly contacts between the pull-ups (see XC1 below) set it
H = 4.01    # cell y pitch: VSSA contact, pull-down L 0.13, Q contact, access L 3.0, BL contact,
            # each contact 0.14 from the gate (0.07 Activ enclosure Cnt.c, then 0.07 Gat.d to the
            # widened Activ), contacts centred on the edges that mirrored neighbours share
HT = 1.02   # tie row: ptap 0.30 (contact 0.16 + 2 x 0.07) between two 0.36 margins (a cell's Activ
            # reaches 0.15 past its edge; pSD 0.18 from it, pSD.d; the tie 0.03 inside pSD, pSD.c1)
G = 0.60    # gap between column 15 and the replica column: their wordline polys must not merge
            # (0.15 past each edge for the contact, 0.30 apart > Gat.b 0.18; Metal3 0.30 > M3.b 0.21)
C = 0.08    # half a contact (Cnt.a 0.16)

# x in the un-mirrored cell (left half; the right half is its mirror about W/2)
XN = 0.27   # NMOS (BL side) channel's left edge and its contacts' centre: the channel is 0.15 wide
            # (W 0.15), the contact Activ widens to the outside (0.12..0.42), 0.21 from the
            # neighbour's (Act.b), and the pull-down's end cap (0.18, Gat.c) 0.18 from the
            # neighbour's (Gat.b): 0.09 + 0.18
XNW = 0.73  # NWell edge: 0.31 from the NMOS Activ (NW.d) at 0.42
XP = 1.04   # PMOS channel's left edge: 0.31 inside NWell (NW.c); its contact Activ widens inwards
XPSD = 0.74 # pSD edge: 0.30 from the PMOS gate (pSD.i) and 0.32 from the NMOS gate (pSD.j 0.30)
XC1 = 1.41  # contact on the left gate (net QB): 0.14 from the PMOS Activ (Cnt.e) at 1.19; its poly
            # (0.07 around, Cnt.d) is 0.18 from the right gate's end cap (Gat.b): W >= 3.11
YWL = 2.29  # wordline poly contact, mid access gate
XTAP, YTAP = W - 1.14, 1.05   # the write replica's QB tap (Via1), on QB's vertical above its contact
YC1, YC2 = 2.20, 3.40   # heights of the two gate contacts (QB's left, Q's right), apart so that
                        # each gate widens for its contact where the other does not

LIB = gdstk.Library("islant", unit=1e-6, precision=1e-9)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def sym(cell, layer, x0, y0, x1, y1):
    """A shape and its mirror about the cell's centre line x = W/2."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, W - x1, y0, W - x0, y1)


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def cont(cell, x, y):
    square(cell, CNT, x, y, C)


def stack(cell, x, y):
    """Poly contact up to Metal3 at (x, y): the wordline contact at a column edge."""
    cont(cell, x, y)
    square(cell, M1, x, y, 0.155)                     # 0.31 square: area 0.096 (M1.d 0.09)
    square(cell, V1, x, y, 0.095)                     # V1.a 0.19
    square(cell, V2, x, y, 0.095)                     # V2.a 0.19, on the Via1
    box(cell, M2, x - 0.10, y - 0.36, x + 0.10, y + 0.36)   # 0.2 x 0.72: M2.d 0.144; 0.21 to BL


def columns(cell, h, bl=True):
    """The cell's share of the vertical Metal2 lines: BL and BLB (0.2 wide, 0.21 from the
    wordline pads at the edges, M2.b) and VDD on the centre line."""
    if bl:
        sym(cell, M2, 0.31, 0, 0.51, h)
    box(cell, M2, W / 2 - 0.10, 0, W / 2 + 0.10, h)
    box(cell, NW, XNW, 0, W - XNW, h)                 # NWell column, continuous through the core


def halves(cell):
    """(x of the left edge, draw) for the left half and for its mirror about x = W/2, the right
    half: draw(layer, x0, y0, x1, y1) takes left-half coordinates."""
    for right in (False, True):
        def draw(layer, x0, y0, x1, y1, right=right):
            box(cell, layer, *((W - x1, y0, W - x0, y1) if right else (x0, y0, x1, y1)))
        yield (W if right else 0.0), draw


def draw_bitcell(cell, replica=False, tie_q=None, tap=False):
    """islant_bitcell (replica=False) or islant_rcell (Q tied to VSSA, BLB to VDD). tie_q ties Q to
    VSSA alone (a write-replica load: islant_rcell with its BLB on the write replica's bitline); tap
    brings QB up to a Via1 and a Metal2 stub down to the cell's bottom edge (islant_wcell, row 0)."""
    tie_q = replica if tie_q is None else tie_q
    for edge, draw in halves(cell):
        # NMOS strip: VSSA contact (y 0) | pull-down L 0.13 | Q contact | access L 3.0 | BL contact
        for y in (0.0, 0.57, H):
            draw(ACT, XN - 0.15, y - 0.15, XN + 0.15, y + 0.15)   # contact + 0.07 (Cnt.c)
            draw(CNT, XN - C, y - C, XN + C, y + C)
        draw(ACT, XN, 0, XN + 0.15, H)                             # the channel, W 0.15
        # PMOS strip: Q contact | pull-up L 2.0 | VDD contact (shared at the top edge)
        for y in (1.57, H):
            draw(ACT, XP, y - 0.15, XP + 0.30, y + 0.15)
            draw(CNT, XP + 0.15 - C, y - C, XP + 0.15 + C, y + C)
        draw(ACT, XP, 1.57, XP + 0.15, H)
        # gate poly: access (0.18 end cap past the channel, Gat.c; to the edge for the wordline
        # contact, 0.07 round it, Cnt.d), pull-down 0.22..0.35, pull-up 1.79..3.79, joined by a
        # vertical run 0.18 from the access poly (Gat.b) and 0.07 from the PMOS Activ (Gat.d)
        draw(POLY, -0.15, 0.79, XN + 0.33, 3.79)                  # access, L 3.00
        draw(POLY, XN - 0.18, 0.22, 0.97, 0.35)                   # pull-down, L 0.13
        draw(POLY, 0.78, 0.22, 0.97, 3.79)
        draw(POLY, 0.78, 1.79, XP + 0.33, 3.79)                   # pull-up, L 2.00
        stack(cell, edge, YWL)                        # wordline contact, shared with the neighbour
        # the BL (BLB) contact's Metal1 pad and its Via1 onto the bitline (Metal2 at 0.31..0.51)
        draw(M1, XN - C - 0.05, H - 0.11, 0.555, H + 0.11)        # 0.425 x 0.22: M1.d, M1.c1
        draw(V1, 0.315, H - 0.095, 0.505, H + 0.095)
    # gate contacts: QB's on the left gate, Q's on the right gate, poly widened 0.07 round each
    box(cell, POLY, XC1 - 0.15, YC1 - 0.15, XC1 + 0.15, YC1 + 0.15)
    box(cell, POLY, W - XC1 - 0.15, YC2 - 0.15, W - XC1 + 0.15, YC2 + 0.15)
    cont(cell, XC1, YC1)
    cont(cell, W - XC1, YC2)
    # pSD over both pull-ups (0.18 past their Activ at 1.42, pSD.c); NWell and Metal2 lines
    box(cell, PSD, XPSD, 1.24, W - XPSD, H)
    columns(cell, H)
    # Metal1: the VSSA rail on the bottom edge (shared with the row below)
    box(cell, M1, 0, -0.13, W, 0.13)
    # node Q (left): NMOS Q contact -> vertical at 0.94..1.10 -> PMOS Q contact; up to the right
    # gate's contact at YC2. The vertical keeps 0.18 (M1.b) from QB's run to its contact at XC1.
    box(cell, M1, XN - C - 0.05, 0.49, 1.10, 0.65)
    box(cell, M1, 0.94, 0.49, 1.10, 3.48)
    box(cell, M1, 0.94, 1.49, XP + 0.15 + C + 0.05, 1.65)
    box(cell, M1, 0.94, YC2 - C, W - XC1 + C + 0.05, YC2 + C)
    # node QB (right): the mirror of the first runs, then left to the left gate's contact at YC1
    box(cell, M1, W - 1.27, 0.49, W - XN + C + 0.05, 0.65)
    box(cell, M1, W - 1.27, 0.49, W - 1.11, YC1 + C)
    box(cell, M1, XC1 - C - 0.05, YC1 - C, W - 1.11, YC1 + C)
    # VDD: both pull-up sources on one bar, Via1 onto the VDD line (Metal2 on the centre line)
    xr = W - 0.14 if replica else W - XP - 0.02      # the replica's bar takes in BLB: RBLB = VDD
    box(cell, M1, XP + 0.02, H - 0.11, xr, H + 0.11)
    square(cell, V1, W / 2, H, 0.095)
    # Metal3: the wordline (0.30 wide, Via2 + 0.055, M3.c), 0.15 past each edge over the Via2
    box(cell, M3, -0.15, YWL - 0.15, W + 0.15, YWL + 0.15)
    if tie_q:
        box(cell, M1, 0.94, 0, 1.10, 0.49)            # Q onto the VSSA rail
    if tap:
        # QB's tap: a pad on QB's vertical (0.05 past the Via1 at the sides), Metal2 0.215 from the
        # VDD line (M2.b 0.21)
        box(cell, M1, W - 1.285, YTAP - 0.105, W - 0.995, YTAP + 0.105)
        square(cell, V1, XTAP, YTAP, 0.095)
        box(cell, M2, XTAP - 0.10, 0, XTAP + 0.10, YTAP + 0.145)


def draw_wlload(cell):
    """islant_wlload: the two access devices of a cell, sources and drains tied (XG0 on VSS at the
    BL side, XG1 on VDD at the BLB side), the same geometry as the bitcell's access devices. The
    bottom contact sits where the cell's Q contact does, 0.27 from row 15's VSSA Activ (Act.b)."""
    for edge, draw in halves(cell):
        for y in (0.57, H):
            draw(ACT, XN - 0.15, y - 0.15, XN + 0.15, y + 0.15)
            draw(CNT, XN - C, y - C, XN + C, y + C)
            draw(M1, XN - C - 0.05, y - C, 0.50, y + C)
        draw(ACT, XN, 0.57, XN + 0.15, H)
        draw(POLY, -0.15, 0.79, XN + 0.33, 3.79)
        stack(cell, edge, YWL)
        # the vertical joining both contacts, 0.185 from the wordline pad (M1.b 0.18); XG0's runs
        # on up to the tie row's ptap bar (VSS), XG1's stops 0.3 below it
        draw(M1, 0.34, 0.57 - C, 0.50, H + C if edge else H + 0.635)
    box(cell, M1, W / 2 - 0.145, 1.095, W - 0.34, 1.305)   # XG1 onto the VDD line
    square(cell, V1, W / 2, 1.2, 0.095)
    columns(cell, H, bl=False)
    box(cell, M3, -0.15, YWL - 0.15, W + 0.15, YWL + 0.15)


def draw_tie(cell, bl=True):
    """A tie row's cell: a substrate tie on each column edge (VSS, Metal3 rail) and a well tie in
    the NWell column (VDD, onto the VDD line); the bitlines pass but for the top row (bl=False)."""
    yc = HT / 2
    for x in (0.0, W):
        box(cell, ACT, x - 0.49, yc - 0.15, x + 0.49, yc + 0.15)   # 0.24 from NWell (NW.f)
        box(cell, PSD, x - 0.52, yc - 0.18, x + 0.52, yc + 0.18)   # 0.03 round it (pSD.c1)
        cont(cell, x, yc)
        box(cell, M1, x - 0.50, yc - 0.125, x + 0.50, yc + 0.125)
        square(cell, V1, x, yc, 0.095)
        square(cell, V2, x, yc, 0.095)
        box(cell, M2, x - 0.10, yc - 0.36, x + 0.10, yc + 0.36)
    box(cell, ACT, XNW + 0.24, yc - 0.15, W - XNW - 0.24, yc + 0.15)  # NWell round it 0.24 (NW.e)
    cont(cell, W / 2, yc)
    box(cell, M1, W / 2 - 0.20, yc - 0.125, W / 2 + 0.20, yc + 0.125)
    square(cell, V1, W / 2, yc, 0.095)
    box(cell, M3, -0.15, yc - 0.15, W + 0.15, yc + 0.15)
    columns(cell, HT, bl)


def ref(top, cell, x, y, h, mx=False, my=False):
    """Place cell (height h) with its lower left corner at (x, y), mirrored in x and/or y."""
    rot = 3.141592653589793 if mx else 0.0
    refl = mx != my                                  # a y mirror is x_reflection; x = y + 180 deg
    top.add(gdstk.Reference(cell, (x + (W if mx else 0), y + (h if my else 0)),
                            rotation=rot, x_reflection=refl))


def label(top, layer, text, x0, y0, x1, y1):
    box(top, PIN[layer], x0, y0, x1, y1)
    top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0],
                        texttype=LABEL[layer][1]))


def build():
    bit, rcell, wcell, wload, wll, tie, tie_top, fill = (LIB.new_cell(n) for n in (
        "islant_bitcell", "islant_rcell", "islant_wcell", "islant_wload", "islant_wlload", "islant_tie",
        "islant_tie_top", "islant_fill"))
    draw_bitcell(bit)
    draw_bitcell(rcell, replica=True)
    draw_bitcell(wcell, tap=True)
    draw_bitcell(wload, tie_q=True)
    draw_wlload(wll)
    draw_tie(tie)
    draw_tie(tie_top, bl=False)
    columns(fill, H, bl=False)                        # the replica columns' NWell in the dummy row
    top = LIB.new_cell("islant_core")

    XR = 16 * W + G                                   # the replica column's left edge
    xvs = XR + W + 0.46                               # VSS line (0.30 wide), 0.21 from the replica's
                                                      # pads (M2.b): a quiet neighbour for RBL
    xrw = XR + W + 0.98                               # RWL line; its row-0 Metal3 to the write replica
                                                      # is 0.21 from the read replica's row-0 strip
    XW = xrw + 0.55                                   # the write replica's two columns: their Metal3
                                                      # 0.25 from the RWL strips of rows 8-15 (M3.b)
    xvs2 = XW + 2 * W + 0.46                          # the write replica's VSS line
    xs = [c * W for c in range(16)] + [XR, XW, XW + W]
    # Odd columns are flipped, and so is the replica column (c = 16), so that its RBLB line, tied to
    # VDD, runs beside BL15 as a shield and RBL sits on its far side, beside the VSS line. Unflipped,
    # RBL ran beside BL15 (1.92 fF between them): RBL falls half the supply by SAE and dragged BL15,
    # the side that stays high, about 60 mV down, a third of the split (DESIGN_NOTES.md, issue 7).
    # The write replica's columns (17, 18) are a mirrored pair sharing their wordline contacts.
    flip = [c % 2 == 1 or c == 16 for c in range(16)] + [True, False, True]
    # Rows bottom to top: tie, rows 0-5, tie, rows 6-11, tie, rows 12-15, dummy row, tie. Even rows
    # upright (VSSA at the bottom), odd rows flipped. Latch-up (LU.a, LU.b 20 um): no MOS Activ is
    # more than 3 H + 0.36 = 12.4 um from a tie row's ptap (NMOS) or ntap (PMOS); the farthest are
    # the bitline contacts between rows 2 and 3 and between rows 8 and 9 (measured on the GDS).
    y, rows, ties = 0.0, {}, []
    for r in list(range(16)) + ["dummy"]:
        if r in (0, 6, 12):
            ties.append(y)
            y += HT
        rows[r] = y
        y += H
    ties.append(y)
    ytop = y + HT
    for yt in ties:
        for c, x in enumerate(xs):
            ref(top, tie if yt < ties[-1] else tie_top, x, yt, HT, mx=flip[c])

    def kind(r, c):                                   # the cell drawn at row r, column c
        if c < 16:
            return bit
        if c == 16:
            return rcell
        return wcell if r == 0 else wload

    for r in range(16):
        for c, x in enumerate(xs):
            ref(top, kind(r, c), x, rows[r], H, mx=flip[c], my=r % 2 == 1)
    for c, x in enumerate(xs):
        ref(top, wll if c < 16 else fill, x, rows["dummy"], H, mx=flip[c])

    def ywl(r):                                       # the wordline's height in row r
        return rows[r] + (H - YWL if r != "dummy" and r % 2 else YWL)

    xl = -0.75                                        # left edge: the VSSA strap
    xe = xvs2 + 0.15                                  # right edge
    # VSSA: a Metal1 rail along each VSSA edge (across the gaps), onto the left Metal2 strap
    box(top, M2, xl, 0, -0.37, ytop)                  # 0.38 wide: 0.27 from the wordline pads
    vssa = sorted({round(rows[r] + (H if r % 2 else 0), 3) for r in range(16)})
    for yv in vssa:
        box(top, M1, xl, yv - 0.13, XW + 2 * W, yv + 0.13)
        square(top, V1, -0.56, yv, 0.095)
    # wordlines enter at the left edge
    for r in list(range(16)) + ["dummy"]:
        box(top, M3, xl, ywl(r) - 0.15, 0, ywl(r) + 0.15)
        label(top, M3, "RWL" if r == "dummy" else f"WL{r}", xl, ywl(r) - 0.15, xl + 0.3, ywl(r) + 0.15)
    # replica gates: rows 8-15 forced (RWL, far from the sense amplifiers like the critical row),
    # rows 0-7 loads (VSS); RWL runs on to the replica's line from the dummy row, and down it to the
    # write replica's cells in row 0
    box(top, M3, 16 * W, ywl("dummy") - 0.15, xrw + 0.15, ywl("dummy") + 0.15)
    box(top, M2, xrw - 0.10, ywl(0) - 0.15, xrw + 0.10, ywl("dummy") + 0.15)
    square(top, V2, xrw, ywl("dummy"), 0.095)
    for r in range(16):
        xv = xrw if r >= 8 else xvs
        box(top, M3, XR + W, ywl(r) - 0.15, xv + 0.15, ywl(r) + 0.15)
        square(top, V2, xv, ywl(r), 0.095)
    # write replica gates: row 0 on RWL, rows 1-15 loads on the write replica's VSS line
    box(top, M3, xrw - 0.15, ywl(0) - 0.15, XW, ywl(0) + 0.15)
    square(top, V2, xrw, ywl(0), 0.095)
    for r in range(1, 16):
        box(top, M3, XW + 2 * W, ywl(r) - 0.15, xvs2 + 0.15, ywl(r) + 0.15)
        square(top, V2, xvs2, ywl(r), 0.095)
    # VSS: the tie rows' Metal3 rails (across the gaps) onto the two right Metal2 lines
    for xv in (xvs, xvs2):
        box(top, M2, xv - 0.15, 0, xv + 0.15, ties[-1] + HT)
    for yt in ties:
        box(top, M3, xl, yt + HT / 2 - 0.15, xe, yt + HT / 2 + 0.15)
        for xv in (xvs, xvs2):
            square(top, V2, xv, yt + HT / 2, 0.095)
    # VDD: the column lines up into a Metal3 strap on top
    box(top, M3, xl, ytop + 0.10, xe, ytop + 0.50)
    for x in xs:
        box(top, M2, x + W / 2 - 0.10, ytop, x + W / 2 + 0.10, ytop + 0.50)
        square(top, V2, x + W / 2, ytop + 0.30, 0.095)
    # ports
    label(top, M3, "VDD", xl, ytop + 0.10, xl + 0.4, ytop + 0.50)
    label(top, M2, "VSSA", xl, 0, -0.37, 0.3)
    label(top, M2, "VSS", xvs - 0.15, 0, xvs + 0.15, 0.3)
    for c, x in enumerate(xs):
        left, right = x + 0.31, x + W - 0.51          # the lines' left edges in this column
        bl, blb = (right, left) if flip[c] else (left, right)
        if c == 16:
            label(top, M2, "RBL", bl, 0, bl + 0.2, 0.3)
        elif c < 16:
            label(top, M2, f"BL{c}", bl, 0, bl + 0.2, 0.3)
            label(top, M2, f"BLB{c}", blb, 0, blb + 0.2, 0.3)
        else:
            k = c - 16
            label(top, M2, f"WBL{k}", bl, 0, bl + 0.2, 0.3)
            label(top, M2, f"WBLB{k}", blb, 0, blb + 0.2, 0.3)
            # the QB tap, down from row 0 through the bottom tie row to the core's edge
            xt = x + (W - XTAP if flip[c] else XTAP)
            box(top, M2, xt - 0.10, 0, xt + 0.10, rows[0] + 0.01)
            label(top, M2, f"WQB{k}", xt - 0.10, 0, xt + 0.10, 0.3)
    return top


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/islant_core.gds")
    out = Path(ap.parse_args().out)
    top = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    LIB.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: islant_core {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"cell {W:.2f} x {H:.2f} um = {W * H:.2f} um2")


if __name__ == "__main__":
    main()
