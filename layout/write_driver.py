from pathlib import Path

from precharge import BL_X, BLB_X, CENTRE_X, TRACK_HALF, Strip, contacts, mirrored, poly_contact, via_stack
from sram_array import CELL_WIDTH, rect, square

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "write_driver.gds"

# WRITE DRIVER
# Bottom to top: the substrate tap under VSS, the WREN gate bar, the two pull-down stacks with the
# data inverter's NMOS between them, the inverter's PMOS and the well tap. The well is on the
# gated supply, so it keeps 0.635 um, half the well spacing, from the top edge.
HEIGHT = 6120
TAP = (200, 540)
VSS_Y = 370
WREN_Y = 870
BAR = (960, 1110)
STACK = (1190, 3190)     # 2.0 um pull-down devices
INVERTER_N = (2770, 3190)
DB_Y = 3590              # db onto the gate of XMN3
D_POLY = (3530, 3680)
D_X = 3900
INVERTER_P = (3770, 4610)
WELL_TAP = (4880, 5290)
VDD_Y = 5085
NWELL = (3530, 5480)

WREN_GATE = (955, 1105)
LOWER_GATE = (595, 745)  # db on the BL side, D on the BLB side
VSS_X = 330
WREN_X = 1900


def stack():
    """BL to VSS through XMN2 (WREN) and XMN3 (db); the BLB stack is its mirror image."""
    return [
        rect("diff", VSS_X - 145, STACK[0], BL_X + 145, STACK[1]),
        *contacts(VSS_X, *STACK),
        *contacts(BL_X, *STACK),
        rect("poly", WREN_GATE[0], BAR[0], WREN_GATE[1], STACK[1] + 130),
        rect("poly", WREN_GATE[0], BAR[0], CENTRE_X, BAR[1]),
        *poly_contact(WREN_X, WREN_Y),
        *via_stack(WREN_X, WREN_Y),

        # VSS down to the substrate tap, BL up to its track
        rect("li1", VSS_X - 85, VSS_Y - 85, VSS_X + 85, STACK[1] + 15),
        rect("li1", BL_X - 85, STACK[0] - 15, BL_X + 85, STACK[1] + 15),
        *[square("mcon", BL_X, (STACK[0] + STACK[1]) // 2 + k * 360, 85) for k in range(-2, 3)],
        *via_stack(600, VSS_Y),
    ]


def inverter():
    gate = (CENTRE_X - 75, CENTRE_X + 75)
    return [
        rect("diff", 2415, INVERTER_N[0], 3385, INVERTER_N[1]),
        rect("diff", 2415, INVERTER_P[0], 3385, INVERTER_P[1]),
        *contacts(2560, *INVERTER_N), *contacts(3240, *INVERTER_N),
        *contacts(2560, *INVERTER_P), *contacts(3240, *INVERTER_P),
        rect("poly", gate[0], INVERTER_N[0] - 130, gate[1], INVERTER_P[1] + 130),

        # db: both drains, then across to the gate of XMN3
        rect("li1", 2475, INVERTER_N[0] + 45, 2645, INVERTER_P[1] - 85),
        rect("poly", LOWER_GATE[0], STACK[0] - 130, LOWER_GATE[1], DB_Y + 135),
        *poly_contact(580, DB_Y),
        rect("li1", 495, DB_Y - 85, 2645, DB_Y + 85),

        # D: the inverter's gate and XMN5's gate, reached from the top on metal 1
        rect("poly", gate[0], D_POLY[0], CELL_WIDTH - LOWER_GATE[0], D_POLY[1]),
        rect("poly", CELL_WIDTH - LOWER_GATE[1], STACK[0] - 130, CELL_WIDTH - LOWER_GATE[0], D_POLY[1]),
        *poly_contact(D_X, (D_POLY[0] + D_POLY[1]) // 2),
        square("mcon", D_X, (D_POLY[0] + D_POLY[1]) // 2, 85),
        rect("met1", D_X - 145, D_POLY[0] - 70, D_X + 145, HEIGHT),

        # sources: the NMOS down to the substrate tap, the PMOS up to the well tap
        rect("li1", 3155, TAP[0] + 85, 3325, INVERTER_N[1] - 45),
        rect("li1", 3155, INVERTER_P[0] + 85, 3325, WELL_TAP[1] - 40),
    ]


def write_driver():
    shapes = stack() + mirrored(stack()) + inverter()
    shapes += [
        rect("met1", BL_X - TRACK_HALF, 0, BL_X + TRACK_HALF, HEIGHT),
        rect("met1", BLB_X - TRACK_HALF, 0, BLB_X + TRACK_HALF, HEIGHT),

        # substrate tap under the VSS rail
        rect("tap", 200, TAP[0], CELL_WIDTH - 200, TAP[1]),
        *[square("licon", x, VSS_Y, 85) for x in (420, CENTRE_X, CELL_WIDTH - 420)],
        rect("li1", 165, VSS_Y - 85, CELL_WIDTH - 165, VSS_Y + 85),
        *via_stack(CENTRE_X, VSS_Y),

        # well tap under the VDD rail
        rect("tap", 2650, WELL_TAP[0], 3450, WELL_TAP[1]),
        *contacts(2900, *WELL_TAP), *contacts(3240, *WELL_TAP),
        rect("li1", 2815, WELL_TAP[0] + 40, 3325, WELL_TAP[1] - 40),
        *via_stack(2900, VDD_Y),

        # rails along the strip
        rect("met2", 0, VSS_Y - 130, CELL_WIDTH, VSS_Y + 130),
        rect("met2", 0, WREN_Y - 130, CELL_WIDTH, WREN_Y + 130),
        rect("met2", 0, VDD_Y - 130, CELL_WIDTH, VDD_Y + 130),

        rect("psdm", 0, 0, CELL_WIDTH, 665),
        rect("nsdm", 0, 665, CELL_WIDTH, 3480),
        rect("psdm", 0, 3480, CELL_WIDTH, 4745),
        rect("nsdm", 0, 4745, CELL_WIDTH, NWELL[1]),
        rect("nwell", 0, NWELL[0], CELL_WIDTH, NWELL[1]),
    ]
    return shapes


def main():
    strip = Strip("write_driver")
    strip.add(*write_driver())
    strip.label("met1", "BL", BL_X, HEIGHT - 200)
    strip.label("met1", "BLB", BLB_X, HEIGHT - 200)
    strip.label("met1", "D", D_X, HEIGHT - 200)
    strip.label("met2", "WREN", CENTRE_X, WREN_Y)
    strip.label("met2", "VSS", CENTRE_X, VSS_Y)
    strip.label("met2", "VDD", CENTRE_X, VDD_Y)
    strip.write(OUTPUT)


if __name__ == "__main__":
    main()
