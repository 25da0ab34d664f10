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

REPLICA_UNITS = 16
REFERENCE_UNITS = 2

LAYER = {"activ": 1, "cont": 6, "psd": 14, "m1": 8, "v1": 19, "m2": 10, "v2": 29, "m3": 30, "v3": 49,
         "m4": 50, "v4": 66, "m5": 67, "tv1": 125, "tm1": 126}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# cut layer: size, space, enclosure by the metal below and above
CUT = {"v1": (0.19, 0.29, 0.06, 0.06), "v2": (0.19, 0.29, 0.06, 0.06), "v3": (0.19, 0.29, 0.06, 0.06),
       "v4": (0.19, 0.29, 0.06, 0.06), "tv1": (0.42, 0.42, 0.1, 0.42)}
CUT_BETWEEN = {("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3", ("m4", "m5"): "v4", ("m5", "tm1"): "tv1"}

# npn13G2 cell pitch, from the kit's GDS (cell origin at the emitter)
PITCH_X, PITCH_Y = 6.7, 7.11

# one half of the output array: six columns, rows CE, CB, CB, CE
COLUMNS = 6
INNER = 8.0
ROW_CE_A, ROW_CB_A, ROW_CB_B, ROW_CE_B = 0.0, 7.56, 14.22, 21.78
TOP_EDGE = 25.6
BAR_INPUT = (-51.0, -49.0)
BAR_OUTPUT = (-7.5, -5.0)
LABEL_Y = 10.9

# replica and reference row, and the bias parts under it
ROW_REP_CE, ROW_REP_CB = -17.4, -17.4 + PITCH_Y
TIE = (-22.2, -21.4)
BANK_TOP = -23.9
BANK_PITCH = 2.0
FEED_LENGTH = 5.0
LONGEST_FEED = 20.0
FEED_X = -62.0
BIAS_RISER = (-65.0, -64.0)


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

    def stack(self, cell, lower, upper, x1, y1, x2, y2):
        """Metal boxes from lower to upper with every cut between them."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(cell, metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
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
    rect, stack = (lambda *a: drawing.rect(half, *a)), (lambda *a: drawing.stack(half, *a))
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
        rect("m2", outer, row - 0.15, inner, row + 0.15)

    # lines along the rows on Metal1 and Metal3
    # Only the CB-base band also runs on Metal4: the inputs and outputs stay off it, because it
    # lies just under the emitter plate. The output's Metal3 stops short of the collector straps.
    lines = {"inp_a": (-2.45, -1.02, -2.85, -1.6), "out_a": (5.85, 6.55, 5.41, 6.49),
             "cbb": (ROW_CB_A + 1.02, ROW_CB_B - 1.02, 8.7, 13.1), "out_b": (15.23, 15.93, 15.29, 16.37),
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
    mim_x, mim_y = centre - mim_w / 2, (ROW_CE_A + ROW_CE_B) / 2 - mim_l / 2
    drawing.pcell(half, "cmim", {"w": f"{mim_w}u", "l": f"{mim_l}u"}, mim_x, mim_y)

    # input: both lines to a bar on the outer edge
    for low, high in ((-3.3, -1.4), (23.3, 25.2)):
        stack("m3", "tm1", BAR_INPUT[0], low, BAR_INPUT[1], high)
    rect("tm1", BAR_INPUT[0], -3.3, BAR_INPUT[1], 25.2)

    # output: both lines to a bar on the inner edge, which runs up to the top edge
    for low, high in ((4.66, 6.49), (15.29, 17.12)):
        stack("m3", "tm1", BAR_OUTPUT[0], low, BAR_OUTPUT[1], high)
    rect("tm1", BAR_OUTPUT[0], 4.66, BAR_OUTPUT[1], TOP_EDGE)

    # decoupling node down to its damping resistor under the array, which ends on the VCB line
    rect("tm1", centre - 1.0, mim_y + 1.0, centre + 1.0, -5.4)
    stack("m1", "tm1", centre - 1.0, -5.4, centre + 1.0, -3.6)
    drawing.pcell(half, "rppd", {"w": "4u", "l": "0.5u"}, centre + 1.6, -5.4)
    rect("m1", centre - 1.0, -4.77, centre + 5.58, -4.47)
    rect("m1", centre + 1.62, -5.83, centre + 7.0, -5.53)
    stack("m1", "m4", centre + 6.0, -6.0, centre + 7.0, -5.2)
    rect("m4", centre + 6.0, ROW_REP_CB - 2.35, centre + 7.0, -5.2)

    # base feed: two segments beside the array, bias up the outer edge on Metal5
    first, second = FEED_X, FEED_X + 2.0
    for x in (first, second):
        drawing.pcell(half, "rppd", {"w": "1u", "l": f"{FEED_LENGTH}u"}, x, 0.0)
    rect("m1", first + 0.02, FEED_LENGTH + 0.13, second + 0.98, FEED_LENGTH + 0.43)
    rect("m1", BIAS_RISER[0], -0.43, first + 0.98, -0.13)
    stack("m1", "m5", BIAS_RISER[0], -1.3, BIAS_RISER[1], -0.13)
    rect("m5", BIAS_RISER[0], BANK_TOP + 0.13, BIAS_RISER[1], -0.13)
    stack("m4", "m5", BIAS_RISER[0], BANK_TOP + 0.13, BIAS_RISER[1], BANK_TOP + 0.75)
    rect("m1", second + 0.02, -0.43, -52.5, -0.13)
    rect("m1", -53.5, -2.85, -52.5, -0.13)
    stack("m1", "m3", -53.5, -2.85, -52.5, -1.6)
    rect("m3", -53.5, -2.85, BAR_INPUT[0], -1.6)

    return half, {"columns": columns, "centre": centre, "label_y": LABEL_Y,
                  "input_rows": [sum(lines["inp_a"][:2]) / 2, sum(lines["inp_b"][:2]) / 2],
                  "output_rows": [sum(lines["out_a"][:2]) / 2, sum(lines["out_b"][:2]) / 2]}


def draw_bias_row(drawing):
    """Replica and reference units in a row of their own under the middle of the array, dummies at both ends."""
    top = drawing.top
    rect, stack = (lambda *a: drawing.rect(top, *a)), (lambda *a: drawing.stack(top, *a))
    if REFERENCE_UNITS % 2 or REPLICA_UNITS % 2:
        raise ValueError("the replica and reference units split evenly about the centre line")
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
            rect("m1", x - 0.925, TIE[0], x + 0.925, ce - 1.26)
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
    for x in (-PITCH_X, PITCH_X):
        stack("m1", "m4", x - 0.45, cb - 2.35, x + 0.45, cb - 1.12)
    rect("m4", -22.1, cb - 2.35, 22.1, cb - 1.12)

    # IB down the centre line on Metal5
    stack("m3", "m5", -0.5, cb + 1.2, 0.5, cb + 2.8)
    rect("m5", -0.5, BANK_TOP + 0.6, 0.5, cb + 2.8)

    # substrate tie under the row
    tie(drawing, left_edge + 0.4, right_edge - 0.4, TIE)
    return {"replica": replica, "reference": reference, "xs": xs, "kinds": kinds}


def tie(drawing, x1, x2, band):
    """A strip of substrate contacts on Metal1."""
    rect = lambda *a: drawing.rect(drawing.top, *a)
    low, high = band
    rect("activ", x1, low + 0.1, x2, high - 0.1)
    rect("psd", x1 - 0.2, low - 0.1, x2 + 0.2, high + 0.1)
    rect("m1", x1, low, x2, high)
    x = x1 + 0.2
    while x + 0.16 <= x2 - 0.2:
        rect("cont", x, (low + high) / 2 - 0.08, x + 0.16, (low + high) / 2 + 0.08)
        x += 0.34


def draw_bias(drawing, row):
    """Feed resistor strings, the bias pull-down and the bias capacitors, under the row."""
    top = drawing.top
    rect, stack = (lambda *a: drawing.rect(top, *a)), (lambda *a: drawing.stack(top, *a))
    reference, replica = row["reference"], row["replica"]
    head_top = (BANK_TOP + 0.13, BANK_TOP + 0.43)

    def string(xs, width, length):
        """Series rppd segments; the first top head is on the bias track. Returns the free head."""
        bottom = BANK_TOP - length
        for x in xs:
            drawing.pcell(top, "rppd", {"w": f"{width}u", "l": f"{length}u"}, x, bottom)
        heads = {"top": head_top, "bottom": (bottom - 0.43, bottom - 0.13)}
        for index in range(len(xs) - 1):
            y1, y2 = heads["bottom" if index % 2 == 0 else "top"]
            rect("m1", min(xs[index], xs[index + 1]) + 0.02, y1, max(xs[index], xs[index + 1]) + width - 0.02, y2)
        first = xs[0]
        stack("m1", "m4", first + 0.02, head_top[0], first + width - 0.02, BANK_TOP + 0.75)
        return xs[-1], heads["top" if len(xs) % 2 == 0 else "bottom"]

    def to_base_line(x, head, width, end_x=None):
        """From a string's free head up to a base line of the row on Metal2, or to the stack at end_x."""
        rect("m2", x - 0.2, head[0] - 0.1, x + width + 0.2, ROW_REP_CE - 1.12)
        drawing.cuts(top, "v1", x + width / 2 - 0.2, head[0] + 0.055, x + width / 2 + 0.2, head[1] - 0.055)
        if end_x is None:
            drawing.via(top, "m1", x - 0.2, ROW_REP_CE - 2.35, x + width + 0.2, ROW_REP_CE - 1.12)
        else:
            rect("m2", min(x - 0.2, end_x - 0.45), ROW_REP_CE - 2.35, max(x + width + 0.2, end_x + 0.45), ROW_REP_CE - 1.12)

    # reference string, twelve segments, ending under the left reference unit
    xs = [reference[0] - 1.05 + BANK_PITCH * k for k in range(11, -1, -1)]
    last, head = string(xs, 1.0, FEED_LENGTH)
    to_base_line(last, head, 1.0, reference[0])

    # replica strings, three segments each, one each side of the centre line
    for side in (-1, 1):
        xs = [side * (1.5 + BANK_PITCH * k) - (1.0 if side < 0 else 0.0) for k in (2, 1, 0)]
        last, head = string(xs, 1.0, FEED_LENGTH)
        to_base_line(last, head, 1.0)

    # bias pull-down to the tie below
    pull_x = 9.0
    drawing.pcell(top, "rppd", {"w": "0.5u", "l": "12u"}, pull_x, BANK_TOP - 12.0)
    stack("m1", "m4", pull_x + 0.02, head_top[0], pull_x + 0.48, BANK_TOP + 0.75)
    bottom_tie = (BANK_TOP - LONGEST_FEED - 2.3, BANK_TOP - LONGEST_FEED - 1.5)
    rect("m1", pull_x + 0.02, bottom_tie[0], pull_x + 0.48, BANK_TOP - 12.13)

    # bias track over the top heads, out to both feed risers
    rect("m4", BIAS_RISER[0], head_top[0], -BIAS_RISER[0], BANK_TOP + 0.75)

    # IB decoupling, its top plate reached on TopMetal1 from the IB line
    cref_x, cref_y = -32.0, BANK_TOP - 11.5
    drawing.pcell(top, "cmim", {"w": "10u", "l": "10u"}, cref_x, cref_y)
    rect("m5", -19.5, BANK_TOP + 0.6, 0.5, BANK_TOP + 2.3)
    stack("m5", "tm1", -21.0, BANK_TOP + 0.6, -19.0, BANK_TOP + 2.3)
    rect("tm1", cref_x + 8.0, cref_y + 9.0, -19.0, BANK_TOP + 2.3)

    # bias decoupling, its top plate up to the bias track
    cbias_x, cbias_y = 14.0, BANK_TOP - 21.2
    drawing.pcell(top, "cmim", {"w": "20u", "l": "20u"}, cbias_x, cbias_y)
    rect("tm1", cbias_x + 18.0, cbias_y + 17.0, cbias_x + 24.0, cbias_y + 19.0)
    rect("tm1", cbias_x + 22.0, cbias_y + 17.0, cbias_x + 24.0, BANK_TOP + 0.75)
    stack("m4", "tm1", cbias_x + 22.0, BANK_TOP - 0.9, cbias_x + 24.0, BANK_TOP + 0.75)

    # bottom plates on a second substrate tie, joined to the tie under the row
    tie(drawing, -34.0, 36.0, bottom_tie)
    for x1, x2, y in ((cref_x + 1.0, cref_x + 9.0, cref_y), (cbias_x + 6.0, cbias_x + 14.0, cbias_y)):
        rect("m1", x1, bottom_tie[0], x2, y + 0.5)
        stack("m1", "m5", x1, y - 1.5, x2, y + 0.5)
    for y1, y2 in (TIE, bottom_tie):
        stack("m1", "m3", -34.0, y1, -33.2, y2)
    rect("m3", -34.0, bottom_tie[0], -33.2, TIE[1])


def build(path):
    drawing = Drawing()
    half, geometry = draw_half(drawing)
    top = drawing.top
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))
    row = draw_bias_row(drawing)
    draw_bias(drawing, row)

    # ports, on the p half and at the mirrored places on the n half
    centre = geometry["centre"]
    for mirror, suffix in ((1, "p"), (-1, "n")):
        drawing.label(f"in{suffix}", "tm1", mirror * sum(BAR_INPUT) / 2, LABEL_Y)
        drawing.label(f"out{suffix}", "tm1", mirror * sum(BAR_OUTPUT) / 2, TOP_EDGE - 1.0)
        drawing.label(f"cbb{suffix}", "m4", mirror * centre, LABEL_Y)
        drawing.label(f"cbd{suffix}", "tm1", mirror * centre, LABEL_Y)
        drawing.label(f"e{suffix}", "m5", mirror * centre, ROW_CE_B + 1.7)
    drawing.label("vcb", "m4", 0.0, ROW_REP_CB - 1.7)
    drawing.label("irep", "m2", 0.0, ROW_REP_CB + 2.0)
    drawing.label("vss", "m2", 0.0, ROW_REP_CE)
    drawing.label("ib", "m5", 0.0, BANK_TOP + 1.5)
    drawing.label("bias", "m4", 30.0, BANK_TOP + 0.4)

    # VCC reaches no device in this block since the beta helper moved to pa_bias; its pin stays
    drawing.rect(drawing.top, "m2", -1.0, TOP_EDGE - 2.0, 1.0, TOP_EDGE)
    drawing.label("vcc", "m2", 0.0, TOP_EDGE - 1.0)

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
    drawing, geometry, _ = build(args.gds)
    box = drawing.top.dbbox()
    print(f"pa_stage3: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    print(f"{'wiring of each half':22} {'length um':>10} {'L pH':>7}")
    for name, length, inductance in wiring(geometry):
        print(f"{name:22} {length:10.1f} {inductance:7.2f}")


if __name__ == "__main__":
    main()
