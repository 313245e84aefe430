from dataclasses import dataclass

from devices import CUTS, Box, Cut, boundary, cut_array, label, ptap, rect, via_stack

NAME = "trim_replica"

# FRONT-END RULES
LICON = 0.17
DIFF_LICON = Cut("licon", 0.17, 0.17, 0.06, 0.08)
POLY_LICON = Cut("licon", 0.17, 0.17, 0.08, 0.08)
GATE_GAP = 0.08                  # diffusion licon to gate, above licon.11
DIFF_END = 0.06 + LICON / 2      # outer licon centre to diffusion edge
POLY_OVER = 0.13                 # poly.8, gate beyond diffusion
LI_OVER = 0.02                   # li1 of a terminal beyond diffusion, for li.5 on its licon column
STRAP_GAP = 0.2                  # diffusion to gate strap poly
POLY_ENCLOSURE = 0.08
NPC_ENCLOSURE = 0.1
SD_METAL = 0.26                  # terminal met1, wide enough for a via
TAP = 0.41                       # ptap column: licon and its tap enclosure
TAP_GAP = 0.3                    # diffusion to tap
IMPLANT = 0.125
NWELL_ENCLOSURE = 0.2
LVTN_ENCLOSURE = 0.18
VIA = 0.15


@dataclass(frozen=True)
class Fingers:
    diff: Box
    terminals: list              # x of every source or drain column, left to right
    gates: list                  # x of every poly finger
    l: float
    band: Box                    # poly strap band above the row, for gate contacts


def pitch(l):
    return l + 2 * GATE_GAP + LICON


def finger_row(cell, x, y, fingers, w, l, channel="n", lvt=False, flip=False):
    """Poly fingers over one diffusion with shared terminals, each terminal contacted up to met1.

    The first terminal is centred on x and the diffusion spans y to y + w. Gates reach the strap band
    above the row (below it with flip) but are not joined; gate_strap and dummy_gate do that.
    """
    step = pitch(l)
    terminals = [x + k * step for k in range(fingers + 1)]
    gates = [x + (k + 0.5) * step for k in range(fingers)]
    diff = rect(cell, "diff", Box(terminals[0] - DIFF_END, y, terminals[-1] + DIFF_END, y + w))
    height = STRAP_GAP + 2 * POLY_ENCLOSURE + LICON
    if flip:
        band = Box(diff.x0, y - height, diff.x1, y - STRAP_GAP)
        reach = Box(0, band.y0, 0, y + w + POLY_OVER)
    else:
        band = Box(diff.x0, y + w + STRAP_GAP, diff.x1, y + w + height)
        reach = Box(0, y - POLY_OVER, 0, band.y1)
    for gate in gates:
        rect(cell, "poly", Box(gate - l / 2, reach.y0, gate + l / 2, reach.y1))
    for terminal in terminals:
        column = Box(terminal - LICON / 2, y, terminal + LICON / 2, y + w)
        cut_array(cell, DIFF_LICON, column.grown(0, -0.06))
        rect(cell, "li1", column.grown(0, LI_OVER))
        cut_array(cell, CUTS[("li1", "met1")], column.grown(0, -0.1))
        rect(cell, "met1", Box(terminal - SD_METAL / 2, y, terminal + SD_METAL / 2, y + w))
    rect(cell, "nsdm" if channel == "n" else "psdm", diff.grown(IMPLANT))
    if channel == "p":
        rect(cell, "nwell", diff.grown(NWELL_ENCLOSURE))
    if lvt:
        rect(cell, "lvtn", Box(gates[0] - l / 2, y, gates[-1] + l / 2, y + w).grown(LVTN_ENCLOSURE))
    return Fingers(diff, terminals, gates, l, band)


def band_contacts(row):
    """y0 and y1 of the licons, and of the li1, in a row's strap band."""
    licon = Box(0, row.band.y0 + POLY_ENCLOSURE, 0, row.band.y0 + POLY_ENCLOSURE + LICON)
    return licon, licon.grown(0, 0.03)


def gate_strap(cell, row, gates, metal_height=0.5):
    """Joins gates of a row in poly, with licon, li1 and mcon on every finger; returns the met1 strap."""
    licon, li = band_contacts(row)
    half = max(row.l, LICON) / 2
    left, right = gates[0] - half, gates[-1] + half
    rect(cell, "poly", Box(left - POLY_ENCLOSURE, row.band.y0, right + POLY_ENCLOSURE, row.band.y1))
    rect(cell, "npc", Box(left, licon.y0, right, licon.y1).grown(NPC_ENCLOSURE))
    rect(cell, "li1", Box(left - POLY_ENCLOSURE, li.y0, right + POLY_ENCLOSURE, li.y1))
    for gate in gates:
        rect(cell, "licon", Box(gate - LICON / 2, licon.y0, gate + LICON / 2, licon.y1))
        rect(cell, "mcon", Box(gate - LICON / 2, licon.y0, gate + LICON / 2, licon.y1))
    above = row.band.y0 > row.diff.y1
    if above:
        metal = Box(left - 0.06, li.y0, right + 0.06, li.y0 + metal_height)
    else:
        metal = Box(left - 0.06, li.y1 - metal_height, right + 0.06, li.y1)
    return rect(cell, "met1", metal)


def dummy_gate(cell, row, gate, tap_x):
    """Ties one finger's gate to the ptap column at tap_x through a poly arm, a licon pad and li1."""
    licon, li = band_contacts(row)
    pad = Box(tap_x - LICON / 2, licon.y0, tap_x + LICON / 2, licon.y1)
    if tap_x < gate:
        arm = Box(pad.x0 - POLY_ENCLOSURE, row.band.y0, gate + row.l / 2, row.band.y1)
    else:
        arm = Box(gate - row.l / 2, row.band.y0, pad.x1 + POLY_ENCLOSURE, row.band.y1)
    rect(cell, "poly", arm)
    rect(cell, "licon", pad)
    rect(cell, "npc", pad.grown(NPC_ENCLOSURE))
    if row.band.y0 > row.diff.y1:
        rect(cell, "li1", Box(tap_x - TAP / 2, row.diff.y0, tap_x + TAP / 2, pad.y1 + POLY_ENCLOSURE))
    else:
        rect(cell, "li1", Box(tap_x - TAP / 2, pad.y0 - POLY_ENCLOSURE, tap_x + TAP / 2, row.diff.y1))


def tap_column(cell, row, x, top="met1"):
    """ptap beside a row's diffusion, as tall as the diffusion."""
    return ptap(cell, Box(x - TAP / 2, row.diff.y0, x + TAP / 2, row.diff.y1), top)


def tie(cell, row, terminal, tap_x):
    """li1 from a row's terminal to a tap column beside it."""
    x0, x1 = sorted((terminal, tap_x))
    rect(cell, "li1", Box(x0 - LICON / 2, row.diff.y0, x1 + LICON / 2, row.diff.y1))


def via(cell, x, y):
    """One via between met1 and met2 centred on (x, y)."""
    rect(cell, "via", Box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


# POLY RESISTOR HEAD
RES_CONTACT_GAP = 0.3            # marker edge to the first licon row


def poly_resistor(cell, x, y, w, l, horizontal=True):
    """Straight res_generic_po with its body from (x, y), l along the current, and met1 heads.

    Returns the two met1 heads, at the start and at the end of the body.
    """
    head = RES_CONTACT_GAP + LICON + POLY_ENCLOSURE
    if horizontal:
        body = Box(x, y, x + l, y + w)
        poly = body.grown(head, 0)
        cuts = [Box(body.x0 - RES_CONTACT_GAP - LICON, y, body.x0 - RES_CONTACT_GAP, y + w).grown(0, -POLY_ENCLOSURE),
                Box(body.x1 + RES_CONTACT_GAP, y, body.x1 + RES_CONTACT_GAP + LICON, y + w).grown(0, -POLY_ENCLOSURE)]
    else:
        body = Box(x, y, x + w, y + l)
        poly = body.grown(0, head)
        cuts = [Box(x, body.y0 - RES_CONTACT_GAP - LICON, x + w, body.y0 - RES_CONTACT_GAP).grown(-POLY_ENCLOSURE, 0),
                Box(x, body.y1 + RES_CONTACT_GAP, x + w, body.y1 + RES_CONTACT_GAP + LICON).grown(-POLY_ENCLOSURE, 0)]
    rect(cell, "poly", poly)
    rect(cell, "poly_res", body)
    heads = []
    for box in cuts:
        cut_array(cell, POLY_LICON, box)
        rect(cell, "npc", box.grown(NPC_ENCLOSURE))
        rect(cell, "li1", box.grown(0.08))
        cut_array(cell, CUTS[("li1", "met1")], box)
        heads.append(rect(cell, "met1", box.grown(0.06)))
    return heads


# REPLICA FLOORPLAN
W = 4.0                          # finger width of M_A, M_B and the dummies
L = 0.15
STRIPS = [("b", 64), ("a", 8), ("b", 64)]    # M_B halves either side of M_A, fingers without dummies
TRACK = 0.4                      # met2 buses under the row
TRACK_PITCH = 0.7
TRACKS = ["s", "ib", "ia", "vss"]
R_S = (8.0, 95.0)                # w, l
STRAP_RESISTOR = (1.0, 1.0)      # XRA, XRB
RISER = 0.5


def draw(lib):
    cell = lib.new_cell(NAME)
    tap_offset = DIFF_END + TAP_GAP + TAP / 2

    # FINGER ROWS
    # Each strip has its own diffusion with a tied-off dummy finger at either end, and a ptap
    # column in every gap. The strip ends are sources, so that the M_B dummies see almost no Vds.
    rows = []
    taps = [0.0]
    x = tap_offset
    for kind, fingers in STRIPS:
        row = finger_row(cell, x, 0.0, fingers + 2, W, L)
        rows.append((kind, row))
        taps.append(row.terminals[-1] + tap_offset)
        x = taps[-1] + tap_offset
    for tap in taps:
        tap_column(cell, rows[0][1], tap)

    tracks = {name: Box(taps[0] - 2.5, -TRACK_PITCH * (number + 1), taps[-1] + 0.5,
                        -TRACK_PITCH * (number + 1) + TRACK)
              for number, name in enumerate(TRACKS)}
    for name in ("s", "ib", "vss"):
        rect(cell, "met2", tracks[name])

    def drop(x, track):
        """met1 from the row down to a track, with a via on it."""
        box = tracks[track]
        rect(cell, "met1", Box(x - SD_METAL / 2, box.y0, x + SD_METAL / 2, 0.0))
        via(cell, x, (box.y0 + box.y1) / 2)

    # A ptap band under the tracks keeps every finger within LU.2's 15 um of a tap.
    # It is li1 only, so that the R_S risers can cross it, and reaches vss through the tap columns.
    band = Box(taps[0] - TAP / 2, tracks["vss"].y0 - 0.34 - TAP, taps[-1] + TAP / 2, tracks["vss"].y0 - 0.34)
    ptap(cell, band, "li1")
    for tap in taps:
        rect(cell, "met1", Box(tap - TAP / 2, band.y0, tap + TAP / 2, 0.0))
        cut_array(cell, CUTS[("li1", "met1")], Box(tap - TAP / 2, band.y0, tap + TAP / 2, band.y1).grown(-0.06))
        via(cell, tap, (tracks["vss"].y0 + tracks["vss"].y1) / 2)

    straps = {}
    for index, (kind, row) in enumerate(rows):
        left_tap, right_tap = taps[index], taps[index + 1]
        tie(cell, row, row.terminals[0], left_tap)
        tie(cell, row, row.terminals[-1], right_tap)
        dummy_gate(cell, row, row.gates[0], left_tap)
        dummy_gate(cell, row, row.gates[-1], right_tap)
        source, drain = ("s", "ib") if kind == "b" else ("vss", "ia")
        for number, terminal in enumerate(row.terminals[1:-1]):
            drop(terminal, source if number % 2 == 0 else drain)
        straps.setdefault(kind, []).append(gate_strap(cell, row, row.gates[1:-1]))

    # M_A's drain track stops at the ends of M_A.
    centre = rows[1][1]
    ia = rect(cell, "met2", Box(centre.diff.x0, tracks["ia"].y0, centre.diff.x1, tracks["ia"].y1))

    # GATES
    # The two M_B straps meet in met2 over M_A's strap.
    left, right = straps["b"]
    va = straps["a"][0]
    link_y = (va.y0 + va.y1) / 2
    rect(cell, "met2", Box(left.x1 - 1.0, link_y - TRACK / 2, right.x0 + 1.0, link_y + TRACK / 2))
    via(cell, left.x1 - 0.5, link_y)
    via(cell, right.x0 + 0.5, link_y)

    # GATE STRAP RESISTORS, FORCE ABOVE SENSE
    # XRA and XRB stand on their gate straps; a met3 riser brings each drain up to the far end.
    w, l = STRAP_RESISTOR
    resistor_y = va.y1 + 0.6
    for gate, track, x in ((va, ia, centre.diff.x1 - 3.0), (right, tracks["ib"], right.x0 + 3.0)):
        bottom_head, top_head = poly_resistor(cell, x - w / 2, resistor_y + 0.6, w, l, horizontal=False)
        rect(cell, "met1", Box(bottom_head.x0, gate.y1 - 0.1, bottom_head.x1, bottom_head.y1))
        stack = Box(x - RISER / 2, top_head.y1, x + RISER / 2, top_head.y1 + RISER)
        rect(cell, "met1", Box(top_head.x0, top_head.y0, top_head.x1, stack.y1))
        via_stack(cell, stack, "met1", "met3")
        foot = Box(x - RISER / 2, track.y0 + (track.height - RISER) / 2, x + RISER / 2,
                   track.y0 + (track.height + RISER) / 2)
        via_stack(cell, foot, "met2", "met3")
        rect(cell, "met3", Box(foot.x0, foot.y0, foot.x1, stack.y1))

    # R_S
    w, l = R_S
    body_top = band.y0 - 0.6
    start = taps[0] - 1.6 + RES_CONTACT_GAP + LICON
    to_s, to_vss = poly_resistor(cell, start, body_top - w, w, l)

    # R_S is longer than the row, so the vss track runs on to its far head.
    vss = tracks["vss"]
    if to_vss.x1 > vss.x1:
        rect(cell, "met2", Box(vss.x1 - 0.2, vss.y0, to_vss.x1 + 0.2, vss.y1))
    for head, track in ((to_s, "s"), (to_vss, "vss")):
        x = (head.x0 + head.x1) / 2
        rect(cell, "met1", Box(head.x0, head.y0, head.x1, tracks[track].y1))
        via(cell, x, (tracks[track].y0 + tracks[track].y1) / 2)

    # PORTS
    label(cell, "met2", "vss", tracks["vss"].grown(-0.05))
    label(cell, "met2", "ib", Box(tracks["ib"].x1 - 2.0, tracks["ib"].y0, tracks["ib"].x1, tracks["ib"].y1).grown(-0.05))
    label(cell, "met2", "ia", Box(ia.x0, ia.y0, ia.x0 + 2.0, ia.y1).grown(-0.05))
    label(cell, "met1", "va", Box(va.x0, va.y0, va.x0 + 2.0, va.y1).grown(-0.05))
    label(cell, "met1", "vb", Box(left.x0, left.y0, left.x0 + 2.0, left.y1).grown(-0.05))

    boundary(cell)
    return cell
