"""Drawn cells of Commuta's core, one GDS a cell, in klayout.db.

    python3 layout/core.py [OUTDIR]      writes OUTDIR/capbank.gds and OUTDIR/chop_tg.gds (build/gds)

Coordinates are in um on the 5 nm grid; every port is labelled on metal in the top cell.
"""
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
POLYRES = (66, 13)
RPM = (86, 20)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}


LABELS = True


def snap(v):
    return round(v / 0.005) * 0.005


class Cell:
    """A top cell and its shapes, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.keepout = {}          # layer: boxes where no cut of that layer may be placed

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """An array of square cuts of size on pitch size + space, centred in the box less margin."""
        x1, x2, y1, y2 = x1 + margin, x2 - margin, y1 + margin, y2 - margin
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) // pitch) + 1)
        ny = max(1, int((y2 - y1 - size) // pitch) + 1)
        ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = ox + i * pitch, oy + j * pitch
                if any(cx < bx2 and cx + size > bx1 and cy < by2 and cy + size > by1
                       for bx1, by1, bx2, by2 in self.keepout.get(layer, ())):
                    continue
                self.box(layer, cx, cy, cx + size, cy + size)

    def port(self, layer, name, x1, y1, x2, y2):
        if not LABELS:             # a cell drawn inside the core carries no labels of its own
            return
        self.box(PIN[layer], x1, y1, x2, y2)
        for purpose in (PIN[layer], LABEL[layer]):
            index = self.layout.layer(*purpose)
            self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(snap((x1 + x2) / 2),
                                                                              snap((y1 + y2) / 2)))))


# ---------------------------------------------------------------------------------------------
# CAPBANK
# Unit: cap_mim_m3_1 of 6.92 x 6.92 um (100 fF) on a pitch of 8.5 um, so that the bottom plates
# (capm grown by 0.14 um) keep the 1.2 um of capm.2b. Rows are one side each, in the order
# P N N P P N N P P N N P P N (common centroid of the two sides in y); a row's bottom plates are
# one met3 strip on its gate node. The centre rows hold Chp and Cfb, point-symmetric between the
# sides. A ring of dummies surrounds the array: dummies on an active row are shorted to that row's
# gate node, the top and bottom dummy rows to VSS.
UNIT = 6.92
PITCH = 8.5
COLUMNS = 16
ROW_SIDES = "PNNPPNNPPNNPPN"
SPECIAL = {                                 # (row, column): what the unit is, if not Cin
    (7, 5): "HP", (7, 6): "HP", (7, 7): "HP", (7, 8): "HP", (7, 9): "HP", (7, 10): "FB",
    (8, 5): "D", (8, 6): "HP", (8, 7): "HP", (8, 8): "HP", (8, 9): "HP", (8, 10): "HP",
    (6, 5): "FB", (6, 6): "HP", (6, 7): "HP", (6, 8): "HP", (6, 9): "HP", (6, 10): "HP",
    (5, 5): "HP", (5, 6): "HP", (5, 7): "HP", (5, 8): "HP", (5, 9): "HP", (5, 10): "D",
}
# Magic counts met4 over the bottom plate as a capacitance in parallel with the MIM even where the
# top plate lies between them, so every met4 on a top plate is kept small: a 0.5 um band over the
# row, 1.6 um pads only under via4 stacks. A band lies off the unit's centre, towards the row's
# neighbour of the same side (or the dummy row), so that the two sides' bands face each other
# across 6.9 um more. The Chp and Cfb lines get met4 under them (SHIELD_W wide) where they cross a
# unit, which they face instead of the gate node below; the Cfb unit is drawn exactly as a Cin unit
# under a line (differential Cin/Cfb 99.9 extracted). The Cin top plate of a side then carries
# 63 fF besides Cin and 180 fF of met4 over its bottom plates (111 and 289 with centred 1.6 um bands,
# full-height met4 in the line columns and TIN buses over both sides' rows).
BAND_H, PAD_H = 0.5, 1.6                    # met4 band over a row, pad under a via4 stack
BAND_SHIFT = 2.0
SHIELD_W = 3.2                              # a line (0.4 to 2.4 um in the unit) and 0.8 um
LINES = {("P", "HP"): ("THPP", 7, (7, 8)), ("P", "FB"): ("TFBP", 10, (7,)),   # net, column, rows reached
         ("N", "HP"): ("THPN", 8, (5, 6)), ("N", "FB"): ("TFBN", 5, (6,))}
BUS_X = {"GP": -12.0, "GN": -14.5, "VSS": -17.0}   # met2 bottom-plate buses, 1.2 um wide


def under_line(row, column):
    """Whether a Chp or Cfb line (P up to the top edge, N down to the bottom edge) runs over the unit."""
    for (side, _), (_, line_column, line_rows) in LINES.items():
        if column == line_column and (row <= max(line_rows) if side == "P" else row >= min(line_rows)):
            return True
    return False


def band_centre(row):
    """Height of a row's band in its units: off the centre towards the neighbour of the same side."""
    sides = "D" + ROW_SIDES + "D"
    if not 0 <= row < len(ROW_SIDES):
        return UNIT / 2
    up, down = sides[row], sides[row + 2]
    if up in (ROW_SIDES[row], "D"):
        return UNIT / 2 + BAND_SHIFT
    if down in (ROW_SIDES[row], "D"):
        return UNIT / 2 - BAND_SHIFT
    return UNIT / 2


def band(row):
    centre = band_centre(row)
    return centre - BAND_H / 2, centre + BAND_H / 2


def pad(row):
    centre = band_centre(row)
    return centre - PAD_H / 2, centre + PAD_H / 2


def x_of(column):
    return column * PITCH


def y_of(row):
    return -row * PITCH


def unit_with_cuts(cell, x, row):
    """capm and its via3 array (the top-plate contact)."""
    y = y_of(row)
    lo, hi = band(row)
    cell.box(CAPM, x, y, x + UNIT, y + UNIT)
    cell.cuts(VIA3, x, y + lo, x + UNIT, y + hi, 0.2, 0.6, 0.3)


def shorted_dummy(cell, x, row, outer_left):
    """A dummy whose top plate is tied to its own bottom plate: via3 on the met3 beside the capm."""
    unit_with_cuts(cell, x, row)
    y = y_of(row)
    lo, hi = band(row)
    gx = x - 1.0 if outer_left else x + UNIT
    cell.box(MET4, min(gx, x), y + lo, max(gx + 1.0, x + UNIT), y + hi)
    cell.cuts(VIA3, gx + 0.3, y + lo, gx + 0.7, y + hi, 0.2, 0.2, 0.1)


def via4_stack(cell, x1, y1, x2, y2):
    """via4 cuts (0.8 um) in a met4 pad under a met5 line. Magic does not stack a MiM contact
    (via3 on capm) under a via4, so no via3 is placed under this box."""
    cell.box(MET4, x1, y1, x2, y2)
    cell.cuts(VIA4, x1, y1, x2, y2, 0.8, 0.8, 0.31)
    cell.keepout.setdefault(VIA3, []).append((x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))


# Each side's top plates leave the array on their own met5 bus outside it (P left, N right), over
# no unit and no gate node of the other side: buses at columns 0 and 15 across all rows coupled
# 44 fF from TINP to TINN. A row reaches its bus by a met5 stub at its edge column; the far
# segments of the rows split by Chp and Cfb join the nearest whole row of their side by a met5
# jumper at the far column, which crosses two rows of the other side.
TIN_STACK = {"P": (0.4, 2.4), "N": (4.4, 6.4)}      # x offsets of a side's via4 stacks in a unit
TIN_EDGE = {"P": 0, "N": COLUMNS - 1}
TIN_FAR = {"P": COLUMNS - 1, "N": 0}
TIN_JUMP = {"P": 4, "N": 9}                          # the whole rows that the jumpers reach
# The strips reach 8 um past the right dummies, so that an N stub runs over as much of its own
# gate node as a P stub, which crosses the bottom-plate buses at the left (4.8 fF more on GP
# than on GN without)
STRIP_RIGHT = 8.0


def tin_bus_x(side):
    if side == "P":
        x2 = BUS_X["VSS"] - 0.8 - 3.6
        return x2 - 1.6, x2
    x1 = x_of(COLUMNS) + UNIT + 1.2 + STRIP_RIGHT + 3.6
    return x1, x1 + 1.6


def tin_stacks(cell, side, row, first, last):
    """via4 stacks of one Cin segment (columns first to last): a stub to the bus from the edge
    column, a stack on the jumper at the far column."""
    y = y_of(row)
    lo, hi = TIN_STACK[side]
    p1, p2 = pad(row)
    edge, far = TIN_EDGE[side], TIN_FAR[side]
    if first <= edge <= last:
        via4_stack(cell, x_of(edge) + lo, y + p1, x_of(edge) + hi, y + p2)
        bx1, bx2 = tin_bus_x(side)
        x1, x2 = (bx1, x_of(edge) + hi) if side == "P" else (x_of(edge) + lo, bx2)
        cell.box(MET5, x1, y + p1, x2, y + p2)
    if first <= far <= last and (row == TIN_JUMP[side] or not first <= edge <= last):
        via4_stack(cell, x_of(far) + lo, y + p1, x_of(far) + hi, y + p2)


def capbank(layout):
    """Drawn twice: the first pass only collects where the via4 stacks fall."""
    probe = Cell(db.Layout(), "capbank")
    draw_capbank(probe)
    cell = Cell(layout, "capbank")
    cell.keepout = probe.keepout
    draw_capbank(cell)
    return cell


def draw_capbank(cell):
    right = x_of(COLUMNS) + UNIT + 1.2
    strip_left = BUS_X["VSS"] - 0.8
    top_y = y_of(-1) + UNIT + 0.14
    bottom_y = y_of(len(ROW_SIDES)) - 0.14

    # bottom-plate buses (met2), full height
    for net, bx in BUS_X.items():
        cell.box(MET2, bx, bottom_y - 6.0, bx + 1.2, top_y + 6.0)
        cell.port(MET2, net, bx, bottom_y - 6.0, bx + 1.2, bottom_y - 4.8)

    # rows: met3 strip (bottom plates), via2 onto the row's bus
    rows = [(-1, "VSS")] + [(r, "GP" if s == "P" else "GN") for r, s in enumerate(ROW_SIDES)] \
        + [(len(ROW_SIDES), "VSS")]
    for row, net in rows:
        y = y_of(row)
        cell.box(MET3, strip_left, y - 0.14, right + STRIP_RIGHT, y + UNIT + 0.14)
        bx = BUS_X[net]
        cell.cuts(VIA2, bx, y + 1.0, bx + 1.2, y + UNIT - 1.0, 0.2, 0.2, 0.1)

    # dummy rows: every unit shorted, one met4 band over the row
    for row in (-1, len(ROW_SIDES)):
        y = y_of(row)
        lo, hi = band(row)
        cell.box(MET4, x_of(-1) - 1.0, y + lo, right - 0.2, y + hi)
        for column in range(-1, COLUMNS + 1):
            unit_with_cuts(cell, x_of(column), row)
            gx = x_of(column) + UNIT
            cell.cuts(VIA3, gx + 0.3, y + lo, gx + 0.7, y + hi, 0.2, 0.2, 0.1)

    # active rows
    for row, side in enumerate(ROW_SIDES):
        y = y_of(row)
        lo, hi = band(row)
        shorted_dummy(cell, x_of(-1), row, outer_left=True)
        shorted_dummy(cell, x_of(COLUMNS), row, outer_left=False)
        kinds = [SPECIAL.get((row, column), "IN") for column in range(COLUMNS)]
        column = 0
        while column < COLUMNS:                     # met4 segments of equal kind
            end = column
            while end + 1 < COLUMNS and kinds[end + 1] == kinds[column] and kinds[column] != "D":
                end += 1
            kind = kinds[column]
            if kind == "D":
                shorted_dummy(cell, x_of(column), row, outer_left=True)
                if under_line(row, column):
                    cell.box(MET4, x_of(column), y, x_of(column) + SHIELD_W, y + UNIT)
            else:
                for c in range(column, end + 1):
                    unit_with_cuts(cell, x_of(c), row)
                    if under_line(row, c):
                        cell.box(MET4, x_of(c), y, x_of(c) + SHIELD_W, y + UNIT)
                cell.box(MET4, x_of(column), y + lo, x_of(end) + UNIT, y + hi)
                if kind == "IN":
                    tin_stacks(cell, side, row, column, end)
            column = end + 1

    def edge_span(side, rows, reach_up, reach_down):
        """From a side's rows to past the array's edge (P up, N down): y1, y2 and the pin's span."""
        if side == "P":
            y1, y2 = y_of(max(rows)) + pad(max(rows))[0], top_y + reach_up
            return y1, y2, (y2 - 1.6, y2)
        y1, y2 = bottom_y - reach_down, y_of(min(rows)) + pad(min(rows))[1]
        return y1, y2, (y1, y1 + 1.6)

    # TIN buses (met5) outside the array: P at the left, N at the right
    for side, net in (("P", "TINP"), ("N", "TINN")):
        x1, x2 = tin_bus_x(side)
        rows = [r for r, s in enumerate(ROW_SIDES) if s == side]
        y1, y2, pin = edge_span(side, rows, 2.0, 2.0)
        cell.box(MET5, x1, y1, x2, y2)
        cell.port(MET5, net, x1, pin[0], x2, pin[1])

    # jumpers: the far segments of the split rows join a whole row at the far column
    for side, target in TIN_JUMP.items():
        far, (lo, hi) = TIN_FAR[side], TIN_STACK[side]
        rows = [target] + [r for r, s in enumerate(ROW_SIDES) if s == side and r != target
                           and any(SPECIAL.get((r, c)) for c in range(COLUMNS))]
        cell.box(MET5, x_of(far) + lo, y_of(max(rows)) + pad(max(rows))[0], x_of(far) + hi,
                 y_of(min(rows)) + pad(min(rows))[1])

    # Chp and Cfb lines (met5): P side up to the top edge, N side down to the bottom edge
    for (side, kind), (net, column, line_rows) in LINES.items():
        x1, x2 = x_of(column) + 0.4, x_of(column) + 2.4
        y1, y2, pin = edge_span(side, line_rows, 8.0, 10.0)
        cell.box(MET5, x1, y1, x2, y2)
        for row in line_rows:
            via4_stack(cell, x1, y_of(row) + pad(row)[0], x2, y_of(row) + pad(row)[1])
        cell.port(MET5, net, x1, pin[0], x2, pin[1])


# ---------------------------------------------------------------------------------------------
# MOSFETS
# One finger, channel width W along y, L = 0.15 along x; source and drain regions of 0.29 um (the
# schematics' ad = as = 0.29 W), each with a column of licons, li, mcon and a met1 strap that runs
# to a met2 rail. The gate leaves through a poly pad at one end of the finger (up or down) with a
# met1 wire to its rail.
SD = 0.29
GATE_L = 0.15
CUT_PITCH = 0.36


def mosfet(cell, x0, y0, width, left_rail, right_rail, gate_rail, up, length=GATE_L):
    """Finger at (x0, y0) (diff's lower left); rails are met2 y ranges (y1, y2); the pad is at the
    top (up) or the bottom. Returns the diff box."""
    x1, x2 = x0, x0 + 2 * SD + length
    cell.box(DIFF, x1, y0, x2, y0 + width)
    gx1, gx2 = x0 + SD, x0 + SD + length
    cell.box(POLY, gx1, y0 - 0.13, gx2, y0 + width + 0.13)

    # source and drain columns
    count = int((width - 0.08 - 0.1 - 0.17) // CUT_PITCH) + 1
    first = y0 + 0.08
    last_top = first + (count - 1) * CUT_PITCH + 0.17
    for cx, outward, rail in ((x0 + 0.06, -1, left_rail), (x2 - 0.06 - 0.17, 1, right_rail)):
        for k in range(count):
            cy = first + k * CUT_PITCH
            cell.box(LICON, cx, cy, cx + 0.17, cy + 0.17)
            cell.box(MCON, cx, cy, cx + 0.17, cy + 0.17)
        lo, hi = (cx - 0.08, cx + 0.17) if outward < 0 else (cx, cx + 0.17 + 0.08)
        cell.box(LI, lo, first - 0.08, hi, last_top + 0.08)
        mlo, mhi = (cx - 0.09, cx + 0.2) if outward < 0 else (cx - 0.03, cx + 0.26)
        ry1, ry2 = rail
        cell.box(MET1, mlo, min(first - 0.06, ry1), mhi, max(last_top + 0.06, ry2))
        vx = mlo + 0.085 if outward < 0 else mhi - 0.085 - 0.15
        cell.box(VIA1, vx, (ry1 + ry2) / 2 - 0.075, vx + 0.15, (ry1 + ry2) / 2 + 0.075)

    # gate pad and wire
    gc = (gx1 + gx2) / 2
    if up:
        py1 = y0 + width + 0.17
        cell.box(POLY, gx1, y0 + width, gx2, py1)
    else:
        py1 = y0 - 0.5
        cell.box(POLY, gx1, py1 + 0.33, gx2, y0)
    cell.box(POLY, gc - 0.165, py1, gc + 0.165, py1 + 0.33)
    cell.box(LICON, gc - 0.085, py1 + 0.08, gc + 0.085, py1 + 0.25)
    cell.box(NPC, gc - 0.185, py1 - 0.02, gc + 0.185, py1 + 0.35)
    cell.box(LI, gc - 0.165, py1, gc + 0.165, py1 + 0.33)
    cell.box(MCON, gc - 0.085, py1 + 0.08, gc + 0.085, py1 + 0.25)
    ry1, ry2 = gate_rail
    cell.box(MET1, gc - 0.16, min(py1 + 0.02, ry1), gc + 0.16, max(py1 + 0.31, ry2))
    cell.box(VIA1, gc - 0.075, (ry1 + ry2) / 2 - 0.075, gc + 0.075, (ry1 + ry2) / 2 + 0.075)
    return x1, y0, x2, y0 + width


def tap(cell, x0, y0, height, rail, kind):
    """A tap column (kind "p" on the substrate, "n" in the n-well) with its met1 strap to a rail."""
    cell.box(TAP, x0, y0, x0 + 0.41, y0 + height)
    cell.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x0 + 0.535, y0 + height + 0.125)
    count = int((height - 0.24 - 0.17) // CUT_PITCH) + 1
    for k in range(count):
        cy = y0 + 0.12 + k * CUT_PITCH
        cell.box(LICON, x0 + 0.12, cy, x0 + 0.29, cy + 0.17)
        cell.box(MCON, x0 + 0.12, cy, x0 + 0.29, cy + 0.17)
    top = y0 + 0.12 + (count - 1) * CUT_PITCH + 0.17
    cell.box(LI, x0 + 0.04, y0 + 0.04, x0 + 0.37, top + 0.08)
    ry1, ry2 = rail
    cell.box(MET1, x0 + 0.03, min(y0 + 0.06, ry1), x0 + 0.38, max(top + 0.06, ry2))
    cell.box(VIA1, x0 + 0.13, (ry1 + ry2) / 2 - 0.075, x0 + 0.28, (ry1 + ry2) / 2 + 0.075)


# ---------------------------------------------------------------------------------------------
# CHOP_TG
# NMOS row below, PMOS row above, each side of the axis of symmetry the mirror of the other (the
# Y side left, the Z side right). Source and drain rails run below the NMOS row and above the
# PMOS row and are joined by met3 at the left end; the clock rails run between the rows.
RAIL_W = 0.34
RAIL_PITCH = 0.54
DEVICE_PITCH = 1.5
NMOS = [("XDN2Y", "Y", "P2B", "Y", 4), ("XDN1Y", "Y", "P1B", "Y", 4), ("XMN4", "B", "P2", "Y", 8),
        ("XMN1", "A", "P1", "Y", 8), ("XMN3", "Z", "P2", "A", 8), ("XMN2", "Z", "P1", "B", 8),
        ("XDN1Z", "Z", "P1B", "Z", 4), ("XDN2Z", "Z", "P2B", "Z", 4)]
PMOS = [("XDP2Y", "Y", "P2", "Y", 2), ("XDP1Y", "Y", "P1", "Y", 2), ("XMP4", "B", "P2B", "Y", 4),
        ("XMP1", "A", "P1B", "Y", 4), ("XMP3", "Z", "P2B", "A", 4), ("XMP2", "Z", "P1B", "B", 4),
        ("XDP1Z", "Z", "P1", "Z", 2), ("XDP2Z", "Z", "P2", "Z", 2)]
PMOS_Y = 12.5


def chop_tg(layout):
    cell = Cell(layout, "chop_tg")
    width = len(NMOS) * DEVICE_PITCH
    left, right = -2.2, width + 1.6

    def rails(names, base, step):
        return {n: (base + k * step, base + k * step + RAIL_W) for k, n in enumerate(names)}
    # Y and Z each lie beside one input rail and one supply rail, mirrored between the two bands,
    # so that their couplings match (A B Y Z in order gave B-Y 9.2 fF against B-Z 3.6 fF)
    low = rails(["Y", "A", "B", "Z"], -1.24, -RAIL_PITCH)
    clock = rails(["P1", "P1B", "P2", "P2B"], 9.2, RAIL_PITCH)
    high = rails(["Z", "B", "A", "Y"], PMOS_Y + 4.7, RAIL_PITCH)
    vss = (-3.9, -3.4)
    vdd = (PMOS_Y + 4.7 + 4 * RAIL_PITCH, PMOS_Y + 4.7 + 4 * RAIL_PITCH + 0.5)
    for table in (low, clock, high):
        for net, (y1, y2) in table.items():
            cell.box(MET2, left, y1, right, y2)
    for y1, y2 in (vss, vdd):
        cell.box(MET2, left, y1, right, y2)

    # devices
    for k, (name, drain, gate, source, w) in enumerate(NMOS):
        mosfet(cell, k * DEVICE_PITCH, 0.0, w, low[drain], low[source], clock[gate], up=True)
    for k, (name, drain, gate, source, w) in enumerate(PMOS):
        x0 = k * DEVICE_PITCH + 0.75
        mosfet(cell, x0, PMOS_Y, w, high[drain], high[source], clock[gate], up=False)
    cell.box(NSDM, -0.125, -0.125, (len(NMOS) - 1) * DEVICE_PITCH + 0.855, 8.125)
    cell.box(PSDM, 0.625, PMOS_Y - 0.125, (len(PMOS) - 1) * DEVICE_PITCH + 1.605, PMOS_Y + 4.125)

    # taps: substrate at both ends of the NMOS row, n-well at both ends of the PMOS row
    for x0 in (-0.95, width - 0.2):
        tap(cell, x0, 0.0, 8.0, vss, "p")
    for x0 in (-0.2, width + 0.55):
        tap(cell, x0, PMOS_Y, 4.0, vdd, "n")
    cell.box(NWELL, -0.5, PMOS_Y - 0.7, width + 1.3, PMOS_Y + 4.3)

    # met3 joins of the two rails of each source and drain net, at the left end
    for k, net in enumerate(["Y", "A", "B", "Z"]):
        x1 = left + 0.05 + k * 0.7 - 2.9
        cell.box(MET3, x1, low[net][0] - 0.1, x1 + 0.4, high[net][1] + 0.1)
        for y1, y2 in (low[net], high[net]):
            cell.box(MET2, x1 - 0.05, y1, left, y2)
            cell.box(VIA2, x1 + 0.1, (y1 + y2) / 2 - 0.1, x1 + 0.3, (y1 + y2) / 2 + 0.1)

    for net, (y1, y2) in low.items():
        cell.port(MET2, net, right - 0.6, y1, right, y2)
    for net, (y1, y2) in clock.items():
        cell.port(MET2, net, right - 0.6, y1, right, y2)
    cell.port(MET2, "VSS", right - 0.6, vss[0], right, vss[1])
    cell.port(MET2, "VDD", right - 0.6, vdd[0], right, vdd[1])
    cell.pins = {net: [(0.0, width - 0.5, *rail) for table in (low, clock, high) if net in table
                       for rail in [table[net]]] for net in ["Y", "A", "B", "Z", "P1", "P1B", "P2", "P2B"]}
    cell.pins["VSS"] = [(0.0, width - 0.5, *vss)]
    cell.pins["VDD"] = [(0.0, width - 0.5, *vdd)]
    return cell


# ---------------------------------------------------------------------------------------------
# CHOP_IN
# CHin in two tiers: the quad alone above, so that Y, Z, A and B run on rails as short as chop_tg's,
# and below it the restore and start devices, the four cross-coupled NOR drivers of the boost
# capacitors' bottom plates, and the four boost capacitors at the right end. With everything on one
# set of rails (120 um) the wiring on each Cin top plate grew by 42 fF, 27-30 fF of it to the other
# input.
CHOP_IN_QUAD = [
    ("n", "Y", "G2D", "Y", "VSS", 1, 0.15), ("n", "Y", "G1D", "Y", "VSS", 1, 0.15),       # XDN2Y, XDN1Y
    ("n", "B", "G2", "Y", "VSS", 2, 0.15), ("n", "A", "G1", "Y", "VSS", 2, 0.15),         # XMN4, XMN1
    ("n", "Z", "G2", "A", "VSS", 2, 0.15), ("n", "Z", "G1", "B", "VSS", 2, 0.15),         # XMN3, XMN2
    ("n", "Z", "G1D", "Z", "VSS", 1, 0.15), ("n", "Z", "G2D", "Z", "VSS", 1, 0.15),       # XDN1Z, XDN2Z
    ("p", "Y", "P2", "Y", "VDD", 0.5, 0.15), ("p", "Y", "P1", "Y", "VDD", 0.5, 0.15),     # XDP2Y, XDP1Y
    ("p", "B", "P2B", "Y", "VDD", 1, 0.15), ("p", "A", "P1B", "Y", "VDD", 1, 0.15),       # XMP4, XMP1
    ("p", "Z", "P2B", "A", "VDD", 1, 0.15), ("p", "Z", "P1B", "B", "VDD", 1, 0.15),       # XMP3, XMP2
    ("p", "Z", "P1", "Z", "VDD", 0.5, 0.15), ("p", "Z", "P2", "Z", "VDD", 0.5, 0.15),     # XDP1Z, XDP2Z
]
CHOP_IN_DRIVE = [
    ("n", "G1", "G1D", "A", "VSS", 0.42, 0.5), ("n", "G2", "G2D", "A", "VSS", 0.42, 0.5),     # XR1, XR2
    ("n", "G1D", "G1", "B", "VSS", 0.42, 0.5), ("n", "G2D", "G2", "B", "VSS", 0.42, 0.5),     # XR1D, XR2D
    ("n", "G1", "VDD", "S1", "VSS", 0.42, 0.15), ("n", "S1", "PD", "A", "VSS", 0.42, 0.15),   # XS1C, XS1
    ("n", "G2", "VDD", "S2", "VSS", 0.42, 0.15), ("n", "S2", "PD", "A", "VSS", 0.42, 0.15),   # XS2C, XS2
    ("n", "G1D", "VDD", "S1D", "VSS", 0.42, 0.15), ("n", "S1D", "PD", "B", "VSS", 0.42, 0.15),
    ("n", "G2D", "VDD", "S2D", "VSS", 0.42, 0.15), ("n", "S2D", "PD", "B", "VSS", 0.42, 0.15),
    ("n", "K1", "P1B", "VSS", "VSS", 1, 0.15), ("n", "K1", "PD", "VSS", "VSS", 1, 0.15),      # XK1D-F
    ("n", "K1", "K1D", "VSS", "VSS", 1, 0.15),
    ("n", "K1D", "P1", "VSS", "VSS", 1, 0.15), ("n", "K1D", "PD", "VSS", "VSS", 1, 0.15),     # XK3D-F
    ("n", "K1D", "K1", "VSS", "VSS", 1, 0.15),
    ("n", "K2", "P2B", "VSS", "VSS", 1, 0.15), ("n", "K2", "PD", "VSS", "VSS", 1, 0.15),      # XK2D-F
    ("n", "K2", "K2D", "VSS", "VSS", 1, 0.15),
    ("n", "K2D", "P2", "VSS", "VSS", 1, 0.15), ("n", "K2D", "PD", "VSS", "VSS", 1, 0.15),     # XK4D-F
    ("n", "K2D", "K2", "VSS", "VSS", 1, 0.15),
    ("p", "NK1", "PD", "VDD", "VDD", 2, 0.25), ("p", "MK1", "K1D", "NK1", "VDD", 2, 0.25),    # XK1A-C
    ("p", "K1", "P1B", "MK1", "VDD", 2, 0.25),
    ("p", "NK3", "PD", "VDD", "VDD", 2, 0.25), ("p", "MK3", "K1", "NK3", "VDD", 2, 0.25),     # XK3A-C
    ("p", "K1D", "P1", "MK3", "VDD", 2, 0.25),
    ("p", "NK2", "PD", "VDD", "VDD", 2, 0.25), ("p", "MK2", "K2D", "NK2", "VDD", 2, 0.25),    # XK2A-C
    ("p", "K2", "P2B", "MK2", "VDD", 2, 0.25),
    ("p", "NK4", "PD", "VDD", "VDD", 2, 0.25), ("p", "MK4", "K2", "NK4", "VDD", 2, 0.25),     # XK4A-C
    ("p", "K2D", "P2", "MK4", "VDD", 2, 0.25),
]
# The quad's rails in chop_tg's order (Y and Z each beside one input). In the drive tier A and B are
# the outermost rails, between VSS's two: G1's rail beside Z's over 120 um coupled 12.3 fF into TINN
# alone (18 fC at each rise of G1), and the start stack's mid node S1, which follows G1 by 0.2 V,
# beside A's coupled 11.7 fF into INN alone. The joins between the tiers put A's and B's columns
# between the supplies': B's beside G1's coupled 5.5 fF into INP alone.
# Every other band, and the joins, read the same backwards with the phases exchanged (G1 for G2, K1D
# for K2D, P1B for P2B, ...), so each rail of phase 1 has the neighbours of its phase-2 partner. The
# orders by first use gave G2 35.6 fF to G1D, G2D 12.6 fF to S1 and 6.5 fF to P2R with no partner on
# the other phase, and the two edges' glitch areas at OUT parted by 400 mV.us at any offset.
CHOP_IN_ORDER = {"nsd": ["Y", "S1D", "G1D", "K1D", "K1", "G1", "S1", "S2", "G2", "K2", "K2D", "G2D", "S2D",
                         "VSS", "A", "B", "Z"],
                 "psd": ["Z", "B", "A", "Y", "NK1", "MK1", "K1", "NK3", "MK3", "K1D", "K2D", "MK4", "NK4", "K2",
                         "MK2", "NK2"],
                 "ngate": ["K1", "P1", "K1D", "P1B", "VDD", "G1D", "G1", "G2", "G2D", "PD", "P2B", "K2D", "P2", "K2"],
                 "pgate": ["K1", "P1", "K1D", "P1B", "PD", "P2B", "K2D", "P2", "K2"],
                 "tiers": ["A", "VSS", "B", "VDD", "G1D", "G1", "G2", "G2D", "VDD", "P1", "P1B", "P2B", "P2"]}
CHOP_IN_PORTS = ["A", "B", "Y", "Z", "P1", "P1B", "P2", "P2B", "PD", "VDD", "VSS"]
BOOST_SIDE = 14.0                    # um, the boost capacitors' side (cells/chop_in.spice)


def chop_in(layout):
    return tiered_cell(layout, "chop_in", [CHOP_IN_QUAD, CHOP_IN_DRIVE], [[], []], CHOP_IN_PORTS,
                       CHOP_IN_ORDER, (False, False),
                       mims={1: [(g, k, BOOST_SIDE) for g, k in (("G1", "K1"), ("G1D", "K1D"), ("G2", "K2"),
                                                                ("G2D", "K2D"))]})


# ---------------------------------------------------------------------------------------------
# POLY RESISTORS
# sky130_fd_pr__res_high_po: a body of width w marked by POLYRES, folded into legs of at most
# LEG_MAX um, with a head of 2.16 um at each end holding a 0.19 x 2.0 um licon; RPM, PSDM and NPC
# cover the whole resistor. Each head reaches its rail with a met1 strap.
LEG_MAX = 40.0
HEAD = 2.16


def resistor(cell, x0, y0, width, length, rail_a, rail_b, leg_max=LEG_MAX, legs=None):
    """Resistor whose first leg starts at (x0, y0) going up; returns the x just past it and the
    x of its two heads' straps."""
    legs = legs or max(1, int(-(-length // leg_max)))
    pitch = width + 0.6
    leg = (length - (legs - 1) * pitch) / legs      # Magic counts a turn as one pitch of length
    body = []
    for k in range(legs):
        x = x0 + k * pitch
        body.append((x, y0, x + width, y0 + leg))
        if k < legs - 1:                           # the turn, at the top or the bottom
            y = y0 + leg if k % 2 == 0 else y0 - width
            body.append((x, y, x + pitch + width, y + width))
    for box in body:
        cell.box(POLY, *box)
        cell.box(POLYRES, *box)
    # heads: the first leg's bottom end and the last leg's free end
    last_x = x0 + (legs - 1) * pitch
    last_up = (legs - 1) % 2 == 1
    heads = [(x0, y0 - HEAD, rail_a, False), (last_x, (y0 + leg) if not last_up else y0 - HEAD, rail_b, True)]
    if legs % 2 == 0:
        heads[1] = (last_x, y0 - HEAD, rail_b, False)
    else:
        heads[1] = (last_x, y0 + leg, rail_b, True)
    ys, straps = [], []
    for hx, hy, rail, top in heads:
        cell.box(POLY, hx, hy, hx + width, hy + HEAD)
        cx = hx + width / 2
        cy1 = hy + (HEAD - 2.0) / 2
        cell.box(LICON, cx - 0.095, cy1, cx + 0.095, cy1 + 2.0)
        cell.box(LI, cx - 0.175, cy1 - 0.08, cx + 0.175, cy1 + 2.08)
        cell.box(MCON, cx - 0.085, cy1 + 0.2, cx + 0.085, cy1 + 0.37)
        ry1, ry2 = rail
        cell.box(MET1, cx - 0.16, min(cy1 + 0.14, ry1), cx + 0.16, max(cy1 + 0.43, ry2))
        cell.box(VIA1, cx - 0.075, (ry1 + ry2) / 2 - 0.075, cx + 0.075, (ry1 + ry2) / 2 + 0.075)
        ys += [hy, hy + HEAD]
        straps.append(cx)
    x1, x2 = x0 - 0.5, last_x + width + 0.5
    y1, y2 = min(ys + [y0 - width]) - 0.2, max(ys + [y0 + leg + width]) + 0.2
    for layer in (RPM, PSDM, NPC):
        cell.box(layer, x1, y1, x2, y2)
    return x2 + 1.4, straps


# ---------------------------------------------------------------------------------------------
# SMALL CELLS ON RAILS
# NMOS row below, PMOS row above. Rails (met2) in four bands: the NMOS sources and drains below
# their row, the NMOS gates above it, the PMOS gates below their row, the PMOS sources and drains
# above it; VSS at the bottom, VDD at the top. A net with rails in several bands is joined by a
# met3 column at the left end. Each PMOS bulk net other than VDD gets an n-well of its own.
def fingers(device):
    """(kind, drain, gate, source, bulk, finger width, l, low_vt) for each finger of a device
    (kind, drain, gate, source, bulk, w, l[, nf[, "lvt"]])."""
    kind, drain, gate, source, bulk, w, l = device[:7]
    nf = device[7] if len(device) > 7 else 1
    low_vt = len(device) > 8 and device[8] == "lvt"
    return [(kind, drain, gate, source, bulk, w / nf, l, low_vt)] * nf


def pair_fingers(a, b, nf):
    """Fingers of two matched devices of nf fingers each in A B B A order, a dummy at each end
    (gate, drain and source on the bulk: shorted, so LVS drops it)."""
    order = [a if k % 4 in (0, 3) else b for k in range(2 * nf)]
    w, l, bulk = a[5] / nf, a[6], a[4]
    dummy = (a[0], bulk, bulk, bulk, bulk, w, l, False)
    return [dummy] + [(d[0], d[1], d[2], d[3], d[4], w, l, False) for d in order] + [dummy]


RAIL_LEFT = -4.0 - 0.7 * 8


def rail_cell(layout, name, devices, ports, mims=(), resistors=(), order=None):
    """devices: MOSFETs (see fingers) or ("pair", device, device, nf) in placing order; mims:
    (top, bottom); resistors: (a, b, w, l); order: band name ("nsd", "ngate", "pgate", "psd") to
    the nets to place first in that band, from the rows outwards for the source and drain bands
    and from the NMOS row upwards for the gate bands."""
    order = order or {}
    cell = Cell(layout, name)
    expanded = []
    for d in devices:
        expanded += pair_fingers(d[1], d[2], d[3]) if d[0] == "pair" else fingers(d)
    nmos = [d for d in expanded if d[0] == "n"]
    pmos = [d for d in expanded if d[0] == "p"]
    for d in nmos:
        if d[4] != "VSS":
            raise ValueError(f"{name}: an NMOS bulk other than VSS ({d})")

    def band(nets, base, step):
        return {n: (base + k * step, base + k * step + RAIL_W) for k, n in enumerate(nets)}

    def ordered(items, first=()):
        items = list(dict.fromkeys(items))
        return [n for n in first if n in items] + [n for n in items if n not in first]

    n_sd = ordered((n for d in nmos for n in (d[1], d[3])), order.get("nsd", ()))
    n_g = ordered((d[2] for d in nmos), order.get("ngate", ()))
    p_g = ordered((d[2] for d in pmos), order.get("pgate", ()))
    p_sd = ordered([n for d in pmos for n in (d[1], d[3])] + [d[4] for d in pmos if d[4] != "VDD"],
                   order.get("psd", ()))
    p_sd = [n for n in p_sd if n != "VDD"] + (["VDD"] if "VDD" in p_sd else [])
    r_nets = ordered(n for r in resistors for n in r[:2])
    n_height = max([d[5] for d in nmos] + [0.42])
    p_height = max([d[5] for d in pmos] + [0.42])
    low = band(n_sd, -0.8 - RAIL_W, -RAIL_PITCH)
    vss_top = -0.8 - len(n_sd) * RAIL_PITCH - 0.1
    vss = (vss_top - 0.5, vss_top)
    res_band = band(r_nets, vss[0] - 0.6 - RAIL_W, -RAIL_PITCH)
    ngate = band(n_g, n_height + 1.0, RAIL_PITCH)
    pgate_base = n_height + 1.0 + len(n_g) * RAIL_PITCH + 0.6
    pgate = band(p_g, pgate_base, RAIL_PITCH)
    p_y = pgate_base + len(p_g) * RAIL_PITCH + 1.0
    high = band(p_sd, p_y + p_height + 0.8, RAIL_PITCH)
    vdd_y = p_y + p_height + 0.8 + len(p_sd) * RAIL_PITCH + 0.1
    vdd = (vdd_y, vdd_y + 0.5)

    def rail_of(table, net):
        return vdd if net == "VDD" and net not in table else vss if net == "VSS" and net not in table \
            else table[net]

    def low_vt_mark(box):
        x1, y1, x2, y2 = box
        cell.box(LVTN, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)

    # NMOS row with substrate taps at its ends and every 12 um
    x = 0.0
    tap(cell, x - 0.95, 0.0, n_height, vss, "p")
    since_tap = 0.0
    for kind, drain, gate, source, bulk, w, l, low_vt in nmos:
        if since_tap > 12.0:
            tap(cell, x, 0.0, n_height, vss, "p")
            x += 0.95
            since_tap = 0.0
        box = mosfet(cell, x, 0.0, w, rail_of(low, drain), rail_of(low, source), ngate[gate], up=True, length=l)
        cell.box(NSDM, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        if low_vt:
            low_vt_mark(box)
        x += 2 * SD + l + 1.0
        since_tap += 2 * SD + l + 1.0
    tap(cell, x - 0.2, 0.0, n_height, vss, "p")
    right = x + 0.8

    # PMOS row, grouped by bulk net, each group in its own n-well with taps at its ends and every
    # 12 um
    x = 0.0
    for bulk in ordered(d[4] for d in pmos):
        group = [d for d in pmos if d[4] == bulk]
        rail = vdd if bulk == "VDD" else high[bulk]
        tap(cell, x, p_y, p_height, rail, "n")
        start = x
        x += 0.95
        since_tap = 0.0
        for kind, drain, gate, source, _, w, l, low_vt in group:
            if since_tap > 12.0:
                tap(cell, x - 0.4, p_y, p_height, rail, "n")
                x += 0.55
                since_tap = 0.0
            box = mosfet(cell, x, p_y + p_height - w, w, rail_of(high, drain), rail_of(high, source),
                         pgate[gate], up=False, length=l)
            cell.box(PSDM, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
            if low_vt:
                low_vt_mark(box)
            x += 2 * SD + l + 1.0
            since_tap += 2 * SD + l + 1.0
        tap(cell, x - 0.6, p_y, p_height, rail, "n")     # both ends: every p-diff within 15 um of a tap
        cell.box(NWELL, start - 0.3, p_y - 0.7, x, p_y + p_height + 0.3)
        x += 2.0
    right = max(right, x)

    # resistors in a row below the VSS rail
    x = 0.0
    for a, b, w, l in resistors:
        top = res_band[r_nets[-1]][0] - 1.0 - HEAD
        legs = max(1, int(-(-l // LEG_MAX)))
        leg = (l - (legs - 1) * (w + 0.6)) / legs
        x, _ = resistor(cell, x, top - leg, w, l, res_band[a], res_band[b])
    right = max(right, x)

    # MIM capacitors at the right end: bottom plate on met3, top plate up through met4
    mim_x = right + 1.0
    mim_rails = []
    for top, bottom, *size in mims:                 # (top, bottom[, side]), a unit by default
        side = size[0] if size else UNIT
        mim_rails.append((top, bottom, mim_x, side))
        mim_x += side + 3.0
    if mims:
        right = mim_x

    # rails
    left = RAIL_LEFT
    for table in (low, ngate, pgate, high, res_band):
        for net, (y1, y2) in table.items():
            cell.box(MET2, left, y1, right, y2)
    for y1, y2 in (vss, vdd):
        cell.box(MET2, left, y1, right, y2)

    # MIM units: met3 bottom plate joined to its rail by via2, met4 over the top plate joined down
    # to a met3 island on the top net's rail
    for top, bottom, mx, side in mim_rails:
        rails = {**low, **ngate, **pgate, **high, "VSS": vss, "VDD": vdd}
        by = rails[bottom]
        ty = rails[top]
        my = max(vdd[1], max(y for y1, y in rails.values())) + 2.0
        cell.box(MET3, mx - 0.14, my - 0.14, mx + side + 0.14, my + side + 0.14)
        cell.box(CAPM, mx, my, mx + side, my + side)
        cell.cuts(VIA3, mx, my + 0.9, mx + side, my + side - 0.9, 0.2, 0.6, 0.3)
        cell.box(MET4, mx + 0.1, my + 0.7, mx + side - 0.1, my + side - 0.7)
        # bottom plate down to its rail
        cell.box(MET3, mx, by[0], mx + 0.6, my)
        cell.box(VIA2, mx + 0.2, (by[0] + by[1]) / 2 - 0.1, mx + 0.4, (by[0] + by[1]) / 2 + 0.1)
        # top plate: met4 down the right side onto a met3 island on the top net's rail
        tx = mx + side - 1.6
        cell.box(MET4, tx, ty[0] - 0.2, tx + 1.0, my + 1.0)
        cell.box(MET3, tx, ty[0] - 0.05, tx + 1.0, ty[1] + 0.05)
        cell.box(VIA3, tx + 0.4, (ty[0] + ty[1]) / 2 - 0.1, tx + 0.6, (ty[0] + ty[1]) / 2 + 0.1)
        cell.box(VIA2, tx + 0.4, (ty[0] + ty[1]) / 2 - 0.1, tx + 0.6, (ty[0] + ty[1]) / 2 + 0.1)

    # met3 columns joining a net's rails in several bands
    bands = (low, ngate, pgate, high, res_band, {"VSS": vss, "VDD": vdd})
    column = left + 0.2
    for net in ordered(n for table in bands for n in table):
        pieces = [table[net] for table in bands if net in table]
        if len(pieces) < 2:
            continue
        cell.box(MET3, column, min(p[0] for p in pieces) - 0.05, column + 0.4, max(p[1] for p in pieces) + 0.05)
        for y1, y2 in pieces:
            cell.box(VIA2, column + 0.1, (y1 + y2) / 2 - 0.1, column + 0.3, (y1 + y2) / 2 + 0.1)
        column += 0.7

    # ports, on the first rail of each port net
    for net in ports:
        y1, y2 = next(table[net] for table in bands if net in table)
        cell.port(MET2, net, right - 0.6, y1, right, y2)
    cell.rails = {net: [table[net] for table in bands if net in table]
                  for net in ordered(n for table in bands for n in table)}
    cell.right = right
    usable = (mim_rails[0][2] if mims else right) - 1.5       # clear of the MIM units' met3
    start = max(1.0, column + 0.6)                              # clear of the join columns
    cell.pins = {net: [(start, usable, *rail) for rail in rails] for net, rails in cell.rails.items()
                 if net in ports}
    return cell


CHOPGATE = [
    ("p", "DLY", "RST", "VDD", "VDD", 0.42, 8), ("n", "DLY", "RST", "VSS", "VSS", 1, 0.15),
    ("p", "RSTD", "DLY", "VDD", "VDD", 1, 0.25), ("n", "RSTD", "DLY", "VSS", "VSS", 0.5, 0.15),
    ("p", "NA1", "P1", "VDD", "VDD", 4, 0.25), ("p", "P1RB", "RSTD", "NA1", "VDD", 4, 0.25),
    ("n", "P1RB", "P1", "VSS", "VSS", 1, 0.15), ("n", "P1RB", "RSTD", "VSS", "VSS", 1, 0.15),
    ("p", "P1R", "P1RB", "VDD", "VDD", 4, 0.25), ("n", "P1R", "P1RB", "VSS", "VSS", 2, 0.15),
    ("p", "NB1", "P2", "VDD", "VDD", 4, 0.25), ("p", "P2RB", "RSTD", "NB1", "VDD", 4, 0.25),
    ("n", "P2RB", "P2", "VSS", "VSS", 1, 0.15), ("n", "P2RB", "RSTD", "VSS", "VSS", 1, 0.15),
    ("p", "P2R", "P2RB", "VDD", "VDD", 4, 0.25), ("n", "P2R", "P2RB", "VSS", "VSS", 2, 0.15),
]

INBIAS_HALF = [      # the GP side; the GN side is its mirror image
    ("p", "RSTBP", "RST", "VDD", "VDD", 1, 0.25), ("n", "RSTBP", "RST", "VSS", "VSS", 0.5, 0.15),
    ("p", "GP", "GP", "MP", "MP", 0.42, 2), ("p", "VCMI", "VCMI", "MP", "MP", 0.42, 2),
    ("n", "GP", "RST", "VCMI", "VSS", 0.84, 0.15), ("n", "GP", "RSTBP", "GP", "VSS", 0.42, 0.15),
]
INBIAS_SHARED = ("RST", "VCMI", "VDD", "VSS")


# Three tiers, each an NMOS row under a PMOS row on rails of its own (top tier first). The pair is
# split between the top two tiers, A B B A over B A A B, with a dummy at each row end; each fold
# sink has half its fingers in each of the two tiers, in mirrored order. Nets in several tiers
# are joined by met3 columns at the left, those of GP and GN between VDD and TAIL columns.
GM1 = [
    [   # pair, first half of the fold sinks
        ("pair", ("p", "FP", "GP", "TAIL", "VDD", 450, 1.25), ("p", "FN", "GN", "TAIL", "VDD", 450, 1.25), 45),
        ("n", "FP", "NS", "SP", "VSS", 24, 16, 6),              # XMS1, 6 of 12 fingers
        ("n", "FN", "NS", "SN", "VSS", 24, 16, 6),              # XMS2
        ("n", "FP", "NCM", "SQP", "VSS", 4, 16),                # XMS3, 1 of 2
        ("n", "FN", "NCM", "SQN", "VSS", 4, 16),                # XMS4
    ],
    [   # pair, second half of the fold sinks
        ("pair", ("p", "FN", "GN", "TAIL", "VDD", 450, 1.25), ("p", "FP", "GP", "TAIL", "VDD", 450, 1.25), 45),
        ("n", "FN", "NCM", "SQN", "VSS", 4, 16),                # XMS4, 1 of 2
        ("n", "FP", "NCM", "SQP", "VSS", 4, 16),                # XMS3
        ("n", "FN", "NS", "SN", "VSS", 24, 16, 6),              # XMS2, 6 of 12 fingers
        ("n", "FP", "NS", "SP", "VSS", 24, 16, 6),              # XMS1
    ],
    [   # tail, references, cascodes, output chopper, common-mode sinks' diode
        ("p", "PDB", "PD", "VDD", "VDD", 1, 0.25),              # XIP0
        ("n", "PDB", "PD", "VSS", "VSS", 0.5, 0.15),            # XIN0
        ("n", "PB", "NBIAS", "VSS", "VSS", 2, 4),               # XMB1
        ("p", "PB", "PB", "VDD", "VDD", 8, 2, 2),               # XMB2
        ("p", "PB", "PDB", "VDD", "VDD", 1, 0.25),              # XMB2PD
        ("p", "TAIL", "PB", "VDD", "VDD", 96, 2, 24),           # XMT
        ("n", "NS", "NS", "SR0", "VSS", 16, 16, 4),             # XMSR
        ("p", "NS", "PB", "VDD", "VDD", 16, 2, 4),              # XMSF
        ("n", "NS", "PD", "VSS", "VSS", 0.5, 0.15),             # XMSPD
        ("n", "NCM", "NCM", "SQC", "VSS", 8, 16, 2),            # XMSC
        ("p", "NCM", "PB", "VDD", "VDD", 16, 2, 4),             # XMSI
        ("n", "NCM", "PD", "VSS", "VSS", 0.5, 0.15),            # XMSCPD
        ("n", "FP", "P1", "XP", "VSS", 2, 0.15),                # XC1
        ("n", "FN", "P1", "XN", "VSS", 2, 0.15),                # XC2
        ("n", "FP", "P2", "XN", "VSS", 2, 0.15),                # XC3
        ("n", "FN", "P2", "XP", "VSS", 2, 0.15),                # XC4
        ("n", "O1P", "VCN", "XP", "VSS", 64, 8, 8),             # XMC1
        ("n", "O1N", "VCN", "XN", "VSS", 64, 8, 8),             # XMC2
        ("n", "PT", "NBIAS", "VSS", "VSS", 2, 10),              # XMB9
        ("p", "PT", "PT", "TR0", "VDD", 4, 8),                  # XMB10
        ("p", "PT", "PDB", "VDD", "VDD", 1, 0.25),              # XMB10PD
        ("p", "YP", "PT", "TP", "VDD", 16, 8, 4),               # XMU1
        ("p", "YN", "PT", "TN", "VDD", 16, 8, 4),               # XMU2
        ("p", "YP", "P1B", "ZP", "VDD", 2, 0.25),               # XD1
        ("p", "YN", "P1B", "ZN", "VDD", 2, 0.25),               # XD2
        ("p", "YP", "P2B", "ZN", "VDD", 2, 0.25),               # XD3
        ("p", "YN", "P2B", "ZP", "VDD", 2, 0.25),               # XD4
        ("p", "O1P", "VCP", "ZP", "VDD", 16, 1, 4, "lvt"),      # XMD1
        ("p", "O1N", "VCP", "ZN", "VDD", 16, 1, 4, "lvt"),      # XMD2
        ("p", "VCN", "PB", "VDD", "VDD", 4, 2),                 # XMB4
        ("n", "VCN", "VCN", "VCNR", "VSS", 0.42, 7),            # XMB3
        ("n", "VCN", "PD", "VSS", "VSS", 0.5, 0.15),            # XMB4PD
        ("p", "VCP", "VCP", "VCPR", "VDD", 4, 1, 1, "lvt"),     # XMB5
        ("n", "VCP", "NBIAS", "VSS", "VSS", 1, 4),              # XMB6
    ],
]
GM1_RESISTORS = [
    [],
    [("SP", "VSS", 2.85, 174), ("SN", "VSS", 2.85, 174),                           # XRS1, XRS2
     ("SR0", "SR1", 2.85, 174), ("SR1", "SR2", 2.85, 174), ("SR2", "VSS", 2.85, 174)],   # XRSR1-3
    [("SQP", "VSS", 1.41, 260), ("SQN", "VSS", 1.41, 260),                         # XRS3, XRS4
     ("SQC", "VSS", 1.41, 260),                                                    # XRSC
     ("VDD", "TR1", 1.41, 216), ("TR1", "TR2", 1.41, 216), ("TR2", "TR3", 1.41, 216),
     ("TR3", "TR0", 1.41, 216),                                                    # XRT1-4
     ("VDD", "TP", 1.41, 216), ("VDD", "TN", 1.41, 216),                           # XRU1, XRU2
     ("VCNR", "VSS", 0.35, 370), ("VDD", "VCPR", 0.35, 950)],                      # XRB3, XRB5
]
# Each side's sensitive nets have quiet neighbours, mirrored; the gates sit at the top of their
# band, next to the pair, so that no clock line runs beside them.
GM1_ORDER = {
    "nsd": ["PB", "NS", "SP", "FP", "XP", "O1P", "O1N", "XN", "SQP", "SQN", "FN", "SN", "NCM"],
    "psd": ["PB", "TP", "YP", "ZP", "O1P", "FP", "TAIL", "FN", "O1N", "ZN", "YN", "TN"],
    "ngate": ["P1", "P2", "PD", "NBIAS", "NS", "NCM", "VCN", "O1P", "O1N"],
    "pgate": ["PDB", "P1B", "P2B", "PT", "PB", "GP", "GN", "VCP"],
    "tiers": ["VDD", "GP", "TAIL", "GN", "VDD", "VSS", "FP", "NS", "FN", "VSS"],
}
GM1_MIRRORED = (False, True, False)         # tiers whose rails take the other side's order
GM1_PORTS = ["GP", "GN", "O1P", "O1N", "FP", "FN", "NCM", "P1", "P1B", "P2", "P2B", "NBIAS", "PD", "VDD", "VSS"]


def gm1(layout):
    return tiered_cell(layout, "gm1", GM1, GM1_RESISTORS, GM1_PORTS, GM1_ORDER, GM1_MIRRORED)


def mirrored_order(order):
    """The rail order with the two sides' nets exchanged (GP and GN, FP and FN, ...)."""
    swap = {}
    for a, b in (("GP", "GN"), ("FP", "FN"), ("SP", "SN"), ("SQP", "SQN"), ("O1P", "O1N"), ("XP", "XN"),
                 ("YP", "YN"), ("ZP", "ZN"), ("TP", "TN")):
        swap[a], swap[b] = b, a
    return {band: [swap.get(n, n) for n in nets] for band, nets in order.items()}


def copy_boxes(part, cell, trans):
    """Every box of a part drawn in its own layout, into cell under trans."""
    layout = cell.cell.layout()
    for index in part.layout.layer_indexes():
        info = part.layout.get_info(index)
        target = layout.layer(info.layer, info.datatype)
        for shape in part.cell.shapes(index).each():
            if shape.is_box():
                cell.cell.shapes(target).insert(shape.dbox.transformed(trans))


def tiered_cell(layout, name, tiers, resistors, ports, order, mirrored, gap=2.0, mims=None):
    """rail_cell tiers stacked downwards; a net in several tiers is joined by a met3 column left of
    the tiers' rails, in order["tiers"] first (a net may be listed twice), then by first use. mims:
    {tier: rail_cell's mims}."""
    global LABELS
    cell = Cell(layout, name)
    parts, y = [], 0.0
    labels, LABELS = LABELS, False
    try:
        for k, (devices, tier_resistors) in enumerate(zip(tiers, resistors)):
            nets = {"VDD", "VSS"} | {n for r in tier_resistors for n in r[:2]} | \
                {n for d in devices for m in (d[1:3] if d[0] == "pair" else (d,)) for n in m[1:5]}
            part = rail_cell(db.Layout(), f"tier{k}", devices, [n for n in ports if n in nets],
                             resistors=tier_resistors, order=mirrored_order(order) if mirrored[k] else order,
                             mims=(mims or {}).get(k, ()))
            box = part.cell.dbbox()
            if parts:
                y = parts[-1][1] + parts[-1][0].cell.dbbox().bottom - gap - box.top
            parts.append((part, y))
    finally:
        LABELS = labels
    for part, dy in parts:
        copy_boxes(part, cell, db.DCplxTrans(db.DVector(0.0, dy)))

    # joins between tiers
    left = RAIL_LEFT
    shared = [n for n in dict.fromkeys(n for part, _ in parts for n in part.rails)
              if sum(n in part.rails for part, _ in parts) > 1]
    columns = [n for n in order.get("tiers", ()) if n in shared] + \
        [n for n in shared if n not in order.get("tiers", ())]
    for j, net in enumerate(columns):
        x = left - 0.8 - 0.7 * j
        ys = [(part.rails[net][0][0] + dy, part.rails[net][0][1] + dy) for part, dy in parts if net in part.rails]
        cell.box(MET3, x, min(y1 for y1, _ in ys) - 0.05, x + 0.4, max(y2 for _, y2 in ys) + 0.05)
        for y1, y2 in ys:
            cell.box(MET2, x - 0.05, y1, left + 0.1, y2)
            cell.box(VIA2, x + 0.1, (y1 + y2) / 2 - 0.1, x + 0.3, (y1 + y2) / 2 + 0.1)

    # ports on the first tier that has the net; pins on every tier
    cell.pins = {}
    for net in ports:
        part, dy = next((p, d) for p, d in parts if net in p.rails)
        y1, y2 = part.rails[net][0]
        cell.port(MET2, net, part.right - 0.6, y1 + dy, part.right, y2 + dy)
        cell.pins[net] = [(x1, x2, y1 + dy, y2 + dy) for p, dy in parts for x1, x2, y1, y2 in p.pins.get(net, ())]
    return cell


def chopgate(layout):
    return rail_cell(layout, "chopgate", CHOPGATE, ["P1", "P2", "RST", "P1R", "P1RB", "P2R", "P2RB",
                                                    "VDD", "VSS"], mims=[("DLY", "VSS")])


def inbias(layout):
    """Two mirrored halves, so that RST's and RSTB's couplings to GP and to GN match: a charge
    difference at the reset's release is an offset at the gates (0.4 mV with one RSTB inverter
    and both sides on one set of rails, extracted)."""
    half = rail_cell(db.Layout(), "half", INBIAS_HALF, [])
    cell = Cell(layout, "inbias")
    gap = 0.6
    shift = -half.right - gap
    for mirror in (False, True):
        trans = db.DCplxTrans(1.0, 180.0, True, 0.0, 0.0) if mirror else db.DCplxTrans(1.0, 0.0, False, 0.0, 0.0)
        copy_boxes(half, cell, trans * db.DCplxTrans(db.DVector(shift, 0.0)))
    # shared rails bridge the axis; the ports sit on the outer ends
    for net in INBIAS_SHARED:
        for y1, y2 in half.rails[net]:
            cell.box(MET2, -gap - 0.2, y1, gap + 0.2, y2)
    for net, side in (("GP", -1), ("GN", 1), ("VCMI", -1), ("RST", -1), ("VDD", -1), ("VSS", -1)):
        y1, y2 = half.rails["GP" if net == "GN" else net][0]
        x = -gap - 1.2 if side < 0 else gap + 0.6
        cell.port(MET2, net, x, y1, x + 0.6, y2)
    # the core drops GP and GN at the outer ends, mirror images, and the shared nets at the axis:
    # with GP's drop beside RST's, GP took 6.8 fF more from RST than GN, and RST's fall left 0.75 mV
    # on the gates (extracted core)
    cell.pins = {"GP": [(shift + 1.0, shift + 1.8, *r) for r in half.rails["GP"]],
                 "GN": [(-shift - 1.8, -shift - 1.0, *r) for r in half.rails["GP"]]}
    for net in INBIAS_SHARED:
        cell.pins[net] = [(-1.6, 1.6, *r) for r in half.rails[net]]
    return cell


# ---------------------------------------------------------------------------------------------
# CORE
# The capacitor array at the left; the choppers, the chopper gate, the gate bias and R_hp in a row
# to its right; Gm1 below, with R_fb beside it. Nets run on met4 tracks in two channels: above the
# array (the P side's top plates) and between the row and Gm1 (everything else); each pin reaches
# its track by a met3 drop from its met2 rail. The Cin, Cfb and Chp top plates of each side leave
# the array on the side that the array's routing gives them (P above, N below).
TRACK_H, TRACK_PITCH = 1.4, 2.0
TOP_TRACKS = ["TFBP", "THPP", "TINP"]         # TINP outermost: no line crosses it
# the gate nodes run between the two supplies' tracks, the chopped top plates and clocks further out.
# The clocks lie between PD and VCMI: with P1 beside HPZ (and not HPY) every P1 edge put 21 fF of
# charge onto one Chp path, a 10 kHz glitch at OUT
BOTTOM_TRACKS = ["TINN", "TFBN", "THPN", "VSS", "GP", "GN", "VDD", "INP", "INN", "OUTP", "OUTN",
                 "OUTPR", "OUTNR", "VDP", "VDN", "HPY", "HPZ", "PD", "P1", "P1B", "P2", "P2B", "P1R",
                 "P1RB", "P2R", "P2RB", "RST", "VCMI", "NBIAS", "O1P", "O1N", "FP", "FN", "NCM"]
CLOCKS = ("P1", "P1B", "P2", "P2B", "P1R", "P1RB", "P2R", "P2RB", "RST")
STATIC = ("VDD", "NBIAS", "VSS", "PD")                # in drop order, NBIAS between the supplies
# extra space before a track: TINP and THPP run side by side over 100 um, and GP beside GN coupled
# them by 105 fF across the core's channel; OUTP beside INN fed 7.8 fF of OUT's edges to one input
TRACK_SPACE = {"TINP": 2.0, "GN": 2.0, "OUTP": 2.0}
CORE_PORTS = ["INP", "INN", "OUTP", "OUTN", "O1P", "O1N", "FP", "FN", "NCM", "VDP", "VDN", "VCMI", "P1",
              "P1B", "P2", "P2B", "RST", "NBIAS", "PD", "VDD", "VSS"]
LEAVES = [   # instance, cell, {cell pin: core net}
    ("CHin", "chop_in", {"A": "INN", "B": "INP", "Y": "TINP", "Z": "TINN", "P1": "P1R", "P1B": "P1RB",
                         "P2": "P2R", "P2B": "P2RB"}),
    ("CHfb", "chop_tg", {"A": "OUTPR", "B": "OUTNR", "Y": "TFBP", "Z": "TFBN", "P1": "P1R",
                         "P1B": "P1RB", "P2": "P2R", "P2B": "P2RB"}),
    ("CHdsl", "chop_tg", {"A": "VDN", "B": "VDP", "Y": "HPY", "Z": "HPZ", "P1": "P1R", "P1B": "P1RB",
                          "P2": "P2R", "P2B": "P2RB"}),
    ("chopgate", "chopgate", {}),
    ("inbias", "inbias", {}),
]
ROW_START, ROW_GAP = 159.3, 6.0       # CHin's second VDD join widens it 0.7 um to the left
R_HP_LENGTH = 885.0                  # um of res_high_po w=0.35 a side, as in cells/core.spice
# after CHin, so that the drops of the leaves after it clear those of Gm1 and R_fb (at 6 and 10 um
# met3 drops met at x = 290 and 318, shorting P1R and OUTNR to OUT; 25 and 30 um are clean)
ROW_GAP_AFTER_CHIN = 25.0
LEAF_Y = -60.0
GM1_TOP = -215.0


def core(layout):
    global LABELS
    LABELS = False
    try:
        parts = {"capbank": capbank(layout), "chop_tg": chop_tg(layout), "chop_in": chop_in(layout),
                 "chopgate": chopgate(layout),
                 "inbias": inbias(layout), "gm1": gm1(layout)}
    finally:
        LABELS = True
    cell = Cell(layout, "core")
    track_y = {}
    for tracks, y, step in ((TOP_TRACKS, 28.0, 2.4), (BOTTOM_TRACKS, -136.4, -TRACK_PITCH)):
        for net in tracks:
            y += TRACK_SPACE.get(net, 0.0) * (1 if step > 0 else -1)
            track_y[net] = y
            y += step
    reach = {}                                     # net: [x of every connection]

    def place(part, x, y):
        cell.cell.insert(db.DCellInstArray(parts[part].cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def via_stack(x, y, net, from_layer):
        """From a met2 (or met3) point at (x, y) down or up a met3 drop to the net's track."""
        ty = track_y[net]
        if from_layer == MET2:
            cell.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        lo, hi = sorted((y, ty + TRACK_H / 2))
        cell.box(MET3, x - 0.2, lo - 0.2, x + 0.2, hi + 0.2)
        cell.box(VIA3, x - 0.1, ty + TRACK_H / 2 - 0.1, x + 0.1, ty + TRACK_H / 2 + 0.1)
        reach.setdefault(net, []).append(x)

    def quiet_between(nets):
        """Pins in drop order: signals, then supplies and biases, then clocks. The drops run side by
        side for up to 100 um; a chopper quad's Z drop beside P1R put 6.5 fF from P1R onto TINN and
        TFBN (0.5 fF onto TINP and TFBP), and Gm1's O1N drop beside P1 11 fF."""
        rank = {net: (2, 0) if net in CLOCKS else (1, STATIC.index(net)) if net in STATIC else (0, 0)
                for net in nets.values()}
        return dict(sorted(nets.items(), key=lambda item: rank[item[1]]))

    def drops(part, x0, y0, nets):
        """One drop for each of the part's pin nets, at distinct x along its rails."""
        used = []
        for pin, net in nets.items():
            x1, x2, y1, y2 = min(parts[part].pins[pin], key=lambda r: abs(r[2] + y0 - track_y[net]))
            x = x1 + 0.4
            while any(abs(x - u) < 0.9 for u in used):
                x += 0.9
            if x > x2:
                raise ValueError(f"{part}: no room on the rail of {pin} for another drop")
            used.append(x)
            via_stack(x0 + x, y0 + (y1 + y2) / 2, net, MET2)

    # ARRAY: gate-node and VSS buses run down into the channel; the top plates leave by met4 and met5
    place("capbank", 0.0, 0.0)
    top_y = y_of(-1) + UNIT + 0.14
    bottom_y = y_of(len(ROW_SIDES)) - 0.14
    for net, bx in BUS_X.items():
        ty = track_y[net]
        cell.box(MET2, bx, ty, bx + 1.2, bottom_y - 6.0)
        cell.box(MET3, bx + 0.2, ty + 0.2, bx + 1.0, ty + TRACK_H - 0.2)
        cell.box(VIA2, bx + 0.5, ty + 0.6, bx + 0.7, ty + 0.8)
        cell.box(VIA3, bx + 0.5, ty + 0.6, bx + 0.7, ty + 0.8)
        reach.setdefault(net, []).append(bx + 0.6)
    for side, net in (("P", "TINP"), ("N", "TINN")):                       # TIN buses to their tracks
        x1, x2 = tin_bus_x(side)
        ty = track_y[net]
        if side == "P":
            cell.box(MET5, x1, top_y, x2, ty + TRACK_H + 0.1)
        else:
            cell.box(MET5, x1, ty - 0.1, x2, bottom_y)
        cell.box(VIA4, x1 + 0.4, ty + 0.3, x1 + 1.2, ty + 1.1)
        reach.setdefault(net, []).append(x1 + 0.8)
    for net, column, up in (("THPP", 7, True), ("TFBP", 10, True), ("THPN", 8, False), ("TFBN", 5, False)):
        x1, x2 = x_of(column) + 0.4, x_of(column) + 2.4
        ty = track_y[net]
        if up:
            cell.box(MET5, x1, top_y + 7.0, x2, ty + TRACK_H + 0.1)
        else:
            cell.box(MET5, x1, ty - 0.1, x2, bottom_y - 9.0)
        cell.box(VIA4, x1 + 0.6, ty + 0.3, x1 + 1.4, ty + 1.1)
        reach.setdefault(net, []).append(x1 + 1.0)

    # ROW: choppers, chopper gate, gate bias
    x = ROW_START
    for name, part, nets in LEAVES:
        box = parts[part].cell.dbbox()
        x -= box.left
        place(part, x, LEAF_Y)
        pins = dict(nets)
        own = parts[part].pins
        for pin in own:
            pins.setdefault(pin, pin)
        # the gate bias places its own pins (GP and GN at its outer ends, the shared nets at its axis)
        drops(part, x, LEAF_Y, pins if part == "inbias" else quiet_between(pins))
        x += box.right + ROW_GAP + (ROW_GAP_AFTER_CHIN if name == "CHin" else 0.0)

    def poly_resistor(net_a, net_b, length, legs, leg_top, x):
        """A folded resistor whose legs hang from leg_top, its heads' rails joined to their tracks."""
        pitch = 0.35 + 0.6
        leg = (length - (legs - 1) * pitch) / legs
        y0 = leg_top - leg
        below = (y0 - HEAD - 1.5, y0 - HEAD - 1.16)
        above = (leg_top + HEAD + 1.16, leg_top + HEAD + 1.5)
        rail_b = above if legs % 2 else below
        x_end, straps = resistor(cell, x, y0, 0.35, length, below, rail_b, legs=legs)
        for net, strap, rail in ((net_a, straps[0], below), (net_b, straps[1], rail_b)):
            cell.box(MET2, strap - 0.3, rail[0], strap + 0.9, rail[1])
            via_stack(strap + 0.5, (rail[0] + rail[1]) / 2, net, MET2)
        return x_end + 2.0

    # R_HP in the row: odd legs on P (HPY below, THPP above), even legs on N
    for net_a, net_b, legs in (("HPY", "THPP", 17), ("HPZ", "THPN", 18)):
        x = poly_resistor(net_a, net_b, R_HP_LENGTH, legs, -10.0, x)

    # GM1 below the channel
    gm1_box = parts["gm1"].cell.dbbox()
    gy = GM1_TOP - gm1_box.top
    place("gm1", 0.0, gy)
    own = parts["gm1"].pins
    drops("gm1", 0.0, gy, quiet_between({pin: pin for pin in own if pin in track_y}))

    # R_FB beside Gm1, its heads at the bottom; the drops to the channel cross its legs
    x = gm1_box.right + 6.0
    for net_a, net_b in (("OUTP", "OUTPR"), ("OUTN", "OUTNR")):
        x = poly_resistor(net_a, net_b, 6000, 30, GM1_TOP - 1.0, x)

    # TRACKS and ports
    # each track ends at its last connection, the port's label there: run out to the core's right edge,
    # the tracks of Gm1's outputs and fold nodes lay beside NBIAS and each other for 140 um more once
    # CHin had widened the row, and the two edges' glitch areas at OUT parted by 480 mV.us at tt
    for net, xs in reach.items():
        ty = track_y[net]
        x1 = min(xs) - 1.0
        x2 = max(xs) + 1.0
        cell.box(MET4, x1, ty, x2, ty + TRACK_H)
        if net in CORE_PORTS:
            cell.port(MET4, net, x2 - 1.0, ty, x2, ty + TRACK_H)
    return cell


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for draw in (capbank, chop_tg, chop_in, chopgate, inbias, gm1, core):
        layout = db.Layout()
        layout.dbu = DBU
        cell = draw(layout)
        layout.write(str(out / f"{cell.cell.name}.gds"))
        print(f"wrote {out / (cell.cell.name + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
