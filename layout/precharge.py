from pathlib import Path

import klayout.db as db

from sram_array import CELL_WIDTH, LAYERS, TEXT, rect, square, write_merged

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "precharge.gds"

# COLUMN TRACKS (nm), as in the array's unflipped column
BL_X = 1260
BLB_X = CELL_WIDTH - BL_X
CENTRE_X = CELL_WIDTH // 2
TRACK_HALF = 115  # BL, BLB and VDD metal 1 are 0.23 um wide


def mirrored(shapes):
    """The right half of a cell drawn symmetric about the column centre line."""
    return [(layer, (CELL_WIDTH - x2, y1, CELL_WIDTH - x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


def contacts(x, y1, y2, pitch=340):
    """A column of licons over diffusion from y1 to y2, centred in it."""
    count = max(1, (y2 - y1 - 170 - 2 * 60) // pitch + 1)
    first = (y1 + y2) // 2 - (count - 1) * pitch // 2
    return [square("licon", x, first + k * pitch, 85) for k in range(count)]


def via_stack(x, y):
    """li1 to metal 2 at one point, with the metal 1 pad centred on it."""
    return [square("mcon", x, y, 85), rect("met1", x - 160, y - 145, x + 160, y + 145), square("via", x, y, 75)]


def poly_contact(x, y):
    """Poly pad with its licon and npc, and the li1 pad over it."""
    return [rect("poly", x - 165, y - 135, x + 165, y + 135), square("licon", x, y, 85), square("npc", x, y, 185),
            rect("li1", x - 85, y - 170, x + 85, y + 170)]


class Strip:
    """One cell of the column strip, drawn at the column pitch from boxes."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}

    def add(self, *shapes):
        for layer, (x1, y1, x2, y2) in shapes:
            self.top.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        write_merged(self.layout, self.top, self.index.values(), path)


# PRECHARGE
# Bottom to top: BL and BLB pull-ups, the equalizer, the PCHB gate bar, the well tap. The cell is
# symmetric about the column centre line, so BL and BLB see the same devices and wires.
HEIGHT = 3500
MAIN = (700, 1540)       # pull-up diffusion, 0.84 um
EQUAL = (1810, 2230)     # equalizer diffusion, 0.42 um
BAR = (2310, 2460)       # PCHB poly bar
PCHB_Y = 2580
PCHB_X = 2100
TAP = (2725, 3135)
VDD_Y = 2980
IMPLANT_Y = 2600         # psdm below, nsdm above
NWELL_TOP = 3330


def half():
    """Left half of the precharge: XMP1 on BL and the BL side of the equalizer."""
    gate = (1445, 1595)
    return [
        # pull-up diffusion, shared with XMP2 across the centre
        rect("diff", BL_X - 145, MAIN[0], CENTRE_X, MAIN[1]),
        *contacts(BL_X, *MAIN),
        *contacts(1850, *MAIN),
        rect("poly", gate[0], MAIN[0] - 130, gate[1], BAR[1]),

        # equalizer, gate on the centre line
        rect("diff", 2415, EQUAL[0], CENTRE_X, EQUAL[1]),
        *contacts(2560, *EQUAL),
        rect("poly", CENTRE_X - 75, EQUAL[0] - 130, CENTRE_X, BAR[1]),

        rect("poly", gate[0], BAR[0], CENTRE_X, BAR[1]),
        *poly_contact(PCHB_X, PCHB_Y),
        *via_stack(PCHB_X, PCHB_Y),

        # BL: down the pull-up's contacts, then across to the equalizer
        rect("li1", BL_X - 85, MAIN[0] + 85, BL_X + 85, EQUAL[1] - 125),
        rect("li1", BL_X - 85, EQUAL[0] + 125, 2725, EQUAL[1] - 125),
        square("mcon", BL_X, 940, 85),
        square("mcon", BL_X, 1300, 85),
        square("mcon", BL_X, 2020, 85),

        # VDD side of the pull-up
        rect("li1", 1765, MAIN[0] + 85, CENTRE_X, MAIN[1] - 85),
    ]


def precharge():
    shapes = half() + mirrored(half())
    shapes += [
        # BL, BLB and VDD continue from the array
        rect("met1", BL_X - TRACK_HALF, 0, BL_X + TRACK_HALF, HEIGHT),
        rect("met1", BLB_X - TRACK_HALF, 0, BLB_X + TRACK_HALF, HEIGHT),
        rect("met1", CENTRE_X - TRACK_HALF, 0, CENTRE_X + TRACK_HALF, VDD_Y + 145),
        square("mcon", CENTRE_X, 940, 85),
        square("mcon", CENTRE_X, 1300, 85),

        # well tap under the VDD track
        rect("tap", CENTRE_X - 300, TAP[0], CENTRE_X + 300, TAP[1]),
        *contacts(CENTRE_X, *TAP),
        rect("li1", CENTRE_X - 85, TAP[0] + 40, CENTRE_X + 85, TAP[1] + 40),
        *via_stack(CENTRE_X, VDD_Y),

        # rails along the strip
        rect("met2", 0, PCHB_Y - 130, CELL_WIDTH, PCHB_Y + 130),
        rect("met2", 0, VDD_Y - 130, CELL_WIDTH, VDD_Y + 130),

        rect("psdm", 0, 250, CELL_WIDTH, IMPLANT_Y),
        rect("nsdm", 0, IMPLANT_Y, CELL_WIDTH, HEIGHT),
        # The tab joins the well to the top row's well, which reaches 0.35 um above the array. A
        # well edge 0.34 um clear of the row's n diffusion would leave a gap there under 1.27 um.
        rect("nwell", 0, 465, CELL_WIDTH, NWELL_TOP),
        rect("nwell", 1920, 0, CELL_WIDTH - 1920, 465),
    ]
    return shapes


def main():
    strip = Strip("precharge")
    strip.add(*precharge())
    strip.label("met1", "BL", BL_X, HEIGHT - 200)
    strip.label("met1", "BLB", BLB_X, HEIGHT - 200)
    strip.label("met2", "PCHB", CENTRE_X, PCHB_Y)
    strip.label("met2", "VDD", CENTRE_X, VDD_Y)
    strip.write(OUTPUT)


if __name__ == "__main__":
    main()
