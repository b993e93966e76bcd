"""harx_ring's leaf cells besides the stage: the clock buffer harx_cml_buf, the reference
harx_ring_ref and the dummy load on o2 (harx_ring_dummy), drawn from the kit's KLayout PCells
and plain shapes.

Each draw_* function takes the layout of layout/harx_ring.py (its LY: the helpers imported
from there draw into it) and returns the new cell, its origin at its lower-left corner, a
prBoundary over it; units are um. Run alone (`$PYTHON_EXE layout/harx_ring_leaves.py
[CELL ...]`) it writes each cell to build/layout/CELL.gds for the kit's DRC deck and
signoff's LVS.

Conventions shared with layout/harx_ring.py: vcc along the top and vss along the bottom as
Metal1 rails overlaid by Metal2 and stitched by Via1, a ptap1 row under vss; ports as labelled
Metal2 rectangles on the cell's edges; wiring inside a cell on Metal1 and Metal2.

Rails: 2.0 um of Metal1 under 2.0 um of Metal2, against the kit's DC current densities
(DCCURRENTDENSITY AVERAGE in libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef: Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, 0.4 mA a Via1): 2 mA on Metal1 alone, 4 mA on Metal2, for the
buffer's 1.6 mA, the reference's 0.42 mA and the dummy's 0.4 mA from vcc (in the ring the
rails also carry the neighbours' currents, which the top straps). Inner wires carry at most
0.6 mA (a follower and its tail): 1 um of Metal1 or 1.5 um of Metal2 and two Via1 or more.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
# The ring script's helpers, so that this file and layout/harx_ring.py draw alike.
from harx_ring import (LY, boundary, cuts, label, npn, npnv, pcell, place, rails,  # noqa: E402
                       rect, via, write_alone)

RAIL = 2.0          # rail width, Metal1 and Metal2
V1 = 0.19           # Via1 side
V1_PITCH = 0.41     # harx_ring.cuts: 0.19 + 0.22 (V1.b)
V1_ENC = 0.06       # Metal1 / Metal2 around a Via1 (>= the 0.05 endcap on every side)


def via12(cell, x1, y1, x2, y2):
    """Metal1 and Metal2 over the box, and as many Via1 as fit at its centre; at most three
    rows where there are more than three columns (V1.b1 asks 0.29 um between the Via1 of
    larger arrays)."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    if x2 - x1 < V1 + 2 * V1_ENC - 1e-6 or y2 - y1 < V1 + 2 * V1_ENC - 1e-6:
        raise ValueError("via12 box too small: (%g,%g;%g,%g)" % (x1, y1, x2, y2))
    rect(cell, "Metal1", x1, y1, x2, y2)
    rect(cell, "Metal2", x1, y1, x2, y2)
    nx = int((x2 - x1 - 2 * V1_ENC - V1) / V1_PITCH + 1e-6) + 1
    ny = int((y2 - y1 - 2 * V1_ENC - V1) / V1_PITCH + 1e-6) + 1
    if nx > 3 and ny > 3:
        ny = 3
    xc = round((x1 + x2) / 2 / 0.005) * 0.005
    yc = round((y1 + y2) / 2 / 0.005) * 0.005
    cuts(cell, "Via1", xc, yc, nx, ny, pad=False)


def leaf_frame(cell, width, height):
    """harx_ring.rails (Metal1 and Metal2, Via1 between them) of RAIL um, a ptap1 row under
    vss, both rails labelled as ports over their whole length, and the prBoundary."""
    rails(cell, width, height, RAIL)
    tap = pcell("ptap1", w="%gu" % (width - 1.0), l="0.8u")
    place(cell, tap, 0.5, (RAIL - 0.8) / 2)
    label(cell, "vss", 0, 0, width, RAIL)
    label(cell, "vcc", 0, height - RAIL, width, height)
    boundary(cell, width, height)


# ---------------------------------------------------------------- device geometry
# harx_ring.npn: npn13G2 Nx=1 centred on (x, y), footprint (-3.35,-3.33;3.35,3.78) about it;
# harx_ring.npnv: npn13G2V le=2.5u Nx=n from its lower-left corner, 7.74 + 2.34 (n - 1) wide,
# 8.7 high. Both give the collector (Metal1, top), base (Metal1, bottom) and emitter
# (Metal2, centre) pins; here as dicts of (x1, y1, x2, y2).
NPNV_H = 8.7
# rppd, n segments side by side at pitch w + 0.82 um: body from y = 0 to l, Metal1 heads
# at y -0.43..-0.13 and l + 0.13..l + 0.43; footprint y -0.61..l + 0.61, x -0.2..width + 0.2.


def _pins(boxes3):
    return {k: (b.left, b.bottom, b.right, b.top) for k, b in zip("CBE", boxes3)}


def hbt(cell, x, y):
    return _pins(npn(cell, x, y))


def hbtv(cell, x, y, nx):
    return _pins(npnv(cell, x, y, nx))


def npnv_w(nx):
    return 7.74 + 2.34 * (nx - 1)


def rppd_w(w, n):
    return w + (n - 1) * (w + 0.82)


def rppd_cell(w, l, n=1, conn="Parallel"):
    """The rppd PCell w x l, as n segments side by side (joined in parallel or in series by
    the PCell) where n > 1."""
    p = dict(w="%gu" % w, l="%gu" % l)
    if n > 1:
        p.update(NumberOfSegments=n, SegmentConnection=conn, SegmentSpacing="%gu" % (w + 0.82))
    return pcell("rppd", **p)


# ---------------------------------------------------------------- the buffer and the dummy
# Rows, bottom to top (um): vss rail 0..2 with its ptap1; tail resistors (y0 3.61); tail HBTs
# npn13G2V (y0 13.0); a channel of two Metal2 tracks (in_n then out_n, in_p); one row of
# npn13G2 (centres at 29.4): XQf2, XQ1, XQ2, XQf1 packed at 6.7 um, so that each collector
# node reaches its follower's base beside it without crossing the other; the loads rppd
# 2u x 5.63u (y0 35.0) over the pair, XQtf1 over its resistors to the right; vcc rail.
Y_RT = 3.61
Y_T = 13.0
Y_Q = 29.4
Y_L = 35.0
H_BUF = 46.6
X_QF2, X_Q1, X_Q2, X_QF1 = 4.4, 11.1, 17.8, 24.5       # npn13G2 centres
X_T = (X_Q1 + X_Q2) / 2 - 7.38                           # pair tail XQt (Nx = 4), centred
X_TF2 = 22.9                                             # XQtf2 (Nx = 6) in the tail row
X_TF1, Y_TF1 = 27.6, 35.3                                # XQtf1 (Nx = 6) in the upper right
X_RTF1, Y_RTF1 = 30.0, 26.9                              # its six rppd, below it
W_BUF = 48.8
W_DUMMY = 23.0
X_VSS1 = 42.0                                            # XQtf1's resistors' strap to vss
X_VBN1 = 47.3                                            # XQtf1's base riser
_CH = Y_T + NPNV_H                                       # the channel's floor, 21.7
T_OUT_N = (_CH + 0.3, _CH + 0.9)     # out_n right of x 28.3, in_n left of x 18.3
T_IN_N = T_OUT_N                     # the inputs 2.4 um apart: little coupling between them
T_IN_P = (_CH + 3.3, _CH + 3.9)      # in_p, left of x 17.0
T_A = (Y_L - 1.4, Y_L - 0.8)                             # a_n / a_p runs (Metal1)
T_OUT_N_OVER = (Y_L - 3.2, Y_L - 2.6)                    # out_n over the pair (Metal2)
T_VBN = (Y_T + 0.25, Y_T + 0.95)                         # vbn track (Metal1)


def _tail(cell, x0, nx, nres, y_t=Y_T, y_rt=Y_RT, t_vbn=T_VBN, xr=None, vss_from=RAIL - 0.5):
    """A tail: npn13G2V Nx=nx at (x0, y_t) over nres parallel rppd 1u x 7u at y_rt (centred
    under it unless xr is given); emitter to the resistors' top heads, resistors' bottom
    heads down to vss_from (the vss rail unless given), base down to the vbn track (1.5 um
    Metal2 drop and a 1 um base stub, so that the emitter node and vbn overlap little).
    Returns the collector pin box."""
    pins = hbtv(cell, x0, y_t, nx)
    wr = rppd_w(1.0, nres)
    if xr is None:
        xr = x0 + npnv_w(nx) / 2 - wr / 2
    xc = xr + wr / 2
    place(cell, rppd_cell(1.0, 7.0, nres), xr, y_rt)
    # resistor bottom heads to vss
    rect(cell, "Metal1", xr + 0.02, vss_from, xr + wr - 0.02, y_rt - 0.13)
    # resistor top heads (joined by the PCell): Via1 at the middle, Metal2 up to the emitter
    ytop = y_rt + 7.0 + 0.13
    e = pins["E"]
    via12(cell, xc - 0.75, ytop, xc + 0.75, ytop + 0.9)
    rect(cell, "Metal2", xc - 0.75, ytop, xc + 0.75, e[1] + 0.5)
    # base down to the vbn track
    b = pins["B"]
    rect(cell, "Metal1", b[0], t_vbn[0], b[0] + 1.0, b[3])
    return pins["C"]


def _pair(cell, in_names):
    """Loads, pair and pair tail, identical in the buffer and the dummy."""
    c_t = _tail(cell, X_T, 4, 4)
    q = {}
    for x in (X_Q1, X_Q2):
        q[x] = hbt(cell, x, Y_Q)
        # load above its collector: rppd 2u x 5.63u centred on the device
        place(cell, rppd_cell(2.0, 5.63), x - 1.0, Y_L)
        c = q[x]["C"]
        rect(cell, "Metal1", c[0], c[1], c[2], Y_L - 0.13)                     # collector to load
        rect(cell, "Metal1", x - 0.98, Y_L + 5.63 + 0.13, x + 0.98, H_BUF - RAIL + 0.5)  # load to vcc
    # emitters joined on Metal2, down to the tail's collector on Metal1
    xm = (X_Q1 + X_Q2) / 2
    e1, e2 = q[X_Q1]["E"], q[X_Q2]["E"]
    rect(cell, "Metal2", e1[2], e1[1], e2[0], e1[3])
    via12(cell, xm - 0.5, e1[1], xm + 0.5, e1[3])
    rect(cell, "Metal1", xm - 0.5, c_t[1], xm + 0.5, e1[3])
    # bases down to the input tracks and left to the ports
    for x, trk, nm in ((X_Q1, T_IN_P, in_names[0]), (X_Q2, T_IN_N, in_names[1])):
        b = q[x]["B"]
        rect(cell, "Metal1", x - 0.5, trk[0], x + 0.5, b[3])
        via12(cell, x - 0.5, trk[0], x + 0.5, trk[1])
        # in_p's track runs on to just short of XQ2's stub: both inputs carry the same wire
        rect(cell, "Metal2", 0, trk[0], max(x + 0.5, X_Q2 - 0.8), trk[1])
        label(cell, nm, 0, trk[0], 1.0, trk[1])


def _vbn(cell, width):
    rect(cell, "Metal1", 0, T_VBN[0], min(width, X_VBN1 + 0.6), T_VBN[1])
    via12(cell, 0, T_VBN[0], 1.0, T_VBN[1])
    label(cell, "vbn", 0, T_VBN[0], 1.0, T_VBN[1])


def draw_cml_buf(layout, name="harx_cml_buf"):
    """harx_cml_buf (circuits/harx_cml_buf.sp): in_p in_n and vbn on the left, out_p out_n
    on the right, vcc on top, vss below. Size 48.8 x 46.6 um (the stage's pitch).

    Floor plan: one row XQf2 XQ1 XQ2 XQf1 (npn13G2, packed at 6.7 um); the loads XRl1 XRl2
    straight above the pair's collectors; a_n runs from XQ1 to XQf2 on its left and a_p from
    XQ2 to XQf1 on its right on Metal1 (6.7 um each, no crossing: the same wire on both
    collector nodes, which replaces the schematic's estimated Cwa1/Cwa2). Below: the pair's
    tail XQt (npn13G2V Nx=4, the schematic's m=4) centred under the pair over XRt (four rppd
    1u x 7u in parallel) and XQtf2 (Nx=6 over six rppd) beside it; XQtf1 (Nx=6) in the upper
    right over its six rppd, which reach the vss rail down a strap by the right edge, its
    base on a riser from the vbn track. Between the rows a channel of two Metal2 tracks
    (in_n then out_n, in_p); out_p leaves along XQtf1's collector at the top right.
    Input capacitance (estimate): one npn13G2 Nx=1 base a side, about 12 fF at 0.5 mA by the
    arithmetic of harx_cml_buf's header (six latch bases and 15 fF of wire, about 90 fF),
    less at this pair's 0.2 mA a side, plus the wire from signoff extract on this cell
    (Magic, c only, to every other net): in_p 2.1 fF, in_n 2.5 fF (0.3 fF of it between
    the two). Collector nodes a_n / a_p 3.0 fF each (0.03 fF between them), the figure the
    schematic's Cwa1/Cwa2 estimate; out_p 11.2 fF, out_n 15.5 fF (out_n's run over the pair
    to the right edge), beside the followers' 90 fF load.
    """
    if layout is not LY:
        raise ValueError("draw into harx_ring.LY: the helpers draw there")
    cell = layout.create_cell(name)
    leaf_frame(cell, W_BUF, H_BUF)
    _vbn(cell, W_BUF)
    _pair(cell, ("in_p", "in_n"))
    # followers, collectors up to vcc
    f = {}
    for xf in (X_QF2, X_QF1):
        f[xf] = hbt(cell, xf, Y_Q)
        c = f[xf]["C"]
        rect(cell, "Metal1", c[0], c[1], c[2], H_BUF - RAIL + 0.5)
    # a_n: XQ1's collector wire left to a drop between XQf2 and XQ1, under XQf2's base;
    # a_p: the mirror image on the right
    for xq, xf, sgn in ((X_Q1, X_QF2, -1), (X_Q2, X_QF1, +1)):
        xd = (xq + xf) / 2                                   # the drop's centre
        b = f[xf]["B"]
        yb = b[1]                                            # the base strip's bottom
        rect(cell, "Metal1", xq, T_A[0], xd - sgn * 0.5, T_A[1])
        rect(cell, "Metal1", xd - 0.5, yb - 0.9, xd + 0.5, T_A[1])
        rect(cell, "Metal1", b[2] if sgn < 0 else b[0], yb - 0.9, xd, yb)
        rect(cell, "Metal1", b[0], yb - 0.9, b[2], b[3])
    # out_n: XQf2's emitter left, Via1, Metal1 up to a Metal2 run over the pair (clear of the
    # input tracks), down past XQf1 to the lowest track, right to its tail and the right edge
    e = f[X_QF2]["E"]
    rect(cell, "Metal2", 1.3, e[1], e[0], e[3])
    via12(cell, 1.3, e[1], 2.3, e[3])
    rect(cell, "Metal1", 1.3, e[1], 2.3, T_OUT_N_OVER[1])
    via12(cell, 1.3, T_OUT_N_OVER[0], 2.3, T_OUT_N_OVER[1])
    rect(cell, "Metal2", 1.3, T_OUT_N_OVER[0], 29.3, T_OUT_N_OVER[1])
    via12(cell, 28.3, T_OUT_N_OVER[0], 29.3, T_OUT_N_OVER[1])
    rect(cell, "Metal1", 28.3, T_OUT_N[0], 29.3, T_OUT_N_OVER[1])
    via12(cell, 28.3, T_OUT_N[0], 29.3, T_OUT_N[1])
    rect(cell, "Metal2", 28.3, T_OUT_N[0], W_BUF, T_OUT_N[1])
    label(cell, "out_n", W_BUF - 1.0, T_OUT_N[0], W_BUF, T_OUT_N[1])
    c2 = _tail(cell, X_TF2, 6, 6)
    via12(cell, 31.0, T_OUT_N[0], 32.0, T_OUT_N[1])
    rect(cell, "Metal1", 31.0, c2[1], 32.0, T_OUT_N[1])
    # XQtf1 in the upper right over its six rppd, which reach vss down a strap at x 42..43.5
    # (Metal1 over out_n's track, Metal2 over the vbn track); its base on a riser at the
    # right edge from the vbn track
    t_vbn1 = (Y_TF1 + 0.2, Y_TF1 + 0.8)
    c1 = _tail(cell, X_TF1, 6, 6, Y_TF1, Y_RTF1, t_vbn1, xr=X_RTF1, vss_from=Y_RTF1 - 1.0)
    rect(cell, "Metal1", X_RTF1 + 0.02, Y_RTF1 - 1.0, X_VSS1 + 1.5, Y_RTF1 - 0.13)
    rect(cell, "Metal1", X_VSS1, _CH - 1.2, X_VSS1 + 1.5, Y_RTF1 - 0.13)
    via12(cell, X_VSS1, _CH - 1.2, X_VSS1 + 1.5, _CH - 0.6)
    rect(cell, "Metal2", X_VSS1, RAIL - 0.5, X_VSS1 + 1.5, _CH - 0.6)
    rect(cell, "Metal1", X_TF1 + 3.345, t_vbn1[0], X_VBN1 + 0.6, t_vbn1[1])
    rect(cell, "Metal1", X_VBN1, T_VBN[0], X_VBN1 + 0.6, t_vbn1[1])
    # out_p: XQf1's emitter right, Via1, Metal1 up and over to XQtf1's collector at the top,
    # on along it to the right edge
    e = f[X_QF1]["E"]
    rect(cell, "Metal2", e[2], e[1], X_QF1 + 2.8, e[3])
    via12(cell, X_QF1 + 1.8, e[1], X_QF1 + 2.8, e[3])
    rect(cell, "Metal1", X_QF1 + 1.8, e[1], X_QF1 + 2.8, c1[3])
    rect(cell, "Metal1", X_QF1 + 1.8, c1[1], W_BUF, c1[3])
    via12(cell, W_BUF - 1.0, c1[1], W_BUF, c1[3])
    label(cell, "out_p", W_BUF - 1.0, c1[1], W_BUF, c1[3])
    return cell


def draw_ring_dummy(layout, name="harx_ring_dummy"):
    """harx_ring_dummy (harx_ring.sp's XQd1 XQd2 XQdt XRdt XRd1 XRd2): harx_cml_buf's input
    pair, tail and loads drawn by the same code at the same places (the same rows, input
    tracks and ports), so that o2_p o2_n see what the buffers show o1, o3 and o4. Ports
    o2_p o2_n vbn on the left, vcc on top, vss below. Size 23.0 x 46.6 um. Input
    capacitance as harx_cml_buf's: one npn13G2 Nx=1 base a side and, from signoff extract
    on this cell, o2_p 2.1 fF and o2_n 2.5 fF of wire, equal to the buffer's in_p / in_n
    to 0.02 fF; the collector nodes da_n da_p carry 1.1 fF each, without the buffer's
    6.7 um runs to the followers (3.0 fF there), which the inputs see only through the
    pair's base-collector capacitance."""
    if layout is not LY:
        raise ValueError("draw into harx_ring.LY: the helpers draw there")
    cell = layout.create_cell(name)
    leaf_frame(cell, W_DUMMY, H_BUF)
    _vbn(cell, W_DUMMY)
    _pair(cell, ("o2_p", "o2_n"))
    return cell


# ---------------------------------------------------------------- the reference
# pmosHV ng=1 w=20u: Activ from (0, 0) to (l + 0.68, 20); source and drain Metal1 strips
# 0.16 um wide centred at x 0.15 and l + 0.53; gate poly from x 0.34 to 0.34 + l.
P_PITCH = 3.2       # PMOS columns (a 1.3 um gap between neighbours' Metal1 stubs)
CM_X, CM_Y = 1.0, 4.0                  # the cmim's origin (its MIM square's corner)
CM_L = 45.0
XRV_X = 49.5                           # XRv's column (four segments, 6.46 um wide)
XD = XRV_X + 9.0                       # the other devices' region starts here
W_REF = XD + 53.5
Y_T1, Y_T2 = 13.0, 25.0                # HBT rows
Y_P = 40.1                             # PMOS Activ bottom
H_REF = Y_P + 27.3
T_VBN_REF = (Y_T1 + 0.25, Y_T1 + 0.95)


def _pmos(cell, x0, l, s_bus, d_bus, g_bus, stub_y_top=Y_P + 0.3):
    """One pmosHV 20u/l at (x0, Y_P): source and drain stubs down to their Metal2 buses
    (Via1 there), a gate contact above the Activ and a riser to its gate bus."""
    place(cell, pcell("pmosHV", w="20u", l="%gu" % l, ng=1), x0, Y_P)
    for xc, bus in ((x0 + 0.15, s_bus), (x0 + l + 0.53, d_bus)):
        rect(cell, "Metal1", xc - 0.25, bus[0], xc + 0.25, stub_y_top)
        via12(cell, xc - 0.25, bus[0], xc + 0.25, bus[1])
    xg = x0 + 0.34 + l / 2
    rect(cell, "GatPoly", x0 + 0.34, Y_P + 19.9, x0 + 0.34 + l, Y_P + 20.9)
    rect(cell, "Cont", xg - 0.08, Y_P + 20.5, xg + 0.08, Y_P + 20.66)
    rect(cell, "Metal1", xg - 0.25, Y_P + 20.3, xg + 0.25, g_bus[1])
    via12(cell, xg - 0.25, g_bus[0], xg + 0.25, g_bus[1])


def draw_ring_ref(layout, name="harx_ring_ref"):
    """harx_ring_ref (circuits/harx_ring_ref.sp): ports vref on the left (Metal2 under the
    capacitor), vbn on the right, vcc on top, vss below.

    Size 112.0 x 67.4 um. Floor plan: XCv (cmim 45u x 45u) on the left, its Metal5 bottom
    plate strapped down to the vss rail by Metal2-to-Metal5 via stacks, its TopMetal1 top
    plate brought out to the right onto a Metal2-to-TopMetal1 via stack on the vref wire.
    Then XRv's column: rppd 1u x 191u as four 47.75 um segments joined in series by the
    PCell (6.46 x 49 um; straight it would be 192 um long). The extracted netlist carries
    four rppd, so eight heads where the schematic's one resistor has two: 6 x 35 ohm more
    (the kit's 35e-6 ohm m a head over w = 1 um), +0.42 % on about 49.4 kohm, about +5 mV
    on vref at tt by that arithmetic (not simulated). Beside it, bottom to top: the diode
    XQd, the follower's tail XQft (Nx=3 over three rppd in parallel) and the reference tail
    XQr over XRr; the follower XQf as two npn13G2V Nx=6 (the schematic's m=12) with the
    resistor XRb beside; the ten hv PMOS (XPd x4, XPdc x4, XPo, XPoc; ng=1 and w=20u as the
    schematic's junctions give) in one NWell with ntap1 on three sides, their drains and
    sources on five Metal2 buses below, their gates on two above.
    Capacitance, from signoff extract on this cell (Magic, c only, to every other net):
    vref 46.6 fF of wire beside XCv's 3 pF; vbn 11.4 fF of wire (and track crossings)
    besides the four npn13G2V bases it biases.
    """
    if layout is not LY:
        raise ValueError("draw into harx_ring.LY: the helpers draw there")
    cell = layout.create_cell(name)
    leaf_frame(cell, W_REF, H_REF)
    # ---- XCv and its plates
    place(cell, pcell("cmim", w="%gu" % CM_L, l="%gu" % CM_L), CM_X, CM_Y)
    rect(cell, "Metal5", CM_X + 4.0, 0.3, CM_X + CM_L - 4.0, CM_Y)       # bottom plate to vss
    for i in range(6):
        xs = CM_X + 6.0 + i * 6.5
        via(cell, xs, 1.0, "Metal2", "Metal5", cols=3, rows=2)
    y_vref = (Y_T2 + 3.0, Y_T2 + 5.7)                                     # vref's Metal2 wire
    xs = CM_X + CM_L + 1.4
    rect(cell, "TopMetal1", CM_X + CM_L - 1.0, y_vref[0] - 0.5, xs + 0.82, y_vref[1] + 0.5)
    via(cell, xs, (y_vref[0] + y_vref[1]) / 2, "Metal2", "TopMetal1", cols=2, rows=3)
    rect(cell, "Metal2", 0, y_vref[0], XD + 4.2, y_vref[1])
    label(cell, "vref", 0, y_vref[0], 1.0, y_vref[1])

    x = XD
    # ---- XRv: four 47.75 um segments in series (the PCell's joins), both free ends below
    xrv = XRV_X
    place(cell, rppd_cell(1.0, 47.75, 4, "Serial"), xrv, Y_RT)
    rect(cell, "Metal1", xrv + 0.02, RAIL - 0.5, xrv + 0.98, Y_RT - 0.13)          # seg 0 to vss
    x9 = xrv + 3 * 1.82
    via12(cell, x9 + 0.02, 2.45, x9 + 0.98, 3.15)                                    # seg 3: vr
    rect(cell, "Metal1", x9 + 0.02, 2.45, x9 + 0.98, Y_RT - 0.13)
    # ---- row 1: XQd, XQft over XRft, XQr over XRr
    xqd = x + 20.5
    pd = hbtv(cell, xqd, Y_T1, 1)
    xv = x + 21.05                                                                   # vb spine
    rect(cell, "Metal2", x9 + 0.02, 2.45, xqd + 3.9, 3.15)                          # vr
    rect(cell, "Metal2", xqd + 2.9, 2.45, xqd + 3.9, pd["E"][1] + 0.5)
    rect(cell, "Metal1", xv, pd["C"][1], pd["C"][0] + 0.1, pd["C"][3])              # diode: C ...
    rect(cell, "Metal1", xv, Y_T1 + 1.0, pd["B"][2], Y_T1 + 1.6)                    # ... to B
    rect(cell, "Metal1", pd["B"][0], Y_T1 + 1.0, pd["B"][2], pd["B"][3])
    c_ft = _tail(cell, x + 29.5, 3, 3, Y_T1, Y_RT, T_VBN_REF)
    c_r = _tail(cell, x + 43.5, 1, 1, Y_T1, Y_RT, T_VBN_REF)
    rect(cell, "Metal1", x + 29.5 + 3.0, T_VBN_REF[0], W_REF, T_VBN_REF[1])         # vbn
    via12(cell, W_REF - 1.0, T_VBN_REF[0], W_REF, T_VBN_REF[1])
    label(cell, "vbn", W_REF - 1.0, T_VBN_REF[0], W_REF, T_VBN_REF[1])
    # ---- row 2: XQf (two Nx=6), XRb
    xfa, xfb = x + 1.5, x + 22.0
    pfa = hbtv(cell, xfa, Y_T2, 6)
    pfb = hbtv(cell, xfb, Y_T2, 6)
    rect(cell, "Metal2", pfa["E"][2], y_vref[0], pfb["E"][0], y_vref[1])            # vref
    # vref: XQft's collector up to XQf's emitters
    rect(cell, "Metal1", c_ft[2] - 0.5, c_ft[1], x + 40.2, c_ft[3])
    rect(cell, "Metal1", x + 39.4, c_ft[1], x + 40.2, y_vref[1])
    via12(cell, x + 39.4, y_vref[0], x + 40.2, y_vref[1])
    rect(cell, "Metal2", pfb["E"][2], y_vref[0], x + 40.2, y_vref[1])
    # vb: spine from XQd up to the PMOS bus, Metal2 track to XQf's bases
    t_vb = (Y_T2 - 1.3, Y_T2 - 0.7)
    rect(cell, "Metal2", x + 10.5, t_vb[0], x + 31.5, t_vb[1])
    for xb, p in ((x + 10.5, pfa), (x + 31.0, pfb)):
        rect(cell, "Metal1", xb, t_vb[0], xb + 0.5, p["B"][3])
        via12(cell, xb, t_vb[0], xb + 0.5, t_vb[1])
    via12(cell, xv, t_vb[0], xv + 0.5, t_vb[1])
    # XRb: n2 below, n1 above
    xrb, yrb = x + 44.5, Y_T2 + 0.8
    place(cell, rppd_cell(1.0, 6.0), xrb, yrb)
    # ---- PMOS
    b_vcc = (Y_P - 5.6, Y_P - 5.0)
    b_pm = (Y_P - 4.6, Y_P - 4.0)
    b_n1 = (Y_P - 3.6, Y_P - 3.0)
    b_om = (Y_P - 2.6, Y_P - 2.0)
    b_vb = (Y_P - 1.6, Y_P - 1.0)
    g_n1 = (Y_P + 21.5, Y_P + 22.1)
    g_n2 = (Y_P + 22.5, Y_P + 23.1)
    xp0 = x + 2.86
    cols = []
    for k in range(4):
        cols.append((1.0, b_vcc, b_pm, g_n1))     # XPd: S vcc, D pm, G n1
        cols.append((0.5, b_pm, b_n1, g_n2))      # XPdc: S pm, D n1, G n2
    cols.append((1.0, b_vcc, b_om, g_n1))         # XPo: S vcc, D om, G n1
    cols.append((0.5, b_om, b_vb, g_n2))          # XPoc: S om, D vb, G n2
    for k, (l, bs, bd, bg) in enumerate(cols):
        _pmos(cell, xp0 + k * P_PITCH, l, bs, bd, bg)
    xlast = xp0 + 9 * P_PITCH
    xs_vcc = x + 34.2                                                               # vcc strap
    rect(cell, "Metal2", xp0 - 0.1, b_vcc[0], xs_vcc + 1.0, b_vcc[1])
    rect(cell, "Metal2", xp0 + 0.4, b_pm[0], xp0 + 7 * P_PITCH + 0.9, b_pm[1])
    rect(cell, "Metal2", xp0 + P_PITCH + 0.5, b_n1[0], xrb + 0.98, b_n1[1])
    rect(cell, "Metal2", xp0 + 8 * P_PITCH + 1.2, b_om[0], xlast + 0.4, b_om[1])
    rect(cell, "Metal2", xv, b_vb[0], xlast + 1.3, b_vb[1])
    rect(cell, "Metal2", xp0 + 0.5, g_n1[0], xrb + 0.98, g_n1[1])
    rect(cell, "Metal2", xp0 + P_PITCH + 0.3, g_n2[0], x + 49.1, g_n2[1])
    rect(cell, "Metal1", xv, Y_T1 + 1.0, xv + 0.5, b_vb[1])                          # vb spine
    via12(cell, xv, b_vb[0], xv + 0.5, b_vb[1])
    rect(cell, "Metal1", xs_vcc, b_vcc[0], xs_vcc + 1.0, H_REF - RAIL + 0.5)
    via12(cell, xs_vcc, b_vcc[0], xs_vcc + 1.0, b_vcc[1])
    # XQf collectors up to the vcc bus
    for xc, p in ((x + 7.7, pfa), (x + 26.9, pfb)):
        rect(cell, "Metal1", xc, p["C"][1], xc + 1.1, b_vcc[1])
        via12(cell, xc, b_vcc[0], xc + 1.1, b_vcc[1])
    # n1: XRb's top head up to the drains' bus and the gate bus
    rect(cell, "Metal1", xrb + 0.02, yrb + 6.13, xrb + 0.98, g_n1[1])
    via12(cell, xrb + 0.02, b_n1[0], xrb + 0.98, b_n1[1])
    via12(cell, xrb + 0.02, g_n1[0], xrb + 0.98, g_n1[1])
    # n2: XQr's collector, XRb's bottom head, the gate bus
    rect(cell, "Metal1", x + 47.0, c_r[1], x + 47.6, Y_T2 - 0.4)
    rect(cell, "Metal1", xrb + 0.02, Y_T2 - 1.0, x + 49.1, Y_T2 - 0.4)
    rect(cell, "Metal1", xrb + 0.02, Y_T2 - 1.0, xrb + 0.98, yrb - 0.13)
    rect(cell, "Metal1", x + 48.5, Y_T2 - 1.0, x + 49.1, g_n2[1])
    via12(cell, x + 48.5, g_n2[0], x + 49.1, g_n2[1])
    # NWell over every PMOS and the ntap1 row; one thick-oxide region over the PMOS
    rect(cell, "NWell", xp0 - 2.44, Y_P - 1.2, xlast + 3.4, Y_P + 25.0)
    # ntap1 columns at both ends (LU.a: every P+ Activ within 20 um of an NWell tie)
    side = pcell("ntap1", w="1u", l="20u")
    place(cell, side, xp0 - 2.2, Y_P)
    place(cell, side, xlast + 2.08, Y_P)
    rect(cell, "Metal1", xp0 - 1.97, Y_P + 0.5, xp0 - 1.43, H_REF - RAIL + 0.5)
    rect(cell, "ThickGateOx", xp0 - 0.62, Y_P - 0.62, xlast + 1.18 + 0.62, Y_P + 21.2)
    tap = pcell("ntap1", w="%gu" % (xlast + 1.0 - xp0), l="1u")
    place(cell, tap, xp0 - 0.2, Y_P + 23.8)
    rect(cell, "Metal1", xp0, Y_P + 24.3, xlast + 0.6, H_REF - RAIL + 0.5)
    return cell


def main(argv):
    names = argv[1:] or ["harx_cml_buf", "harx_ring_dummy", "harx_ring_ref"]
    draw = {"harx_cml_buf": draw_cml_buf, "harx_ring_dummy": draw_ring_dummy,
            "harx_ring_ref": draw_ring_ref}
    for name in names:
        cell = draw[name](LY)
        write_alone(cell)
        bb = cell.dbbox()
        print("%s: build/layout/%s.gds  %.2f x %.2f um" % (name, name, bb.width(), bb.height()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
