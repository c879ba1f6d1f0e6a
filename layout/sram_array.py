from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "sram_array.gds"

ROWS = 16
COLUMNS = 16
REPLICA_ON = 2  # replica cells whose word line is DWL

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# PITCHES (nm)
CELL_WIDTH = 5800   # along the word line
CELL_HEIGHT = 1380  # along the bitline
TAP_HEIGHT = 1100
GAP = 700           # keeps the replica column's word-line poly apart from column 15
WL_Y = 690          # word-line pad and met2 centre, half the cell height, so the same in both halves


def rect(layer, x1, y1, x2, y2):
    return (layer, (x1, y1, x2, y2))


def rotated(shapes):
    """The cell's other half: a half-turn about the cell centre."""
    return [(layer, (CELL_WIDTH - x2, CELL_HEIGHT - y2, CELL_WIDTH - x1, CELL_HEIGHT - y1))
            for layer, (x1, y1, x2, y2) in shapes]


def square(layer, x, y, half):
    return rect(layer, x - half, y - half, x + half, y + half)


# BIT CELL
def half_cell(kind):
    """Left half: access and driver devices on the BL strip, the pull-up beside them, net Q. kind:
    data (bitline contact on the BL line), strapped (bitline contact on the VDD bar) or uncontacted."""
    shapes = [
        # n strip, the 1.28 um driver below the 0.64 um access device
        rect("diff", 300, -125, 1580, 540),
        rect("diff", 940, 540, 1580, CELL_HEIGHT + 125),
        # pull-up
        rect("diff", 2100, -125, 2520, 710),

        # word line, with its pad shared by the column mirrored to the left
        rect("poly", -165, WL_Y - 165, 165, WL_Y + 165),
        rect("poly", 0, WL_Y - 75, 1710, WL_Y + 75),
        # gate QB, 0.15 long on the driver and 0.30 on the pull-up, with its pad between the pull-ups
        rect("poly", 170, 140, 1900, 290),
        rect("poly", 1900, 140, 3015, 440),
        rect("poly", 2685, 175, 3015, 505),

        square("licon", 0, WL_Y, 85),
        square("licon", 445, 0, 85),        # VSS
        square("licon", 1260, 430, 85),     # Q, n side
        square("licon", 2310, 0, 85),       # VDD
        square("licon", 2310, 585, 85),     # Q, p side
        square("licon", 2850, 340, 85),     # gate QB
        square("npc", 0, WL_Y, 185),
        square("npc", 2850, 340, 185),

        rect("li1", -165, WL_Y - 90, 165, WL_Y + 90),
        rect("li1", 280, -100, 610, 100),
        rect("li1", 2145, -85, 2985, 85),
        # net Q, to the gate pad of the other half
        rect("li1", 1095, 345, 2395, 515),
        rect("li1", 2225, 345, 2395, 1125),
        rect("li1", 2225, 955, 3115, 1125),

        square("mcon", 0, WL_Y, 85),
        square("mcon", 445, 0, 85),
        square("mcon", 2900, 0, 85),
        rect("met1", -170, WL_Y - 135, 170, WL_Y + 135),
        rect("met1", 285, -135, 605, 135),
        square("via", 0, WL_Y, 75),
        square("via", 445, 0, 75),
    ]
    if kind != "uncontacted":
        shapes += [square("licon", 1260, CELL_HEIGHT, 85), rect("li1", 1095, CELL_HEIGHT - 100, 1425, CELL_HEIGHT + 100)]
    if kind == "data":
        shapes += [square("mcon", 1260, CELL_HEIGHT, 85), rect("met1", 1145, -200, 1375, CELL_HEIGHT + 200)]
    elif kind == "strapped":
        # bitline contact to the VDD bar along the cell edge
        shapes += [rect("li1", 1425, CELL_HEIGHT - 85, 2815, CELL_HEIGHT + 85)]
    return shapes


def cell(kind):
    """kind: data, dummy (no bitline contacts) or replica (BLB contact and QB on VDD)."""
    if kind == "replica":
        shapes = half_cell("data") + rotated(half_cell("strapped"))
        shapes.append(rect("li1", 3405, 1035, 3575, 1295))     # QB to the VDD bar
    elif kind == "dummy":
        shapes = half_cell("uncontacted") + rotated(half_cell("uncontacted"))
    else:
        shapes = half_cell(kind) + rotated(half_cell(kind))
    shapes += [
        rect("met1", CELL_WIDTH // 2 - 115, -200, CELL_WIDTH // 2 + 115, CELL_HEIGHT + 200),  # VDD
        rect("met2", -170, WL_Y - 130, CELL_WIDTH + 170, WL_Y + 130),
        rect("nsdm", 0, -250, 1830, CELL_HEIGHT + 250),
        rect("nsdm", CELL_WIDTH - 1830, -250, CELL_WIDTH, CELL_HEIGHT + 250),
        rect("psdm", 1830, -250, CELL_WIDTH - 1830, CELL_HEIGHT + 250),
        rect("nwell", 1920, -350, CELL_WIDTH - 1920, CELL_HEIGHT + 350),
    ]
    return shapes


# TAP ROW
def tap_row(bitlines):
    """Substrate taps on both column edges, well tap under VDD. Each VSS bar reaches the VSS
    lines of the rows on both sides."""
    middle = TAP_HEIGHT // 2
    substrate = [
        rect("tap", -1700, 395, 1700, TAP_HEIGHT - 395),
        rect("psdm", -1830, 250, 2210, TAP_HEIGHT - 250),
        square("licon", 0, middle, 85),
        rect("li1", -170, middle - 85, 170, middle + 85),
        square("mcon", 0, middle, 85),
        rect("met1", -130, -160, 130, TAP_HEIGHT + 160),
        square("via", 0, 0, 75),
        square("via", 0, TAP_HEIGHT, 75),
    ]
    shapes = substrate + [(layer, (CELL_WIDTH - x2, y1, CELL_WIDTH - x1, y2)) for layer, (x1, y1, x2, y2) in substrate]
    shapes += [
        rect("tap", 2335, 395, CELL_WIDTH - 2335, TAP_HEIGHT - 395),
        # 0.38 from the rows' nsdm at both corners
        rect("nsdm", 2210, 250, CELL_WIDTH - 2210, TAP_HEIGHT - 250),
        rect("nwell", 1920, 0, CELL_WIDTH - 1920, TAP_HEIGHT),
        square("licon", CELL_WIDTH // 2, middle, 85),
        rect("li1", CELL_WIDTH // 2 - 170, middle - 85, CELL_WIDTH // 2 + 170, middle + 85),
        square("mcon", CELL_WIDTH // 2, middle, 85),
        rect("met1", CELL_WIDTH // 2 - 115, 0, CELL_WIDTH // 2 + 115, TAP_HEIGHT),
        rect("met1", CELL_WIDTH // 2 - 160, middle - 130, CELL_WIDTH // 2 + 160, middle + 130),
        square("via", CELL_WIDTH // 2, middle, 75),
    ]
    if bitlines:
        shapes += [rect("met1", 1145, 0, 1375, TAP_HEIGHT),
                   rect("met1", CELL_WIDTH - 1375, 0, CELL_WIDTH - 1145, TAP_HEIGHT)]
    return shapes


def write_merged(layout, top, indices, path):
    """Merge each layer's boxes in the top cell, then write the GDS."""
    for index in indices:
        shapes = top.shapes(index)
        merged = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


# PLACEMENT
class Array:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sram_array")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def place(self, shapes, x0, y0, width, height, flip_x=False, flip_y=False):
        for layer, (x1, y1, x2, y2) in shapes:
            if flip_x:
                x1, x2 = width - x2, width - x1
            if flip_y:
                y1, y2 = height - y2, height - y1
            self.top.shapes(self.index[layer]).insert(db.Box(x0 + x1, y0 + y1, x0 + x2, y0 + y2))

    def add(self, *shapes):
        self.place(shapes, 0, 0, 0, 0)

    def clip(self, layer, x1, x2):
        shapes = self.top.shapes(self.index[layer])
        kept = db.Region(shapes) & db.Region(db.Box(x1, -10 ** 6, x2, 10 ** 6))
        shapes.clear()
        shapes.insert(kept)

    def label(self, layer, name, x, y):
        text_layer = self.layout.layer(*TEXT[layer])
        self.top.shapes(text_layer).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        write_merged(self.layout, self.top, self.index.values(), path)


def main():
    array = Array()
    data, dummy, replica = cell("data"), cell("dummy"), cell("replica")
    replica_x = COLUMNS * CELL_WIDTH + GAP
    right = replica_x + CELL_WIDTH  # far edge of the replica column
    columns = [(c * CELL_WIDTH, c % 2 == 1) for c in range(COLUMNS)] + [(replica_x, False)]

    # Rows from the bottom are the dummy row, a tap row, data rows 0 to 7, a tap row and rows 8 to
    # 15. The first tap row also keeps the dummy row from sharing row 0's edge contacts, one of
    # which is a BLB contact.
    dummy_y = 0
    taps_y = [CELL_HEIGHT, CELL_HEIGHT + TAP_HEIGHT + 8 * CELL_HEIGHT]
    rows_y = [CELL_HEIGHT + TAP_HEIGHT + r * CELL_HEIGHT + (TAP_HEIGHT if r >= 8 else 0) for r in range(ROWS)]
    edges_y = sorted({y for base in [dummy_y] + rows_y for y in (base, base + CELL_HEIGHT)})

    for c, (x, flip) in enumerate(columns[:COLUMNS]):
        array.place(dummy, x, dummy_y, CELL_WIDTH, CELL_HEIGHT, flip_x=flip, flip_y=True)
        for r, y in enumerate(rows_y):
            array.place(data, x, y, CELL_WIDTH, CELL_HEIGHT, flip_x=flip, flip_y=r % 2 == 1)
    for r, y in enumerate(rows_y):
        array.place(replica, replica_x, y, CELL_WIDTH, CELL_HEIGHT, flip_y=r % 2 == 1)
    for x, flip in columns:
        array.place(tap_row(bitlines=False), x, taps_y[0], CELL_WIDTH, TAP_HEIGHT, flip_x=flip)
        array.place(tap_row(bitlines=True), x, taps_y[1], CELL_WIDTH, TAP_HEIGHT, flip_x=flip)

    # VSS lines in met2 on every row edge, joined by met1 spines on both sides
    spine_left = (-840, -500)
    spine_right = (right + 900, right + 1240)
    for y in edges_y:
        array.add(rect("met2", spine_left[0], y - 130, spine_right[1], y + 130))
        for x1, x2 in (spine_left, spine_right):
            array.add(square("via", (x1 + x2) // 2, y, 75))
    for x1, x2 in (spine_left, spine_right):
        array.add(rect("met1", x1, edges_y[0] - 200, x2, edges_y[-1] + 200))

    # VDD straps along the tap rows
    for y in taps_y:
        array.add(rect("met2", CELL_WIDTH // 2 - 160, y + TAP_HEIGHT // 2 - 130,
                       replica_x + CELL_WIDTH // 2 + 160, y + TAP_HEIGHT // 2 + 130))

    # DWL runs through the empty corner, then up beside the replica column to rows 0 and 1. The
    # riser keeps clear of the substrate-tap bar on the column edge.
    dwl_y = dummy_y + CELL_HEIGHT - WL_Y
    riser = (right + 300, right + 620)
    array.add(rect("met2", COLUMNS * CELL_WIDTH, dwl_y - 130, riser[1], dwl_y + 130),
              square("via", (riser[0] + riser[1]) // 2, dwl_y, 75),
              rect("met1", riser[0], dwl_y - 160, riser[1], rows_y[REPLICA_ON - 1] + WL_Y + 135))
    for r in range(REPLICA_ON):
        array.add(rect("met1", right, rows_y[r] + WL_Y - 135, riser[1], rows_y[r] + WL_Y + 135))

    # word lines of replica rows 2 to 15 tied to the VSS spine
    for r in range(REPLICA_ON, ROWS):
        y = rows_y[r] + WL_Y
        array.add(rect("met2", right, y - 130, spine_right[1], y + 130),
                  square("via", (spine_right[0] + spine_right[1]) // 2, y, 75))

    # substrate taps on the outer column edges end under the VSS spines
    array.clip("tap", spine_left[0] + 130, spine_right[1] - 130)
    array.clip("psdm", spine_left[0], spine_right[1])

    # PORT LABELS
    label_y = rows_y[-1] + CELL_HEIGHT // 2
    for c, (x, flip) in enumerate(columns[:COLUMNS]):
        bl, blb = (x + CELL_WIDTH - 1260, x + 1260) if flip else (x + 1260, x + CELL_WIDTH - 1260)
        array.label("met1", f"BL{c}", bl, label_y)
        array.label("met1", f"BLB{c}", blb, label_y)
    for r, y in enumerate(rows_y):
        array.label("met2", f"WL{r}", CELL_WIDTH // 2, y + WL_Y)
    array.label("met2", "DWL", CELL_WIDTH // 2, dwl_y)
    array.label("met1", "RBL", replica_x + 1260, label_y)
    array.label("met1", "VDD", CELL_WIDTH // 2, label_y)
    array.label("met1", "VSS", sum(spine_left) // 2, label_y)

    # STORAGE NET LABELS
    # Benches set and probe q and qb by name. The labels keep those names in the extracted
    # netlist even where LVS does not match, as under a planted layout fault.
    cells = [(f"xcell_{r}_", y, r % 2 == 1) for r, y in enumerate(rows_y)] + [("xdummy_", dummy_y, True)]
    for c, (x, flip) in enumerate(columns[:COLUMNS]):
        for prefix, y, flip_y in cells:
            for net, (local_x, local_y) in (("q", (2310, 800)), ("qb", (CELL_WIDTH - 2310, CELL_HEIGHT - 800))):
                local_x = CELL_WIDTH - local_x if flip else local_x
                local_y = CELL_HEIGHT - local_y if flip_y else local_y
                array.label("li1", f"{prefix}{c}_{net}", x + local_x, y + local_y)

    array.write(OUTPUT)


if __name__ == "__main__":
    main()
