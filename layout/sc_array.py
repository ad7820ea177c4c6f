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
COLUMNS, ROWS = 8, 16
PHASES = ["PA", "PB", "NA", "NB"]
WN, WP = "4u", "2u"

# Unit site, um. The capacitor covers the site and the switches sit under it.
# Metal5 plates wider than 10 um keep 0.6 um apart (Mn.f), and the top-plate
# strap keeps 1.64 um of TopMetal1 from the next row's plate (TM1.b).
SITE_X, SITE_Y = 14.72, 16.2
CAP_X, CAP_Y = 0.905, 0.6
BOX_Y, BOX_HEIGHT = 5.6, 5.8
NMOS_Y, PMOS_Y = 7.55, 12.0
WELL_TOP = 14.8
VOUT_STRAP = (7.6, 9.5)
VIN_STRAP = (12.05, 13.95)
PAD_Y = 10.2
JUMPER_Y = 14.66
ISLAND_X = 13.0
RING_TIE_X = 13.0

# Line slots in the band below the devices. A row of one segment spreads its
# lines, gate lines on Metal2 low and plate lines on Metal4 high. The centre row
# below is turned over, so that its band and the next row's form one band.
SINGLE_GATE_Y = [-0.8, 0.4, None, 1.9, 3.1]
SINGLE_PLATE_Y = [4.6, None, 5.8]
FLIPPED, SHARED_GAP = 7, 0.6
SHARED_GATE_Y, SHARED_PITCH = 9.45, 0.55
SHARED_PLATE_Y, PLATE_PITCH = 18.75, 0.5
TRUNK_X, TRUNK_PITCH = 0.6, 0.42

# device origins in x, and the x of each vertical Metal3 tap
NA_X, TIE_X, NB_X, PA_X, PB_X = 0.9, 2.9, 4.1, 7.5, 10.5
# The flipped row's taps sit at 14.72 - x, at least 0.44 um from the next row's.
PA_GATE_X, PB_GATE_X = 7.0, 9.5
GATE_TAP_X = {"NA": NA_X + 0.66, "NB": NB_X + 0.66, "PA": PA_GATE_X, "PB": PB_GATE_X}
TOP_TAP_X, BOTTOM_TAP_X = PA_X + 0.66, PB_X + 0.66

LAYERS = {
    "Activ": (1, 0), "nBuLay": (32, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA_SIZE = 0.19
ENDCAP = VIA_SIZE / 2 + 0.05


def segment_map():
    """{(column, row): segment} for the 128 sites; the site left out is a spare.

    Whole rows go to the three large segments, the smallest nearest the centre,
    so that each one's trunks come to the same length per unit. The four small
    ones share the two centre rows, whose line band they also share, and each of
    them but the single unit is its own image through the array centre. They sit
    so that their lines from the left reach as few sites as that symmetry allows.
    """
    lower = [6, 6, 6, 6, 5, 5, 4]
    centre = [0, 3, 2, 1, 2, 3, 3, 3]
    placed = {}
    for row, segment in enumerate(lower):
        for column in range(COLUMNS):
            placed[column, row] = placed[column, ROWS - 1 - row] = segment
    for column, segment in enumerate(centre):
        placed[column, ROWS // 2 - 1] = segment
        if segment:
            placed[COLUMNS - 1 - column, ROWS // 2] = segment
    return placed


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

    def vertical(self, layer, x, low, high, cell=None):
        """A 0.2 um wire from via centre low to via centre high, with its end caps."""
        self.box(layer, x - 0.1, low - ENDCAP, x + 0.1, high + ENDCAP, cell)

    def horizontal(self, layer, y, left, right, cell=None):
        self.box(layer, left - ENDCAP, y - 0.1, right + ENDCAP, y + 0.1, cell)


def draw_plate(drawing, cell):
    """The capacitor and its top plate brought out to a Metal5 island above it."""
    box = drawing.box
    drawing.place(drawing.pcell("cmim", w="12.91u", l="12.91u"), CAP_X, CAP_Y, cell)
    box("TopMetal1", 12.3, 12.0, 13.94, 15.29, cell)
    box("Metal5", ISLAND_X, JUMPER_Y - 0.31, ISLAND_X + 0.62, JUMPER_Y + 0.31, cell)
    box("TopVia1", ISLAND_X + 0.1, JUMPER_Y - 0.21, ISLAND_X + 0.52, JUMPER_Y + 0.21, cell)


def draw_unit(drawing, cell):
    """Capacitor, switches and the taps that every unit shares."""
    nmos = drawing.pcell("nmos", w=WN, l="0.13u", ng="2")
    pmos = drawing.pcell("pmos", w=WP, l="0.13u", ng="1")
    box, stack, via = drawing.box, drawing.stack, drawing.via

    draw_plate(drawing, cell)
    for x in (NA_X, NB_X):
        drawing.place(nmos, x, NMOS_Y, cell)
    for x in (PA_X, PB_X):
        drawing.place(pmos, x, PMOS_Y, cell)

    # NMOS gates joined below the active, sources up to VOUT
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
        via("Via1", gate, top + 0.35, cell)
        box("Metal2", tap - 0.145, top + 0.2, gate + 0.145, top + 0.5, cell)
        via("Via2", tap, top + 0.35, cell)
        source, drain = x + 0.15, x + 0.66
        box("Metal1", source - 0.145, PMOS_Y + 0.6, source + 0.145, PMOS_Y + 1.4, cell)
        stack(source, PMOS_Y + 1.0, "Metal1", "Metal4", cell)
        box("Metal1", drain - 0.145, PMOS_Y + 0.2, drain + 0.145, PMOS_Y + 0.75, cell)
        stack(drain, PMOS_Y + 0.47, "Metal1", "Metal3", cell)

    # isolbox ring tie to VIN
    ring = BOX_Y + BOX_HEIGHT - 0.52
    stack(RING_TIE_X, ring, "Metal1", "Metal4", cell)
    box("Metal4", RING_TIE_X - 0.145, ring - 0.26, RING_TIE_X + 0.145, VIN_STRAP[0] + 0.1, cell)

    # top plate: NB and PA drains up to the jumper under the island
    via("Via4", ISLAND_X + 0.31, JUMPER_Y, cell)
    drawing.horizontal("Metal4", JUMPER_Y, GATE_TAP_X["NB"], ISLAND_X + 0.31, cell)
    drawing.vertical("Metal3", GATE_TAP_X["NB"], NMOS_Y + 0.47, JUMPER_Y, cell)
    via("Via3", GATE_TAP_X["NB"], JUMPER_Y, cell)
    via("Via3", TOP_TAP_X, JUMPER_Y, cell)

    # bottom plate: NA and PB drains up through a Metal4 pad
    drawing.vertical("Metal3", GATE_TAP_X["NA"], NMOS_Y + 0.47, PAD_Y, cell)
    for x in (GATE_TAP_X["NA"], BOTTOM_TAP_X):
        box("Metal4", x - 0.25, PAD_Y - 0.25, x + 0.25, PAD_Y + 0.25, cell)
        via("Via3", x, PAD_Y, cell)
        via("Via4", x, PAD_Y, cell)


def draw_dummy(drawing, cell, rail):
    """A capacitor alone, its island joined to its own bottom plate, on VIN or VOUT."""
    draw_plate(drawing, cell)
    drawing.box("Metal5", ISLAND_X, JUMPER_Y - 0.7, ISLAND_X + 0.62, JUMPER_Y, cell)
    strap = VIN_STRAP if rail == "VIN" else VOUT_STRAP
    drawing.via("Via4", 7.0, sum(strap) / 2, cell)


def gate_slot(segments, segment, phase):
    """PA beside NB and PB beside NA, so lines side by side move the same way.
    An empty slot parts the two groups, which move in antiphase."""
    group, member = {"PA": (0, 0), "NB": (0, 1), "PB": (1, 0), "NA": (1, 1)}[phase]
    return group * (2 * len(segments) + 1) + 2 * segments.index(segment) + member


def plate_slot(segments, segment, top):
    """Top plates, an empty slot, then bottom plates, since the two swing in antiphase."""
    return segments.index(segment) + (0 if top else len(segments) + 1)


def gate_trunk(segment, phase):
    return gate_slot(list(range(SEGMENTS)), segment, phase)


def plate_trunk(segment, top):
    return plate_slot(list(range(SEGMENTS)), segment, top)


def row_base(grid_row):
    return grid_row * SITE_Y + (SHARED_GAP if grid_row > FLIPPED + 1 else 0.0)


class Band:
    """Gate and plate lines under one row, or under the two centre rows together."""

    def __init__(self, rows, segments):
        self.rows, self.segments = rows, segments
        self.gate_y, self.plate_y = {}, {}
        shared = len(rows) > 1
        base = row_base(rows[0] + 1)
        for segment in segments:
            for phase in PHASES:
                slot = gate_slot(segments, segment, phase)
                self.gate_y[segment, phase] = base + (SHARED_GATE_Y + SHARED_PITCH * slot if shared else SINGLE_GATE_Y[slot])
            for top in (True, False):
                slot = plate_slot(segments, segment, top)
                self.plate_y[segment, top] = base + (SHARED_PLATE_Y + PLATE_PITCH * slot if shared else SINGLE_PLATE_Y[slot])
        # the small segments join their plates in the shared band and need no trunk
        self.trunked = not shared


def build(path):
    drawing = Drawing()
    box = drawing.box
    unit = drawing.layout.create_cell("unit")
    draw_unit(drawing, unit)
    dummies = {rail: drawing.layout.create_cell(f"dummy_{rail.lower()}") for rail in ("VIN", "VOUT")}
    for rail, cell in dummies.items():
        draw_dummy(drawing, cell, rail)
    placed = segment_map()

    columns, rows = COLUMNS + 2, ROWS + 2
    width, height = columns * SITE_X, row_base(rows)
    left, right = SITE_X, (COLUMNS + 1) * SITE_X

    bands = []
    for row in range(ROWS):
        if row == FLIPPED + 1:
            continue
        members = [row, row + 1] if row == FLIPPED else [row]
        segments = sorted({placed[column, member] for member in members for column in range(COLUMNS)
                           if (column, member) in placed})
        bands.append(Band(members, segments))
    band_of = {row: band for band in bands for row in band.rows}

    def flip_y(grid_row, low, high):
        """A strap's span in y, turned over in the flipped row."""
        base = row_base(grid_row)
        if grid_row == FLIPPED + 1:
            return base + SITE_Y - high, base + SITE_Y - low
        return base + low, base + high

    # dummies on VOUT at the left edge and on VIN elsewhere; those in the flipped row turn with it
    for grid_row in range(rows):
        base = row_base(grid_row)
        active = 0 < grid_row < rows - 1
        for column in range(columns):
            if active and 0 < column < columns - 1:
                continue
            rail = "VOUT" if column == 0 else "VIN"
            if grid_row == FLIPPED + 1:
                drawing.top.insert(db.DCellInstArray(dummies[rail].cell_index(),
                                                     db.DTrans(db.DTrans.R180, db.DVector((column + 1) * SITE_X, base + SITE_Y))))
            else:
                drawing.place(dummies[rail], column * SITE_X, base)

        # rails along the row
        low, high = flip_y(grid_row, *VOUT_STRAP)
        box("Metal4", 6.5, low, right - 0.3 if active else left - 0.3, high)
        low, high = flip_y(grid_row, *VIN_STRAP)
        box("Metal4", left + 0.3, low, width - 0.3, high)

    # Each active row is drawn upright in a cell of its own, with its taps down to
    # its lines, and the flipped row is placed turned by 180 degrees, so that its
    # site at column c holds what the cell drew at column 7 - c.
    length = COLUMNS * SITE_X + 1.0
    start = left - 0.9
    isolbox = drawing.pcell("isolbox", w=f"{BOX_HEIGHT}u", l=f"{length:.2f}u", cont_ring="t")
    reach = {}
    for row in range(ROWS):
        flipped = row == FLIPPED
        base = row_base(row + 1)
        band = band_of[row]
        cell = drawing.layout.create_cell(f"row_{row}")

        def local_y(y):
            return base + SITE_Y - y if flipped else y - base

        def global_x(x):
            return left + right - x if flipped else x

        drawing.place(isolbox, start + 1.05, BOX_Y + 1.05, cell)

        # The PCell leaves the top side of its ring bare, so we contact it here.
        # The buried layer runs on under the PMOS well, which would otherwise
        # grow a separate one a notch away from the box's.
        ring = BOX_Y + BOX_HEIGHT - 0.52
        box("Metal1", start + 1.0, ring - 0.225, start + length - 1.0, ring + 0.225, cell)
        for step in range(int((length - 2.0) / 0.5)):
            x = start + 1.2 + 0.5 * step
            box("Cont", x, ring - 0.08, x + 0.16, ring + 0.08, cell)
        box("nBuLay", start + 1.3, BOX_Y + BOX_HEIGHT - 1.0, start + length - 1.3, WELL_TOP - 0.4, cell)
        box("NWell", start + 0.9, BOX_Y + BOX_HEIGHT - 0.5, start + length - 0.9, WELL_TOP, cell)

        for drawn in range(COLUMNS):
            x0 = left + drawn * SITE_X
            segment = placed.get((COLUMNS - 1 - drawn if flipped else drawn, row))
            if segment is None:
                drawing.place(dummies["VIN"], x0, 0, cell)
                continue
            drawing.place(unit, x0, 0, cell)
            for phase in PHASES:
                x, y = x0 + GATE_TAP_X[phase], local_y(band.gate_y[segment, phase])
                drawing.vertical("Metal3", x, y, NMOS_Y - 0.33 if phase[0] == "N" else PMOS_Y + 2.35, cell)
                drawing.via("Via2", x, y, cell)
                reach.setdefault((segment, "gate", row), []).append(global_x(x))
            for top, tap in ((True, TOP_TAP_X), (False, BOTTOM_TAP_X)):
                x, y = x0 + tap, local_y(band.plate_y[segment, top])
                drawing.vertical("Metal3", x, y, JUMPER_Y if top else PMOS_Y + 0.47, cell)
                drawing.via("Via3", x, y, cell)
                reach.setdefault((segment, top, row), []).append(global_x(x))

        if flipped:
            drawing.top.insert(db.DCellInstArray(cell.cell_index(),
                                                 db.DTrans(db.DTrans.R180, db.DVector(left + right, base + SITE_Y))))
        else:
            drawing.place(cell, 0, base)

    # gate lines on Metal2 from the left trunks to the segment's last unit in the band
    for band in bands:
        for segment in band.segments:
            last = max(x for row in band.rows for x in reach.get((segment, "gate", row), []))
            for phase in PHASES:
                drawing.horizontal("Metal2", band.gate_y[segment, phase], TRUNK_X + TRUNK_PITCH * gate_trunk(segment, phase), last)

    # plate lines on Metal4, from the first unit to the right trunks, or across the
    # units alone in the shared band, where a single unit gets a one-site stub
    for band in bands:
        for segment in band.segments:
            for top in (True, False):
                xs = [x for row in band.rows for x in reach.get((segment, top, row), [])]
                if band.trunked:
                    end = right + TRUNK_X + TRUNK_PITCH * plate_trunk(segment, top)
                else:
                    end = max(max(xs), min(xs) + SITE_X)
                drawing.horizontal("Metal4", band.plate_y[segment, top], min(xs), end)

    # Gate trunks on the left with the port labels at their feet, plate trunks on
    # the right. Each runs 0.5 um past its lowest line, for the Metal3 area of a
    # segment that sits in one row.
    for segment in range(SEGMENTS):
        for phase in PHASES:
            x = TRUNK_X + TRUNK_PITCH * gate_trunk(segment, phase)
            ys = [band.gate_y[segment, phase] for band in bands if segment in band.segments]
            drawing.vertical("Metal3", x, min(ys) - 0.5, max(ys))
            for y in ys:
                drawing.via("Via2", x, y)
            drawing.label("Metal3", f"{phase}{segment}", x, min(ys))
        for top in (True, False):
            ys = [band.plate_y[segment, top] for band in bands if segment in band.segments and band.trunked]
            if not ys:
                continue
            x = right + TRUNK_X + TRUNK_PITCH * plate_trunk(segment, top)
            drawing.vertical("Metal3", x, min(ys) - 0.5, max(ys))
            for y in ys:
                drawing.via("Via3", x, y)

    # VOUT and VIN rails on TopMetal2 over the dummy columns, onto each dummy's top plate
    for name, x in (("VOUT", 4.0), ("VIN", right + 7.0)):
        box("TopMetal2", x, 0, x + 6.0, height)
        for grid_row in range(rows):
            centre = sum(flip_y(grid_row, CAP_Y + 0.155, CAP_Y + 12.755)) / 2
            for dx in (1.0, 4.1):
                for dy in (-2.6, 0.0, 2.6):
                    box("TopVia2", x + dx, centre + dy - 0.45, x + dx + 0.9, centre + dy + 0.45)
        drawing.label("TopMetal2", name, x + 3.0, 1.0)

    # substrate ties under the bottom dummy row
    tie_y = 6.0
    box("Activ", left, tie_y, right, tie_y + 0.6)
    box("pSD", left - 0.18, tie_y - 0.18, right + 0.18, tie_y + 0.78)
    box("Metal1", left, tie_y + 0.05, right, tie_y + 0.55)
    for step in range(int((right - left) / 0.5)):
        x = left + 0.2 + 0.5 * step
        box("Cont", x, tie_y + 0.22, x + 0.16, tie_y + 0.38)
    drawing.label("Metal1", "VSS", left + 1.0, tie_y + 0.3)

    # VDD reaches nothing in the array, so its pin stands alone for the level above
    box("TopMetal2", 4 * SITE_X + 5.0, height - 11.0, 4 * SITE_X + 9.0, height - 7.0)
    drawing.label("TopMetal2", "VDD", 4 * SITE_X + 7.0, height - 9.0)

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
    # cuts and the MIM's via field hidden, which only add noise at this scale
    hidden = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (133, 0)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 340, 640)


if __name__ == "__main__":
    main()
