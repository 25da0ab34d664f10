"""Draws pa_stage3 from the kit's npn13G2 cell and its rppd and cap_cmim PCells, and prints the wiring figures."""
import argparse
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [os.path.join(KIT, "libs.tech/klayout/python"),
             os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from mudflat_pa.wiring import PH_PER_UM, tapped_inductance  # noqa: E402

REPLICA_UNITS = 3
REFERENCE_UNITS = 2

LAYER = {"activ": 1, "cont": 6, "psd": 14, "m1": 8, "v1": 19, "m2": 10, "v2": 29, "m3": 30, "v3": 49,
         "m4": 50, "v4": 66, "m5": 67, "tv1": 125, "tm1": 126}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# cut layer: size, space, enclosure by the metal below and above
CUT = {"v1": (0.19, 0.29, 0.06, 0.06), "v2": (0.19, 0.29, 0.06, 0.06), "v3": (0.19, 0.29, 0.06, 0.06),
       "v4": (0.19, 0.29, 0.06, 0.06), "tv1": (0.42, 0.42, 0.1, 0.42)}
CUT_BETWEEN = {("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3", ("m4", "m5"): "v4", ("m5", "tm1"): "tv1"}

# npn13G2 cell geometry, from the kit's GDS (cell origin at the emitter)
PITCH_X, PITCH_Y = 6.7, 7.11
CELL_BOTTOM, CELL_TOP = -3.33, 3.78

# one half of the output array: six columns, rows CE, CB, CB, CE
COLUMNS = 6
INNER = 8.0
ROW_CE_A, ROW_CB_A, ROW_CB_B, ROW_CE_B = 0.0, 7.56, 14.22, 21.78
TOP_EDGE = 25.6
BAR_INPUT = (-51.0, -49.0)
BAR_OUTPUT = (-7.5, -5.0)
LABEL_Y = 10.9

# replica and reference row, and the bias parts under it
ROW_REP_CE, ROW_REP_CB = -16.0, -16.0 + PITCH_Y
RES_BOTTOM = -27.0
BIAS_TRACK = (-28.8, -28.2)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pa_stage3")
        kit = db.Layout()
        kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYER[name], purpose)

    def rect(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, cell, via, x1, y1, x2, y2):
        """Fills a box, already inside its metals' enclosure, with an array of cuts."""
        size, space, _, _ = CUT[via]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 + space) // (size + space))
        rows = int((y2 - y1 + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(cell, via, x, y, x + size, y + size)

    def via(self, cell, lower, x1, y1, x2, y2):
        upper = METALS[METALS.index(lower) + 1]
        cut = CUT_BETWEEN[(lower, upper)]
        margin = max(CUT[cut][2:])
        self.cuts(cell, cut, min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin)

    def stack(self, cell, lower, upper, x1, y1, x2, y2, skip=()):
        """Metal boxes from lower to upper with every cut between them."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(cell, metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            if metal not in skip:
                self.via(cell, metal, x1, y1, x2, y2)

    def unit(self, cell, x, y, mirrored=False):
        turn = db.DTrans(db.DTrans.M0, db.DVector(x, y)) if mirrored else db.DTrans(db.DVector(x, y))
        cell.insert(db.DCellInstArray(self.npn.cell_index(), turn))

    def pcell(self, cell, name, params, x, y):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))

    def label(self, net, metal, x, y):
        self.top.shapes(self.layout.layer(LAYER[metal], 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def draw_half(drawing):
    """The p half of the output array, left of the centre line; the n half is its mirror image."""
    half = drawing.layout.create_cell("pa_stage3_half")
    rect, stack = (lambda *a: drawing.rect(half, *a)), (lambda *a, **k: drawing.stack(half, *a, **k))
    columns = [-(INNER + PITCH_X / 2 + PITCH_X * k) for k in range(COLUMNS)]
    outer, inner = -(INNER + PITCH_X * COLUMNS), -INNER
    pads = [inner - 0.5] + [-(INNER + PITCH_X * b) for b in range(1, COLUMNS)] + [outer + 0.5]
    centre = -(INNER + PITCH_X * COLUMNS / 2)

    for x in columns:
        drawing.unit(half, x, ROW_CE_A)
        drawing.unit(half, x, ROW_CB_A, mirrored=True)
        drawing.unit(half, x, ROW_CB_B)
        drawing.unit(half, x, ROW_CE_B, mirrored=True)

    # collector of each CE unit to its CB emitter line
    for x in columns:
        rect("m1", x - 0.925, ROW_CE_A + 1.01, x + 0.925, ROW_CE_A + 2.9)
        rect("m1", x - 0.925, ROW_CE_B - 2.9, x + 0.925, ROW_CE_B - 1.01)
        rect("m2", x - 0.7, ROW_CE_A + 1.1, x + 0.7, ROW_CE_B - 1.1)
        drawing.cuts(half, "v1", x - 0.64, ROW_CE_A + 1.16, x + 0.64, ROW_CE_A + 2.84)
        drawing.cuts(half, "v1", x - 0.64, ROW_CE_B - 2.84, x + 0.64, ROW_CE_B - 1.16)
    for row in (ROW_CB_A, ROW_CB_B):
        rect("m2", outer, row - 0.77, inner, row + 0.77)

    # lines on Metal1 along the rows, doubled on Metal3; the CB-base band also on Metal4.
    # The signal lines stay off Metal4 under the plate, which would load them with its capacitance.
    # The output's Metal3 also stops short of the collector straps that cross it.
    # The input's Metal3 sits a little further out, away from the emitter line.
    lines = {"inp_a": (-2.45, -1.02, -2.85, -1.6), "out_a": (5.35, 6.55, 5.41, 6.49),
             "cbb": (ROW_CB_A + 1.02, ROW_CB_B - 1.02, 8.7, 13.1), "out_b": (15.23, 16.43, 15.29, 16.37),
             "inp_b": (22.8, 24.23, 23.38, 24.63)}
    for name, (bottom, top, low, high) in lines.items():
        upper = "m4" if name == "cbb" else "m3"
        rect("m1", outer, bottom, inner, top)
        for x in pads:
            stack("m1", upper, x - 0.45, max(low, bottom + 0.06), x + 0.45, min(high, top - 0.06))
        left = BAR_INPUT[0] if name.startswith("inp") else outer
        right = BAR_OUTPUT[1] if name.startswith("out") else inner
        if name.startswith("out"):
            edges = [right] + [x + sign * 1.0 for x in columns for sign in (1, -1)] + [left]
            for x1, x2 in zip(edges[::2], edges[1::2]):
                rect("m3", x1, low, x2, high)
        else:
            rect("m3", left, low, right, high)
            rect(upper, left, low, right, high)

    # emitter lines on Metal2, doubled on Metal3 and Metal4, fed at the middle from the plate above
    for low, high in ((-0.7, 0.68), (ROW_CE_B - 0.68, ROW_CE_B + 0.7)):
        rect("m2", outer, low - 0.085, inner, high + 0.085)
        rect("m3", outer, low, inner, high)
        rect("m4", outer, low, inner, high)
        for x in pads:
            drawing.via(half, "m2", x - 0.45, low, x + 0.45, high)
            drawing.via(half, "m3", x - 0.45, low, x + 0.45, high)
        stack("m4", "m5", centre - 0.45, low, centre + 0.45, high)

    # CB decoupling over the array; its bottom plate is the emitter node
    mim_w, mim_l = 36.0, 25.0
    mim_x, mim_y = centre - mim_w / 2, (CELL_BOTTOM + ROW_CE_B - CELL_BOTTOM) / 2 - mim_l / 2
    drawing.pcell(half, "cmim", {"w": f"{mim_w}u", "l": f"{mim_l}u"}, mim_x, mim_y)

    # input: both lines to a bar on the outer edge
    for low, high in ((-3.3, -1.4), (23.3, 25.2)):
        stack("m3", "tm1", BAR_INPUT[0], low, BAR_INPUT[1], high)
    rect("tm1", BAR_INPUT[0], -3.3, BAR_INPUT[1], 25.2)

    # output: both lines to a bar on the inner edge, which runs up to the top edge
    for low, high in ((4.66, 6.49), (15.29, 17.12)):
        stack("m3", "tm1", BAR_OUTPUT[0], low, BAR_OUTPUT[1], high)
    rect("tm1", BAR_OUTPUT[0], 4.66, BAR_OUTPUT[1], TOP_EDGE)

    # decoupling node down to its damping resistor under the array
    rect("tm1", centre - 1.0, mim_y + 1.0, centre + 1.0, -5.4)
    stack("m1", "tm1", centre - 1.0, -5.4, centre + 1.0, -3.6)
    drawing.pcell(half, "rppd", {"w": "4u", "l": "0.5u"}, centre - 2.0, -7.0)
    rect("m1", centre - 1.0, -6.37, centre + 1.0, -5.4)
    rect("m1", centre - 1.98, -8.9, centre + 1.98, -7.13)
    stack("m1", "m4", centre - 1.0, -9.2, centre + 1.0, -7.8)
    rect("m4", centre - 1.0, -11.24, centre + 1.0, -7.8)

    # base feed resistor from the bias track to the input line
    feed_x = -40.25
    drawing.pcell(half, "rppd", {"w": "0.5u", "l": "4.5u"}, feed_x, -10.5)
    rect("m1", feed_x + 0.02, -5.87, feed_x + 0.48, -2.45)
    rect("m1", feed_x + 0.02, -11.7, feed_x + 0.48, -10.63)
    rect("m2", feed_x - 0.1, BIAS_TRACK[0], feed_x + 0.6, -10.9)
    drawing.cuts(half, "v1", feed_x + 0.08, -11.64, feed_x + 0.42, -11.0)

    return half, {"columns": columns, "centre": centre, "label_y": LABEL_Y,
                  "input_rows": [sum(lines["inp_a"][:2]) / 2, sum(lines["inp_b"][:2]) / 2],
                  "output_rows": [sum(lines["out_a"][:2]) / 2, sum(lines["out_b"][:2]) / 2]}


def draw_bias_row(drawing):
    """Replica and reference units in a row of their own under the middle of the array, dummies at both ends."""
    top = drawing.top
    rect, stack = (lambda *a: drawing.rect(top, *a)), (lambda *a, **k: drawing.stack(top, *a, **k))
    if REFERENCE_UNITS % 2:
        raise ValueError("the reference units split evenly about the centre line")
    kinds = ["dummy"] + ["ref"] * (REFERENCE_UNITS // 2) + ["rep"] * REPLICA_UNITS + ["ref"] * (REFERENCE_UNITS // 2) + ["dummy"]
    xs = [PITCH_X * (j - (len(kinds) - 1) / 2) for j in range(len(kinds))]
    ce, cb = ROW_REP_CE, ROW_REP_CB
    replica = [x for x, kind in zip(xs, kinds) if kind == "rep"]
    reference = [x for x, kind in zip(xs, kinds) if kind == "ref"]
    left_edge, right_edge = xs[0] - PITCH_X / 2, xs[-1] + PITCH_X / 2

    for x, kind in zip(xs, kinds):
        drawing.unit(top, x, ce)
        drawing.unit(top, x, cb)
        rect("m1", x - 0.925, ce + 1.01, x + 0.925, ce + 2.9)
        rect("m2", x - 0.7, ce + 1.1, x + 0.7, cb)
        drawing.cuts(top, "v1", x - 0.64, ce + 1.16, x + 0.64, ce + 2.84)
        if kind == "dummy":
            for row in (ce, cb):
                rect("m1", x - 0.925, row - 1.26, x + 0.925, row + 1.25)
            rect("m1", x - 0.925, -21.0, x + 0.925, ce - 1.26)
    rect("m2", left_edge, ce - 0.785, right_edge, ce + 0.77)

    # base lines: reference CE (refb), replica CE (rb), reference CB (ib), replica CB (vcb)
    groups = [[x] for x in reference[:len(reference) // 2]] + [replica] + [[x] for x in reference[len(reference) // 2:]]
    for group in groups:
        for row in (ce, cb):
            rect("m1", group[0] - 3.1, row - 2.45, group[-1] + 3.1, row - 1.02)

    # replica CB emitters and collectors; each collector has its own via to the IREP line
    rect("m2", replica[0] - 0.925, cb - 0.77, replica[-1] + 0.925, cb + 0.77)
    rect("m2", replica[0] - 0.925, cb + 1.07, replica[-1] + 0.925, cb + 2.94)
    for x in replica:
        rect("m1", x - 0.925, cb + 1.01, x + 0.925, cb + 3.0)
        drawing.via(top, "m1", x - 0.925, cb + 1.07, x + 0.925, cb + 2.94)

    # reference CB units are diode-connected on their outer side
    for x in reference:
        side = -1 if x < 0 else 1
        rect("m1", min(x - side * 0.925, x + side * 2.6), cb + 1.01, max(x - side * 0.925, x + side * 2.6), cb + 3.0)
        rect("m1", min(x + side * 2.0, x + side * 2.6), cb - 2.45, max(x + side * 2.0, x + side * 2.6), cb + 3.0)

    # the two reference units joined on Metal3
    for x in reference:
        stack("m1", "m3", x - 0.45, ce - 2.35, x + 0.45, ce - 1.12)
        drawing.via(top, "m2", x - 0.6, cb - 0.6, x + 0.6, cb + 0.6)
        stack("m1", "m3", x - 0.6, cb + 1.2, x + 0.6, cb + 2.8)
    rect("m3", reference[0], ce - 2.35, reference[-1], ce - 1.12)
    rect("m3", reference[0] - 0.6, cb - 0.6, reference[-1] + 0.6, cb + 0.6)
    rect("m3", reference[0] - 0.6, cb + 1.2, reference[-1] + 0.6, cb + 2.8)

    # VCB to the replica CB bases and the two damping resistors
    for x in (-PITCH_X / 2, PITCH_X / 2):
        stack("m1", "m4", x - 0.45, cb - 2.35, x + 0.45, cb - 1.12)
    rect("m4", -28.1 - 1.0, cb - 2.35, 28.1 + 1.0, cb - 1.12)

    # IB down the centre line on Metal5
    stack("m3", "m5", -0.5, cb + 1.2, 0.5, cb + 2.8)
    rect("m5", -0.5, -44.0, 0.5, cb + 2.8)

    # substrate tie under the row
    rect("activ", left_edge + 0.4, -20.9, right_edge - 0.4, -20.3)
    rect("psd", left_edge + 0.2, -21.1, right_edge - 0.2, -20.1)
    rect("m1", left_edge + 0.4, -21.0, right_edge - 0.4, -20.2)
    size, space = 0.16, 0.18
    x = left_edge + 0.6
    while x + size <= right_edge - 0.6:
        rect("cont", x, -20.68, x + size, -20.52)
        x += size + space
    return {"replica": replica, "reference": reference, "xs": xs, "kinds": kinds}


def draw_bias(drawing, row):
    """Feed resistor chains, the beta helper and the bias capacitors."""
    top = drawing.top
    rect, stack = (lambda *a: drawing.rect(top, *a)), (lambda *a, **k: drawing.stack(top, *a, **k))
    reference, replica = row["reference"], row["replica"]

    def chain(xs, end_x):
        """Series rppd segments; the first bottom head is on the bias track, the last one feeds end_x."""
        for index, x in enumerate(xs):
            drawing.pcell(top, "rppd", {"w": "0.5u", "l": "4.5u"}, x, RES_BOTTOM)
        for index in range(len(xs) - 1):
            bottom = index % 2 == 1
            y1, y2 = (RES_BOTTOM - 0.43, RES_BOTTOM - 0.13) if bottom else (RES_BOTTOM + 4.63, RES_BOTTOM + 4.93)
            rect("m1", xs[index] + 0.02, y1, xs[index + 1] + 0.48, y2)
        first = xs[0]
        rect("m1", first + 0.02, BIAS_TRACK[0], first + 0.48, RES_BOTTOM - 0.13)
        drawing.cuts(top, "v1", first + 0.08, BIAS_TRACK[0] + 0.06, first + 0.42, BIAS_TRACK[1] - 0.06)
        last = xs[-1]
        if len(xs) % 2:
            raise ValueError("a chain ends on its top head")
        rect("m2", last - 0.2, RES_BOTTOM - 0.5, last + 0.7, ROW_REP_CE - 1.12)
        rect("m2", min(last - 0.2, end_x - 0.45), ROW_REP_CE - 2.35, max(last + 0.7, end_x + 0.45), ROW_REP_CE - 1.12)
        drawing.cuts(top, "v1", last + 0.08, RES_BOTTOM - 0.43 + 0.0, last + 0.42, RES_BOTTOM - 0.13)
        drawing.via(top, "m1", last - 0.2, ROW_REP_CE - 2.35, last + 0.7, ROW_REP_CE - 1.12)

    chain([reference[0] - 1.5 * k - 0.25 for k in range(5, -1, -1)], reference[0])
    chain([replica[len(replica) // 2] + 2.25 - 1.5 * k - 0.25 for k in range(3, -1, -1)], replica[-1])

    # bias track
    rect("m2", -40.35, BIAS_TRACK[0], 40.35, BIAS_TRACK[1])

    # helper load resistor from the bias track to the tie above
    load_x = 6.0
    drawing.pcell(top, "rppd", {"w": "0.5u", "l": "12u"}, load_x, RES_BOTTOM - 7.5)
    rect("m1", load_x + 0.02, RES_BOTTOM + 4.63, load_x + 0.48, -20.2)
    rect("m1", load_x + 0.02, RES_BOTTOM - 8.5, load_x + 0.48, RES_BOTTOM - 7.63)
    rect("m2", load_x - 0.2, RES_BOTTOM - 8.5, load_x + 0.7, BIAS_TRACK[1])
    drawing.cuts(top, "v1", load_x + 0.08, RES_BOTTOM - 8.44, load_x + 0.42, RES_BOTTOM - 7.8)

    # beta helper: collector to VCC, base to IB, emitter to the bias track
    helper_x, helper_y = 12.0, -40.0
    drawing.unit(top, helper_x, helper_y)
    rect("m2", helper_x - 0.7, helper_y - 0.5, helper_x + 0.7, BIAS_TRACK[1])
    rect("m1", helper_x - 0.925, helper_y + 1.01, helper_x + 0.925, helper_y + 2.9)
    rect("m1", helper_x - 0.975, helper_y - 2.45, helper_x + 0.975, helper_y - 1.02)
    stack("m1", "m5", helper_x - 0.8, helper_y - 2.35, helper_x + 0.8, helper_y - 1.12)
    rect("m5", -0.5, helper_y - 4.0, helper_x + 1.0, helper_y - 1.12)

    # IB decoupling: top plate from the IB line on TopMetal1
    drawing.pcell(top, "cmim", {"w": "10u", "l": "10u"}, 16.0, -52.0)
    stack("m5", "tm1", helper_x - 1.0, helper_y - 4.0, helper_x + 1.0, helper_y - 2.0)
    rect("tm1", helper_x - 1.0, helper_y - 4.0, 17.0, helper_y - 2.0)

    # bias decoupling: top plate to the bias track
    drawing.pcell(top, "cmim", {"w": "20u", "l": "20u"}, -26.0, -52.0)
    rect("tm1", -17.0, -33.0, -15.0, -28.9)
    stack("m2", "tm1", -17.0, -30.6, -15.0, -28.2)

    # bottom plates and a second substrate tie, joined to the tie under the row
    tie_bottom = (-56.0, -55.2)
    rect("activ", -27.6, tie_bottom[0] + 0.1, 27.6, tie_bottom[1] - 0.1)
    rect("psd", -27.8, tie_bottom[0] - 0.1, 27.8, tie_bottom[1] + 0.1)
    rect("m1", -27.6, tie_bottom[0], 27.6, tie_bottom[1])
    x = -27.4
    while x + 0.16 <= 27.4:
        rect("cont", x, tie_bottom[0] + 0.32, x + 0.16, tie_bottom[0] + 0.48)
        x += 0.34
    for x1, x2 in ((-20.0, -12.0), (17.0, 25.0)):
        rect("m1", x1, tie_bottom[0], x2, -51.5)
        stack("m1", "m5", x1, -53.5, x2, -51.5)
    for y1, y2 in ((-21.0, -20.2), tie_bottom):
        stack("m1", "m3", -23.0, y1, -22.2, y2)
    rect("m3", -23.0, tie_bottom[0], -22.2, -20.2)
    return {"helper": (helper_x, helper_y)}


def build(path, fault_free=True):
    drawing = Drawing()
    half, geometry = draw_half(drawing)
    top = drawing.top
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))
    row = draw_bias_row(drawing)
    draw_bias(drawing, row)

    centre = geometry["centre"]
    for side, suffix in ((-1, "p"), (1, "n")):
        drawing.label(f"in{suffix}", "tm1", -side * sum(BAR_INPUT) / 2, LABEL_Y)
        drawing.label(f"out{suffix}", "tm1", -side * sum(BAR_OUTPUT) / 2, TOP_EDGE - 1.0)
        drawing.label(f"cbb{suffix}", "m4", side * -centre, LABEL_Y)
        drawing.label(f"cbd{suffix}", "tm1", side * -centre, LABEL_Y)
        drawing.label(f"e{suffix}", "m5", side * -centre, 23.5)
    drawing.label("vcb", "m4", 0.0, ROW_REP_CB - 1.7)
    drawing.label("irep", "m2", 0.0, ROW_REP_CB + 2.0)
    drawing.label("gnd", "m2", 0.0, ROW_REP_CE)
    drawing.label("ib", "m5", 0.0, -30.0)
    drawing.label("vcc", "m1", 12.0, -37.5)

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path, options)
    return drawing, geometry, row


def wiring(geometry):
    """Port wires and buses of one half as (name, length in um, inductance in pH).

    Each pair of rows shares its port wire, so a branch that carries half the current counts a
    quarter of its inductance. A bus fed at one point counts each segment by the square of the
    share of the current that it carries.
    """
    columns, centre = geometry["columns"], geometry["centre"]
    label_y = geometry["label_y"]
    input_x, output_x = sum(BAR_INPUT) / 2, sum(BAR_OUTPUT) / 2
    input_rows, output_rows = geometry["input_rows"], geometry["output_rows"]

    input_branches = [abs(y - label_y) for y in input_rows]
    input_wire = sum(PH_PER_UM * length / 4 for length in input_branches)
    input_bus = sum(tapped_inductance(input_x, columns) / 4 for _ in input_rows)

    trunk = TOP_EDGE - max(output_rows)
    between = max(output_rows) - min(output_rows)
    output_wire = PH_PER_UM * (trunk + between / 4)
    output_bus = sum(tapped_inductance(output_x, columns) / 4 for _ in output_rows)

    cbb_bus = tapped_inductance(centre, columns + columns)
    emitter_bus = tapped_inductance(centre, columns) / 2
    return [("input wire", sum(input_branches), input_wire),
            ("input lines", max(abs(x - input_x) for x in columns), input_bus),
            ("output wire", trunk + between, output_wire),
            ("output lines", max(abs(x - output_x) for x in columns), output_bus),
            ("CB-base bus", abs(columns[-1] - columns[0]), cbb_bus),
            ("emitter bus", abs(columns[-1] - columns[0]), emitter_bus)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()
    drawing, geometry, row = build(args.gds)
    box = drawing.top.dbbox()
    print(f"pa_stage3: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    print(f"{'wiring of each half':22} {'length um':>10} {'L pH':>7}")
    for name, length, inductance in wiring(geometry):
        print(f"{name:22} {length:10.1f} {inductance:7.2f}")


if __name__ == "__main__":
    main()
