import gdstk

from devices import CUTS, MIM_M3_ENCLOSURE, Box, boundary, cut_array, label, mim, rect, snap, via_stack
from mos import body_tap, finger_row, via1
from trim_replica import poly_resistor

NAME = "lna_stage2"

# DEVICES
M3 = ("nfet_01v8", 4.0, 0.15, 40)            # one row
M4 = ("pfet_01v8_lvt", 4.0, 0.5, 25, 4)      # four rows
HEADER = ("pfet_01v8", 4.0, 0.15, 30, 4)     # four rows over M4's, 1 mA a row as in M4's
RS3 = (20.0, 5.2)
RSH = (20.0, 30.0)
CC = (21.865, 2)                             # unit side, units
CSH = (21.865, 2)
CBP = (22.0, 2)
CO = (28.95, 3, 2)                           # unit side, columns, rows
CGND = (17.5, 27.7)                          # w, l of the ground-tie MIM
RGND = (4.0, 8.3)                            # w, l of its damping resistor

# ROW SECTION, FROM THE DIFFUSION'S LOWER EDGE
BAND = (-0.75, -0.34)                        # body tap under the row, li1 only
NEAR = (-1.9, -1.1)                          # source track for M4, drain track for M3
FAR = (-3.0, -2.2)
ROW_PITCH = 8.2
M4_BASE = 9.6                                # room for Rf between M3's gate strap and M4's tracks
ROW_X = 19.75                                # rows end near the d3 spine, to keep the d3 tracks short
TRACK_START = ROW_X - 1.0
STUB = 0.6                                   # tap stubs beyond the diffusion ends
PAD = 0.5

# SPINES (met3) AND MIM COLUMN
SPINE = 2.0
D3_SPINE = 42.5
VBP_SPINE = 45.1
S4_SPINE = 47.7
VDD_SPINE = 50.3
SLEEP_X = 15.0                               # met1 column joining the header gates, left of the rows
G3_SPINE = -4.0
RIGHT = VDD_SPINE + SPINE + MIM_M3_ENCLOSURE  # capm of the right column
UNIT_GAP = 1.6

RPM = (86, 20)


def res_high_po(cell, cx, cy):
    """res_high_po, 0.35 um wide and 5 um long, lying along x with the kit's 2 um contact slots.

    Returns the met1 of the left and right heads.
    """
    def add(layer, x0, y0, x1, y1):
        rect(cell, layer, Box(cx + x0, cy + y0, cx + x1, cy + y1))

    add("poly", -4.58, -0.175, 4.58, 0.175)
    add("poly_res", -2.5, -0.175, 2.5, 0.175)
    cell.add(gdstk.rectangle((snap(cx - 4.78), snap(cy - 0.635)), (snap(cx + 4.78), snap(cy + 0.635)),
                             layer=RPM[0], datatype=RPM[1]))
    add("psdm", -4.69, -0.285, 4.69, 0.285)
    add("npc", -4.675, -0.27, 4.675, 0.27)
    heads = []
    for sign in (-1, 1):
        def along(x0, y0, x1, y1, layer):
            left, right = sorted((sign * x0, sign * x1))
            return rect(cell, layer, Box(cx + left, cy + y0, cx + right, cy + y1))

        along(2.5, -0.095, 4.5, 0.095, "licon")
        along(2.42, -0.175, 4.58, 0.175, "li1")
        for index in range(6):
            x = 2.6 + 0.36 * index
            along(x - 0.085, -0.085, x + 0.085, 0.085, "mcon")
        heads.append(along(2.445, -0.125, 4.55, 0.125, "met1"))
    return heads


def mim_array(cell, x, y, side, columns, rows):
    """Equal MIM units on one met3 bottom plate, their top plates joined by one met4 sheet."""
    units = []
    for row in range(rows):
        for column in range(columns):
            units.append(mim(cell, x + column * (side + UNIT_GAP), y + row * (side + UNIT_GAP), side, side))
    plate = Box(min(u.bottom.x0 for u in units), min(u.bottom.y0 for u in units),
                max(u.bottom.x1 for u in units), max(u.bottom.y1 for u in units))
    rect(cell, "met3", plate)
    sheet = Box(min(u.top.x0 for u in units), min(u.top.y0 for u in units),
                max(u.top.x1 for u in units), max(u.top.y1 for u in units))
    rect(cell, "met4", sheet)
    return plate, sheet


def spine_contact(cell, spine_x, y0, y1, bottom="met2", top="met3"):
    return via_stack(cell, Box(spine_x + 0.2, y0, spine_x + SPINE - 0.2, y1), bottom, top)


def track(cell, y, span, x1):
    return rect(cell, "met2", Box(TRACK_START, y + span[0], x1, y + span[1]))


def drop(cell, column, y, span):
    """met1 from a diffusion column down to a track, with a via1 on the track."""
    x = (column.x0 + column.x1) / 2
    rect(cell, "met1", Box(column.x0, y + span[0], column.x1, column.y0 + 0.3))
    via1(cell, x, y + (span[0] + span[1]) / 2)


def tap_band(cell, row, kind, y, x0=None, x1=None):
    x0 = row.diff.x0 if x0 is None else min(x0, row.diff.x0)
    x1 = row.diff.x1 if x1 is None else max(x1, row.diff.x1)
    band = Box(x0 - 1.0, y + BAND[0], x1 + 1.0, y + BAND[1])
    body_tap(cell, kind, band, "li1")
    stubs = [x0 - STUB, x1 + STUB]
    for x in stubs:
        cut_array(cell, CUTS[("li1", "met1")], Box(x - 0.13, band.y0, x + 0.13, band.y1).grown(0, -0.06))
    return band, stubs


def draw(lib):
    cell = lib.new_cell(NAME)

    # M3, ONE ROW, SOURCES ON THE EVEN COLUMNS
    device, w, l, fingers = M3
    m3 = finger_row(cell, device, w, l, fingers, ROW_X, 0.0, gate="top")
    d3_m3 = track(cell, 0.0, NEAR, D3_SPINE + SPINE)
    s3 = track(cell, 0.0, FAR, m3.diff.x1 + 1.0)
    for column in m3.sources:
        drop(cell, column, 0.0, FAR)
    for column in m3.drains:
        drop(cell, column, 0.0, NEAR)
    spine_contact(cell, D3_SPINE, d3_m3.y0, d3_m3.y1)

    # RS3 UNDER M3, S3 ABOVE AND VSS BELOW
    # RS3 is wider than M3, so the tap band and its vss stubs reach beyond RS3.
    rs3_w, rs3_l = RS3
    rs3_x = (m3.diff.x0 + m3.diff.x1 - rs3_w) / 2
    _, m3_stubs = tap_band(cell, m3, "p", 0.0, rs3_x, rs3_x + rs3_w)
    rs3_top = s3.y0 - 1.3
    bottom_head, top_head = poly_resistor(cell, rs3_x, rs3_top - rs3_l, rs3_w, rs3_l, horizontal=False)
    rect(cell, "met1", Box(top_head.x0, top_head.y0, top_head.x1, s3.y1))
    vss = rect(cell, "met2", Box(G3_SPINE, bottom_head.y0 - 1.4, 88.0, bottom_head.y0 - 0.6))
    rect(cell, "met1", Box(bottom_head.x0, vss.y0, bottom_head.x1, bottom_head.y1))
    x = bottom_head.x0 + 0.3
    while x < bottom_head.x1 - 0.3:
        via1(cell, x, (vss.y0 + vss.y1) / 2)
        x += 0.6
    for x in m3_stubs:
        rect(cell, "met1", Box(x - 0.13, vss.y0, x + 0.13, BAND[1]))
        via1(cell, x, (vss.y0 + vss.y1) / 2)

    # M4, FOUR ROWS IN ONE NWELL
    device, w, l, fingers, count = M4
    m4_rows = []
    for index in range(count):
        y = M4_BASE + index * ROW_PITCH
        row = finger_row(cell, device, w, l, fingers, ROW_X, y, gate="top")
        s4_track = track(cell, y, NEAR, S4_SPINE + SPINE)
        d3_track = track(cell, y, FAR, D3_SPINE + SPINE)
        for column in row.sources:
            drop(cell, column, y, NEAR)
        for column in row.drains:
            drop(cell, column, y, FAR)
        spine_contact(cell, S4_SPINE, s4_track.y0, s4_track.y1)
        spine_contact(cell, D3_SPINE, d3_track.y0, d3_track.y1)
        # M4's sources sit on s4, so its taps join the well in li1 only and the
        # header rows tie the well to vdd.
        body_tap(cell, "n", Box(row.diff.x0 - 1.0, y + BAND[0], row.diff.x1 + 1.0, y + BAND[1]), "li1")
        strap = row.straps["top"]
        centre = (strap.y0 + strap.y1) / 2
        rect(cell, "met1", Box(strap.x1 - 0.5, strap.y0, VBP_SPINE + SPINE, strap.y1))
        spine_contact(cell, VBP_SPINE, centre - PAD / 2, centre + PAD / 2, "met1")
        m4_rows.append(row)
    top_m4 = m4_rows[-1]

    # HEADER, FOUR ROWS OVER M4 IN THE SAME NWELL, DRAINS ON S4
    device, w, l, fingers, count = HEADER
    header_rows = []
    for index in range(count):
        y = M4_BASE + (len(m4_rows) + index) * ROW_PITCH
        row = finger_row(cell, device, w, l, fingers, ROW_X, y, gate="top")
        vdd_track = track(cell, y, NEAR, VDD_SPINE + SPINE)
        s4_track = track(cell, y, FAR, S4_SPINE + SPINE)
        for column in row.sources:
            drop(cell, column, y, NEAR)
        for column in row.drains:
            drop(cell, column, y, FAR)
        spine_contact(cell, VDD_SPINE, vdd_track.y0, vdd_track.y1)
        spine_contact(cell, S4_SPINE, s4_track.y0, s4_track.y1)
        _, stubs = tap_band(cell, row, "n", y)
        for x in stubs:
            rect(cell, "met1", Box(x - 0.13, vdd_track.y0, x + 0.13, y + BAND[1]))
            via1(cell, x, (vdd_track.y0 + vdd_track.y1) / 2)
        strap = row.straps["top"]
        rect(cell, "met1", Box(SLEEP_X, strap.y0, strap.x0 + 0.5, strap.y1))
        header_rows.append(row)
    top_row = header_rows[-1]
    sleep = rect(cell, "met1", Box(SLEEP_X, header_rows[0].straps["top"].y0, SLEEP_X + 1.0,
                                   top_row.straps["top"].y1))
    rect(cell, "nwell", Box(top_m4.diff.x0 - 1.3, M4_BASE + BAND[0] - 0.25,
                            max(top_m4.diff.x1, top_row.diff.x1) + 1.3, top_row.outline.y1 + 0.3))
    rect(cell, "met3", Box(S4_SPINE, M4_BASE + NEAR[0], S4_SPINE + SPINE, top_row.diff.y0 + FAR[1]))

    # RF BETWEEN M3'S GATE STRAP AND M4'S LOWEST TRACK
    gate = m3.straps["top"]
    rf_y = gate.y1 + 1.085
    to_g3, to_d3 = res_high_po(cell, 28.0, rf_y)
    rect(cell, "met1", Box(to_g3.x0 + 0.5, gate.y0, to_g3.x0 + 1.5, to_g3.y1))
    pad = rect(cell, "met1", Box(to_d3.x1 - 0.8, rf_y - PAD / 2, to_d3.x1 - 0.3, rf_y + PAD / 2))
    via1(cell, (pad.x0 + pad.x1) / 2, rf_y)
    rect(cell, "met2", Box(pad.x0, pad.y0, pad.x1, M4_BASE + FAR[0] + 0.4))

    # CC UNDER RS3, G3 UP THE LEFT SPINE TO M3'S GATE STRAP
    side, units = CC
    cc_top = vss.y0 - 1.0 - MIM_M3_ENCLOSURE
    cc_plate, cc_sheet = mim_array(cell, 0.0, cc_top - side, side, units, 1)
    rect(cell, "met3", Box(G3_SPINE, cc_plate.y0, G3_SPINE + SPINE, gate.y1 + 0.2))
    rect(cell, "met3", Box(G3_SPINE, cc_plate.y0, cc_plate.x0, cc_plate.y1))
    centre = (gate.y0 + gate.y1) / 2
    rect(cell, "met1", Box(G3_SPINE, gate.y0, gate.x0 + 0.5, gate.y1))
    spine_contact(cell, G3_SPINE, centre - PAD / 2, centre + PAD / 2, "met1")
    out1 = rect(cell, "met4", Box(G3_SPINE + 0.5, cc_sheet.y0 + 8.0, cc_sheet.x0 + 1.0, cc_sheet.y0 + 10.0))

    # CSH AND RSH, RIGHT COLUMN, BELOW THE VDD SPINE
    vdd_bottom = M4_BASE + NEAR[0]
    side, units = CSH
    csh_top = vdd_bottom - 1.5
    csh_plate, csh_sheet = mim_array(cell, RIGHT, csh_top - side, side, units, 1)
    spine_contact(cell, D3_SPINE, -1.0, 1.0, "met3", "met4")
    rect(cell, "met4", Box(D3_SPINE, -1.0, csh_sheet.x0 + 1.0, 1.0))
    rsh_w, rsh_l = RSH
    rsh_x = RIGHT + 5.0
    rsh_top = csh_plate.y0 - 6.0
    to_sh, to_vss = poly_resistor(cell, rsh_x, rsh_top - rsh_w, rsh_w, rsh_l)
    for head, top in ((to_sh, "met3"), (to_vss, "met2")):
        stack = Box(head.x0 - 0.5, rsh_top + 1.0, head.x1 + 0.5, rsh_top + 2.4)
        rect(cell, "met1", Box(head.x0, head.y0, head.x1, stack.y1))
        via_stack(cell, stack, "met1", top)
        if top == "met3":
            rect(cell, "met3", Box(stack.x0, stack.y0, stack.x1, csh_plate.y0 + 1.0))
        else:
            rect(cell, "met2", Box(stack.x0, stack.y0, stack.x1, vss.y1))

    # CBP BESIDE M4, ITS PLATE ON THE VDD SPINE
    side, units = CBP
    cbp_bottom = csh_plate.y1 + 1.4 + MIM_M3_ENCLOSURE
    cbp_plate, cbp_sheet = mim_array(cell, RIGHT, cbp_bottom, side, units, 1)
    spine_top = top_row.straps["top"].y1 + 0.6
    vdd_top = max(cbp_plate.y1, top_row.diff.y0 + NEAR[1])
    vdd = rect(cell, "met3", Box(VDD_SPINE, vdd_bottom, VDD_SPINE + SPINE, vdd_top))
    vbp = rect(cell, "met3", Box(VBP_SPINE, m4_rows[0].straps["top"].y0 - 0.2, VBP_SPINE + SPINE,
                                 top_m4.straps["top"].y1 + 0.6))
    middle = (cbp_sheet.y0 + cbp_sheet.y1) / 2
    spine_contact(cell, VBP_SPINE, middle - 1.0, middle + 1.0, "met3", "met4")
    rect(cell, "met4", Box(VBP_SPINE, middle - 1.0, cbp_sheet.x0 + 1.0, middle + 1.0))

    # CO ACROSS THE TOP, D3 ON ITS TOP PLATES
    side, columns, rows = CO
    co_bottom = max(cbp_plate.y1, spine_top) + 1.6 + MIM_M3_ENCLOSURE
    co_width = columns * side + (columns - 1) * UNIT_GAP
    co_plate, co_sheet = mim_array(cell, D3_SPINE + SPINE / 2 - co_width / 2, co_bottom, side, columns, rows)
    d3_top = co_bottom - 1.5
    rect(cell, "met3", Box(D3_SPINE, -1.9, D3_SPINE + SPINE, d3_top))
    spine_contact(cell, D3_SPINE, d3_top - 1.0, d3_top, "met3", "met4")
    rect(cell, "met4", Box(D3_SPINE, d3_top - 1.0, D3_SPINE + SPINE, co_sheet.y0 + 1.0))
    co_middle = (co_plate.x0 + co_plate.x1) / 2
    mix = rect(cell, "met3", Box(co_middle - 2.0, co_plate.y1, co_middle + 2.0, co_plate.y1 + 2.0))

    # GROUND TIE LEFT OF M4: RGND ABOVE M3'S GATE LINE, CGND OVER IT, VSS DOWN A MET3 STRIP
    rgnd_w, rgnd_l = RGND
    to_rf, to_gx = poly_resistor(cell, 1.5, 6.0, rgnd_w, rgnd_l)
    inner = Box(to_rf.x0, to_rf.y0 + 0.2, to_gx.x1, to_rf.y1 - 0.2)
    gx = Box(to_gx.x1 + 0.3, inner.y0, to_gx.x1 + 1.5, inner.y1)
    rect(cell, "met1", Box(to_gx.x0, inner.y0, gx.x1, inner.y1))
    via_stack(cell, gx, "met1", "met4")
    vss_rf = Box(G3_SPINE, inner.y0, to_rf.x0 - 0.3, inner.y1)
    rect(cell, "met1", Box(vss_rf.x1 - 1.2, inner.y0, to_rf.x1, inner.y1))
    via_stack(cell, Box(vss_rf.x1 - 1.2, inner.y0, vss_rf.x1, inner.y1), "met1", "met2")
    rect(cell, "met2", vss_rf)
    cgnd_w, cgnd_l = CGND
    cgnd = mim(cell, 0.0, 11.5, cgnd_w, cgnd_l)
    rect(cell, "met4", Box(gx.x0, gx.y0, gx.x1, cgnd.top.y0 + 1.0))
    # the strip stops 1.34 um from CC's plate (capm.11)
    strip = Box(13.0, vss.y0 + 0.25, 16.5, cgnd.bottom.y0 + 0.5)
    rect(cell, "met3", strip)
    via_stack(cell, Box(strip.x0, strip.y0, strip.x1, vss.y1), "met2", "met3")

    # PORTS
    label(cell, "met4", "out1", out1.grown(-0.2))
    label(cell, "met3", "mix", mix.grown(-0.2))
    label(cell, "met3", "vbp", Box(vbp.x0, vbp.y0 + 4.0, vbp.x1, vbp.y0 + 6.0).grown(-0.2))
    label(cell, "met3", "vdd", Box(vdd.x0, vdd.y0 + 4.0, vdd.x1, vdd.y0 + 6.0).grown(-0.2))
    label(cell, "met2", "vss", Box(vss.x0, vss.y0, vss.x0 + 2.0, vss.y1).grown(-0.1))
    label(cell, "met2", "vss_rf", Box(vss_rf.x0, vss_rf.y0, vss_rf.x0 + 2.0, vss_rf.y1).grown(-0.1))
    label(cell, "met1", "sleep", Box(sleep.x0, sleep.y0 + 2.0, sleep.x1, sleep.y0 + 4.0).grown(-0.1))

    boundary(cell)
    return cell
