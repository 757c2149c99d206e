#!/usr/bin/env python3
import sys

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), \
    (70, 20), (70, 44), (71, 20)
LABEL = {MET2: (69, 5), MET4: (71, 5)}

WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]
PITCH_X, PITCH_Y = 6.0, 7.1     # unit tile
TILES = 18                      # 16 x 16 units and a ring of dummies
TRACKS = [1.55 + 0.95 * k for k in range(6)]   # cell-line tracks across each row, metal 3
SPARE = "sp"

# FLOORPLAN
# Top-left quadrant of the 16 x 16 core, outer corner first. The other quadrants are its mirror images, so every
# MSB cell has its centroid exactly at the array centre. Each cell holds two units in each of two rows, chosen so
# that the sum of squared distances from the centre lies within 2 % of its mean in every cell.
QUADRANT = """
12 11 13 09 09 11 13 12
03 02 14 14 04 04 02 03
07 06 07 10 10 08 08 06
08 01 06 01 08 06 14 14
05 01 04 04 01 13 13 05
00 10 10 03 00 03 12 12
00 00 02 02 11 11 .. ..
05 05 07 09 09 07 .. ..
"""
# Central 4 x 4: NSB cells on the three mirror-symmetric rings of four, binary cells and the spare on the inner four
CENTRE = """
15 16 16 15
17 18 19 17
17 sp 18 17
15 16 16 15
"""


def floorplan():
    """{(row, column): cell index or SPARE} over the 16 x 16 core, row 0 at the top."""
    quadrant = [line.split() for line in QUADRANT.split("\n") if line]
    centre = [line.split() for line in CENTRE.split("\n") if line]
    grid = {}
    for row in range(8):
        for column in range(8):
            if quadrant[row][column] != "..":
                for r, c in ((row, column), (row, 15 - column), (15 - row, column), (15 - row, 15 - column)):
                    grid[r, c] = int(quadrant[row][column])
    for row in range(4):
        for column in range(4):
            name = centre[row][column]
            grid[6 + row, 6 + column] = name if name == SPARE else int(name)
    assert len(grid) == 256
    for cell, weight in enumerate(WEIGHTS):
        places = [place for place, name in grid.items() if name == cell]
        assert len(places) == weight, cell
        if weight >= 4:
            assert sum(r for r, _ in places) * 2 == 15 * weight and sum(c for _, c in places) * 2 == 15 * weight, cell
    return grid


def row_tracks(grid):
    """{tile row: [cell on each track, None for a track tied to AVDD]}, tile row 0 at the bottom."""
    tracks = {}
    for row in range(TILES):
        cells = sorted({name for (r, _), name in grid.items() if 16 - r == row and name != SPARE})
        assert len(cells) <= len(TRACKS), row
        tracks[row] = cells + [None] * (len(TRACKS) - len(cells))
    return tracks


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def cuts(self, layer, size, space, x0, x1, y0, y1, inset=0.0):
        """A centred array of square cuts inside the box given, kept inset from its sides."""
        x0, x1, y0, y1 = x0 + inset, x1 - inset, y0 + inset, y1 - inset
        columns = int((x1 - x0 - size + 1e-6) // (size + space)) + 1
        rows = int((y1 - y0 - size + 1e-6) // (size + space)) + 1
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = round(left + i * (size + space), 3), round(bottom + j * (size + space), 3)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tile(drawing, x, y, track=None):
    """One unit at (x, y), its drain on the track given, or a dummy with every terminal on AVDD (track None)."""
    def box(layer, x0, y0, x1, y1):
        drawing.box(layer, x + x0, y + y0, x + x1, y + y1)

    def cuts(layer, size, space, x0, x1, y0, y1, inset=0.0):
        drawing.cuts(layer, size, space, x + x0, x + x1, y + y0, y + y1, inset)

    dummy = track is None

    # IMPLANTS AND WELL TAP
    box(NSDM, 0, 0, PITCH_X, 0.695)
    box(PSDM, 0, 0.695, PITCH_X, PITCH_Y)
    box(LVTN, 0, 5.40, PITCH_X, 7.05)
    box(TAP, 0.15, 0.15, 5.85, 0.56)
    cuts(LICON, 0.17, 0.17, 0.25, 5.75, 0.27, 0.44)

    # SOURCE W=5 L=4 AND LVT CASCODE W=2 L=1 IN ONE DIFFUSION
    box(DIFF, 0.50, 0.83, 5.50, 5.52)
    box(DIFF, 3.50, 5.52, 5.50, 6.92)
    box(POLY, 0, 1.12, 5.63, 5.12)
    box(POLY, 0, 5.62, 5.63, 6.62)
    cuts(LICON, 0.17, 0.17, 0.56, 5.44, 0.89, 1.06)
    cuts(LICON, 0.17, 0.17, 3.56, 5.44, 6.675, 6.845)

    # GATE CONTACTS
    for centre in (3.10, 6.10):
        box(LICON, 0.08, centre - 0.085, 0.25, centre + 0.085)
        box(NPC, -0.02, centre - 0.185, 0.35, centre + 0.185)
        box(LI, 0, centre - 0.135, 0.33, centre + 0.135)
        if not dummy:
            box(MCON, 0.08, centre - 0.085, 0.25, centre + 0.085)

    # AVDD: TAP AND SOURCES
    box(LI, 0, 0.27, PITCH_X, 1.06)
    cuts(MCON, 0.17, 0.19, 0.10, 5.00, 0.575, 0.745)
    box(MET1, 0, 0.20, PITCH_X, 1.12)
    box(MET2, 5.55, 0, 5.95, PITCH_Y)
    cuts(VIA1, 0.15, 0.17, 5.55, 5.95, 0.20, 1.12, 0.09)

    # BIAS RAILS
    box(MET1, 0, 2.85, PITCH_X, 3.35)
    box(MET1, 0, 5.85, PITCH_X, 6.35)

    # DRAIN TO THE TRACKS
    box(LI, 3.48, 6.675, 5.52, 6.845)
    box(MCON, 5.175, 6.675, 5.345, 6.845)
    box(MET1, 5.05, 6.615, 5.45, 6.905)
    box(VIA1, 5.175, 6.685, 5.325, 6.835)
    box(MET2, 5.10, TRACKS[0] - 0.20, 5.40, 6.95)
    for centre in TRACKS:
        box(MET3, 0, centre - 0.17, PITCH_X, centre + 0.17)
    if not dummy:
        box(VIA2, 5.15, TRACKS[track] - 0.10, 5.35, TRACKS[track] + 0.10)

    # DUMMY TIES
    # Gates, drain and the inner node of a dummy go to AVDD in local interconnect, so LVS drops it as shorted.
    if dummy:
        box(LI, 0, 0.27, 0.33, 6.235)
        box(LICON, 5.27, 5.20, 5.44, 5.37)
        box(LI, 5.19, 5.20, 5.80, 5.37)
        box(LI, 5.58, 0.27, 5.80, 6.845)
        box(LI, 5.52, 6.675, 5.80, 6.845)


def draw(path):
    grid = floorplan()
    tracks = row_tracks(grid)
    drawing = Drawing("stadac_array")
    width, height = TILES * PITCH_X, TILES * PITCH_Y

    # UNITS AND DUMMIES
    for row in range(TILES):
        for column in range(TILES):
            name = grid.get((16 - row, column - 1))
            track = None if name in (None, SPARE) else tracks[row].index(name)
            tile(drawing, column * PITCH_X, row * PITCH_Y, track)
    drawing.box(NWELL, -0.5, -0.5, width + 0.5, height + 0.5)

    # LEFT EDGE: SUPPLY AND BIAS BUSES IN METAL 2, CELL LINES IN METAL 4
    top = height + 2.5
    avdd, vbp, vcasc = (-1.5, -0.3), (-2.3, -1.8), (-3.1, -2.6)
    lines = [(-4.3 - 0.8 * cell, -3.9 - 0.8 * cell) for cell in range(len(WEIGHTS))]
    drawing.box(MET2, avdd[0], -1.3, avdd[1], top)
    drawing.box(MET2, width + 0.3, -1.3, width + 1.5, height + 1.3)
    for bus, rail in ((vbp, 2.85), (vcasc, 5.85)):
        drawing.box(MET2, bus[0], rail, bus[1], top)
    for row in range(TILES):
        y = row * PITCH_Y
        drawing.box(MET1, avdd[0], y + 0.20, 0, y + 1.12)
        drawing.box(MET1, width, y + 0.20, width + 1.5, y + 1.12)
        drawing.cuts(VIA1, 0.15, 0.17, avdd[0], avdd[1], y + 0.20, y + 1.12, 0.09)
        drawing.cuts(VIA1, 0.15, 0.17, width + 0.3, width + 1.5, y + 0.20, y + 1.12, 0.09)
        for bus, rail in ((vbp, 2.85), (vcasc, 5.85)):
            drawing.box(MET1, bus[0], y + rail, 0, y + rail + 0.5)
            drawing.cuts(VIA1, 0.15, 0.17, bus[0], bus[1], y + rail, y + rail + 0.5, 0.09)
        for centre, cell in zip(TRACKS, tracks[row]):
            if cell is None:
                drawing.box(MET3, avdd[0], y + centre - 0.17, 0, y + centre + 0.17)
                drawing.cuts(VIA2, 0.2, 0.2, avdd[0] + 0.2, avdd[1] - 0.2, y + centre - 0.1, y + centre + 0.1)
            else:
                left, right = lines[cell]
                drawing.box(MET3, left - 0.1, y + centre - 0.17, 0, y + centre + 0.17)
                drawing.box(VIA3, left + 0.1, y + centre - 0.1, right - 0.1, y + centre + 0.1)
    for cell, (left, right) in enumerate(lines):
        lowest = min(row * PITCH_Y + centre for row in range(TILES) for centre, name in zip(TRACKS, tracks[row]) if name == cell)
        drawing.box(MET4, left, lowest - 0.3, right, top)
        drawing.label(MET4, f"C{cell}", (left + right) / 2, top - 0.3)

    # TOP AND BOTTOM AVDD BARS TIE EVERY COLUMN'S STRAP
    for y0, strap in ((-1.3, (-1.3, 0)), (height + 0.3, (height, height + 1.3))):
        drawing.box(MET1, avdd[0], y0, width + 1.5, y0 + 1.0)
        for column in range(TILES):
            x = column * PITCH_X
            drawing.box(MET2, x + 5.55, strap[0], x + 5.95, strap[1])
            drawing.cuts(VIA1, 0.15, 0.17, x + 5.55, x + 5.95, y0, y0 + 1.0, 0.09)
        drawing.cuts(VIA1, 0.15, 0.17, avdd[0], avdd[1], y0, y0 + 1.0, 0.09)
        drawing.cuts(VIA1, 0.15, 0.17, width + 0.3, width + 1.5, y0, y0 + 1.0, 0.09)

    # PORT LABELS
    drawing.label(MET2, "AVDD", sum(avdd) / 2, top - 0.3)
    drawing.label(MET2, "VBP", sum(vbp) / 2, top - 0.3)
    drawing.label(MET2, "VCASC", sum(vcasc) / 2, top - 0.3)

    drawing.layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "stadac_array.gds")
