from pathlib import Path

import klayout.db as db

from sram_array import LAYERS, TEXT, write_merged

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "sense_amp.gds"

# PITCH (nm)
WIDTH = 5800        # the array's column pitch
AXIS = WIDTH // 2
BL_X = 1260         # centre of the array's BL track, BLB at WIDTH - BL_X

# RULES USED BY THE HELPERS (nm)
CONTACT = 170
GATE_SPACE = 55     # licon to gate
END = 60            # diffusion beyond an end contact
ENDCAP = 130
IMPLANT = 125
TO_NDIFF, TO_PDIFF = 190, 235   # poly licon to diffusion


def rect(layer, x1, y1, x2, y2):
    return (layer, (x1, y1, x2, y2))


def square(layer, x, y, half):
    return rect(layer, x - half, y - half, x + half, y + half)


def flipped(shapes):
    """The mirror image about the column's centre line."""
    return [(layer, (WIDTH - x2, y1, WIDTH - x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


# CONTACTS
def licon_rows(y1, y2):
    """Centres of the licons that fit a contact on a diffusion from y1 to y2."""
    count = max(1, (y2 - y1 - 80 + CONTACT) // (2 * CONTACT))
    first = (y1 + y2) // 2 - (count - 1) * CONTACT
    return [first + 2 * CONTACT * index for index in range(count)]


def diff_contact(x, y1, y2, reach=(None, None), keep=None):
    """Licons across a diffusion at centre x, with their li strip, stretched to reach if given."""
    rows = [y for y in licon_rows(y1, y2) if keep is None or keep[0] <= y <= keep[1]]
    bottom, top = rows[0] - 165, rows[-1] + 165
    bottom = min(bottom, reach[0]) if reach[0] is not None else bottom
    top = max(top, reach[1]) if reach[1] is not None else top
    return [square("licon", x, y, 85) for y in rows] + [rect("li1", x - 85, bottom, x + 85, top)]


def poly_contact(x, y, li_along="x"):
    """Licon on a poly pad with its npc; the li covers it with 80 nm on two opposite sides."""
    shapes = [square("licon", x, y, 85), rect("poly", x - 135, y - 165, x + 135, y + 165),
              square("npc", x, y, 185)]
    if li_along == "x":
        shapes.append(rect("li1", x - 165, y - 85, x + 165, y + 85))
    else:
        shapes.append(rect("li1", x - 85, y - 165, x + 85, y + 165))
    return shapes


def tap_contact(x, y1, y2, reach=(None, None)):
    """Licons along a tap, 0.12 um in from its ends."""
    rows = list(range(y1 + 205, y2 - 204, 2 * CONTACT))
    bottom = min(rows[0] - 165, reach[0]) if reach[0] is not None else rows[0] - 165
    top = max(rows[-1] + 165, reach[1]) if reach[1] is not None else rows[-1] + 165
    return [square("licon", x, y, 85) for y in rows] + [rect("li1", x - 85, bottom, x + 85, top)]


def mcon(x, y):
    return [square("mcon", x, y, 85), rect("met1", x - 115, y - 145, x + 115, y + 145)]


def via(x, y):
    return [square("via", x, y, 75), rect("met1", x - 130, y - 160, x + 130, y + 160),
            rect("met2", x - 130, y - 160, x + 130, y + 160)]


def rail(y):
    return [rect("met2", 0, y - 130, WIDTH, y + 130)]


# DEVICE ROWS
def row(kind, y1, y2, contacts, reach=None):
    """One diffusion with its contacts at the given centres; gates are drawn by the caller."""
    reach = reach or {}
    x1 = min(contacts) - 85 - END
    x2 = max(contacts) + 85 + END
    implant = "nsdm" if kind == "n" else "psdm"
    shapes = [rect("diff", x1, y1, x2, y2), rect(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)]
    for x in contacts:
        shapes += diff_contact(x, y1, y2, reach.get(x, (None, None)))
    return shapes


def gate(x1, x2, y1, y2):
    return rect("poly", x1, y1, x2, y2)


# CORE: TAIL SWITCH, LATCH PAIRS AND ISOLATION
# Rows from the bottom are the tail switch XMN3 in two fingers, the NMOS pair, the channel where
# the pairs cross-couple, and the PMOS pair between the isolation devices. Every row is symmetric
# about the axis, and SAE reaches its three gates on the axis.
SAE_Y = 445         # on the tail switch's gate contact, 0.28 um clear of the bottom edge on metal
TAIL = (800, 1800)
VSS_Y = 1300
PAIR = (2300, 4300)
LINK_CLEAR = 800    # each link to its nearer row; the tail below s and VDD above sb must look alike
S_LINK = PAIR[1] + LINK_CLEAR + 85
SB_LINK = S_LINK + 2 * CONTACT
PMOS = (SB_LINK + 85 + LINK_CLEAR, SB_LINK + 85 + LINK_CLEAR + 1000)
VDD_Y = sum(PMOS) // 2
BRIDGE = (PMOS[1] + ENDCAP + 210, PMOS[1] + ENDCAP + 540)
S_TAP = PMOS[1] - 190       # where s and sb leave the core on metal 1


def core_half():
    """Left half of the core rows: the s side, BL, and the parts the mirror gives to sb."""
    shapes = []

    # tail switch finger and dummy
    shapes += row("n", *TAIL, [2470])
    shapes += [gate(2610, 2760, SAE_Y - 165, TAIL[1] + ENDCAP), gate(2100, 2250, TAIL[0] - ENDCAP, TAIL[1] + ENDCAP)]
    shapes += [rect("diff", 2470, TAIL[0], AXIS, TAIL[1])]
    shapes += mcon(2470, VSS_Y) + via(2470, VSS_Y)

    # NMOS pair: drain s at 1970, 2.0/0.5 gate, shared tail on the axis
    shapes += row("n", *PAIR, [1970])
    shapes += [rect("diff", 1970, PAIR[0], AXIS, PAIR[1])]
    shapes += [gate(1250, 1750, PAIR[0] - ENDCAP, PAIR[1] + ENDCAP)]

    # PMOS row: BL, isolation gate, s, 1.0/0.3 latch gate, VDD
    # The VDD contact keeps its li clear of the sb link below it, as the tail's li keeps clear of
    # the s link, so that neither link sees a supply or the tail that the other does not.
    shapes += row("p", *PMOS, [1540, 1970])
    shapes += [rect("diff", 1970, PMOS[0], AXIS, PMOS[1])] + diff_contact(2550, *PMOS, keep=(VDD_Y, PMOS[1]))
    shapes += [gate(1680, 1830, PMOS[0] - ENDCAP, BRIDGE[1]), gate(1170, 1320, PMOS[0] - ENDCAP, PMOS[1] + ENDCAP)]
    shapes += mcon(2550, VDD_Y) + via(2550, VDD_Y)

    # BL from the array's track to the isolation device
    shapes += [rect("met1", BL_X - 115, 0, BL_X + 115, VDD_Y + 145), rect("li1", BL_X - 85, VDD_Y - 85, 1625, VDD_Y + 85)]
    shapes += [square("mcon", BL_X, VDD_Y, 85)]
    return shapes


def core():
    left = core_half()
    shapes = left + flipped(left)

    # axis: tail contacts, tail switch gates joined under the row, SAE bridge over the PMOS row
    tail_keep = (PAIR[0], PAIR[1] - 400)
    shapes += diff_contact(AXIS, *TAIL, reach=(None, PAIR[1] - 400))
    shapes += diff_contact(AXIS, *PAIR, keep=tail_keep)
    shapes += [rect("poly", 2610, SAE_Y - 165, 3190, SAE_Y + 165)] + poly_contact(AXIS, SAE_Y, li_along="y")
    shapes += [rect("poly", 1680, BRIDGE[0], 4120, BRIDGE[1])] + poly_contact(AXIS, sum(BRIDGE) // 2, li_along="y")

    # s and sb: one li strip from the NMOS drain to the PMOS drain on each side
    for x in (1970, WIDTH - 1970):
        shapes.append(rect("li1", x - 85, licon_rows(*PAIR)[0] - 165, x + 85, licon_rows(*PMOS)[-1] + 165))

    # CROSS-COUPLING
    # The sb gate line (XMN1, XMP3) and the s gate line (XMN2, XMP4) each reach the other side's
    # drain through a poly arm and a li link. The links run at two heights and cross only poly,
    # so each net crosses the other's gate line once and the halves stay alike.
    shapes += [gate(2110, 2610, PAIR[0] - ENDCAP, SB_LINK + 165), gate(2110, 2410, S_LINK - 165, PMOS[1] + ENDCAP),
               rect("poly", 2110, SB_LINK - 165, 2770, SB_LINK + 165)]
    shapes += [gate(3190, 3690, PAIR[0] - ENDCAP, SB_LINK + 165), gate(3390, 3690, S_LINK - 165, PMOS[1] + ENDCAP),
               rect("poly", 3030, S_LINK - 165, 3690, S_LINK + 165)]
    for x, y in ((2635, SB_LINK), (3165, S_LINK)):
        shapes += [square("licon", x, y, 85)]
    shapes += [rect("npc", 2450, S_LINK - 185, 3350, SB_LINK + 185)]
    shapes += [rect("li1", 1885, S_LINK - 85, 3330, S_LINK + 85), rect("li1", 2470, SB_LINK - 85, WIDTH - 1885, SB_LINK + 85)]

    # implants over both NMOS rows and the PMOS row
    shapes += [rect("nsdm", 1700, 675, 4100, PAIR[1] + IMPLANT), rect("psdm", 1270, PMOS[0] - IMPLANT, 4530, PMOS[1] + IMPLANT)]

    # SAE on the axis, from its rail to both bridges
    shapes += via(AXIS, SAE_Y) + mcon(AXIS, SAE_Y) + mcon(AXIS, sum(BRIDGE) // 2)
    shapes += [rect("met1", AXIS - 70, SAE_Y - 160, AXIS + 70, sum(BRIDGE) // 2 + 145)]

    # well and rails
    shapes += [rect("nwell", 0, PMOS[0] - 180, WIDTH, LOGIC_P[1] + 180)]
    shapes += rail(SAE_Y) + rail(VSS_Y) + rail(VDD_Y)
    return shapes


# LOGIC: SET AND RESET GATES, SAE INVERTER
# The reset NOR (s, saeb) is drawn on the s side and the set NOR (sb, saeb) is its mirror image,
# so s and sb see the same gate and wire load. PMOS row first, sharing the core's well. The SAE
# inverter's PMOS is half as wide as the NOR stacks and takes the upper part of their row.
LOGIC_P = (BRIDGE[1] + 210 + ENDCAP, BRIDGE[1] + 210 + ENDCAP + 1680)
INVERTER_P = (LOGIC_P[1] - 840, LOGIC_P[1])
LOGIC_IN = LOGIC_P[1] + TO_PDIFF + 85
LOGIC_N = (LOGIC_IN + 85 + TO_NDIFF, LOGIC_IN + 85 + TO_NDIFF + 420)
LOGIC_VDD_Y = sum(INVERTER_P) // 2
LOGIC_LEFT = 900    # first contact of the reset NOR


def nor_columns(a, length):
    """Contact centres and gate edges of a two-input gate whose first contact starts at a."""
    pitch = CONTACT + 2 * GATE_SPACE + length
    contacts = [a + 85 + index * pitch for index in range(3)]
    gates = [(a + CONTACT + GATE_SPACE + index * pitch, a + CONTACT + GATE_SPACE + length + index * pitch) for index in range(2)]
    return contacts, gates


def reset_gate():
    contacts, (first, second) = nor_columns(LOGIC_LEFT, 150)
    c0, c1, c2 = contacts
    shapes = row("p", *LOGIC_P, [c0, c2], reach={c2: (None, LOGIC_IN + 85)})
    shapes += row("n", *LOGIC_N, [c0, c1, c2], reach={c1: (LOGIC_IN - 85, None), c0: (None, LATCH_VSS_Y + 85), c2: (None, LATCH_VSS_Y + 85)})
    for x1, x2 in (first, second):
        shapes.append(gate(x1, x2, LOGIC_P[0] - ENDCAP, LOGIC_N[1] + ENDCAP))

    # s enters on an arm to the left, saeb on an arm to the right
    shapes += [rect("poly", 770, LOGIC_IN - 165, first[0], LOGIC_IN + 165)] + poly_contact(905, LOGIC_IN)
    shapes += [rect("poly", second[1], LOGIC_IN - 165, 2400, LOGIC_IN + 165)] + poly_contact(2265, LOGIC_IN)
    shapes += [rect("li1", c1 - 85, LOGIC_IN - 85, c2 + 85, LOGIC_IN + 85)]

    shapes += mcon(c0, LOGIC_VDD_Y) + via(c0, LOGIC_VDD_Y)
    return shapes


def logic():
    left = reset_gate()
    shapes = left + flipped(left)

    # SAE inverter on the axis; its gate line comes up from the bridge over the PMOS row
    shapes += row("p", *INVERTER_P, [2685, 3115], reach={3115: (None, sum(LOGIC_N) // 2)})
    shapes += row("n", *LOGIC_N, [2685, 3115], reach={2685: (None, LATCH_VSS_Y + 85)})
    shapes += [gate(AXIS - 75, AXIS + 75, BRIDGE[1] - 10, LOGIC_N[1] + ENDCAP)]
    shapes += mcon(2685, LOGIC_VDD_Y) + via(2685, LOGIC_VDD_Y)
    shapes += [rect("li1", 2100, LOGIC_IN - 85, WIDTH - 2100, LOGIC_IN + 85)]

    # s and sb from the core drains up to the arms
    for x_drain, x_pad, x_turn in ((1970, 905, 790), (WIDTH - 1970, WIDTH - 905, WIDTH - 790)):
        shapes += mcon(x_drain, S_TAP) + mcon(x_pad, LOGIC_IN)
        shapes += [rect("met1", x_drain - 70, S_TAP - 145, x_drain + 70, LOGIC_IN + 145),
                   rect("met1", min(x_turn, x_drain), LOGIC_IN - 145, max(x_turn, x_drain), LOGIC_IN + 145)]

    shapes += [rect("psdm", 715, LOGIC_P[0] - IMPLANT, 5085, LOGIC_P[1] + IMPLANT),
               rect("nsdm", 715, LOGIC_N[0] - IMPLANT, 5085, LATCH_N[0] - IMPLANT)]
    shapes += rail(LOGIC_VDD_Y)
    return shapes


# OUTPUT LATCH AND BUFFER
# qi = NOR(reset, qn) on the left, qn = NOR(set, qi) drawn mirrored in the middle, and the Q
# inverter in two fingers on the right. NMOS row first, sharing the VSS line with the logic. The
# buffer's PMOS fingers are half as wide as the NOR stacks and sit at the foot of their row, next
# to Q's contact.
LATCH_VSS_Y = sum(LOGIC_N) // 2 + 165 + 170 + 85     # li line clear of the logic's li
LATCH_N = (LOGIC_N[1] + 2 * ENDCAP + 210, LOGIC_N[1] + 2 * ENDCAP + 210 + 420)
LOW = LATCH_N[1] + TO_NDIFF + 85          # the two heights of pads and links between the rows
HIGH = LOW + 2 * CONTACT
LATCH_P = (HIGH + 85 + TO_PDIFF, HIGH + 85 + TO_PDIFF + 2520)
BUFFER_P = (LATCH_P[0], LATCH_P[0] + 1260)
TOP_TAP = (LATCH_P[1] + 270, LATCH_P[1] + 610)
TOP_VDD_Y = sum(TOP_TAP) // 2
HEIGHT = TOP_TAP[1] + 180   # top of the latch's well, where Q leaves
QI_LEFT, QN_LEFT, BUFFER_LEFT = 400, 2270, 4140


def latch_gate(a, nets_n, nets_p, reach_n, reach_p, p_rows=LATCH_P):
    contacts, gates = nor_columns(a, 180)
    shapes = row("n", *LATCH_N, [contacts[i] for i in nets_n], reach={contacts[i]: r for i, r in reach_n.items()})
    shapes += row("p", *p_rows, [contacts[i] for i in nets_p], reach={contacts[i]: r for i, r in reach_p.items()})
    for x1, x2 in gates:
        shapes += [gate(x1 + 15, x2 - 15, LATCH_N[0] - ENDCAP, LOW), gate(x1, x2, LOW, p_rows[1] + ENDCAP)]
    return shapes, contacts, gates


def latch():
    shapes = []
    vss, vdd = (LATCH_VSS_Y - 85, None), (None, TOP_TAP[0] + 85)

    # qi gate: VSS, reset, qi, qn, VSS below; VDD, reset, x3, qn, qi above
    parts, (c0, c1, c2), (first, second) = latch_gate(QI_LEFT, [0, 1, 2], [0, 2], {0: vss, 1: (None, LOW + 85), 2: vss},
                                                      {0: vdd, 2: (LOW - 85, None)})
    shapes += parts
    shapes += [rect("poly", QI_LEFT - 100, LOW - 165, first[1], LOW + 165)] + poly_contact(QI_LEFT + 35, LOW)
    shapes += [rect("poly", second[0], HIGH - 165, QI_LEFT + 1560, HIGH + 165)] + poly_contact(QI_LEFT + 1425, HIGH)
    shapes += [rect("li1", c1 - 85, LOW - 85, QN_LEFT + 200, LOW + 85)]

    # qn gate, mirrored: qn and VSS below; qn, x3 and VDD above, qi on the left arm, set on the right
    parts, (d2, d1, d0), (first, second) = latch_gate(QN_LEFT, [0, 1, 2], [0, 2], {0: vss, 1: (None, HIGH + 85), 2: vss},
                                                      {0: (HIGH - 85, None), 2: vdd})
    shapes += parts
    shapes += [rect("poly", QN_LEFT - 100, LOW - 165, first[1], LOW + 165)] + poly_contact(QN_LEFT + 35, LOW)
    shapes += [rect("poly", second[0], LOW - 165, QN_LEFT + 1560, LOW + 165)] + poly_contact(QN_LEFT + 1425, LOW)
    shapes += [rect("li1", QI_LEFT + 1260, HIGH - 85, BUFFER_LEFT + 200, HIGH + 85)]

    # Q buffer, both fingers on qn
    parts, (b0, b1, b2), (first, second) = latch_gate(BUFFER_LEFT, [0, 1, 2], [0, 1, 2], {0: vss, 2: vss},
                                                      {0: vdd, 1: (LATCH_N[0], None), 2: vdd}, p_rows=BUFFER_P)
    shapes += parts
    shapes += [rect("poly", BUFFER_LEFT - 100, HIGH - 165, second[1], HIGH + 165)] + poly_contact(BUFFER_LEFT + 35, HIGH)
    shapes += mcon(b1, LOW) + [rect("met1", b1 - 70, LOW, b1 + 70, HEIGHT)]

    # pads between neighbouring gates share one npc
    shapes += [rect("npc", QI_LEFT + 1240, LOW - 185, QN_LEFT + 220, HIGH + 185),
               rect("npc", QN_LEFT + 1240, LOW - 185, BUFFER_LEFT + 220, HIGH + 185)]

    # reset and set rise on mirrored tracks past the logic, so s and sb see alike
    reset_x, set_x = WIDTH - 3930, 3930
    reset_drain, set_drain = 1415, WIDTH - 1415
    logic_y = sum(LOGIC_N) // 2
    shapes += mcon(reset_drain, logic_y) + [rect("met1", reset_drain, logic_y - 145, reset_x + 70, logic_y + 145),
                                            rect("met1", reset_x - 70, logic_y, reset_x + 70, LOW + 145)]
    shapes += mcon(QI_LEFT + 35, LOW) + [rect("met1", QI_LEFT + 35, LOW - 145, reset_x + 70, LOW + 145)]
    shapes += mcon(set_drain, logic_y) + [rect("met1", set_x - 70, logic_y - 145, set_drain, logic_y + 145),
                                          rect("met1", set_x - 70, logic_y, set_x + 70, LOW + 145)]
    shapes += mcon(QN_LEFT + 1425, LOW) + [rect("met1", QN_LEFT + 1425, LOW - 145, set_x + 70, LOW + 145)]

    # VSS line between the logic and the latch, VDD tap along the top
    shapes += [rect("li1", 130, LATCH_VSS_Y - 85, WIDTH - 130, LATCH_VSS_Y + 85)]
    for x in (310, 2470, 5200):
        shapes += mcon(x, LATCH_VSS_Y) + via(x, LATCH_VSS_Y)
    shapes += rail(LATCH_VSS_Y)
    shapes += [rect("nsdm", 215, LATCH_N[0] - IMPLANT, 5415, LATCH_N[1] + IMPLANT),
               rect("psdm", 215, LATCH_P[0] - IMPLANT, 5415, LATCH_P[1] + IMPLANT)]
    shapes += [rect("tap", 300, TOP_TAP[0], 5620, TOP_TAP[1]), rect("nsdm", 0, LATCH_P[1] + IMPLANT, WIDTH, TOP_TAP[1] + IMPLANT),
               rect("li1", 300, TOP_TAP[0] + 5, 5700, TOP_TAP[1] - 5)]
    shapes += [square("licon", x, TOP_VDD_Y, 85) for x in range(520, 5420, 340)]
    for x in (900, 2900, 5600):
        shapes += mcon(x, TOP_VDD_Y) + via(x, TOP_VDD_Y)
    shapes += rail(TOP_VDD_Y)
    shapes += [rect("nwell", 0, LATCH_N[1] + 340, WIDTH, TOP_TAP[1] + 180)]
    return shapes


# TAPS AND SUPPLY STRAPS
# Substrate taps and the VSS strap on the left edge, well taps and the VDD strap on the right, so
# that each strap joins its mirror image in the next column. Taps stay 0.14 um in from the edge and
# their implants reach it, so that mirrored neighbours keep 0.27 um between taps and share one
# implant.
def supplies():
    shapes = []

    # substrate taps
    # the upper tap keeps 0.38 um between its psdm and the logic's
    for y1, y2, y in ((850, 4100, VSS_Y), (LOGIC_P[1] + IMPLANT + 380 + IMPLANT, LATCH_N[0] - 270, LATCH_VSS_Y)):
        shapes += [rect("tap", 140, y1, 480, y2), rect("psdm", 0, y1 - IMPLANT, 605, y2 + IMPLANT)]
        shapes += tap_contact(310, y1, y2, reach=(None, y + 85) if y > y2 else (None, None))
        shapes += mcon(310, y) + via(310, y) + [rect("met1", 0, y - 160, 440, y + 160)]
    shapes += [rect("met1", 0, VSS_Y - 160, 140, LATCH_VSS_Y + 160)]

    # well tap of the core and logic PMOS rows
    shapes += [rect("tap", 5280, PMOS[0] + 100, 5620, PMOS[1] - 100),
               rect("nsdm", 5155, PMOS[0] + 100 - IMPLANT, WIDTH, PMOS[1] - 100 + IMPLANT)]
    shapes += tap_contact(5450, PMOS[0] + 100, PMOS[1] - 100)
    shapes += mcon(5450, VDD_Y) + via(5450, VDD_Y) + [rect("met1", 5320, VDD_Y - 160, WIDTH, VDD_Y + 160)]
    shapes += via(5600, LOGIC_VDD_Y) + [rect("met1", 5470, LOGIC_VDD_Y - 160, WIDTH, LOGIC_VDD_Y + 160)]
    shapes += [rect("met1", 5470, TOP_VDD_Y - 160, WIDTH, TOP_VDD_Y + 160)]
    shapes += [rect("met1", WIDTH - 140, VDD_Y - 160, WIDTH, TOP_VDD_Y + 160)]
    return shapes


# LAYOUT
class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sense_amp")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def add(self, shapes):
        for layer, (x1, y1, x2, y2) in shapes:
            self.top.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        write_merged(self.layout, self.top, self.index.values(), path)


def main():
    block = Block()
    block.add(core() + logic() + latch() + supplies())

    # PORT LABELS
    block.label("met1", "BL", BL_X, 100)
    block.label("met1", "BLB", WIDTH - BL_X, 100)
    block.label("met2", "SAE", AXIS, SAE_Y)
    block.label("met1", "Q", 4685, HEIGHT - 100)
    block.label("met2", "VDD", AXIS, VDD_Y)
    block.label("met2", "VSS", AXIS, VSS_Y)

    # INNER NET LABELS
    # The benches set qi and qn and bisect on s and sb by name, so extraction must keep them.
    block.label("li1", "s", 1970, S_LINK)
    block.label("li1", "sb", WIDTH - 1970, SB_LINK)
    block.label("li1", "qi", 945, LOW)
    block.label("li1", "qn", 3000, HIGH)

    block.write(OUTPUT)


if __name__ == "__main__":
    main()
