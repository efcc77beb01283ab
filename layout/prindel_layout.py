# Prindel drawn core layout

import os
import sys
from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
METAL_NUMBER = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

# Rule values, in nm
CUT = 170
LICON_PITCH = 340
MCON_PITCH = 360
SD = 290
DIFF_SPACE = 270
ENDCAP = 130
PC_DIFF = 250
TAP = 410
IMPLANT = 125
NWELL_PDIFF = 180
NWELL_NDIFF = 340
NWELL_PTAP = 130
LI_SPACE = 170
BUS = 300
BUS_PITCH = 600
LINE = 260
STRIP = 230
SLACK = 20
STRAP_CLEARANCE = 300
STRAP_PIECE = 700

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@dataclass
class Device:
    width: int
    length: int
    fingers: int = 1

    @property
    def finger_width(self):
        width, rest = divmod(self.width, self.fingers)
        if rest or width % 5 or width < 420:
            raise ValueError(f"{self.width} nm in {self.fingers} fingers is off the 5 nm grid or under 420 nm")
        return width


@dataclass
class Row:
    columns: list
    gates: list
    x1: int
    x2: int
    y1: int
    y2: int


class Canvas:
    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.Trans()

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(self.cell.layout().layer(*LAYERS[layer])).insert(shape)

    def placed(self, trans):
        return Canvas(self.cell, self.trans * trans)

    def pin(self, metal, text, x1, y1, x2, y2):
        layout, number = self.cell.layout(), METAL_NUMBER[metal]
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(layout.layer(number, 16)).insert(shape)
        self.label(metal, text, (x1 + x2) // 2, (y1 + y2) // 2)

    def label(self, metal, text, x, y):
        point = self.trans * db.Point(x, y)
        self.cell.shapes(self.cell.layout().layer(METAL_NUMBER[metal], 5)).insert(db.Text(text, db.Trans(point.x, point.y)))


def fit(start, stop, size, pitch):
    """Lower edges of the cuts that fit in [start, stop], centred on the 5 nm grid."""
    count = max(0, (stop - start - size) // pitch + 1)
    span = (count - 1) * pitch + size
    first = start + (stop - start - span) // 10 * 5
    return [first + n * pitch for n in range(count)]


def cuts(canvas, layer, x1, y1, x2, y2, pitch):
    for x in fit(x1, x2, CUT, pitch):
        for y in fit(y1, y2, CUT, pitch):
            canvas.box(layer, x, y, x + CUT, y + CUT)


def via(canvas, x, y):
    canvas.box("via", x - 75, y - 75, x + 75, y + 75)


def contact_column(canvas, x, y1, y2, metal=SD):
    rows = fit(y1 + 60, y2 - 60, CUT, LICON_PITCH)
    low, high = rows[0], rows[-1] + CUT
    for y in rows:
        canvas.box("licon", x + 60, y, x + 60 + CUT, y + CUT)
    canvas.box("li", x + 60, low - 80, x + 60 + CUT, high + 80)
    cuts(canvas, "mcon", x + 60, low, x + 60 + CUT, high, MCON_PITCH)
    margin = (SD - metal) // 2
    canvas.box("met1", x + margin, y1, x + SD - margin, y2)


def mos_row(canvas, x, y, width, length, fingers, below=ENDCAP, above=ENDCAP, metal=SD):
    """Shared diffusion with vertical gates and a contacted met1 strip on every source and drain."""
    columns = [x + n * (SD + length) for n in range(fingers + 1)]
    gates = [(column + SD, column + SD + length) for column in columns[:-1]]
    right = columns[-1] + SD
    canvas.box("diff", x, y, right, y + width)
    for left, end in gates:
        canvas.box("poly", left, y - below, end, y + width + above)
    for column in columns:
        contact_column(canvas, column, y, y + width, metal)
    return Row(columns, gates, x, right, y, y + width)


def poly_contact(canvas, x, y, metal=True):
    canvas.box("poly", x - 165, y - 165, x + 165, y + 165)
    canvas.box("npc", x - 185, y - 185, x + 185, y + 185)
    canvas.box("licon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("li", x - 165, y - 100, x + 165, y + 100)
    if metal:
        canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
        canvas.box("met1", x - 145, y - 145, x + 145, y + 145)


def tap_strip(canvas, kind, x1, x2, y):
    canvas.box("tap", x1, y, x2, y + TAP)
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + TAP + IMPLANT)
    columns = fit(x1 + 120, x2 - 120, CUT, LICON_PITCH)
    for x in columns:
        canvas.box("licon", x, y + 120, x + CUT, y + 120 + CUT)
    canvas.box("li", columns[0] - 80, y + 120, columns[-1] + CUT + 80, y + 120 + CUT)
    return columns[0], columns[-1] + CUT


def rail_tap(canvas, kind, x1, x2, y):
    left, right = tap_strip(canvas, kind, x1, x2, y)
    cuts(canvas, "mcon", left, y + 120, right, y + 120 + CUT, MCON_PITCH)


def gate_center(gate):
    return (gate[0] + gate[1]) // 2


def column_center(column):
    return column + SD // 2


# Transmission gate

def transmission_gate(layout, name="prindel_tg", nfet=Device(2000, 150), pfet=Device(4000, 150)):
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    width = 1700
    left = 500
    gate_x = left + SD + nfet.length // 2

    # Draw the vss rail and the en contact
    rail_tap(canvas, "p", 180, width - 180, 180)
    canvas.box("met1", 0, 0, width, 500)
    canvas.box("psdm", 0, 0, width, 180 + TAP + IMPLANT)
    en_y = 180 + TAP + PC_DIFF + 85 + SLACK
    ndiff = en_y + 85 + PC_DIFF
    poly_contact(canvas, gate_x, en_y)
    canvas.box("met1", gate_x - 145, en_y - 160, gate_x + 145, en_y + 160)

    # Draw the lvt nfet
    nrow = mos_row(canvas, left, ndiff, nfet.finger_width, nfet.length, 1, below=ndiff - en_y, above=ENDCAP, metal=STRIP)
    canvas.box("nsdm", 0, ndiff - IMPLANT, width, nrow.y2 + IMPLANT)
    canvas.box("lvtn", left - 180, ndiff - 180, nrow.x2 + 180, nrow.y2 + 180)

    # Draw the pfet in the nwell
    nwell_y = nrow.y2 + NWELL_NDIFF
    pdiff = max(nwell_y + NWELL_PDIFF, nrow.y2 + 2 * ENDCAP + 210)
    enb_y = pdiff + pfet.finger_width + PC_DIFF + 85
    prow = mos_row(canvas, left, pdiff, pfet.finger_width, pfet.length, 1, below=ENDCAP, above=enb_y - pdiff - pfet.finger_width,
                   metal=STRIP)
    canvas.box("psdm", 0, pdiff - IMPLANT, width, prow.y2 + IMPLANT)
    poly_contact(canvas, gate_x, enb_y)
    canvas.box("met1", gate_x - 145, enb_y - 160, gate_x + 145, enb_y + 160)

    # Draw the vdd rail
    tap_y = enb_y + 85 + PC_DIFF + SLACK
    rail_tap(canvas, "n", 180, width - 180, tap_y)
    height = tap_y + TAP + NWELL_PDIFF
    canvas.box("met1", 0, tap_y + 90, width, height)
    canvas.box("nsdm", 0, tap_y - IMPLANT, width, height)
    canvas.box("nwell", 0, nwell_y, width, height)

    # Bring a and b out on met2 at the sides
    margin = (SD - STRIP) // 2
    for column in nrow.columns:
        canvas.box("met1", column + margin, nrow.y1, column + SD - margin, prow.y2)
    middle = (nrow.y2 + prow.y1) // 2
    canvas.box("met1", 100, middle - 160, left + SD - margin, middle + 160)
    canvas.box("met1", nrow.columns[1] + margin, middle - 160, width - 70, middle + 160)
    a_x, b_x = 230, width - 200
    via(canvas, a_x, middle)
    via(canvas, b_x, middle)
    canvas.box("met2", a_x - 130, 0, a_x + 130, height)
    canvas.box("met2", b_x - 130, 0, b_x + 130, height)

    # Bring en and enb to the bottom and top edges
    via(canvas, gate_x, en_y)
    via(canvas, gate_x, enb_y)
    canvas.box("met2", gate_x - 130, 0, gate_x + 130, en_y + 160)
    canvas.box("met2", gate_x - 130, enb_y - 160, gate_x + 130, height)

    # Label the ports
    canvas.pin("met2", "a", a_x - 130, 0, a_x + 130, height)
    canvas.pin("met2", "b", b_x - 130, 0, b_x + 130, height)
    canvas.pin("met2", "en", gate_x - 130, 0, gate_x + 130, en_y + 160)
    canvas.pin("met2", "enb", gate_x - 130, enb_y - 160, gate_x + 130, height)
    canvas.pin("met1", "vdd", 0, tap_y + 90, width, height)
    canvas.pin("met1", "vss", 0, 0, width, 500)
    return cell


# Amplifier

def pseudo_pair(canvas, device):
    """Two anti-parallel pfets on one diffusion along x: input, gate on input, vb, gate on vb, input."""
    length, width = device.length, device.width
    row = mos_row(canvas, 0, 0, width, length, 2, below=ENDCAP, above=ENDCAP + 30)
    pad_y = width + PC_DIFF - 10 + 85
    # Tie each gate by li to the diffusion before it
    for column, gate in zip(row.columns, row.gates):
        x = gate[0] + 80 + 85
        canvas.box("poly", gate[0], width, gate[0] + 330, pad_y + 165)
        poly_contact(canvas, x, pad_y, metal=False)
        canvas.box("li", column + 60, 0, column + 60 + CUT, pad_y + 100)
        canvas.box("li", column + 60, pad_y - 100, x + 165, pad_y + 100)

    # Join the input ends below and take vb out above
    first, middle, last = row.columns
    canvas.box("met1", first, -400, first + SD, width)
    canvas.box("met1", last, -400, last + SD, width)
    canvas.box("met1", first, -400, last + SD, -140)
    canvas.box("met1", middle, 0, middle + SD, 1260)
    canvas.box("met1", first, 1000, middle + SD, 1260)
    return row


def amplifier(layout, name, main_p, main_n, bias_p, bias_n, pseudo):
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    half = main_p.fingers // 2
    pattern = "D" + "C" * half + "ABBA" * half + "C" * half + "D"
    p_width, n_width, length = main_p.finger_width, main_n.finger_width, main_p.length

    # Plan the rows and buses from the pfet diffusion bottom at y = 0
    pgate_y = -(PC_DIFF + 85)
    ntap_y = min(pgate_y - 85 - PC_DIFF, pgate_y - 100 - LI_SPACE - 290 + TAP) - TAP - SLACK
    nwell_y = ntap_y - NWELL_PDIFF
    ptap_y = nwell_y - NWELL_PTAP - TAP
    ngate_y = min(ptap_y - PC_DIFF - 85, ptap_y + 120 - LI_SPACE - 100) - SLACK
    n_top = ngate_y - 85 - PC_DIFF
    n_bottom = n_top - n_width
    top = p_width + 300 + TAP + NWELL_PDIFF
    bottom = n_bottom - 300 - TAP - NWELL_PDIFF
    middle = (pgate_y + ngate_y) // 2
    buses = {"xp": middle + BUS_PITCH, "vb": middle, "xn": middle - BUS_PITCH,
             "yp": 600, "yn": n_top - 600, "vh": p_width - 600, "vl": n_bottom + 600}
    if n_width < 1500 or p_width < 1500:
        raise ValueError("the output and rail buses need fingers of 1.5 um or more")

    # Place the pseudo-resistors at the left, the xn pair mirrored against the xp pair
    side = 200
    outer_a = side + 300 + 300 + 1260
    outer_b = outer_a + 400 + 300 + 400
    pair_y = 500
    if pair_y + 3 * SD + 2 * pseudo.length > p_width:
        raise ValueError("the pseudo-resistors do not fit beside the pfet row")
    pseudo_pair(canvas.placed(db.Trans(outer_a, pair_y) * db.Trans.R90), pseudo)
    pseudo_pair(canvas.placed(db.Trans(outer_b, pair_y) * db.Trans.M45), pseudo)
    lines = [("vb", outer_a - 1260), ("xp", outer_a + 140), ("xn", outer_b - 400), ("vb", outer_b + 1000)]
    for net, x in lines:
        canvas.box("met1", x, buses[net] - 160, x + LINE, pair_y + SD)
        via(canvas, x + LINE // 2, buses[net])
    pseudo_left = outer_a - 420
    pseudo_right = outer_b + 1260

    # Draw the inverter rows, a pfet over an nfet in every column
    pitch = 2 * SD + length + DIFF_SPACE
    well_taps = [pseudo_right + 500]
    start = well_taps[0] + TAP + DIFF_SPACE
    for index, kind in enumerate(pattern):
        x = start + index * pitch
        prow = mos_row(canvas, x, 0, p_width, length, 1, below=-pgate_y + 165, above=ENDCAP)
        nrow = mos_row(canvas, x, n_bottom, n_width, length, 1, below=ENDCAP, above=ngate_y + 165 - n_top)
        gate = gate_center(prow.gates[0])
        source, drain = prow.columns
        poly_contact(canvas, gate, pgate_y)
        poly_contact(canvas, gate, ngate_y)
        if kind == "D":
            # Tie the dummies to vdd and vss, not to vh and vl. Magic gives a device whose source and
            # drain share a net the whole net's junction area, and on a rail that area is harmless.
            outer = source if index == 0 else drain
            for column in (source, drain):
                canvas.box("met1", column, 0, column + SD, p_width + 390)
                canvas.box("met1", column, n_bottom - 390, column + SD, n_top)
            canvas.box("met1", outer, pgate_y - 145, outer + SD, 0)
            canvas.box("met1", min(outer, gate - 145), pgate_y - 145, max(outer + SD, gate + 145), pgate_y + 145)
            canvas.box("met1", outer, n_top, outer + SD, ngate_y + 145)
            canvas.box("met1", min(outer, gate - 145), ngate_y - 145, max(outer + SD, gate + 145), ngate_y + 145)
            continue
        via(canvas, column_center(source), buses["vh"])
        via(canvas, column_center(source), buses["vl"])
        canvas.box("met1", gate - 145, ngate_y - 145, gate + 145, pgate_y + 145)
        canvas.box("met1", drain, n_bottom, drain + SD, p_width)
        gate_net, drain_net = {"A": ("xp", "yp"), "B": ("xn", "yn"), "C": ("vb", "vb")}[kind]
        via(canvas, gate, buses[gate_net])
        via(canvas, column_center(drain), buses[drain_net])
    row_end = start + len(pattern) * pitch - DIFF_SPACE

    # Draw M1 over M2, their gate bars joined through the gap
    well_taps.append(row_end + DIFF_SPACE)
    bias_x = well_taps[-1] + TAP + DIFF_SPACE
    m1 = mos_row(canvas, bias_x, 0, bias_p.finger_width, bias_p.length, bias_p.fingers, below=-pgate_y + 165)
    m2_width = bias_n.finger_width
    m2 = mos_row(canvas, bias_x, n_top - m2_width, m2_width, bias_n.length, bias_n.fingers, above=ngate_y + 165 - n_top)
    for row, y in ((m1, pgate_y), (m2, ngate_y)):
        centers = [gate_center(gate) for gate in row.gates]
        canvas.box("poly", row.gates[0][0], y - 165, row.gates[-1][1], y + 165)
        for x in centers:
            poly_contact(canvas, x, y)
        canvas.box("li", centers[0] - 165, y - 100, centers[-1] + 165, y + 100)
        canvas.box("met1", centers[0] - 145, y - 145, centers[-1] + 145, y + 145)
    link = max(gate_center(m1.gates[0]), gate_center(m2.gates[0]))
    canvas.box("met1", link - 145, ngate_y - 145, link + 145, pgate_y + 145)
    via(canvas, link, buses["vb"])
    for number, column in enumerate(m1.columns):
        if number % 2:
            canvas.box("met1", column, 0, column + SD, max(m1.y2, buses["vh"] + 160))
            via(canvas, column_center(column), buses["vh"])
        else:
            canvas.box("met1", column, 0, column + SD, p_width + 390)
    for number, column in enumerate(m2.columns):
        if number % 2:
            canvas.box("met1", column, min(m2.y1, buses["vl"] - 160), column + SD, n_top)
            via(canvas, column_center(column), buses["vl"])
        else:
            canvas.box("met1", column, n_bottom - 390, column + SD, n_top)
    bias_end = max(m1.x2, m2.x2)
    width = bias_end + 500 + 300 + side

    # Draw the well, implants and threshold adjust
    canvas.box("nwell", 0, nwell_y, width, top)
    edges = [pseudo_left - IMPLANT]
    for x in well_taps:
        edges += [x - DIFF_SPACE // 2, x + TAP + DIFF_SPACE // 2]
    edges.append(bias_end + IMPLANT)
    for x1, x2 in zip(edges[::2], edges[1::2]):
        canvas.box("psdm", x1, -IMPLANT, x2, p_width + IMPLANT)
    canvas.box("nsdm", start - IMPLANT, n_bottom - IMPLANT, bias_end + IMPLANT, n_top + IMPLANT)
    canvas.box("lvtn", start - 180, n_bottom - 180, bias_end + 180, n_top + 180)

    # Tap the well and substrate at the rails and in the gap, tied up and down the sides
    rail_tap(canvas, "n", side, width - side, p_width + 300)
    canvas.box("met1", 0, p_width + 390, width, top)
    canvas.box("nsdm", 0, p_width + 300 - IMPLANT, width, top)
    rail_tap(canvas, "p", side, width - side, n_bottom - 300 - TAP)
    canvas.box("met1", 0, bottom, width, n_bottom - 390)
    canvas.box("psdm", 0, bottom, width, n_bottom - 300 + IMPLANT)
    tap_strip(canvas, "n", side, width - side, ntap_y)
    tap_strip(canvas, "p", side, width - side, ptap_y)

    # Tap the well beside the inverter row and beside M1 as well
    # Tall pfet fingers would otherwise lie more than 15 um from an n-tap (LU.3).
    for x in well_taps:
        canvas.box("tap", x, ntap_y, x + TAP, p_width + 300 + TAP)
        canvas.box("nsdm", x - DIFF_SPACE // 2, ntap_y, x + TAP + DIFF_SPACE // 2, p_width + 300)
        for y in fit(ntap_y + TAP + 120, p_width + 180, CUT, LICON_PITCH):
            canvas.box("licon", x + 120, y, x + 120 + CUT, y + CUT)
        canvas.box("li", x + 120, ntap_y + 120, x + 120 + CUT, p_width + 300 + 120 + CUT)
    for x in (side, width - side - 300):
        for y in (ntap_y, ptap_y):
            canvas.box("li", x, y + 120, x + 300, y + 290)
            canvas.box("mcon", x + 65, y + 120, x + 235, y + 290)
        canvas.box("met1", x, ntap_y + 90, x + 300, p_width + 390)
        canvas.box("met1", x, n_bottom - 390, x + 300, ptap_y + 320)

    # Strap every tap strip with met1, so the taps do not hang on a long run of li
    # The vertical n-taps run straight into the vdd rail. The gap strips are crossed by the
    # gate bars, so their met1 is cut into pieces between the crossings.
    for x in well_taps:
        cuts(canvas, "mcon", x + 120, ntap_y + 120, x + 120 + CUT, p_width + 180, MCON_PITCH)
        canvas.box("met1", x + 60, ntap_y + 90, x + 350, p_width + 390)
    taken = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met1"]))).sized(STRAP_CLEARANCE)
    for y in (ntap_y, ptap_y):
        band = db.Box(side + 120, y + 90, width - side - 120, y + 320)
        blocked = sorted((shape.bbox().left, shape.bbox().right) for shape in (taken & db.Region(band)).each_merged())
        piece_left = band.left
        for left, right in blocked + [(band.right, band.right)]:
            if left - piece_left >= STRAP_PIECE:
                canvas.box("met1", piece_left, band.bottom, left, band.top)
                cuts(canvas, "mcon", piece_left + 60, y + 120, left - 60, y + 120 + CUT, MCON_PITCH)
            piece_left = max(piece_left, right)

    # Run the buses on met2 and label the ports
    for net, y in buses.items():
        x1, x2 = (start, bias_end) if net in ("vh", "vl") else (0, width)
        canvas.box("met2", x1, y - BUS // 2, x2, y + BUS // 2)
        canvas.pin("met2", net, x1, y - BUS // 2, x1 + 600, y + BUS // 2)
    canvas.pin("met1", "vdd", 0, p_width + 390, 600, top)
    canvas.pin("met1", "vss", 0, bottom, 600, n_bottom - 390)

    cell.transform(db.Trans(0, -bottom))
    return cell


def amp1(layout):
    return amplifier(layout, "prindel_amp1",
                     main_p=Device(133330, 1500, 2), main_n=Device(50000, 1500, 2),
                     bias_p=Device(240000, 500, 5), bias_n=Device(120000, 500, 8),
                     pseudo=Device(420, 4000))


def amp2(layout):
    return amplifier(layout, "prindel_amp2",
                     main_p=Device(40000, 2500, 2), main_n=Device(15000, 2500, 2),
                     bias_p=Device(30000, 1000, 2), bias_n=Device(15000, 1000, 2),
                     pseudo=Device(420, 4000))


# Capacitor array

LABEL = 5
PIN = 16

# geometry in nm; a tab stops 1.54 um short of the next capm, outside Magic's 1.34 um
# spacing from capm to other met3
UNIT = 7760
PITCH = 10000
GAP = PITCH - UNIT
PLATE = 140
INSET = 1500
TAB = 700
VIA_CUT = 200
CUT_ROW = (350, 550)
ROW_LANE = (250, 650)
LANE = 300
LANE_EDGE = 550
PAD = 250
STUB = 2000
TOP_CUTS = 6
TOP_CUT_PITCH = 750
JOIN = 800
JOIN_PITCH = 1800
JOIN_FIRST = 2100
PIN_LENGTH = 1000
ROW_LANE_WIDTH = ROW_LANE[1] - ROW_LANE[0]
LANE_JOG = 400
JOG = 440
TRIM_LENGTH = 8000
TRIM_SPREAD = 150

# core placement, top row first: upper case p side, lower case n side,
# F/f feedback, S/s sampling, A/B/a/b common mode, d dummy
# Cf rows follow ABBABAAB upwards, so p and n match in first and second moments.
# The common-mode quad reads A B over b a, so the pairs that set the offset (A with a,
# B with b) share one centroid.
CORE = [
    "ffABff",
    "FFbaFF",
    "FFSSFF",
    "ffssff",
    "FFssFF",
    "ffSSff",
    "ffddff",
    "FFddFF",
]

# bottom-plate lane of the Cf units in each row (D below, U above), bottom row first.
# The other units of the row take the opposite lane. This order gives yp and yn, and
# botp and botn, the same neighbours.
CF_ROW_SIDE = "DUUUDDDU"

NETS = {
    "F": ("xp", "yp"), "f": ("xn", "yn"),
    "S": ("tsp", "botp"), "s": ("tsn", "botn"),
    "A": ("tpa", "bpa"), "B": ("tpb", "bpb"),
    "a": ("tna", "bna"), "b": ("tnb", "bnb"),
    "d": ("vss", "vss"),
}

# top-plate lane of each letter by core column, in the channel on its left or right
TOP_SIDE = [
    {"F": "L", "f": "R"},
    {"f": "L", "F": "R"},
    {"S": "L", "A": "L", "s": "R", "b": "R"},
    {"S": "L", "B": "L", "s": "R", "a": "R"},
    {"f": "L", "F": "R"},
    {"F": "L", "f": "R"},
]

P_NETS = {net for letter in "FSAB" for net in NETS[letter]}
UP_NETS = {NETS[letter][0] for letter in "ABab"}
QUAD_NETS = {NETS[letter][1] for letter in "ABab"}
PARTNER = {NETS[p][i]: NETS[p.lower()][i] for p in "FSAB" for i in (0, 1)}
PARTNER.update({n: p for p, n in PARTNER.items()})

# joining buses outside the ring, nearest first; the bottom stack ends in a ground line
BOTTOM_BUSES = ["tsp", "xp", "xn", "tsn"]
LEFT_BUSES = ["yp", "botp", "bpb", "bpa"]
RIGHT_BUSES = ["yn", "botn", "bnb", "bna"]

# the lane of each bottom-joined net that runs on to its pin: channel (0 beside the
# left ring column) and slot (A beside the left column, B beside the right one)
PIN_LANES = {"xp": (2, "A"), "tsp": (2, "B"), "tsn": (4, "A"), "xn": (4, "B")}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# refuse lanes closer than 0.4 um along a channel or row
def check_lanes(segments, where, kind):
    segments = sorted(segments)
    for (a0, a1, a), (b0, b1, b) in zip(segments, segments[1:]):
        if b0 < a1 + 400:
            raise ValueError(f"{kind} lanes {a} and {b} collide in {where}")


# fill a box with a centred row or column of cuts
def cut_row(cell, layer, x0, y0, x1, y1, pitch=900):
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, (length - VIA_CUT) // pitch + 1)
    start = (length - (count - 1) * pitch - VIA_CUT) // 2
    for i in range(count):
        if horizontal:
            x = x0 + start + i * pitch
            y = (y0 + y1 - VIA_CUT) // 2
        else:
            x = (x0 + x1 - VIA_CUT) // 2
            y = y0 + start + i * pitch
        box(cell, layer, x, y, x + VIA_CUT, y + VIA_CUT)


def draw_capacitor_array(layout, name="prindel_int1_caps", labels=True):
    """Draw the array as a new cell; return it and each terminal's metal and box (nm)."""
    cell = layout.create_cell(name)
    layer = {key: layout.layer(*LAYERS[key]) for key in ("met2", "via2", "met3", "via3", "met4", "capm")}
    text = {metal: layout.layer(LAYERS[metal][0], LABEL) for metal in ("met3", "met4")}
    pin = {metal: layout.layer(LAYERS[metal][0], PIN) for metal in ("met3", "met4")}

    columns = len(CORE[0]) + 2
    rows = len(CORE) + 2
    right = (columns - 1) * PITCH + UNIT
    top = (rows - 1) * PITCH + UNIT
    bus_y = {net: -JOIN_FIRST - i * JOIN_PITCH for i, net in enumerate(BOTTOM_BUSES)}
    ground_y = -JOIN_FIRST - len(BOTTOM_BUSES) * JOIN_PITCH
    bottom = ground_y - JOIN // 2 - JOIN_PITCH
    bus_x = {net: -JOIN_FIRST - i * JOIN_PITCH for i, net in enumerate(LEFT_BUSES)}
    bus_x.update({net: right + JOIN_FIRST + i * JOIN_PITCH for i, net in enumerate(RIGHT_BUSES)})
    pins = []

    # place the units, dummy ring included
    grid = {}
    for k in range(columns):
        for m in range(rows):
            ring = k in (0, columns - 1) or m in (0, rows - 1)
            grid[k, m] = "d" if ring else CORE[rows - 2 - m][k - 1]
    live = sum(1 for letter in grid.values() if letter != "d")
    print(f"capacitor array: {columns} x {rows} units, {live} live, {columns * rows - live} dummy")

    # draw each unit: capacitor, bottom plate, top contacts and top plate
    # Magic adds met4 over capm to the top-to-bottom capacitance, so the met4 plate is
    # kept 1.5 um inside capm; that also keeps the lanes further from foreign plates.
    for (k, m), letter in grid.items():
        x, y = k * PITCH, m * PITCH
        box(cell, layer["capm"], x, y, x + UNIT, y + UNIT)
        box(cell, layer["met3"], x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
        box(cell, layer["met4"], x + INSET, y + INSET, x + UNIT - INSET, y + UNIT - INSET)
        offset = (UNIT - (TOP_CUTS - 1) * TOP_CUT_PITCH - VIA_CUT) // 2
        for i in range(TOP_CUTS):
            for j in range(TOP_CUTS):
                cx = x + offset + i * TOP_CUT_PITCH
                cy = y + offset + j * TOP_CUT_PITCH
                box(cell, layer["via3"], cx, cy, cx + VIA_CUT, cy + VIA_CUT)

    # tie the dummy ring: one met3 frame, each top plate shorted to it on the outer side
    print("capacitor array: dummy ring")
    box(cell, layer["met3"], -TAB, -TAB, UNIT + PLATE, top + TAB)
    box(cell, layer["met3"], right - UNIT - PLATE, -TAB, right + TAB, top + TAB)
    box(cell, layer["met3"], -TAB, -TAB, right + TAB, UNIT + PLATE)
    box(cell, layer["met3"], -TAB, top - UNIT - PLATE, right + TAB, top + TAB)
    near, far = INSET + 100, UNIT - INSET - 100
    for (k, m), letter in grid.items():
        x, y = k * PITCH, m * PITCH
        if m == 0:
            tab = (x + INSET, y - TAB, x + UNIT - INSET, y + INSET)
            row = (x + near, y - CUT_ROW[1], x + far, y - CUT_ROW[0])
        elif m == rows - 1:
            tab = (x + INSET, y + UNIT - INSET, x + UNIT - INSET, y + UNIT + TAB)
            row = (x + near, y + UNIT + CUT_ROW[0], x + far, y + UNIT + CUT_ROW[1])
        elif k == 0:
            tab = (x - TAB, y + INSET, x + INSET, y + UNIT - INSET)
            row = (x - CUT_ROW[1], y + near, x - CUT_ROW[0], y + far)
        elif k == columns - 1:
            tab = (x + UNIT - INSET, y + INSET, x + UNIT + TAB, y + UNIT - INSET)
            row = (x + UNIT + CUT_ROW[0], y + near, x + UNIT + CUT_ROW[1], y + far)
        else:
            continue
        box(cell, layer["met4"], *tab)
        cut_row(cell, layer["via3"], *row)

    # assign each unit a met4 lane beside its column and a met2 lane above or below its row
    vertical = {}
    horizontal = {}
    for (k, m), letter in grid.items():
        if k in (0, columns - 1) or m in (0, rows - 1):
            continue
        top_net, bottom_net = NETS[letter]
        if letter != "d":
            lane = (k - 1, "B") if TOP_SIDE[k - 1][letter] == "L" else (k, "A")
            vertical.setdefault(lane, {}).setdefault(top_net, []).append((k, m))
        side = CF_ROW_SIDE[m - 1]
        if letter not in "Ff":
            side = "U" if side == "D" else "D"
        horizontal.setdefault((m, side), {}).setdefault(bottom_net, []).append(k)

    # merge the two lanes of a channel that carry the same single net
    for channel in range(columns - 1):
        left, right_nets = vertical.get((channel, "A")), vertical.get((channel, "B"))
        if left and right_nets and len(left) == len(right_nets) == 1 and left.keys() == right_nets.keys():
            net = next(iter(left))
            vertical[channel, "M"] = {net: left[net] + right_nets[net]}
            del vertical[channel, "A"], vertical[channel, "B"]

    # draw the top-plate stubs and lanes
    # Each lane runs as far as its p/n partner's, so both sides carry the same wiring.
    print("capacitor array: top-plate lanes")
    reach = {}
    for nets in vertical.values():
        for net, units in nets.items():
            rows_used = [m for k, m in units]
            low, high = reach.get(net, (rows_used[0], rows_used[0]))
            reach[net] = (min(low, *rows_used), max(high, *rows_used))
    bus_lanes = {}
    top_lanes = {}
    stub_low = (UNIT - STUB) // 2
    for (channel, slot), nets in sorted(vertical.items()):
        edge = channel * PITCH + UNIT
        offset = {"A": LANE_EDGE, "M": (GAP - LANE) // 2, "B": GAP - LANE_EDGE - LANE}[slot]
        x0, x1 = edge + offset, edge + offset + LANE
        segments = []
        for net, units in nets.items():
            for k, m in units:
                y = m * PITCH + stub_low
                if k == channel:
                    box(cell, layer["met4"], k * PITCH + UNIT - INSET, y, x1, y + STUB)
                else:
                    box(cell, layer["met4"], x0, y, k * PITCH + INSET, y + STUB)
            if net in UP_NETS:
                low = min(reach[net][0], reach[PARTNER[net]][0])
                y0, y1 = low * PITCH + stub_low, top + PITCH - UNIT
                pins.append((net, "met4", x0, y1 - PIN_LENGTH, x1, y1))
            else:
                high = max(reach[net][1], reach[PARTNER[net]][1])
                y1 = high * PITCH + stub_low + STUB
                if PIN_LANES.get(net) == (channel, slot):
                    y0 = bottom
                    pins.append((net, "met4", x0, y0, x1, y0 + PIN_LENGTH))
                else:
                    y0 = bus_y[net] - JOIN // 2
                bus_lanes.setdefault(net, []).append((x0, x1))
            segments.append((y0, y1, net))
            box(cell, layer["met4"], x0, y0, x1, y1)
            top_lanes[net] = (x0, x1)
        check_lanes(segments, f"channel {channel}", "top-plate")

    # join the top plates on met3 below the ring, and close the stack with a ground line
    for net, lanes in bus_lanes.items():
        y = bus_y[net]
        x0 = min(lane[0] for lane in lanes) - PAD
        x1 = max(lane[1] for lane in lanes) + PAD
        box(cell, layer["met3"], x0, y - JOIN // 2, x1, y + JOIN // 2)
        for lx0, lx1 in lanes:
            middle = (lx0 + lx1) // 2
            box(cell, layer["met4"], middle - PAD, y - PAD, middle + PAD, y + PAD)
            box(cell, layer["via3"], middle - VIA_CUT // 2, y - VIA_CUT // 2, middle + VIA_CUT // 2, y + VIA_CUT // 2)
    box(cell, layer["met3"], 1000, ground_y - JOIN // 2, right - 1000, ground_y + JOIN // 2)
    for x in (1000, right - 3000):
        box(cell, layer["met3"], x, bottom, x + 2000, -TAB)
    pins.append(("vss", "met3", 1000, bottom, 3000, bottom + PIN_LENGTH))

    # draw the bottom-plate tabs and the met2 lanes out to the sides
    print("capacitor array: bottom-plate lanes")
    side_lanes = {}
    middle_segments = {}
    for (m, side), nets in sorted(horizontal.items()):
        if side == "D":
            y0, y1 = m * PITCH - ROW_LANE[1], m * PITCH - ROW_LANE[0]
            tab = (m * PITCH - TAB, m * PITCH)
            row = (m * PITCH - CUT_ROW[1], m * PITCH - CUT_ROW[0])
            gap_middle = m * PITCH - GAP // 2
        else:
            y0, y1 = m * PITCH + UNIT + ROW_LANE[0], m * PITCH + UNIT + ROW_LANE[1]
            tab = (m * PITCH + UNIT, m * PITCH + UNIT + TAB)
            row = (m * PITCH + UNIT + CUT_ROW[0], m * PITCH + UNIT + CUT_ROW[1])
            gap_middle = m * PITCH + UNIT + GAP // 2
        segments = []
        for net, unit_columns in nets.items():
            for k in unit_columns:
                x = k * PITCH
                box(cell, layer["met3"], x - PLATE, tab[0], x + UNIT + PLATE, tab[1])
                cut_row(cell, layer["via2"], x + 200, row[0], x + UNIT - 200, row[1])
                if net == "vss":
                    cover = (m * PITCH - TAB, m * PITCH + INSET) if side == "D" else \
                        (m * PITCH + UNIT - INSET, m * PITCH + UNIT + TAB)
                    box(cell, layer["met4"], x + INSET, cover[0], x + UNIT - INSET, cover[1])
                    cut_row(cell, layer["via3"], x + INSET + 100, row[0], x + UNIT - INSET - 100, row[1], 1000)

            # end spare-dummy lanes in the ring frame, the others at their bus
            leftward = net in P_NETS or (net == "vss" and max(unit_columns) < columns // 2)
            if net == "vss":
                ends = (UNIT // 2 - JOIN, right - UNIT // 2 + JOIN)
            else:
                ends = (bus_x[net] - JOIN // 2, bus_x[net] + JOIN // 2)
            overhang = 0 if net in QUAD_NETS else PLATE
            if leftward:
                x0, x1 = ends[0], max(unit_columns) * PITCH + UNIT + overhang
                end = x0
            else:
                x0, x1 = min(unit_columns) * PITCH - overhang, ends[1]
                end = x1 - JOIN

            # pass a neighbour's unit on the gap's middle track, jogging in the channel beside it
            # The quad puts both bottom plates of one side in one row, so the farther one must
            # pass the nearer one's tab.
            blocked = any(other != net and (min(unit_columns) > max(cols) if leftward else max(unit_columns) < min(cols))
                          for other, cols in nets.items())
            lane_y = (y0, y1)
            if blocked:
                if leftward:
                    jog = (min(unit_columns) - 1) * PITCH + UNIT + GAP // 2 - JOG
                    x0 = jog - LANE_JOG // 2
                    middle = (ends[0], jog + LANE_JOG // 2)
                else:
                    jog = max(unit_columns) * PITCH + UNIT + GAP // 2 + JOG
                    x1 = jog + LANE_JOG // 2
                    middle = (jog - LANE_JOG // 2, ends[1])
                lane_y = (gap_middle - ROW_LANE_WIDTH // 2, gap_middle + ROW_LANE_WIDTH // 2)
                box(cell, layer["met2"], middle[0], lane_y[0], middle[1], lane_y[1])
                box(cell, layer["met2"], jog - LANE_JOG // 2, min(y0, lane_y[0]), jog + LANE_JOG // 2, max(y1, lane_y[1]))
                middle_segments.setdefault(gap_middle, []).append((middle[0], middle[1], net))

                # run a trim finger under the passed unit's top-plate lane, away from the own row
                # Without it the two offset sums of the Ccm stand 0.185 fF apart (design notes).
                passed = next(letter for letter in "ABab" if NETS[letter][1] in nets and NETS[letter][1] != net)
                finger = top_lanes[NETS[passed][0]]
                reach = -TRIM_LENGTH if side == "D" else TRIM_LENGTH
                box(cell, layer["met2"], finger[0] - TRIM_SPREAD, gap_middle, finger[1] + TRIM_SPREAD, gap_middle + reach)
            segments.append((x0, x1, net))
            box(cell, layer["met2"], x0, y0, x1, y1)
            cut_row(cell, layer["via2"], end, lane_y[0], end + JOIN, lane_y[1], 400)
            if net != "vss":
                side_lanes.setdefault(net, []).append(lane_y[1])
        check_lanes(segments, f"row {m}", "bottom-plate")
    for gap_middle, segments in middle_segments.items():
        check_lanes(segments, f"the gap at {gap_middle / 1000:.2f} um", "bottom-plate")

    # join the bottom plates on met3 beside the ring, down to the pins
    for net, tops in side_lanes.items():
        x = bus_x[net]
        high = max(tops + side_lanes[PARTNER[net]])
        box(cell, layer["met3"], x - JOIN // 2, bottom, x + JOIN // 2, high + 100)
        pins.append((net, "met3", x - JOIN // 2, bottom, x + JOIN // 2, bottom + PIN_LENGTH))

    # label the terminals
    terminals = {}
    for net, metal, x0, y0, x1, y1 in pins:
        terminals[net] = (metal, db.Box(x0, y0, x1, y1))
        if labels:
            box(cell, pin[metal], x0, y0, x1, y1)
            where = db.Trans(db.Point((x0 + x1) // 2, (y0 + y1) // 2))
            cell.shapes(text[metal]).insert(db.Text(net, where))
            cell.shapes(pin[metal]).insert(db.Text(net, where))
    bbox = cell.bbox()
    print(f"capacitor array: {len(terminals)} terminals, {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")
    return cell, terminals


# First integrator

# p side names and their mirror images on the n side
MIRROR = {"xp": "xn", "tsp": "tsn", "tpa": "tna", "tpb": "tnb", "yp": "yn", "botp": "botn",
          "bpa": "bna", "bpb": "bnb", "vinp": "vinn", "vrefp": "vrefn"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})

# switch columns beside the amplifier, bottom cell first: bottom strip, top strip, phase.
# Each phase group sits above the last stub of the nearer buses, so no stub crosses a bus.
INNER_COLUMN = [("vb", "tsp", "phi1e"), ("tsp", "xp", "phi2e"), ("xp", "yp", "rst"), ("bpb", "yn", "phi2")]
OUTER_COLUMN = [("botp", "vinp", "phi1"), ("vinp", "botp", "phi1"), ("botp", "vinp", "phi1"), ("vinp", "botp", "phi1"), ("vrefn", "bpb", "phi1"), ("vrefp", "bpa", "phi1"), ("bpa", "yp", "phi2")]

# met3 tracks over each column, offset from its left edge and clear of the stubs
INNER_TRACKS = {"bpb": 1580, "yp": 2380, "tpb": 3180, "tpa": 3980, "xp": 4780, "tsp": 5580, "yn": 6380, "vb": 7180}
OUTER_TRACKS = {"vrefp": 1400, "vrefn": 2150, "vinp": 2900, "bpa": 3650, "bpb": 4400, "botp": 5150}

# met4 level under the array for each run, 0 nearest the array
LEVEL = {"yp": 0, "xp": 1, "tpa": 1, "tsp": 2, "tpb": 2, "yn": 3, "bpa": 3, "vinp": 3,
         "vb": 4, "bpb": 4, "vrefn": 4, "botp": 5, "vrefp": 5, "bpb_inner": 6, "yp_outer": 7}

# bottom channel, top line first; the quiet references lie nearest the amplifier
CHANNEL = ["vrefp", "vrefn", "phi1", "phi1b", "phi2", "phi2b", "phi1e", "phi1eb", "phi2e", "phi2eb", "rst", "rstb"]

WIRE = 400
LEVEL_PITCH = 700
CHANNEL_PITCH = 800
RISER_PITCH = 700
RISER_OFFSET = 690
COLUMN_GAP = 420
COLUMN_CLEARANCE = 400
DROP_OFFSET = 520


def hwire(canvas, layer, y, x1, x2, width=WIRE):
    canvas.box(layer, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2, y + width // 2)


def vwire(canvas, layer, x, y1, y2, width=WIRE):
    canvas.box(layer, x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)


def cut(canvas, layer, x, y):
    canvas.box(layer, x - 100, y - 100, x + 100, y + 100)


def strip_via(canvas, x, y):
    """A via2 onto a 0.26 um strip, with the met2 it needs around the cut."""
    cut(canvas, "via2", x, y)
    canvas.box("met2", x - 185, y - 140, x + 185, y + 140)


def pins(cell):
    """Each labelled pin of a cell: name -> (metal, box)."""
    layout, found = cell.layout(), {}
    for metal, number in METAL_NUMBER.items():
        boxes = [shape.box for shape in cell.shapes(layout.layer(number, 16)).each() if shape.is_box()]
        for shape in cell.shapes(layout.layer(number, 5)).each():
            point = db.Point(shape.text.x, shape.text.y)
            for box in boxes:
                if box.contains(point):
                    found[shape.text.string] = (metal, box)
    return found


def bus_reach(cells):
    """Distance from a switch column's side to the far edge of its outermost phase bus."""
    return 200 + (len({phase for _, _, phase in cells}) - 1) * BUS_PITCH + BUS


def switch_column(canvas, gate, cells, left, top, net, landing, rails, landings):
    """Stack the switches, join shared strips and run each stub to its phase bus; return the strips."""
    local = pins(gate)
    width, pitch = gate.bbox().height(), gate.bbox().width()
    right, bottom = left + width, top - pitch * len(cells)
    order = [phase for _, _, phase in cells]
    phases = list(dict.fromkeys(order))
    if order != sorted(order, key=phases.index):
        raise ValueError("the phases of a switch column must be grouped")

    # Place the switches on their sides, a strip down and b strip up
    strips, stubs = [], {}
    for index, (low, high, phase) in enumerate(cells):
        place = db.Trans(db.Trans.R90, right, bottom + index * pitch)
        canvas.cell.insert(db.CellInstArray(gate.cell_index(), canvas.trans * place))
        pin = {name: shape.transformed(place) for name, (metal, shape) in local.items()}
        for strip_net, strip in ((net(low), pin["a"]), (net(high), pin["b"])):
            if strips and strips[-1][0] == strip_net:
                strips[-1] = (strip_net, strips[-1][1] + strip)
                joined = strips[-1][1]
                canvas.box("met2", joined.left, joined.bottom, joined.right, joined.top)
            else:
                strips.append((strip_net, strip))
        stubs.setdefault(phase, []).append((pin["en"], pin["enb"]))

    # Run en to the right and enb to the left, nearest bus first
    for rank, phase in enumerate(phases):
        en_x = right + 200 + rank * BUS_PITCH
        enb_x = left - 200 - BUS - rank * BUS_PITCH
        high = max(en.top for en, _ in stubs[phase])
        canvas.box("met2", en_x, landing[phase] - 200, en_x + BUS, high)
        canvas.box("met2", enb_x, landing[phase + "b"] - 200, enb_x + BUS, high)
        cut(canvas, "via2", en_x + BUS // 2, landing[phase])
        cut(canvas, "via2", enb_x + BUS // 2, landing[phase + "b"])
        for en, enb in stubs[phase]:
            canvas.box("met2", right, en.bottom, en_x + BUS, en.top)
            canvas.box("met2", enb_x, enb.bottom, left, enb.top)
        landings += [(phase, en_x + BUS // 2), (phase + "b", enb_x + BUS // 2)]

    # Take vss up to the line under the array and vdd down to the channel
    canvas.box("met1", right - 500, top, right, rails["vss"])
    canvas.box("met1", left, bottom, left + 500, rails["vdd"])
    landings.append(("vdd", left))
    return strips


def track(canvas, x, start, strips, name):
    """Run a met3 track down from start over a column, with a via2 on every strip of the net."""
    own = [strip for net, strip in strips if net == name]
    if not own:
        raise ValueError(f"no strip of {name} under the track")
    vwire(canvas, "met3", x, start, min(strip.center().y for strip in own))
    for strip in own:
        strip_via(canvas, x, strip.center().y)


def integrator(layout, gate, amplifier):
    cell = layout.create_cell("prindel_int1")
    array, terminals = draw_capacitor_array(layout, labels=False)
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    frame = array.bbox()
    axis = (frame.left + frame.right) // 2
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    for p, n in MIRROR.items():
        if p in terminals and terminals[p][1].transformed(mirror) != terminals[n][1]:
            raise ValueError(f"array terminals {p} and {n} are not mirror images")
    end = {name: box for name, (metal, box) in terminals.items()}

    # Plan the levels under the array, the columns and the amplifier below them
    level = [frame.bottom - 600 - LEVEL_PITCH * k for k in range(8)]
    column_top = level[-1] - 800
    amp_top = column_top + 800
    size = amplifier.bbox()
    amp_left = axis - size.width() // 2
    amp_bottom = amp_top - size.height()
    vss_line = (amp_top - 500, amp_top)
    # A wide vdd line screens the amplifier's input gates, which end near its lower edge, from the phases.
    vdd_line = (amp_bottom - 2250, amp_bottom - 250)
    landing = {name: vdd_line[0] - 400 - CHANNEL_PITCH * k for k, name in enumerate(CHANNEL)}
    width = gate.bbox().height()

    # Stack the columns out from the outermost bottom-plate lane and the risers beside them
    # The columns keep their place under the array's drops whatever the amplifier's width,
    # and the risers reach a narrower amplifier on longer met2 stubs.
    outer_right = end["bpa"].left - COLUMN_CLEARANCE
    outer_left = outer_right - width
    inner_left = outer_right + bus_reach(OUTER_COLUMN) + COLUMN_GAP + bus_reach(INNER_COLUMN)
    inner_right = inner_left + width
    riser = inner_right + bus_reach(INNER_COLUMN) + WIRE
    risers = {"vb": riser, "yn": riser + RISER_PITCH, "yp": riser + 2 * RISER_PITCH}
    if risers["yp"] + RISER_OFFSET > amp_left:
        raise ValueError("the amplifier is too wide for the switch columns beside it")
    references = {"vrefp": outer_left - bus_reach(OUTER_COLUMN) - DROP_OFFSET}
    references["vrefn"] = references["vrefp"] - RISER_PITCH
    edge = references["vrefn"] - RISER_PITCH
    print(f"prindel_int1: columns at {outer_left / 1000:.2f} and {inner_left / 1000:.2f} um, amplifier at {amp_left / 1000:.2f} um")

    # Place the amplifier upside down, vss rail up against the wiring
    place = db.Trans(db.Trans.M0, amp_left, amp_top)
    cell.insert(db.CellInstArray(amplifier.cell_index(), place))
    bus = {name: box.transformed(place).center().y for name, (metal, box) in pins(amplifier).items() if metal == "met2"}

    def side(canvas, net, landings, lift):
        rails = {"vss": vss_line[1], "vdd": vdd_line[0]}
        inner = switch_column(canvas, gate, INNER_COLUMN, inner_left, column_top, net, landing, rails, landings)
        outer = switch_column(canvas, gate, OUTER_COLUMN, outer_left, column_top, net, landing, rails, landings)
        slot = {name: inner_left + offset for name, offset in INNER_TRACKS.items()}
        outer_slot = {name: outer_left + offset for name, offset in OUTER_TRACKS.items()}
        x = {name: end[name].center().x for name in ("bpa", "bpb", "botp", "yp", "xp", "tsp", "tpa", "tpb")}
        drop_top = frame.bottom + 500
        at = {name: level[index] for name, index in LEVEL.items()}

        # Bring yp, yn and vb out of the amplifier and up beside it
        for name, riser in risers.items():
            y = bus[net(name)]
            canvas.box("met2", riser - 200, y - BUS // 2, amp_left, y + BUS // 2)
            cut(canvas, "via2", riser, y)
            vwire(canvas, "met3", riser, y, at[name])
            cut(canvas, "via3", riser, at[name])

        # Join yp: amplifier, Cf bottom plates and both columns
        hwire(canvas, "met4", at["yp"], risers["yp"], x["yp"])
        vwire(canvas, "met3", x["yp"], drop_top, at["yp"])
        cut(canvas, "via3", x["yp"], at["yp"])
        track(canvas, slot["yp"], at["yp"], inner, net("yp"))
        cut(canvas, "via3", slot["yp"], at["yp"])
        outer_drop = inner_left - DROP_OFFSET
        hwire(canvas, "met4", at["yp_outer"], slot["yp"], outer_drop)
        cut(canvas, "via3", slot["yp"], at["yp_outer"])
        cut(canvas, "via3", outer_drop, at["yp_outer"])
        top_strip = outer[-1][1]
        canvas.box("met2", outer_right, top_strip.bottom, outer_drop + 185, top_strip.top)
        y = top_strip.center().y
        vwire(canvas, "met3", outer_drop, at["yp_outer"], y)
        strip_via(canvas, outer_drop, y)

        # Drop xp from its lane onto the amplifier input and run it to the inner column
        lane = end["xp"]
        canvas.box("met4", lane.left, lane.bottom + 500, lane.right, at["xp"])
        hwire(canvas, "met4", at["xp"], x["xp"], slot["xp"])
        cut(canvas, "via3", x["xp"], at["xp"])
        vwire(canvas, "met3", x["xp"], at["xp"], bus[net("xp")])
        cut(canvas, "via2", x["xp"], bus[net("xp")])
        track(canvas, slot["xp"], at["xp"], inner, net("xp"))
        cut(canvas, "via3", slot["xp"], at["xp"])

        # Run tsp from its lane to the inner column
        lane = end["tsp"]
        canvas.box("met4", lane.left, lane.bottom + 500, lane.right, at["tsp"])
        hwire(canvas, "met4", at["tsp"], x["tsp"], slot["tsp"])
        track(canvas, slot["tsp"], at["tsp"], inner, net("tsp"))
        cut(canvas, "via3", slot["tsp"], at["tsp"])

        # Shield the bottom-plate buses from the top-plate descents
        # A descent beside bpa alone would add to Ccm A but not to Ccm B, and that
        # difference turns the reference into an input offset.
        shield, tie = end["bpa"].left - 700, sum(vss_line) // 2
        vwire(canvas, "met3", shield, frame.top, tie)
        cut(canvas, "via2", shield, tie)
        canvas.box("met2", shield - 185, tie - 185, shield + 185, tie + 185)
        via(canvas, shield, tie)

        # Bring tpa and tpb over the top of the array and down its side, 1 um apart, onto tsp's strips
        # tpb and tnb leave the quad on the far side of the axis, so the n side takes tnb one
        # level higher and rises to it on met3 under tpb's run.
        for rank, name in enumerate(("tpa", "tpb")):
            lane, descent = end[name], shield - (rank + 1) * 1000
            lifted = name == "tpb" and lift
            high = frame.top + 500 + (rank + lifted) * LEVEL_PITCH
            if lifted:
                rise = lane.top - 300
                canvas.box("met4", x[name] - 200, rise - 200, x[name] + 200, lane.top)
                cut(canvas, "via3", x[name], rise)
                vwire(canvas, "met3", x[name], rise, high)
                cut(canvas, "via3", x[name], high)
            else:
                canvas.box("met4", lane.left, lane.top - 200, lane.right, high + WIRE // 2)
            hwire(canvas, "met4", high, descent, x[name])
            cut(canvas, "via3", descent, high)
            vwire(canvas, "met3", descent, high, at[name])
            cut(canvas, "via3", descent, at[name])
            hwire(canvas, "met4", at[name], descent, slot[name])
            track(canvas, slot[name], at[name], inner, net("tsp"))
            cut(canvas, "via3", slot[name], at[name])

        # Run yn to the top strip and vb down the inner column
        hwire(canvas, "met4", at["yn"], risers["yn"], slot["yn"])
        y = inner[-1][1].center().y
        vwire(canvas, "met3", slot["yn"], at["yn"], y)
        cut(canvas, "via3", slot["yn"], at["yn"])
        strip_via(canvas, slot["yn"], y)
        hwire(canvas, "met4", at["vb"], risers["vb"], slot["vb"])
        track(canvas, slot["vb"], at["vb"], inner, net("vb"))
        cut(canvas, "via3", slot["vb"], at["vb"])

        # Drop the bottom plates and take them to the columns
        for name in ("bpa", "bpb", "botp"):
            low = at["bpb_inner"] if name == "bpb" else at[name]
            vwire(canvas, "met3", x[name], drop_top, low)
            cut(canvas, "via3", x[name], at[name])
            hwire(canvas, "met4", at[name], x[name], outer_slot[name])
            track(canvas, outer_slot[name], at[name], outer, net(name))
            cut(canvas, "via3", outer_slot[name], at[name])
        hwire(canvas, "met4", at["bpb_inner"], x["bpb"], slot["bpb"])
        cut(canvas, "via3", x["bpb"], at["bpb_inner"])
        track(canvas, slot["bpb"], at["bpb_inner"], inner, net("bpb"))
        cut(canvas, "via3", slot["bpb"], at["bpb_inner"])

        # Bring the input from the edge and the references up from the channel
        hwire(canvas, "met4", at["vinp"], edge, outer_slot["vinp"])
        track(canvas, outer_slot["vinp"], at["vinp"], outer, net("vinp"))
        cut(canvas, "via3", outer_slot["vinp"], at["vinp"])
        for name, riser in references.items():
            vwire(canvas, "met4", riser, landing[net(name)], at[name])
            cut(canvas, "via3", riser, landing[net(name)])
            hwire(canvas, "met4", at[name], riser, outer_slot[name])
            track(canvas, outer_slot[name], at[name], outer, net(name))
            cut(canvas, "via3", outer_slot[name], at[name])
            landings.append((net(name), riser))

        # Tie the array's ground and the columns to the amplifier's vss rail
        canvas.box("met1", outer_right - 500, vss_line[0], amp_left + 500, vss_line[1])
        ground = end["vss"].center().x
        canvas.box("met2", ground - 500, frame.bottom + 100, ground + 500, frame.bottom + 900)
        canvas.box("met1", ground - 500, vss_line[0], ground + 500, frame.bottom + 450)
        for offset in (-300, 300):
            cut(canvas, "via2", ground + offset, frame.bottom + 700)
            via(canvas, ground + offset, frame.bottom + 300)

        # Label the ports and the probed nets
        canvas.pin("met3", net("botp"), x["botp"] - 200, frame.bottom, x["botp"] + 200, drop_top)
        canvas.pin("met3", net("yp"), x["yp"] - 200, frame.bottom, x["yp"] + 200, drop_top)
        canvas.pin("met4", net("vinp"), edge - 200, at["vinp"] - 200, edge + 600, at["vinp"] + 200)
        canvas.label("met4", net("xp"), (slot["xp"] + amp_left) // 2, at["xp"])
        canvas.label("met4", net("tsp"), (slot["tsp"] + amp_left) // 2, at["tsp"])

    left, right = Canvas(cell), Canvas(cell, mirror)
    left_landings, right_landings = [], []
    side(left, lambda name: name, left_landings, False)
    side(right, lambda name: MIRROR.get(name, name), right_landings, True)
    left.label("met4", "vb", (inner_right + risers["vb"]) // 2, level[LEVEL["vb"]])

    # Draw the channel under the amplifier and label it
    spans = {}
    for name, x in left_landings + [(name, 2 * axis - x) for name, x in right_landings]:
        low, high = spans.get(name, (x, x))
        spans[name] = (min(low, x), max(high, x))
    for name, y in landing.items():
        hwire(left, "met3", y, *spans[name])
        left.pin("met3", name, axis - 500, y - WIRE // 2, axis + 500, y + WIRE // 2)
    left.box("met1", spans["vdd"][0], vdd_line[0], spans["vdd"][1], vdd_line[1])
    left.pin("met1", "vdd", axis - 500, vdd_line[0], axis + 500, vdd_line[1])
    left.box("met1", amp_left, amp_bottom, amp_left + 1000, amp_bottom + 500)
    left.pin("met1", "vdda", amp_left, amp_bottom, amp_left + 1000, amp_bottom + 500)
    left.pin("met1", "vss", outer_right - 500, vss_line[0], outer_right + 500, vss_line[1])

    extent = cell.bbox()
    cell.transform(db.Trans(-extent.left, -extent.bottom))
    return cell


def main():
    folder = os.path.join(ROOT, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    gate = transmission_gate(layout)
    first = amp1(layout)
    cells = [gate, first, amp2(layout), integrator(layout, gate, first)]
    for cell in cells:
        path = os.path.join(folder, f"{cell.name}.gds")
        cell.write(path)
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
