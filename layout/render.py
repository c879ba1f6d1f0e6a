import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from sram_array import CELL_HEIGHT, OUTPUT, ROOT, TAP_HEIGHT, CELL_WIDTH

BUILT = ROOT / "build" / "layout"
STRIP = ["precharge", "write_driver", "sense_amp"]  # upwards from the array's top edge
ARRAY_TOP = 2 * CELL_HEIGHT + 2 * TAP_HEIGHT + 15 * CELL_HEIGHT  # top edge of row 15, nm

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI1, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
OUTLINED = {NWELL, MET2}
LI1_COLOR = 0xc08a30  # the kit's li1 is too pale on white


def view_of(gds, shown):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # implants and markers hide the devices, so they are never drawn
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in shown
        if source in OUTLINED:
            layer.dither_pattern = 1
            layer.width = 2
        if source == LI1:
            layer.fill_color = layer.frame_color = LI1_COLOR
    return view


def render(view, box, path, width):
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(path), width, height, 0, 1, 0, box, False)


def column_strip(path):
    """Columns 0 and 1 of the array's top rows with their strips above them, column 1 mirrored as
    in the array, written to path for the picture only."""
    layout = db.Layout()
    for name in ["sram_array"] + STRIP:
        layout.read(str(BUILT / f"{name}.gds"))
    top = layout.create_cell("column_strip")
    top.insert(db.CellInstArray(layout.cell("sram_array").cell_index(), db.Trans()))
    for column in range(2):
        y = ARRAY_TOP
        for name in STRIP:
            cell = layout.cell(name)
            if column % 2:
                trans = db.Trans(db.Trans.M90, (column + 1) * CELL_WIDTH, y)
            else:
                trans = db.Trans(column * CELL_WIDTH, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            y += cell.bbox().height()
    layout.write(str(path), db.SaveLayoutOptions())
    return y


def main():
    # ARRAY WITH WELLS, DEVICES AND BITLINES
    view = view_of(OUTPUT, {NWELL, DIFF, TAP, POLY, MET1})
    whole = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    render(view, whole, ROOT / "doc" / "sram_array.png", 1400)

    # Row 0, column 2 (not mirrored), with a margin that shows the shared edges
    view = view_of(OUTPUT, {NWELL, DIFF, TAP, POLY, LICON, LI1, MCON, MET1, VIA, MET2})
    x0, y0 = 2 * CELL_WIDTH / 1000, (CELL_HEIGHT + TAP_HEIGHT) / 1000
    cell = db.DBox(x0, y0, x0 + CELL_WIDTH / 1000, y0 + CELL_HEIGHT / 1000).enlarged(0.4, 0.4)
    render(view, cell, ROOT / "doc" / "sram_cell.png", 1000)

    # COLUMN STRIP ON TWO COLUMNS, FROM ROW 14 UP
    picture = BUILT / "column_strip_picture.gds"
    strip_top = column_strip(picture)
    view = view_of(picture, {NWELL, DIFF, TAP, POLY, LICON, LI1, MCON, MET1, VIA, MET2})
    view.active_cellview().cell_name = "column_strip"
    box = db.DBox(0, (ARRAY_TOP - 2 * CELL_HEIGHT) / 1000, 2 * CELL_WIDTH / 1000, strip_top / 1000).enlarged(0.4, 0.4)
    render(view, box, ROOT / "doc" / "column_strip.png", 700)

    # DROOP STAGE
    view = view_of(BUILT / "wl_droop.gds", {NWELL, DIFF, TAP, POLY, LI1, MET1, MET2})
    whole = view.active_cellview().cell.dbbox().enlarged(1, 1)
    render(view, whole, ROOT / "doc" / "wl_droop.png", 1600)


if __name__ == "__main__":
    main()
