"""Gaubrel switched-capacitor array, placed from the kit's PCells."""

import argparse
import os
import sys
from pathlib import Path

root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

SEGMENTS = 7
COLUMNS, ROWS = 16, 8
PHASES = ["PA", "PB", "NA", "NB"]
WN, WP = "4u", "2u"

# unit site, um
SITE_X, SITE_Y = 16.4, 45.2
LINE_PITCH = 0.7
GATE_LINE_Y = 0.4
BOX_Y, BOX_HEIGHT = 20.9, 5.8
NMOS_Y, PMOS_Y = 22.85, 27.3
WELL_TOP = 30.1
VOUT_STRAP = (22.9, 24.8)
VIN_STRAP = (27.35, 29.25)
PLATE_Y = 30.7
PLATE_LINE_Y, PLATE_PITCH = 34.2, 0.7
TRUNK_PITCH = 0.8
JUMPER = (32.1, 32.5)
BOTTOM_PAD = (33.0, 33.5)
TAP_TOP = 44.15

# device origins in x, and the x of each vertical Metal3 tap
NA_X, TIE_X, NB_X, PA_X, PB_X = 0.9, 2.9, 4.1, 7.5, 10.5
PA_GATE_X, PB_GATE_X = 6.9, 9.9
ISLAND_X = 14.35

LAYERS = {
    "Activ": (1, 0), "nBuLay": (32, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA_SIZE = 0.19


def segment_map():
    """{(column, row): segment} for the 128 sites; the site left out is a dummy.

    The lower half follows a Bayer threshold order and the upper half is its image
    through the array centre, so every segment but the single unit has its centroid
    on the centre. The order is rolled by half a row and read from the centre row
    outwards, which puts the single unit and the spare site beside the centre.
    """
    half = [(column, row) for row in range(ROWS // 2) for column in range(COLUMNS)]
    order = sorted(half, key=lambda site: (bayer_rank((site[0] + 8) % COLUMNS, ROWS // 2 - 1 - site[1]), site))
    sizes = [2 ** (segment - 1) for segment in range(SEGMENTS - 1, 0, -1)]
    placed, start = {}, 0
    for segment, count in zip(range(SEGMENTS - 1, 0, -1), sizes):
        for column, row in order[start:start + count]:
            placed[column, row] = placed[COLUMNS - 1 - column, ROWS - 1 - row] = segment
        start += count
    placed[order[start]] = 0
    return placed


def bayer_rank(column, row):
    """Threshold of a 16 by 16 ordered-dither matrix, finest level first."""
    value = 0
    for bit in range(4):
        a, b = (column >> bit) & 1, (row >> bit) & 1
        value |= [0, 2, 3, 1][2 * a + b] << (2 * (3 - bit))
    return value


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("sc_array")
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def via(self, layer, x, y, cell=None):
        half = VIA_SIZE / 2
        self.box(layer, x - half, y - half, x + half, y + half, cell)

    def stack(self, x, y, low, high, cell=None, width=0.29, length=0.52):
        """Vias from metal low to metal high at (x, y), with a pad on each metal between."""
        cuts = ["Via1", "Via2", "Via3", "Via4"]
        for index in range(METALS.index(low), METALS.index(high)):
            self.via(cuts[index], x, y, cell)
            if index > METALS.index(low):
                self.box(METALS[index], x - width / 2, y - length / 2, x + width / 2, y + length / 2, cell)


def draw_unit(drawing, cell):
    """The part of a unit site that every unit and dummy shares."""
    cap = drawing.pcell("cmim", w="12.91u", l="12.91u")
    nmos = drawing.pcell("nmos", w=WN, l="0.13u", ng="2")
    pmos = drawing.pcell("pmos", w=WP, l="0.13u", ng="1")
    box, stack = drawing.box, drawing.stack

    drawing.place(cap, 0.6, PLATE_Y + 0.6, cell)
    for x in (NA_X, NB_X):
        drawing.place(nmos, x, NMOS_Y, cell)
    for x in (PA_X, PB_X):
        drawing.place(pmos, x, PMOS_Y, cell)

    # NMOS gates, joined below the active, and their sources up to VOUT
    for x in (NA_X, NB_X):
        box("GatPoly", x + 0.34, NMOS_Y - 0.48, x + 0.98, NMOS_Y - 0.18, cell)
        centre = x + 0.66
        box("Cont", centre - 0.08, NMOS_Y - 0.41, centre + 0.08, NMOS_Y - 0.25, cell)
        box("Metal1", centre - 0.15, NMOS_Y - 0.48, centre + 0.15, NMOS_Y - 0.18, cell)
        stack(centre, NMOS_Y - 0.33, "Metal1", "Metal3", cell, width=0.6, length=0.29)
        for strip in (x + 0.15, x + 1.17):
            box("Metal1", strip - 0.145, NMOS_Y + 0.6, strip + 0.145, NMOS_Y + 1.4, cell)
            stack(strip, NMOS_Y + 1.0, "Metal1", "Metal4", cell)
        box("Metal1", centre - 0.145, NMOS_Y + 0.2, centre + 0.145, NMOS_Y + 0.75, cell)
        stack(centre, NMOS_Y + 0.47, "Metal1", "Metal3", cell)

    # p-well tie under VOUT
    box("Activ", TIE_X, NMOS_Y, TIE_X + 0.5, NMOS_Y + 2.0, cell)
    box("pSD", TIE_X - 0.18, NMOS_Y - 0.18, TIE_X + 0.68, NMOS_Y + 2.18, cell)
    for index in range(5):
        y = NMOS_Y + 0.2 + 0.36 * index
        box("Cont", TIE_X + 0.17, y, TIE_X + 0.33, y + 0.16, cell)
    box("Metal1", TIE_X + 0.105, NMOS_Y + 0.13, TIE_X + 0.395, NMOS_Y + 1.87, cell)
    stack(TIE_X + 0.25, NMOS_Y + 1.0, "Metal1", "Metal4", cell)

    # PMOS gate pads above the active, sources down from VIN
    for x, tap in ((PA_X, PA_GATE_X), (PB_X, PB_GATE_X)):
        gate = x + 0.405
        top = PMOS_Y + 2.0
        box("GatPoly", gate - 0.065, top, gate + 0.065, top + 0.2, cell)
        box("GatPoly", gate - 0.15, top + 0.2, gate + 0.15, top + 0.5, cell)
        box("Cont", gate - 0.08, top + 0.27, gate + 0.08, top + 0.43, cell)
        box("Metal1", gate - 0.15, top + 0.2, gate + 0.15, top + 0.5, cell)
        drawing.via("Via1", gate, top + 0.35, cell)
        box("Metal2", tap - 0.145, top + 0.2, gate + 0.145, top + 0.5, cell)
        drawing.via("Via2", tap, top + 0.35, cell)
        source, drain = x + 0.15, x + 0.66
        box("Metal1", source - 0.145, PMOS_Y + 0.6, source + 0.145, PMOS_Y + 1.4, cell)
        stack(source, PMOS_Y + 1.0, "Metal1", "Metal4", cell)
        box("Metal1", drain - 0.145, PMOS_Y + 0.2, drain + 0.145, PMOS_Y + 0.75, cell)
        stack(drain, PMOS_Y + 0.47, "Metal1", "Metal3", cell)

    # one NWell over both PMOS, joined to the isolbox ring
    box("NWell", -0.1, BOX_Y + BOX_HEIGHT - 0.5, SITE_X + 0.1, WELL_TOP, cell)

    # supply straps
    box("Metal4", -0.1, VOUT_STRAP[0], SITE_X + 0.1, VOUT_STRAP[1], cell)
    box("Metal4", -0.1, VIN_STRAP[0], SITE_X + 0.1, VIN_STRAP[1], cell)

    # isolbox ring tie to VIN, clear of the taps
    ring_y = BOX_Y + BOX_HEIGHT - 0.52
    stack(13.0, ring_y, "Metal1", "Metal4", cell)
    box("Metal4", 12.855, ring_y - 0.26, 13.145, VIN_STRAP[0] + 0.1, cell)

    # top plate out through TopMetal1 to a Metal5 island over the jumper
    box("TopMetal1", 12.0, JUMPER[0] - 0.1, 15.35, JUMPER[1] + 1.2, cell)
    box("Metal5", ISLAND_X, JUMPER[0] - 0.1, ISLAND_X + 0.7, JUMPER[1] + 1.2, cell)
    box("TopVia1", ISLAND_X + 0.14, JUMPER[1] + 0.1, ISLAND_X + 0.56, JUMPER[1] + 0.52, cell)
    box("Metal4", NB_X + 0.52, JUMPER[0], ISLAND_X + 0.7, JUMPER[1], cell)
    drawing.via("Via4", ISLAND_X + 0.35, sum(JUMPER) / 2, cell)


def plate_index(segment, top):
    """Top plates, an empty slot, then bottom plates, since the two swing in antiphase."""
    return segment + (0 if top else SEGMENTS + 1)


def plate_line_y(segment, top):
    return PLATE_LINE_Y + PLATE_PITCH * plate_index(segment, top)


def gate_index(segment, phase):
    """PA beside NB and PB beside NA: lines side by side move the same way.
    An empty slot parts the two groups, which move in antiphase."""
    group, member = {"PA": (0, 0), "NB": (0, 1), "PB": (1, 0), "NA": (1, 1)}[phase]
    return (2 * SEGMENTS + 1) * group + 2 * segment + member


def gate_line_y(segment, phase):
    return GATE_LINE_Y + LINE_PITCH * gate_index(segment, phase) + 0.1


def taps(drawing, x0, y0, segment, active_row):
    """Metal3 taps of one unit; a segment of None is a dummy, tied off to its rails."""
    box, via = drawing.box, drawing.via
    bottom = y0 + (0.3 if active_row else BOX_Y - 0.3)
    gate_top = {"NA": NA_X + 0.66, "NB": NB_X + 0.66, "PA": PA_GATE_X, "PB": PB_GATE_X}

    # gate taps, from the channel to each gate
    for phase, x in gate_top.items():
        high = y0 + (NMOS_Y - 0.18 if phase[0] == "N" else PMOS_Y + 2.5)
        box("Metal3", x0 + x - 0.1, bottom, x0 + x + 0.1, high)
        if segment is not None:
            via("Via2", x0 + x, y0 + gate_line_y(segment, phase))
        elif phase[0] == "P":
            via("Via3", x0 + x, y0 + sum(VIN_STRAP) / 2)

    # drain taps up to the plates
    drains = {"NA": (NA_X + 0.66, False), "NB": (NB_X + 0.66, True), "PA": (PA_X + 0.66, True), "PB": (PB_X + 0.66, False)}
    for phase, (x, top) in drains.items():
        start = NMOS_Y + 0.2 if phase[0] == "N" else PMOS_Y + 0.2
        if segment is None and phase[0] == "P":
            box("Metal3", x0 + x - 0.1, y0 + start, x0 + x + 0.1, y0 + PMOS_Y + 2.2)
            via("Via3", x0 + x, y0 + sum(VIN_STRAP) / 2)
            continue
        box("Metal3", x0 + x - 0.1, y0 + start, x0 + x + 0.1, y0 + TAP_TOP)
        if top:
            via("Via3", x0 + x, y0 + sum(JUMPER) / 2)
        else:
            middle = sum(BOTTOM_PAD) / 2
            box("Metal4", x0 + x - 0.145, y0 + BOTTOM_PAD[0], x0 + x + 0.145, y0 + BOTTOM_PAD[1])
            via("Via3", x0 + x, y0 + middle)
            via("Via4", x0 + x, y0 + middle)
        if segment is not None:
            via("Via3", x0 + x, y0 + plate_line_y(segment, top))
        else:
            via("Via3", x0 + x, y0 + sum(VOUT_STRAP) / 2)

    # a dummy NMOS has its gate on its drain
    if segment is None:
        for x in (NA_X, NB_X):
            centre = x0 + x + 0.66
            box("Metal3", centre - 0.1, y0 + NMOS_Y - 0.33, centre + 0.1, y0 + NMOS_Y + 0.5)


def build(path):
    drawing = Drawing()
    unit = drawing.layout.create_cell("unit")
    draw_unit(drawing, unit)
    placed = segment_map()

    # Lines run only through the rows that hold the segment, and only as far as
    # its last unit there. A full-length line would load the small segments'
    # drivers with far more wire than gate.
    sites = {}
    for (column, row), segment in placed.items():
        sites.setdefault(segment, {}).setdefault(row + 1, []).append((column + 1) * SITE_X)

    columns, rows = COLUMNS + 2, ROWS + 2
    width = columns * SITE_X
    for row in range(rows):
        y0 = row * SITE_Y
        active_row = 0 < row < rows - 1
        for column in range(columns):
            x0 = column * SITE_X
            drawing.place(unit, x0, y0)
            taps(drawing, x0, y0, placed.get((column - 1, row - 1)), active_row)
        box = drawing.pcell("isolbox", w=f"{BOX_HEIGHT}u", l=f"{width + 2.0:.2f}u", cont_ring="t")
        drawing.place(box, 0.05, y0 + BOX_Y + 1.05)

        # The PCell leaves the top side of its ring bare, so we contact it here.
        # The buried layer runs on under the PMOS well, which would otherwise
        # grow a separate one a notch away from the box's.
        ring = y0 + BOX_Y + BOX_HEIGHT - 0.52
        drawing.box("Metal1", 0.0, ring - 0.225, width, ring + 0.225)
        for step in range(int(width / 0.5)):
            x = 0.2 + 0.5 * step
            drawing.box("Cont", x, ring - 0.08, x + 0.16, ring + 0.08)
        drawing.box("nBuLay", 0.3, y0 + BOX_Y + BOX_HEIGHT - 1.0, width - 0.3, y0 + WELL_TOP - 0.4)
        for segment in range(SEGMENTS):
            if row not in sites[segment]:
                continue
            near, far = min(sites[segment][row]), max(sites[segment][row]) + SITE_X
            for phase in PHASES:
                y = y0 + gate_line_y(segment, phase)
                drawing.box("Metal2", -TRUNK_PITCH * 29 - 0.5, y - 0.1, far, y + 0.1)
            for top in (True, False):
                y = y0 + plate_line_y(segment, top)
                drawing.box("Metal4", near, y - 0.1, width + 1.0 + TRUNK_PITCH * 15, y + 0.1)

    # gate trunks on the left, one per line, with the port labels at their feet
    for segment in range(SEGMENTS):
        first, last = min(sites[segment]), max(sites[segment])
        for phase in PHASES:
            x = -TRUNK_PITCH * (29 - gate_index(segment, phase))
            low, high = (row * SITE_Y + gate_line_y(segment, phase) for row in (first, last))
            drawing.box("Metal3", x - 0.1, low - 0.4, x + 0.1, high + 0.4)
            for row in sites[segment]:
                drawing.via("Via2", x, row * SITE_Y + gate_line_y(segment, phase))
            drawing.label("Metal3", f"{phase}{segment}", x, low)

    # plate trunks on the right
    for segment in range(SEGMENTS):
        for top in (True, False):
            x = width + 1.0 + TRUNK_PITCH * plate_index(segment, top)
            first, last = min(sites[segment]), max(sites[segment])
            low, high = (row * SITE_Y + plate_line_y(segment, top) for row in (first, last))
            drawing.box("Metal3", x - 0.1, low - 0.4, x + 0.1, high + 0.4)
            for row in sites[segment]:
                drawing.via("Via3", x, row * SITE_Y + plate_line_y(segment, top))

    # VIN and VOUT trunks on TopMetal2, beyond the plate trunks
    trunks = {"VIN": (width + 15.0, VIN_STRAP), "VOUT": (width + 21.0, VOUT_STRAP)}
    for name, (x, strap) in trunks.items():
        drawing.box("TopMetal2", x, 0, x + 4.0, rows * SITE_Y)
        for row in range(rows):
            low, high = row * SITE_Y + strap[0], row * SITE_Y + strap[1]
            drawing.box("Metal4", width, low, x + 4.0, high)
            drawing.box("Metal5", x, low, x + 4.0, high)
            for step in range(8):
                for offset in (0.45, 1.45):
                    drawing.via("Via4", x + 0.3 + 0.48 * step, low + offset)
            drawing.box("TopMetal1", x, low - 0.1, x + 4.0, high + 0.1)
            for step in range(3):
                drawing.box("TopVia1", x + 0.6 + 1.2 * step, low + 0.74, x + 1.02 + 1.2 * step, low + 1.16)
            drawing.box("TopVia2", x + 0.55, low + 0.5, x + 1.45, low + 1.4)
            drawing.box("TopVia2", x + 2.55, low + 0.5, x + 3.45, low + 1.4)
        drawing.label("TopMetal2", name, x + 2.0, 1.0)

    # substrate ties along the bottom edge
    tie_y = -2.0
    drawing.box("Activ", 0, tie_y, width, tie_y + 0.6)
    drawing.box("pSD", -0.18, tie_y - 0.18, width + 0.18, tie_y + 0.78)
    drawing.box("Metal1", 0, tie_y + 0.05, width, tie_y + 0.55)
    for step in range(int(width / 0.5)):
        x = 0.2 + 0.5 * step
        drawing.box("Cont", x, tie_y + 0.22, x + 0.16, tie_y + 0.38)
    drawing.label("Metal1", "VSS", 1.0, tie_y + 0.3)

    # VDD reaches nothing in the array, so its pin stands alone for the level above
    drawing.box("TopMetal2", width + 27.0, 0, width + 31.0, 4.0)
    drawing.label("TopMetal2", "VDD", width + 29.0, 2.0)

    drawing.layout.write(str(path))
    return drawing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    build(args.gds)
    if args.png:
        picture(args.gds, args.png)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 700)


if __name__ == "__main__":
    main()
