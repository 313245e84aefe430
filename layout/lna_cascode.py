from collections import defaultdict
from dataclasses import replace

import gdstk

from devices import (CUTS, LAYERS, MIM_M3_ENCLOSURE, MIM_M3_SPACE, ROOT, Box, boundary, cut_array, label, mim,
                     poly_resistor, read_subckt, rect, via_stack)
from mos import body_tap, finger_row, via1

NAME = "lna_cascode"
NETLIST = ROOT / "circuit/lna_cascode.sp"
PORTS = ["g1", "src", "out1", "vb1", "vcas", "vdd", "vss_rf"]

# nodes of each device group as drawn
NODES = {
    "xm1": ("d1", "g1", "src", "vss_rf"),
    "xm2": ("out1", "vcas", "d1", "vss_rf"),
    "xrl": ("vdd", "out1"),
    "xrb": ("vb1", "g1", "vss_rf"),
    "xccas": ("vcas", "vss_rf"),
    "xrdd": ("vdd", "dd_mid"),
    "xcdd": ("dd_mid", "vss_rf"),
}

# FINGER ARRAY
# Rows are stacked so that the top gate bar of one row is the bottom bar of the next.
ROW_GAP = 0.77                   # diffusion to the next row's diffusion
STACK_GAP = 2.03                 # M1's top diffusion to M2's bottom diffusion
TRACK_INSET = 0.05               # met2 tracks inside the diffusion's lower (src, out1) and upper (d1) edges
TRACK_WIDTH = 0.56
TAP_GAP = 0.39                   # diffusion to the body tap stripe
TAP_WIDTH = 0.41
SPINE = 1.0                      # met1 spine joining the gate straps at one end of the rows
SPINE_GAP = 1.3                  # diffusion edge to spine
COLUMN_METAL = 0.75              # mcon zone of a short source or drain column
D1_STRIPE = 0.6                  # met3 of the cascode node, kept narrow: its resistance does not matter
D1_STRIPES = 1                   # across rows of 9 um; a second stripe adds 5 fF to d1
D1_CLEAR = 1.0                   # d1 stripe to the src and out1 plates
PLATE_OVER = 0.3                 # src and out1 plates past the diffusion ends
BUS = 2.6                        # src bus below the array
BUS_GAP = 1.0
OUT_BUS = 2.0

# PLACEMENT
ORIGIN = (5.0, 6.4)              # lower left of M1's first diffusion
RAIL = 1.2                       # vss_rf met2 rail along the bottom edge
RB_X = 1.2                       # centre of R_B
RB_Y = 8.4
RL_GAP = 2.8                     # M2 spine to R_L
RES_GAP = 1.0                    # R_L to XRdd
SHEET_GAP = 0.6                  # XRdd head to the MIM bottom-plate sheet
SHEET_EDGE = 1.5                 # sheet edge to the first capm
UNIT_GAP = 1.6                   # capm to capm on the shared sheet
BRIDGE = 1.0
ROUTE = 3.0                      # met4 width of the vcas and dd_mid routes


def netlist():
    """Device groups of the schematic, checked against the drawn nodes."""
    ports, instances = read_subckt(NETLIST, NAME, PORTS)
    groups = defaultdict(list)
    for instance in instances:
        name = instance.name.lower()
        base = name.split("_")[0] if "_" in name else name.rstrip("0123456789")
        if NODES.get(base) != instance.nodes:
            raise ValueError(f"{instance.name} {' '.join(instance.nodes)} is not drawn as {base} {NODES.get(base)}")
        groups[base].append(instance)
    if sorted(groups) != sorted(NODES):
        raise ValueError(f"{NETLIST} has {sorted(groups)}, expected {sorted(NODES)}")
    return groups


def rows_of(group):
    """Fingers, finger width and length of a transistor drawn one finger row an instance."""
    shapes = {(round(i.params["nf"]), round(i.params["w"] / i.params["nf"], 4), i.params["l"]) for i in group}
    if len(shapes) != 1:
        raise ValueError(f"rows of {group[0].name} differ: {shapes}")
    return shapes.pop()


def check_junctions(group, row, drain_even):
    drain_area, source_area, drain_perimeter, source_perimeter = row.junctions()
    drawn = (drain_area, source_area, drain_perimeter, source_perimeter)
    if drain_even:
        drawn = (source_area, drain_area, source_perimeter, drain_perimeter)
    for instance in group:
        given = tuple(instance.params[key] for key in ("ad", "as", "pd", "ps"))
        if any(abs(a - b) > 0.01 * b for a, b in zip(given, drawn)):
            raise ValueError(f"{instance.name} ad as pd ps {given}, drawn {tuple(round(v, 2) for v in drawn)}")


def short_row(cell, w, l, fingers, x, y):
    """A finger row whose source and drain met1 cover only the half of the finger under their own track.

    Full-height met1 on neighbouring columns couples src, d1 and out1 through 0.18 um gaps, about
    0.25 fF a finger, so the row is drawn by mos.finger_row and its column met1 and mcons redrawn short.
    """
    scratch = gdstk.Cell("row")
    row = finger_row(scratch, "nfet_01v8", w, l, fingers, x, y, gate="both")
    column_layers = {LAYERS["met1"], LAYERS["mcon"]}
    for polygon in scratch.polygons:
        (_, bottom), (_, top) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) in column_layers and bottom < row.diff.y1 and top > row.diff.y0:
            continue
        cell.add(polygon)
    columns = []
    for index, column in enumerate(row.columns):
        middle = (column.x0 + column.x1) / 2
        if index % 2 == 0:
            zone = Box(middle - 0.085, row.diff.y0, middle + 0.085, row.diff.y0 + COLUMN_METAL)
        else:
            zone = Box(middle - 0.085, row.diff.y1 - COLUMN_METAL, middle + 0.085, row.diff.y1)
        # A 4 um column's licons start 0.13 in from the diffusion edge, so li1 is drawn under the mcons.
        rect(cell, "li1", zone)
        cut_array(cell, CUTS[("li1", "met1")], zone)
        columns.append(rect(cell, "met1", Box(column.x0, zone.y0 - 0.06, column.x1, zone.y1 + 0.06)))
    return replace(row, columns=columns)


def tracks(cell, row, y0, even_net):
    """Met2 tracks over a row: the even columns low, the odd ones high, one via1 each."""
    boxes = {}
    x0, x1 = row.columns[0].x0, row.columns[-1].x1
    low = y0 + TRACK_INSET
    high = y0 + row.w - TRACK_INSET - TRACK_WIDTH
    for name, bottom, columns in ((even_net, low, row.columns[0::2]), ("d1", high, row.columns[1::2])):
        box = rect(cell, "met2", Box(x0, bottom, x1, bottom + TRACK_WIDTH))
        for column in columns:
            via1(cell, (column.x0 + column.x1) / 2, (box.y0 + box.y1) / 2)
        boxes[name] = box
    return boxes


def via2_over(cell, stripe, track):
    """Via2 array where a met3 stripe crosses a met2 track."""
    box = Box(max(stripe.x0, track.x0), track.y0, min(stripe.x1, track.x1), track.y1).grown(-0.09)
    cut_array(cell, CUTS[("met2", "met3")], box)


def draw(lib):
    groups = netlist()
    cell = lib.new_cell(NAME)
    x0, y0 = ORIGIN

    # M1 AND M2 FINGER ROWS
    fingers1, w1, l1 = rows_of(groups["xm1"])
    fingers2, w2, l2 = rows_of(groups["xm2"])
    if fingers1 != fingers2:
        raise ValueError("M1 and M2 rows are drawn the same length")
    m1_rows, m2_rows = [], []
    for index in range(len(groups["xm1"])):
        y = y0 + index * (w1 + ROW_GAP)
        m1_rows.append((y, short_row(cell, w1, l1, fingers1, x0, y)))
    m2_y0 = m1_rows[-1][0] + w1 + STACK_GAP
    for index in range(len(groups["xm2"])):
        y = m2_y0 + index * (w2 + ROW_GAP)
        m2_rows.append((y, short_row(cell, w2, l2, fingers2, x0, y)))
    check_junctions(groups["xm1"], m1_rows[0][1], drain_even=False)
    check_junctions(groups["xm2"], m2_rows[0][1], drain_even=True)
    diff = Box(x0, y0, m1_rows[0][1].diff.x1, m2_rows[-1][0] + w2)

    m1_tracks = [tracks(cell, row, y, "src") for y, row in m1_rows]
    m2_tracks = [tracks(cell, row, y, "out1") for y, row in m2_rows]

    # GATE SPINES: G1 ON THE LEFT, VCAS ON THE RIGHT
    def straps(rows):
        found = {}
        for _, row in rows:
            for box in row.straps.values():
                found[(round(box.y0, 3), round(box.y1, 3))] = box
        return [found[key] for key in sorted(found)]

    g1_straps = straps(m1_rows)
    g1_spine = rect(cell, "met1", Box(diff.x0 - SPINE_GAP - SPINE, g1_straps[0].y0, diff.x0 - SPINE_GAP, g1_straps[-1].y1))
    for strap in g1_straps:
        rect(cell, "met1", Box(g1_spine.x0, strap.y0, strap.x0 + 0.2, strap.y1))
    vcas_straps = straps(m2_rows)
    vcas_spine = rect(cell, "met1", Box(diff.x1 + SPINE_GAP, vcas_straps[0].y0, diff.x1 + SPINE_GAP + SPINE,
                                        vcas_straps[-1].y1))
    for strap in vcas_straps:
        rect(cell, "met1", Box(strap.x1 - 0.2, strap.y0, vcas_spine.x1, strap.y1))

    # MET3 OVER THE ARRAY
    # d1 takes narrow stripes; src below and out1 above share the plates between them.
    centres = [diff.x0 + diff.width * (2 * k + 1) / (2 * D1_STRIPES) for k in range(D1_STRIPES)]
    d1_stripes = [Box(c - D1_STRIPE / 2, m1_tracks[0]["d1"].y0 - 0.1, c + D1_STRIPE / 2, m2_tracks[-1]["d1"].y1 + 0.1)
                  for c in centres]
    edges = [diff.x0 - PLATE_OVER]
    for stripe in d1_stripes:
        edges += [stripe.x0 - D1_CLEAR, stripe.x1 + D1_CLEAR]
    edges.append(diff.x1 + PLATE_OVER)
    columns = list(zip(edges[0::2], edges[1::2]))
    for stripe in d1_stripes:
        rect(cell, "met3", stripe)
        for found in m1_tracks + m2_tracks:
            via2_over(cell, stripe, found["d1"])

    src_bus = rect(cell, "met3", Box(0, diff.y0 - BUS_GAP - BUS, diff.x1 + PLATE_OVER, diff.y0 - BUS_GAP))
    for left, right in columns:
        plate = rect(cell, "met3", Box(left, src_bus.y1 - 0.1, right, m1_tracks[-1]["src"].y1 + 0.1))
        for found in m1_tracks:
            via2_over(cell, plate, found["src"])
    label(cell, "met3", "src", Box(0.2, src_bus.y0 + 0.2, 1.8, src_bus.y1 - 0.2))

    top_strap = vcas_straps[-1]
    out_bus = Box(diff.x0 - PLATE_OVER, top_strap.y1 + 0.4, 0, top_strap.y1 + 0.4 + OUT_BUS)
    for left, right in columns:
        plate = rect(cell, "met3", Box(left, m2_tracks[0]["out1"].y0 - 0.1, right, out_bus.y0 + 0.1))
        for found in m2_tracks:
            via2_over(cell, plate, found["out1"])

    # BODY TAPS AND THE VSS_RF RAIL
    rail = Box(diff.x0 - TAP_GAP - TAP_WIDTH, 0, 0, RAIL)
    tap_bar = Box(rail.x0, 0.3, diff.x1 + TAP_GAP + TAP_WIDTH, 0.9)
    body_tap(cell, "p", tap_bar)
    rect(cell, "met1", tap_bar)
    cut_array(cell, CUTS[("met1", "met2")], tap_bar.grown(-0.09))
    for left in (diff.x0 - TAP_GAP - TAP_WIDTH, diff.x1 + TAP_GAP):
        stripe = Box(left, tap_bar.y1 + 0.3, left + TAP_WIDTH, diff.y1)
        body_tap(cell, "p", stripe, top="li1")
        rect(cell, "psdm", Box(stripe.x0, tap_bar.y1, stripe.x1, stripe.y0).grown(0.125))
        middle = (stripe.x0 + stripe.x1) / 2
        rect(cell, "li1", Box(middle - 0.085, tap_bar.y0 + 0.2, middle + 0.085, stripe.y0 + 0.4))

    # R_B, VB1 BELOW AND G1 ABOVE
    (rb,) = groups["xrb"]
    gate_bias = poly_resistor(cell, "res_high_po", RB_X - rb.params["w"] / 2, RB_Y, rb.params["w"], rb.params["l"])
    vb1_end, g1_end = gate_bias.ends
    vb1 = rect(cell, "met1", Box(0.1, vb1_end.y0 + 0.3, vb1_end.x1, vb1_end.y0 + 1.3))
    label(cell, "met1", "vb1", vb1.grown(-0.05))
    rect(cell, "met1", Box(g1_end.x0, g1_end.y1 - 1.0, g1_spine.x1, g1_end.y1))
    g1_tab = Box(0, g1_straps[-1].y1 - 4.0, g1_spine.x1, g1_straps[-1].y1 - 2.0)
    via_stack(cell, Box(g1_spine.x0, g1_tab.y0, g1_spine.x1, g1_tab.y1), "met1", "met3")
    rect(cell, "met3", g1_tab)
    label(cell, "met3", "g1", Box(0.2, g1_tab.y0 + 0.2, 1.2, g1_tab.y1 - 0.2))

    # R_L BESIDE THE ARRAY, OUT1 AT THE TOP
    (rl,) = groups["xrl"]
    rl_length = rl.params["l"] + 2 * 2.15
    rl_x = vcas_spine.x1 + RL_GAP
    rl_y = out_bus.y1 - rl_length
    load = poly_resistor(cell, "res_generic_po", rl_x, rl_y, rl.params["w"], rl.params["l"])
    vdd_end, out1_end = load.ends
    out_bus = rect(cell, "met3", Box(out_bus.x0, out_bus.y0, out1_end.x1, out_bus.y1))
    via_stack(cell, Box(out1_end.x0, out_bus.y0, out1_end.x1, out1_end.y1), "met1", "met3")
    label(cell, "met3", "out1", Box(out1_end.x1 - 2.0, out_bus.y0 + 0.2, out1_end.x1 - 0.2, out_bus.y1 - 0.2))
    if rl_y < RAIL + 0.5:
        raise ValueError("R_L runs into the vss_rf rail")

    # XRDD BESIDE R_L'S VDD END, ITS LENGTH ALONG X
    (rdd,) = groups["xrdd"]
    damping = poly_resistor(cell, "res_generic_po", load.poly.x1 + RES_GAP, rl_y, rdd.params["w"], rdd.params["l"],
                            horizontal=True)
    vdd_head, dd_head = damping.ends
    rect(cell, "met1", Box(vdd_end.x1 - 0.5, vdd_end.y0, vdd_head.x0 + 0.5, vdd_end.y0 + 1.2))
    label(cell, "met1", "vdd", Box(vdd_end.x0 + 0.5, vdd_end.y0 + 0.2, vdd_end.x0 + 2.5, vdd_end.y1 - 0.2))
    dd_stack = via_stack(cell, Box(dd_head.x0 + 0.1, dd_head.y0 + 1.0, dd_head.x1, dd_head.y1 - 1.0), "met1", "met4")

    # MIM SHEET: EVERY BOTTOM PLATE IS VSS_RF
    sheet_x0 = damping.poly.x1 + SHEET_GAP
    c0 = sheet_x0 + SHEET_EDGE
    if c0 - dd_stack.x1 < MIM_M3_SPACE:
        raise ValueError("the dd_mid stack is too near a capm")
    dd_units = [(i.params["w"], i.params["l"]) for i in groups["xcdd"]]
    cas_units = [(i.params["w"], i.params["l"]) for i in groups["xccas"]]
    if len(dd_units) != 6 or len(cas_units) != 2:
        raise ValueError("the MIM floor plan holds six Cdd units and two Ccas units")

    # Three rows from the bottom edge, because the array sets the height: Cdd 1 to 3, Cdd 4 to 6, then
    # both Ccas units level with the M2 rows.
    rows, y = [], SHEET_EDGE
    for units in (dd_units[:3], dd_units[3:], cas_units):
        row, x = [], c0
        for w, l in units:
            row.append(mim(cell, x, y, w, l))
            x += w + UNIT_GAP
        rows.append(row)
        y += max(l for _, l in units) + UNIT_GAP
    plates = [plate for row in rows for plate in row]
    sheet = rect(cell, "met3", Box(sheet_x0, 0, max(p.bottom.x1 for p in plates) + 0.5,
                                   max(p.bottom.y1 for p in plates) + 0.5))
    dd_low, dd_high, cas = rows

    def bridge(a, b):
        """Met4 link between two top plates across the gap between them, side by side or one above the other."""
        a, b = a.capm, b.capm
        if min(a.y1, b.y1) > max(a.y0, b.y0):
            left, right = sorted((a, b), key=lambda box: box.x0)
            y = (max(a.y0, b.y0) + min(a.y1, b.y1)) / 2
            return rect(cell, "met4", Box(left.x1 - BRIDGE, y - BRIDGE / 2, right.x0 + BRIDGE, y + BRIDGE / 2))
        lower, upper = sorted((a, b), key=lambda box: box.y0)
        x = (max(a.x0, b.x0) + min(a.x1, b.x1)) / 2
        return rect(cell, "met4", Box(x - BRIDGE / 2, lower.y1 - BRIDGE, x + BRIDGE / 2, upper.y0 + BRIDGE))

    for row in rows:
        for before, after in zip(row, row[1:]):
            bridge(before, after)
    for below, upper in zip(dd_low, dd_high):
        bridge(below, upper)

    # DD_MID AND VCAS ROUTES ON MET4
    route_y = (dd_stack.y0 + dd_stack.y1) / 2
    entry = [p.capm for p in (dd_low[0], dd_high[0]) if p.capm.y0 + 1 + ROUTE / 2 < route_y < p.capm.y1 - 1 - ROUTE / 2]
    if not entry:
        raise ValueError("the dd_mid route misses Cdd")
    first = entry[0]
    rect(cell, "met4", Box(dd_stack.x0, route_y - ROUTE / 2, first.x0 + BRIDGE, route_y + ROUTE / 2))
    vcas_stack = via_stack(cell, Box(vcas_spine.x0, vcas_spine.y0 + 1.5, vcas_spine.x1, vcas_spine.y0 + 1.5 + ROUTE),
                           "met1", "met4")
    vcas_route = rect(cell, "met4", Box(vcas_stack.x0, vcas_stack.y0, cas[0].capm.x0 + BRIDGE, vcas_stack.y1))
    if not (cas[0].capm.y0 + 1 < vcas_route.y0 and vcas_route.y1 < cas[0].capm.y1 - 1):
        raise ValueError("the vcas route misses Ccas")
    label(cell, "met4", "vcas", Box(vcas_stack.x1 + 1.0, vcas_route.y0 + 0.2, vcas_stack.x1 + 3.0, vcas_route.y1 - 0.2))

    # VSS_RF RAIL UNDER THE RESISTORS INTO THE SHEET
    rail = rect(cell, "met2", Box(rail.x0, rail.y0, sheet_x0 + 10.0, rail.y1))
    cut_array(cell, CUTS[("met2", "met3")], Box(sheet_x0 + 0.5, rail.y0, rail.x1, rail.y1).grown(-0.09))
    label(cell, "met3", "vss_rf", Box(sheet.x1 - 3.0, 0.2, sheet.x1 - 0.5, 1.0))

    if min(p.capm.x0 for p in plates) - sheet.x0 < MIM_M3_ENCLOSURE:
        raise ValueError("sheet edge inside a plate")
    boundary(cell)
    return cell
