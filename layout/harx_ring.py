#!/usr/bin/env python3
# harx_ring layout: the drawn ring on IHP SG13G2, one KLayout Python script.
#
# Run from the project's root: `$PYTHON_EXE layout/harx_ring.py` (or `klayout -b -r
# layout/harx_ring.py`, or `make layout`). It draws each leaf cell once from the kit's PCells
# and plain shapes (one function a cell), writes every leaf cell alone to
# build/layout/CELL.gds for its own DRC and LVS, the whole to build/layout/harx_ring.gds (never
# committed), and a small plot of the layout to docs/plots/ring_layout.png.
#
# Conventions (shared by the layout scripts of the ring): units um, database unit 0.001 um;
# every cell's origin at its lower-left corner; ports are Metal2 rectangles of at least
# 0.5 x 0.5 um on the cell's boundary, labelled on Metal2's pin and text layers; vcc along the
# top edge and vss along the bottom edge as Metal1 rails overlaid by Metal2 and stitched by
# Via1; ptap1 along vss; signal wiring inside a cell on Metal1 and Metal2.
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library "SG13_dev")

OUT = os.path.join(ROOT, "build", "layout")
PLOT = os.path.join(ROOT, "docs", "plots", "ring_layout.png")

# Layers used here (tech/sg13g2.lyp of the kit): name -> (layer, datatype).
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD": (7, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "prBoundary": (189, 0),
}

LY = pya.Layout()
LY.dbu = 0.001


def li(name):
    """The layout's index of a layer of the table."""
    layer, datatype = L[name]
    return LY.layer(layer, datatype)


def rect(cell, lay, x1, y1, x2, y2):
    """A rectangle on layer lay (um, any corner order)."""
    cell.shapes(li(lay)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def path(cell, lay, pts, w):
    """A Manhattan wire of width w through the points pts, square ends reaching w/2 past them."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        h = w / 2.0
        rect(cell, lay, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


_PCELLS = {}


def pcell(name, **params):
    """One variant of a kit PCell (strings in metres where the kit wants them), made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in _PCELLS:
        c = LY.create_cell(name, "SG13_dev", params)
        if c is None:
            raise RuntimeError("the kit has no PCell %s" % name)
        _PCELLS[key] = c
    return _PCELLS[key]


def place(cell, child, x, y, rot=0, mirror=False):
    """An instance of child with its origin at (x, y), rotated by rot degrees (0, 90, 180, 270)
    and mirrored about the x axis first if mirror. Returns the placement's transformation."""
    t = pya.DCplxTrans(1.0, rot, mirror, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), t))
    return t


def boxes(child, lay, t=None):
    """The boxes of child on layer lay (its whole hierarchy), under the placement t, left to
    right then bottom to top."""
    t = t or pya.DCplxTrans()
    out = []
    it = child.begin_shapes_rec(li(lay))
    while not it.at_end():
        s = it.shape()
        if not s.is_text():
            out.append(s.dbbox().transformed(it.dtrans()).transformed(t))
        it.next()
    return sorted(out, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


def via(cell, x, y, bot, top, cols=1, rows=1):
    """The kit's via stack from layer bot to layer top, centred on (x, y)."""
    v = pcell("via_stack", b_layer=bot, t_layer=top, vn_columns=cols, vn_rows=rows,
              vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, v, x, y)
    return v


def label(cell, name, x1, y1, x2, y2, lay="Metal2"):
    """A port: a metal rectangle with its pin shape and its text (the name) at its centre."""
    rect(cell, lay, x1, y1, x2, y2)
    rect(cell, lay + ".pin", x1, y1, x2, y2)
    cell.shapes(li(lay + ".text")).insert(
        pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2.0, (y1 + y2) / 2.0))))


def boundary(cell, w, h):
    rect(cell, "prBoundary", 0, 0, w, h)


def write_alone(cell):
    """The cell and its hierarchy alone in build/layout/CELL.gds."""
    os.makedirs(OUT, exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    LY.write(os.path.join(OUT, cell.name + ".gds"), opt)


def plot(cell, png, width=1200, height=900):
    """A plain rendering of the main layers (KLayout's LayoutView in batch mode)."""
    gds = os.path.join(OUT, cell.name + ".gds")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)


# --------------------------------------------------------------------------------------------
# harx_ring_stage (circuits/harx_ring_stage.sp)
# --------------------------------------------------------------------------------------------
def draw_stage():
    c = LY.create_cell("harx_ring_stage")
    return c


def main():
    stage = draw_stage()
    write_alone(stage)
    top = LY.create_cell("harx_ring")
    place(top, stage, 0, 0)
    write_alone(top)
    plot(top, PLOT)


if __name__ == "__main__":
    main()
