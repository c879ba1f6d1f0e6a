from pathlib import Path

import klayout.db as db

from sram_array import LAYERS, TEXT, write_merged

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "wl_droop.gds"

# RULES USED AS SPACINGS (nm)
CUT = 170            # licon and mcon
LICON_SPACE = 170
MCON_SPACE = 190
REACH = {"n": 210, "p": 255}   # poly contact to diffusion, with margin
GATE_CONTACT = 250   # licon and the poly beyond it
UNIT_GAP = 270       # island to island under one poly band
SD_END = 300         # source or drain beyond a gate, contact inside

# CHANNEL
# Horizontal met2 tracks between the n and p bands, bottom to top. Wherever an n-side riser and a
# p-side drop of different nets share a column, the p-side net's track is the higher one.
TRACKS = ["bias", "trim1_x", "trim0_x", "ready_n", "off", "VDD", "ref", "bypass_gate", "VWL", "gate", "mirror"]
TRACK_Y0 = 9700
TRACK_PITCH = 480
SEGMENTS = {"TRIM1": "gate", "TRIM0": "mirror"}  # right of the last gate and mirror vias

# BANDS
VSS_RAIL = (0, 480)
N_TOP = 8800          # top of the logic's n diffusion
P_BOTTOM = 15400      # bottom of every p device in the upper band
VDD_RAIL = (19650, 20170)

# SINK ROW: F mirror, B bias, T trim1_x, Z trim0_x, R ready_n, P gate, L VWL
SINK_ORDER = "FFFFBFFTFFRPZLRFFTFFBFFFF"
SINK_NETS = {"F": "mirror", "B": "bias", "T": "trim1_x", "Z": "trim0_x", "R": "ready_n", "P": "gate", "L": "VWL"}
SINK_Y = 760

# BIAS AND TRIODE STACK, bottom to top: D dummy, T triode, B bias, R ready
STACK_ORDER = "DTBTTRTTBTD"
STACK_NETS = {"T": "ref", "B": "bias", "R": "ready_n"}
STACK_Y = 1500

# PASS ROW: P pass, M mirror diode
PASS_ORDER = "PPPPMPPPP"


def cuts(start, end, space):
    """Left or bottom edges of CUT squares centred in [start, end]."""
    count = max(1, (end - start + space) // (CUT + space))
    first = (start + end - count * CUT - (count - 1) * space) // 10 * 5
    return [first + i * (CUT + space) for i in range(count)]


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("wl_droop")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.track_x = {}
        self.pins = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        # Implant gaps under the minimum spacing are filled, and never into the other implant.
        implants = {name: db.Region(self.top.shapes(self.index[name])) for name in ("nsdm", "psdm")}
        for name, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
            shapes = self.top.shapes(self.index[name])
            closed = implants[name].sized(190).sized(-190) - implants[other]
            shapes.clear()
            shapes.insert(closed)
        write_merged(self.layout, self.top, self.index.values(), path)

    # CUTS AND CONTACTS
    def column(self, layer, x, y1, y2, space):
        for y in cuts(y1, y2, space):
            self.box(layer, x - CUT // 2, y, x + CUT // 2, y + CUT)

    def row(self, layer, y, x1, x2, space):
        for x in cuts(x1, x2, space):
            self.box(layer, x, y - CUT // 2, x + CUT, y + CUT // 2)

    def sd_column(self, x, y1, y2, metal=True):
        self.column("licon", x, y1 + 60, y2 - 60, LICON_SPACE)
        self.box("li1", x - 85, y1 - 20, x + 85, y2 + 20)
        if metal:
            self.column("mcon", x, y1 + 60, y2 - 60, MCON_SPACE)
            self.box("met1", x - 130, y1, x + 130, y2)

    def sd_row(self, y, x1, x2):
        self.row("licon", y, x1 + 60, x2 - 60, LICON_SPACE)
        self.box("li1", x1 - 20, y - 85, x2 + 20, y + 85)
        self.row("mcon", y, x1 + 60, x2 - 60, MCON_SPACE)
        self.box("met1", x1, y - 145, x2, y + 145)

    def poly_contacts(self, x1, y1, x2, y2, metal=True):
        """Poly contacts filling the CUT-wide strip x1..x2, y1..y2, with npc, li and mcon."""
        if x2 - x1 > y2 - y1:
            self.row("licon", (y1 + y2) // 2, x1, x2, LICON_SPACE)
            self.box("li1", x1 - 80, y1, x2 + 80, y2)
            if metal:
                self.row("mcon", (y1 + y2) // 2, x1, x2, MCON_SPACE)
        else:
            self.column("licon", (x1 + x2) // 2, y1, y2, LICON_SPACE)
            self.box("li1", x1, y1 - 80, x2, y2 + 80)
            if metal:
                self.column("mcon", (x1 + x2) // 2, y1, y2, MCON_SPACE)
        self.box("npc", x1 - 100, y1 - 100, x2 + 100, y2 + 100)

    def gate_pad(self, kind, x, edge, direction, length):
        """Poly from a finger's end at edge out to a contact pad; direction +1 up, -1 down. Returns the pad centre."""
        centre = edge + direction * (REACH[kind] + CUT // 2)
        self.box("poly", x - length // 2, edge, x + length // 2, centre)
        self.box("poly", x - 135, centre - 165, x + 135, centre + 165)
        self.poly_contacts(x - 85, centre - 85, x + 85, centre + 85)
        self.box("met1", x - 130, centre - 145, x + 130, centre + 145)
        return centre

    # CHANNEL
    def track_y(self, net):
        return TRACK_Y0 + TRACK_PITCH * TRACKS.index(SEGMENTS.get(net, net))

    def tap_track(self, net, x):
        """A via onto the track, unless one of the same net is too close (the met1 then overlaps)."""
        y = self.track_y(net)
        taken = self.track_x.setdefault(net, [])
        if all(abs(x - other) >= 400 for other in taken):
            self.box("via", x - 75, y - 75, x + 75, y + 75)
        taken.append(x)

    def drop(self, net, x, y):
        track = self.track_y(net)
        end = track + (160 if y < track else -160)
        self.box("met1", x - 130, y, x + 130, end)
        self.tap_track(net, x)

    def draw_tracks(self):
        for net, xs in self.track_x.items():
            y = self.track_y(net)
            self.box("met2", min(xs) - 160, y - 130, max(xs) + 160, y + 130)

    # DEVICES
    def implant(self, kind, x1, y1, x2, y2):
        self.box("psdm" if kind == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)

    def fingers(self, kind, x0, y0, width, length, sd, count):
        """Diffusion x0.. at y0..y0+width crossed by count vertical fingers; returns source and drain
        centres and finger centres. Contacts are left to the caller."""
        pitch = length + sd
        right = x0 + count * pitch + sd
        self.box("diff", x0, y0, right, y0 + width)
        self.implant(kind, x0, y0, right, y0 + width)
        fingers = [x0 + sd + i * pitch + length // 2 for i in range(count)]
        for x in fingers:
            self.box("poly", x - length // 2, y0 - 130, x + length // 2, y0 + width + 130)
        return [x0 + sd // 2 + i * pitch for i in range(count + 1)], fingers

    def unit_row(self, kind, first, y0, width, length, count):
        """Islands with vertical current under one poly band from the first unit's left edge, and a
        tied dummy at each end. Returns the unit centres, the band's contact strips, the dummies'
        outer strips, and the pad centres."""
        reach = REACH[kind]
        extension = reach + GATE_CONTACT
        gap = extension + 340
        top = y0 + 2 * SD_END + length
        gate = (y0 + SD_END, y0 + SD_END + length)
        left_dummy = first - gap - width
        x0 = left_dummy - extension
        units = [first + i * (width + UNIT_GAP) for i in range(count)]
        right_dummy = units[-1] + width + gap
        pads = (y0 + 145, top - 145)
        for x in [left_dummy, *units, right_dummy]:
            self.box("diff", x, y0, x + width, top)
            for y in pads:
                self.sd_row(y, x, x + width)
        self.implant(kind, left_dummy, y0, right_dummy + width, top)

        # poly: the two dummies and the band between them
        self.box("poly", x0, gate[0], left_dummy + width + 130, gate[1])
        self.box("poly", first - extension, gate[0], units[-1] + width + extension, gate[1])
        self.box("poly", right_dummy - 130, gate[0], right_dummy + width + extension, gate[1])
        band = [first - reach - CUT // 2, units[-1] + width + reach + CUT // 2]
        outer = [left_dummy - reach - CUT // 2, right_dummy + width + reach + CUT // 2]
        for x in band + outer:
            self.poly_contacts(x - 85, gate[0] + 50, x + 85, gate[1] - 50)
            self.box("met1", x - 130, gate[0], x + 130, gate[1])

        # dummies: drain, gate and source on the outer strip
        self.box("met1", outer[0] - 130, pads[0] - 145, left_dummy + width, pads[0] + 145)
        self.box("met1", outer[0] - 130, pads[1] - 145, left_dummy + width, pads[1] + 145)
        self.box("met1", outer[0] - 130, pads[0] - 145, outer[0] + 130, pads[1] + 145)
        self.box("met1", right_dummy, pads[0] - 145, outer[1] + 130, pads[0] + 145)
        self.box("met1", right_dummy, pads[1] - 145, outer[1] + 130, pads[1] + 145)
        self.box("met1", outer[1] - 130, pads[0] - 145, outer[1] + 130, pads[1] + 145)
        return [x + width // 2 for x in units], band, outer, pads


def unit_margin(kind, width):
    return 2 * (REACH[kind] + GATE_CONTACT) + 340 + width


# PARTS
def sinks(block):
    """The 1.0/8 NMOS sinks, sources on the VSS rail, drains up to their tracks."""
    first = unit_margin("n", 1000)
    centres, band, outer, pads = block.unit_row("n", first, SINK_Y, 1000, 8000, len(SINK_ORDER))
    for x, code in zip(centres, SINK_ORDER):
        block.box("met1", x - 500, VSS_RAIL[1] - 10, x + 500, pads[0])
        block.drop(SINK_NETS[code], x, pads[1])
    for x in band:
        block.drop("bias", x, SINK_Y + SD_END)
    for x in outer:
        block.box("met1", x - 130, VSS_RAIL[1] - 10, x + 130, pads[0])
    return centres, outer[1] + 130


def stack(block, left):
    """The 0.5/20 PMOS units as strips with horizontal current, sources on the left."""
    width, length, reach = 500, 20000, REACH["p"]
    right = left + 2 * SD_END + length
    gate = (left + SD_END, right - SD_END)
    contact_gap = 130 + 210 + reach + GATE_CONTACT   # end cap, poly space, contact
    gaps = [contact_gap if code in "DR" or after in "DR" else UNIT_GAP
            for code, after in zip(STACK_ORDER, STACK_ORDER[1:])]
    strips = [STACK_Y]
    for gap in gaps:
        strips.append(strips[-1] + width + gap)
    top = strips[-1] + width

    vdd_x = left + 145
    off_x = left + 8000
    vss_x = left + 4000
    lines = {net: right + 530 + 520 * i for i, net in enumerate(["ref", "bias", "ready_n"])}

    for y, code in zip(strips, STACK_ORDER):
        block.box("diff", left, y, right, y + width)
        centre = y + width // 2
        block.row("licon", centre, left + 60, left + 230, LICON_SPACE)
        block.box("li1", left - 20, centre - 85, left + 310, centre + 85)
        block.box("mcon", left + 60, centre - 85, left + 230, centre + 85)
        block.row("licon", centre, right - 230, right - 60, LICON_SPACE)
        if code in STACK_NETS:
            x = lines[STACK_NETS[code]]
            block.box("li1", right - 310, centre - 85, x + 85, centre + 85)
            block.box("mcon", x - 85, centre - 85, x + 85, centre + 85)
    block.implant("p", left, strips[0], right, top)

    # poly pieces and their contact rows, each row taken to the met1 line of its net
    def below(y):
        return y - reach - CUT, y - reach

    def above(y):
        return y + width + reach, y + width + reach + CUT

    pieces = [(0, 0, [below(strips[0])], vdd_x), (1, 4, [below(strips[1])], off_x),
              (5, 5, [below(strips[5]), above(strips[5])], vss_x), (6, 9, [above(strips[9])], off_x),
              (10, 10, [above(strips[10])], vdd_x)]
    for first, last, rows, line in pieces:
        y1 = min([strips[first] - 130] + [row[0] - 50 for row in rows])
        y2 = max([strips[last] + width + 130] + [row[1] + 50 for row in rows])
        block.box("poly", gate[0], y1, gate[1], y2)
        x1, x2 = (gate[0] + reach, gate[0] + reach + 1200) if line == vdd_x else (line - 600, line + 600)
        for row in rows:
            middle = sum(row) // 2
            block.poly_contacts(x1, row[0], x2, row[1], metal=False)
            block.box("li1", min(x1, line - 85) - 80, row[0], max(x2, line + 85) + 80, row[1])
            block.box("mcon", line - 85, middle - 85, line + 85, middle + 85)

    # the dummies' drains, up or down to their gate rows
    low, high = below(strips[0]), above(strips[10])
    block.box("li1", right - 310, strips[0] + width // 2 - 85, right + 20, strips[0] + width // 2 + 85)
    block.box("li1", right - 230, low[0], right - 60, strips[0] + width // 2 + 85)
    block.box("li1", gate[0] + reach - 80, low[0], right - 60, low[1])
    block.box("li1", right - 310, strips[10] + width // 2 - 85, right + 20, strips[10] + width // 2 + 85)
    block.box("li1", right - 230, strips[10] + width // 2 - 85, right - 60, high[1])
    block.box("li1", gate[0] + reach - 80, high[0], right - 60, high[1])
    block.box("li1", left + 60, low[0], gate[0] + reach, low[1])
    block.box("li1", left + 60, high[0], gate[0] + reach, high[1])

    # well tap along the top
    tap = (high[1] + 250, high[1] + 250 + 410)
    block.box("tap", left, tap[0], right, tap[1])
    block.box("nsdm", left - 125, tap[0] - 125, right + 125, tap[1] + 125)
    middle = (tap[0] + tap[1]) // 2
    block.row("licon", middle, left + 120, right - 120, LICON_SPACE)
    block.box("li1", left + 40, middle - 85, right - 40, middle + 85)
    block.box("mcon", vdd_x - 85, middle - 85, vdd_x + 85, middle + 85)
    block.box("nwell", left - 200, strips[0] - 600, right + 200, tap[1] + 180)

    # lines
    block.box("met1", vdd_x - 130, low[0] - 60, vdd_x + 130, tap[1])
    block.drop("VDD", vdd_x, tap[1])
    block.drop("off", off_x, below(strips[1])[0] - 60)
    block.box("met1", vss_x - 130, VSS_RAIL[1] - 10, vss_x + 130, above(strips[5])[1] + 60)
    for net, x in lines.items():
        lowest = min(s for s, code in zip(strips, STACK_ORDER) if STACK_NETS.get(code) == net)
        block.drop(net, x, lowest + width // 2 - 145)
    return max(lines.values()) + 130


def pass_row(block, sink_centres):
    """Pass units and their mirror diode above the sinks, each drain half a sink pitch off a sink riser."""
    width, length = 1000, 500
    first = sink_centres[1] + 635 - width // 2
    centres, band, outer, pads = block.unit_row("p", first, P_BOTTOM, width, length, len(PASS_ORDER))
    for x, code in zip(centres, PASS_ORDER):
        block.box("met1", x - 500, pads[1], x + 500, VDD_RAIL[0] + 10)
        block.drop("VWL" if code == "P" else "mirror", x, pads[0])
    for x in band:
        block.drop("mirror", x, P_BOTTOM + SD_END + 250)
    for x in outer:
        block.box("met1", x - 130, pads[1], x + 130, VDD_RAIL[0] + 10)
    block.drop("VDD", outer[0], pads[0] - 145)
    return first - unit_margin("p", width), outer[1] + 130


def bypass(block, sink_centres, left_limit):
    """80/0.3 bypass as 20 fingers of 4.0; VWL strips sit half a sink pitch off the sink risers."""
    width, length, sd, count = 4000, 300, 340, 20
    reach = REACH["p"]
    offset = 635 - sd // 2 - sd - length    # first drain strip half a pitch right of a riser
    x0 = next(x + offset for x in sink_centres if x + offset - reach - GATE_CONTACT >= left_limit + 300)
    strips, fingers = block.fingers("p", x0, P_BOTTOM, width, length, sd, count)
    for i, x in enumerate(strips):
        block.sd_column(x, P_BOTTOM, P_BOTTOM + width)
        if i % 2:
            block.drop("VWL", x, P_BOTTOM)
        else:
            block.box("met1", x - 130, P_BOTTOM, x + 130, VDD_RAIL[0] + 10)
    bar = (P_BOTTOM - reach - CUT - 50, P_BOTTOM - reach + 50)
    block.box("poly", x0 - reach - GATE_CONTACT, bar[0], fingers[-1] + length // 2, bar[1])
    for x in fingers:
        block.box("poly", x - length // 2, bar[0], x + length // 2, P_BOTTOM)
    contact = x0 - reach - CUT // 2
    block.poly_contacts(contact - 85, bar[0] + 50, contact + 85, bar[1] - 50)
    block.box("met1", contact - 130, bar[0] + 50 - 60, contact + 130, bar[1] - 50 + 60)
    block.drop("bypass_gate", contact, bar[0] + 50 - 60)
    return strips[-1] + sd // 2


def followers(block, x0):
    """Two followers of seven 2.0/0.5 fingers each, one on either side of the 2.0/0.5 replica diode,
    a VWL-tied dummy at each end, every finger but the dummies on one poly bar above."""
    width, length, sd = 2000, 500, 340
    reach = REACH["p"]
    top = P_BOTTOM + width
    bar = (top + 340, top + 640)
    side = 7
    left_nets = ["VWL"] + ["VWL" if i % 2 == 0 else "mirror" for i in range(side + 1)]
    islands = [(x0, left_nets, True)]
    left_width = (side + 2) * sd + (side + 1) * length
    replica_x = x0 + left_width + UNIT_GAP
    islands.append((replica_x, ["ref", "gate"], False))
    right_x = replica_x + 2 * sd + length + UNIT_GAP
    islands.append((right_x, left_nets[::-1], True))
    bar_fingers = []
    for x, nets, dummy_end in islands:
        strips, fingers = block.fingers("p", x, P_BOTTOM, width, length, sd, len(nets) - 1)
        for strip, net in zip(strips, nets):
            block.sd_column(strip, P_BOTTOM, top)
            block.drop(net, strip, P_BOTTOM)
        dummies = []
        if dummy_end:
            dummies = [fingers[0]] if nets[0] == "VWL" and nets[1] == "VWL" else [fingers[-1]]
        for finger in fingers:
            if finger in dummies:
                # dummy: gate, source and drain on VWL through the outer strip
                outer = strips[0] if finger == fingers[0] else strips[-1]
                centre = P_BOTTOM - reach - CUT // 2
                block.box("poly", finger - length // 2, centre - 165, finger + length // 2, P_BOTTOM)
                block.poly_contacts(finger - 85, centre - 85, finger + 85, centre + 85, metal=False)
                block.box("li1", min(finger, outer) - 85, centre - 85, max(finger, outer) + 85, centre + 85)
                block.box("li1", outer - 85, centre - 85, outer + 85, P_BOTTOM)
            else:
                block.box("poly", finger - length // 2, top, finger + length // 2, bar[1])
                bar_fingers.append(finger)
        if not dummy_end:
            # diode: the replica's drain contacts the bar
            drain = strips[1]
            block.poly_contacts(drain - 85, bar[0] + 65, drain + 85, bar[0] + 65 + CUT, metal=False)
            block.box("li1", drain - 85, top, drain + 85, bar[0] + 65 + CUT + 80)
    block.box("poly", min(bar_fingers) - length // 2, bar[0], max(bar_fingers) + length // 2, bar[1])
    return right_x + left_width, drain


def gate_cap(block, x0, riser):
    """The 8/8 PMOS capacitor from gate to VDD below the replica, a well tap along its bottom. Its
    gate riser is the replica drain's own column, and the well abuts the stack's, both on VDD."""
    width, length, sd = 8000, 8000, 600
    y0 = STACK_Y + 300
    top = y0 + width
    strips, fingers = block.fingers("p", x0, y0, width, length, sd, 1)
    right = strips[-1] + sd // 2
    finger = fingers[0]

    # gate contact row above
    contact = (top + REACH["p"], top + REACH["p"] + CUT)
    pad = (contact[0] - 60, contact[1] + 60)
    block.box("poly", finger - length // 2, top, finger + length // 2, contact[1] + 80)
    block.poly_contacts(finger - length // 2 + 255, contact[0], finger + length // 2 - 255, contact[1])
    block.box("met1", finger - length // 2 + 200, pad[0], finger + length // 2 - 200, pad[1])
    block.drop("gate", riser, pad[0])

    # well tap, source and drain on VDD
    tap = (y0 - 720, y0 - 310)
    middle = (tap[0] + tap[1]) // 2
    block.box("tap", x0, tap[0], right, tap[1])
    block.box("nsdm", x0 - 125, tap[0] - 125, right + 125, tap[1] + 125)
    block.row("licon", middle, x0 + 120, right - 120, LICON_SPACE)
    block.box("li1", x0 + 40, middle - 85, right - 40, middle + 85)
    block.row("mcon", middle, x0 + 120, right - 120, MCON_SPACE)
    block.box("met1", x0, middle - 140, right, middle + 140)
    for x in strips:
        block.sd_column(x, y0, top)
        block.box("met1", x - 130, middle, x + 130, y0)
    block.drop("VDD", strips[0], top)
    block.box("nwell", x0 - 200, tap[0] - 180, right + 200, top + 200)
    return right + 200


# LOGIC
# Each cell is a p stack over an n stack on shared columns 840 apart. A gate column is one met1
# riser from the n pad to the p pad, and an output column one riser from the n drain to the p
# drain. "-" is a series node, which has no riser. A NOR's two n drains are joined by li under
# its n stack, so only the column shared with the p drain rises. The clamps have no risers on
# their gates: the p gates (slp_b) join inv_off's gate on a poly bar above, the n gates (off)
# join inv_off's drain on a poly bar below. The ready_n clamp is a p device alone beside them,
# its gate on the same bar above.
PITCH = 840
LOGIC = [
    # name, p nets, p width, n nets, n width, gates
    ("inv_sleep", ["VDD", "slp_b"], 840, ["VSS", "slp_b"], 420, ["SLP"]),
    ("inv_off", ["VDD", "off"], 2000, ["VSS", "off"], 1000, ["slp_b"]),
    ("clamps", ["mirror", "VDD", "gate"], 420, ["VWL", "VSS", "bias"], 420, ["off", "off"]),
    ("clamp_ready", ["VDD", "ready_n"], 420, None, 0, ["slp_b"]),
    ("inv_bypass", ["bypass_gate", "VDD"], 2000, ["bypass_gate", "VSS"], 1000, ["bypass_on"]),
    ("nor_bypass", ["bypass_on", "-", "VDD"], 840, ["bypass_on", "VSS", "bypass_on"], 420, ["off", "keep"]),
    ("nor_keep", ["keep", "-", "VDD"], 840, ["keep", "VSS", "keep"], 420, ["ready_n", "code00"]),
    ("nor_code", ["code00", "-", "VDD"], 840, ["code00", "VSS", "code00"], 420, ["TRIM0", "TRIM1"]),
    ("switches", None, 0, ["trim0_x", "ref", "trim1_x"], 1000, ["TRIM0", "TRIM1"]),
]
LOCAL = {"slp_b", "bypass_on", "keep", "code00", "SLP"}   # joined inside the logic, never on a track
JOGS = [(("inv_sleep", "sd", 1), ("inv_off", "gate", 0)), (("nor_bypass", "sd", 0), ("inv_bypass", "gate", 0)),
        (("nor_keep", "sd", 0), ("nor_bypass", "gate", 1)), (("nor_code", "sd", 0), ("nor_keep", "gate", 1))]
JOG_Y = 12000
CLAMPS = ("clamps", "clamp_ready")
P_BAR = (P_BOTTOM + 2000 + 340, P_BOTTOM + 2000 + 640)   # joins the clamps' p gates to inv_off's
N_BAR_CONTACT = N_TOP - 1000 - REACH["n"] - CUT // 2       # joins the clamps' n gates to inv_off's drain


def logic(block, x0):
    """The decode, sleep and bypass logic; returns the right edge of its p and n stacks."""
    columns = {}
    x = x0
    right = {}
    for name, p_nets, p_width, n_nets, n_width, gates in LOGIC:
        count = len(n_nets or p_nets) - 1
        sd_x = [x + i * PITCH for i in range(count + 1)]
        gate_x = [s + PITCH // 2 for s in sd_x[:-1]]
        n_bottom = N_TOP - n_width
        if n_nets:
            block.fingers("n", sd_x[0] - 345, n_bottom, n_width, 150, 690, count)
            right["n"] = sd_x[-1] + 345
        if p_nets:
            block.fingers("p", sd_x[0] - 270, P_BOTTOM, p_width, 300, 540, count)
            right["p"] = sd_x[-1] + 270
        strapped = bool(n_nets) and n_nets[0] == n_nets[-1] and count == 2
        for i, s in enumerate(sd_x):
            n_net, p_net = n_nets[i] if n_nets else None, p_nets[i] if p_nets else None
            rises = n_net not in (None, "VSS", "-") and not (strapped and i == count)
            if n_nets:
                block.sd_column(s, n_bottom, N_TOP, metal=rises or n_net == "VSS")
            if p_nets:
                block.sd_column(s, P_BOTTOM, P_BOTTOM + p_width, metal=p_net != "-")
            if n_net == "VSS":
                block.box("met1", s - 130, VSS_RAIL[1] - 10, s + 130, n_bottom)
            if p_net == "VDD":
                block.box("met1", s - 130, P_BOTTOM + p_width, s + 130, VDD_RAIL[0] + 10)
            if rises and n_net == p_net:
                block.box("met1", s - 130, N_TOP, s + 130, P_BOTTOM)
                if n_net not in LOCAL:
                    block.tap_track(n_net, s)
            else:
                if rises:
                    block.drop(n_net, s, N_TOP)
                if p_net not in (None, "VDD", "-"):
                    block.drop(p_net, s, P_BOTTOM)
            columns[(name, "sd", i)] = s
        if strapped:
            strap = n_bottom - 300
            block.box("li1", sd_x[0] - 85, strap - 85, sd_x[-1] + 85, strap + 85)
            for s in (sd_x[0], sd_x[-1]):
                block.box("li1", s - 85, strap - 85, s + 85, n_bottom)
        for i, g in enumerate(gate_x):
            columns[(name, "gate", i)] = g
            if name in CLAMPS:
                continue
            net = gates[i]
            low = block.gate_pad("n", g, N_TOP, 1, 150)
            if p_nets:
                high = block.gate_pad("p", g, P_BOTTOM, -1, 300)
                block.box("met1", g - 130, low, g + 130, high)
                if net not in LOCAL:
                    block.tap_track(net, g)
            else:
                block.drop(net, g, low)
        x = sd_x[-1] + PITCH + 120

    # clamps' gates: p on a bar above to inv_off's gate, n on a bar below to inv_off's drain
    inverter = columns[("inv_off", "gate", 0)]
    clamps = [columns[("clamps", "gate", i)] for i in range(2)]
    p_clamps = clamps + [columns[("clamp_ready", "gate", 0)]]
    block.box("poly", inverter - 150, P_BAR[0], p_clamps[-1] + 150, P_BAR[1])
    block.box("poly", inverter - 150, P_BOTTOM + 2000, inverter + 150, P_BAR[1])
    for g in p_clamps:
        block.box("poly", g - 150, P_BOTTOM + 420, g + 150, P_BAR[1])
    drain = columns[("inv_off", "sd", 1)]
    bar = (N_BAR_CONTACT - 165, N_BAR_CONTACT + 165)
    block.box("poly", drain - 135, bar[0], clamps[-1] + 75, bar[1])
    for g in clamps:
        block.box("poly", g - 75, bar[0], g + 75, N_TOP - 420)
    block.poly_contacts(drain - 85, N_BAR_CONTACT - 85, drain + 85, N_BAR_CONTACT + 85, metal=False)
    block.box("li1", drain - 85, N_BAR_CONTACT - 85, drain + 85, N_TOP - 1000)

    for start, end in JOGS:
        x1, x2 = columns[start], columns[end]
        block.box("met1", min(x1, x2) - 130, JOG_Y - 130, max(x1, x2) + 130, JOG_Y + 130)
    block.pins["SLP"] = columns[("inv_sleep", "gate", 0)]
    return right


# DECOUPLING
# Nine 20/8 PMOS with horizontal current, fingers up, all sources and drains on VWL. Well taps
# run along the bottom and the top, so no diffusion is more than about 10 um from one.
DECAP_Y = 860


def decoupling(block, x0):
    width, length, sd, count = 20000, 8000, 600, 9
    top = DECAP_Y + width
    strips, fingers = block.fingers("p", x0, DECAP_Y, width, length, sd, count)
    right = strips[-1] + sd // 2
    contact = (top + 255, top + 255 + CUT)
    pad = (contact[0] - 60, contact[1] + 60)
    bus = (pad[0] + 15, pad[1] - 15)
    for x in fingers:
        block.box("poly", x - length // 2, top, x + length // 2, contact[1] + 80)
        block.poly_contacts(x - length // 2 + 255, contact[0], x + length // 2 - 255, contact[1])
        block.box("met1", x - length // 2 + 200, pad[0], x + length // 2 - 200, pad[1])
        for via_x in range(x - 3000, x + 3001, 1000):
            block.box("via", via_x - 75, (pad[0] + pad[1]) // 2 - 75, via_x + 75, (pad[0] + pad[1]) // 2 + 75)
    block.box("met2", x0 - 1200, bus[0], right, bus[1])

    low_tap = (DECAP_Y - 720, DECAP_Y - 310)
    high_tap = (contact[1] + 250, contact[1] + 250 + 410)
    rails = []
    for y1, y2 in (low_tap, high_tap):
        middle = (y1 + y2) // 2
        block.box("tap", x0, y1, right, y2)
        block.box("nsdm", x0 - 125, y1 - 125, right + 125, y2 + 125)
        block.row("licon", middle, x0 + 120, right - 120, LICON_SPACE)
        block.box("li1", x0 + 40, middle - 85, right - 40, middle + 85)
        block.row("mcon", middle, x0 + 120, right - 120, MCON_SPACE)
        block.box("met1", x0, middle - 140, right, middle + 140)
        rails.append(middle)
    for x in strips:
        block.sd_column(x, DECAP_Y, top)
        block.box("met1", x - 130, rails[0], x + 130, rails[1])
        block.tap_track("VWL", x)
    block.box("nwell", x0 - 200, low_tap[0] - 180, right + 200, high_tap[1] + 180)
    return bus


# RAILS AND TAPS
def rails(block, left, right, p_left, p_right):
    tap = (30, 450)
    block.box("met1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    block.box("tap", left, tap[0], right, tap[1])
    block.box("psdm", left - 125, tap[0] - 125, right + 125, tap[1] + 125)
    block.row("licon", 240, left + 120, right - 120, LICON_SPACE)
    block.box("li1", left + 40, 155, right - 40, 325)
    block.row("mcon", 240, left + 120, right - 120, MCON_SPACE)

    tap = (VDD_RAIL[0] + 50, VDD_RAIL[1] - 50)
    middle = (tap[0] + tap[1]) // 2
    block.box("met1", p_left, VDD_RAIL[0], p_right, VDD_RAIL[1])
    block.box("tap", p_left, tap[0], p_right, tap[1])
    block.box("nsdm", p_left - 125, tap[0] - 125, p_right + 125, tap[1] + 125)
    block.row("licon", middle, p_left + 120, p_right - 120, LICON_SPACE)
    block.box("li1", p_left + 40, middle - 85, p_right - 40, middle + 85)
    block.row("mcon", middle, p_left + 120, p_right - 120, MCON_SPACE)
    block.box("nwell", p_left - 200, P_BOTTOM - 300, p_right + 200, tap[1] + 180)


def main():
    block = Block()
    sink_centres, sinks_right = sinks(block)
    p_left, pass_right = pass_row(block, sink_centres)
    p_left -= 300
    bypass(block, sink_centres, pass_right)
    followers_right, replica_drain = followers(block, sink_centres[-1] + 690)
    cap_right = gate_cap(block, sinks_right + 325, replica_drain)
    stack_right = stack(block, cap_right + 200)
    logic_right = logic(block, max(followers_right, stack_right) + 700)
    vss_right = logic_right["n"] + 300
    rails(block, 0, vss_right, p_left, logic_right["p"] + 300)
    decap_x = max(logic_right["p"] + 300 + 200 + 1270 + 200, vss_right + 600)
    bus = decoupling(block, decap_x)

    # VDD from the p rail up to the capacitor's gate bus
    stub = (decap_x - 1200, decap_x - 500)
    middle = sum(VDD_RAIL) // 2
    block.box("met1", logic_right["p"], VDD_RAIL[0], stub[1], VDD_RAIL[1])
    block.box("met2", stub[0], VDD_RAIL[0], stub[1], bus[1])
    for x in (stub[0] + 150, stub[1] - 150):
        block.box("via", x - 75, middle - 75, x + 75, middle + 75)
    block.draw_tracks()

    # PORT LABELS
    block.label("met1", "VSS", 200, sum(VSS_RAIL) // 2)
    block.label("met1", "VDD", p_left + 200, sum(VDD_RAIL) // 2)
    block.label("met1", "SLP", block.pins["SLP"], JOG_Y)
    for net in ("VWL", "TRIM1", "TRIM0"):
        block.label("met2", net, max(block.track_x[net]), block.track_y(net))

    # INNER NET LABELS
    for net in ("bias", "ref", "gate", "mirror", "off"):
        block.label("met2", net, min(block.track_x[net]), block.track_y(net))
    block.write(OUTPUT)


if __name__ == "__main__":
    main()
